// decoder_view_tb: the truth table of the decoder's logic view (rtl/decoder.sv), one line a code,
// for benches/decoder_view.py, which holds it against the transistor cell:
//   code K S <S7..S0> SB <SB7..SB0>
// then "done". Bits are printed as Icarus holds them (0, 1, x or z); the script takes only 0 and 1.
`timescale 1ns/1ps
module decoder_view_tb;
  logic G0, G1, G2;
  logic S0, S1, S2, S3, S4, S5, S6, S7;
  logic SB0, SB1, SB2, SB3, SB4, SB5, SB6, SB7;

  decoder dut (.G0, .G1, .G2, .S0, .S1, .S2, .S3, .S4, .S5, .S6, .S7,
               .SB0, .SB1, .SB2, .SB3, .SB4, .SB5, .SB6, .SB7);

  initial begin
    for (int k = 0; k < 8; k++) begin
      {G2, G1, G0} = k[2:0];
      #10;
      $display("code %0d S %b%b%b%b%b%b%b%b SB %b%b%b%b%b%b%b%b", k,
               S7, S6, S5, S4, S3, S2, S1, S0, SB7, SB6, SB5, SB4, SB3, SB2, SB1, SB0);
    end
    $display("done");
    $finish;
  end
endmodule
