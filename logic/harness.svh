// logic/harness.svh: what the logic benches share (logic/logic_tb.sv, logic/reset_tb.sv): the
// decoder's view on the pins, its one-hot outputs driving the channel's model, and the PD pin
// driving the model's power-down.
  logic G0, G1, G2;
  logic PD;                  // power-down pin, 1 = down (the model's pd)
  logic [7:0] S, SB;
  real vinp, vinn, voutp, voutn;

  decoder dut (.G0, .G1, .G2,
               .S0(S[0]), .S1(S[1]), .S2(S[2]), .S3(S[3]), .S4(S[4]), .S5(S[5]), .S6(S[6]), .S7(S[7]),
               .SB0(SB[0]), .SB1(SB[1]), .SB2(SB[2]), .SB3(SB[3]),
               .SB4(SB[4]), .SB5(SB[5]), .SB6(SB[6]), .SB7(SB[7]));

  vga_model model (.vinp, .vinn, .s(S), .pd(PD), .voutp, .voutn);
