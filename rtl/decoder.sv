// decoder: logic view of the gain decoder of redfern-vga (cells/decoder.spice)
//
// Combinational 3-to-8 one-hot decoder for the Rx array. Code k = 4*G2 + 2*G1 + G0 (G0 the
// LSB) selects leg k: S_k high and SB_k low; every other S low and SB high. The ports and their
// names are those of the transistor cell, without VDD and VSS. The pins are static: nothing here
// is clocked and nothing is stored.
//
// Unknown pins: a pin at X or Z makes X every output of a code that the other pins still allow
// (the assignments below carry it), as a floating pin leaves those legs undefined in the
// transistor cell too; the outputs of the codes the known pins rule out stay S = 0, SB = 1.
// benches/decoder_view.py holds this view equal to the transistor cell at every code;
// logic/logic_tb.sv checks it, driving the model, and logic/reset_tb.sv from unknown pins.
`timescale 1ns/1ps
module decoder (
  input  logic G0,   // gain pins, G0 the LSB
  input  logic G1,
  input  logic G2,
  output logic S0,   // leg select, high = leg on (the array's NMOS gates)
  output logic S1,
  output logic S2,
  output logic S3,
  output logic S4,
  output logic S5,
  output logic S6,
  output logic S7,
  output logic SB0,  // complements, low = leg on (the array's PMOS gates)
  output logic SB1,
  output logic SB2,
  output logic SB3,
  output logic SB4,
  output logic SB5,
  output logic SB6,
  output logic SB7
);

  // The cell's structure: a NAND3 of each code's true or inverted pins gives SB_k, an inverter
  // after it gives S_k.
  assign SB0 = ~(~G2 & ~G1 & ~G0);
  assign SB1 = ~(~G2 & ~G1 &  G0);
  assign SB2 = ~(~G2 &  G1 & ~G0);
  assign SB3 = ~(~G2 &  G1 &  G0);
  assign SB4 = ~( G2 & ~G1 & ~G0);
  assign SB5 = ~( G2 & ~G1 &  G0);
  assign SB6 = ~( G2 &  G1 & ~G0);
  assign SB7 = ~( G2 &  G1 &  G0);

  assign S0 = ~SB0;
  assign S1 = ~SB1;
  assign S2 = ~SB2;
  assign S3 = ~SB3;
  assign S4 = ~SB4;
  assign S5 = ~SB5;
  assign S6 = ~SB6;
  assign S7 = ~SB7;

endmodule
