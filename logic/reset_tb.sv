// reset_tb: the reset test of the gain decoder's logic view (rtl/decoder.sv) and the channel's
// model (model/vga_model.sv, nominal parameters), in Icarus (run by logic/run_logic.sh).
//
// From power-up the pins G2 G1 G0 and PD are unknown (X) for 100 ns while a 1 MHz sine of 10 mV peak
// differential runs at the inputs; then the pins go to their reset level, code 0 (all low), PD
// low (powered up),
// and then through codes 1..7 and back to 0. At each of these nine steps, after 1 us of
// settling, the sixteen decoder outputs and the model's two outputs are sampled every 1 ns for
// 100 ns: an output counts once a step if it is X or Z (S, SB) or NaN or infinite (voutp,
// voutn) at any of those samples. The power-up window itself is not counted: unknown pins are
// meant to give unknown outputs there; what is checked is that nothing stays unknown, in the
// decoder or in the model's state, once the pins are driven.
// Prints outputs_checked = 162 (9 steps x 18 outputs), unknown_outputs = N, "reset_tb done".
`timescale 1ns/1ps
module reset_tb;
  localparam real VCM = 0.9;
  localparam real AMP = 0.005;
  localparam int  NPER = 1000;
  localparam real PI = 3.14159265358979;

`include "harness.svh"

  int n = 0;
  initial begin
    vinp = VCM;
    vinn = VCM;
  end
  always #1 begin
    n++;
    vinp = VCM + AMP * $sin(2.0 * PI * n / NPER);
    vinn = VCM - AMP * $sin(2.0 * PI * n / NPER);
  end

  function automatic bit unknown_real(input real v);
    return (v != v) || v > 1.0e30 || v < -1.0e30;
  endfunction

  int unknown = 0;
  int checked = 0;

  // one step: settle, then sample the eighteen outputs for 100 ns
  task automatic sample_step(input string what);
    bit [17:0] seen;
    seen = '0;
    #1000;
    repeat (100) begin
      #1;
      for (int j = 0; j < 8; j++) begin
        if ($isunknown(S[j])) seen[j] = 1;
        if ($isunknown(SB[j])) seen[8 + j] = 1;
      end
      if (unknown_real(voutp)) seen[16] = 1;
      if (unknown_real(voutn)) seen[17] = 1;
    end
    checked += 18;
    unknown += $countones(seen);
    for (int j = 0; j < 8; j++) begin
      if (seen[j]) $display("UNKNOWN after %s: S%0d", what, j);
      if (seen[8 + j]) $display("UNKNOWN after %s: SB%0d", what, j);
    end
    if (seen[16]) $display("UNKNOWN after %s: voutp", what);
    if (seen[17]) $display("UNKNOWN after %s: voutn", what);
  endtask

  initial begin
    {G2, G1, G0} = 3'bxxx;           // power-up: pins unknown
    PD = 1'bx;
    #100;
    {G2, G1, G0} = 3'b000;           // reset level: code 0, powered up
    PD = 1'b0;
    sample_step("reset to code 0");
    for (int k = 1; k < 8; k++) begin
      {G2, G1, G0} = k[2:0];
      sample_step($sformatf("code %0d", k));
    end
    {G2, G1, G0} = 3'b000;
    sample_step("back to code 0");
    $display("outputs_checked = %0d", checked);
    $display("unknown_outputs = %0d", unknown);
    $display("reset_tb done");
    $finish;
  end
endmodule
