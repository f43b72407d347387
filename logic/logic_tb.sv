// logic_tb: self-checking bench of the gain decoder's logic view (rtl/decoder.sv) driving the
// channel's model (model/vga_model.sv, nominal parameters: no +model_params), in Icarus
// (iverilog -g2012; run by logic/run_logic.sh).
//
// Checks, each counted once in `failures` when it fails:
//  1. Every code k = 0..7 on the pins G2 G1 G0: S one-hot with S_k high, SB = ~S, no X or Z
//     (one check an output: 16 a code).
//  2. Every change of code a -> b (56 ordered pairs, one to three pins moving at once): the
//     outputs of code b, 1 ns after the pins move (16 checks a pair).
//  3. A floating pin: one pin at X or at Z, the other two at each level (24 cases): each S_k
//     of a code the two known pins allow is X and its SB_k too (a floating pin must not read as
//     a clean code), and every other S is 0 and SB 1 (16 checks a case). All three pins at X:
//     every output X (16 checks).
//  4. The model's differential gain at 1 MHz at each code, codes 0..7 up and then in the order
//     7 0 6 1 5 2 4 3 (down and up jumps, so a gain that follows no change is caught): a 1 MHz
//     sine of 10 mV peak differential about the 0.9 V common mode, 1000 points a period, read
//     by its in-phase and quadrature sums over 3 whole periods after 1 us of settling, must be
//     within 0.1 dB of 3k dB (16 checks). At nominal parameters the model's gain is
//     10^(3k/20); its pole near the channel's (the channel's code-7 bandwidth is above 30 MHz)
//     takes under 0.005 dB at 1 MHz, and its cubic term at 56 mV of output peak (code 7) well
//     under 0.1 dB; a code one step off is 3 dB off.
//  5. Power-down with the codes: for each code k = 0..7, PD high, then the code set on the pins
//     while down (from the code before it): after 100 ns both model outputs must be exactly
//     0 V (2 checks); PD low: 2 us later the output common mode within 10 mV of VCMREF (the
//     model's nominal vocm, 1.1 V), and the gain at 1 MHz read as in 4 over 3 periods from
//     there (1 ns on) within 0.1 dB of 3k dB (2 checks), the wake the architecture asks of the channel
//     (within 10 mV and 0.1 dB at 2 us; the model's own wake takes 350 ns a time constant).
//     A model that ignores PD, never wakes or wakes with the gain of another code fails here.
// Prints gain_cK_db (first pass), checks = N, failures = N, then "logic_tb done".
`timescale 1ns/1ps
module logic_tb;
  localparam real VCM = 0.9;       // input common mode, V
  localparam real AMP = 0.005;     // sine peak on each input, V (10 mV peak differential)
  localparam real F = 1.0e6;       // sine frequency, Hz
  localparam int  NPER = 1000;     // points a period (1 ns steps)
  localparam real TOL_DB = 0.1;    // gain tolerance, dB
  localparam real PI = 3.14159265358979;

`include "harness.svh"

  int failures = 0;
  int checks = 0;
  int order [8] = '{7, 0, 6, 1, 5, 2, 4, 3};   // codes in jumps, for the second gain pass

  // ---- the input sine, and the in-phase and quadrature sums of the differential output ----
  int n = 0;                 // sample index, 1 ns apart
  bit measuring = 0;
  int nsum;
  real si, sq;
  initial begin
    vinp = VCM;
    vinn = VCM;
  end
  always #1 begin
    if (measuring) begin     // the output now, against the phase of the input now
      si += (voutp - voutn) * $sin(2.0 * PI * n / NPER);
      sq += (voutp - voutn) * $cos(2.0 * PI * n / NPER);
      nsum++;
    end
    n++;
    vinp = VCM + AMP * $sin(2.0 * PI * n / NPER);
    vinn = VCM - AMP * $sin(2.0 * PI * n / NPER);
  end

  task automatic set_code(input int k);
    {G2, G1, G0} = k[2:0];
  endtask

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0d ns: %s", $time, what);
    end
  endtask

  // the sixteen outputs against code k
  task automatic check_code(input int k, input string when);
    for (int j = 0; j < 8; j++) begin
      check(S[j] === (j == k), $sformatf("%s: code %0d, S%0d is %b", when, k, j, S[j]));
      check(SB[j] === (j != k), $sformatf("%s: code %0d, SB%0d is %b", when, k, j, SB[j]));
    end
  endtask

  // differential gain at 1 MHz in dB, at the code now on the pins
  task automatic gain_db(output real g, input int settle_ns = 1000);
    real a;
    #(settle_ns);            // settling: many time constants of the model's pole
    si = 0.0; sq = 0.0; nsum = 0;
    measuring = 1;
    #(3 * NPER);
    measuring = 0;
    a = 2.0 * $sqrt(si * si + sq * sq) / nsum;   // output amplitude, V peak differential
    if (nsum != 3 * NPER || !(a > 0.0))
      g = -1000.0;
    else
      g = 20.0 * $log10(a / (2.0 * AMP));
  endtask

  initial begin
    real g;

    PD = 1'b0;
    // 1. every code
    for (int k = 0; k < 8; k++) begin
      set_code(k);
      #1 check_code(k, "pins set");
    end

    // 2. every change of code
    for (int a = 0; a < 8; a++)
      for (int b = 0; b < 8; b++) begin
        if (a == b) continue;
        set_code(a);
        #5 set_code(b);
        #1 check_code(b, $sformatf("change %0d -> %0d", a, b));
      end

    // 3. a floating pin (X or Z), the others at each level
    for (int p = 0; p < 3; p++)
      for (int u = 0; u < 2; u++)
        for (int o = 0; o < 4; o++) begin
          logic [2:0] pins;
          logic bad;
          bad = u ? 1'bz : 1'bx;
          // the two other pins take the bits of o, in order
          case (p)
            0: pins = {o[1], o[0], bad};
            1: pins = {o[1], bad, o[0]};
            default: pins = {bad, o[1], o[0]};
          endcase
          {G2, G1, G0} = pins;
          #1;
          for (int j = 0; j < 8; j++) begin
            // code j is allowed when it agrees with every known pin
            bit allowed;
            allowed = 1;
            for (int q = 0; q < 3; q++)
              if (q != p && pins[q] !== j[q]) allowed = 0;
            if (allowed) begin
              check(S[j] === 1'bx, $sformatf("pin G%0d at %b, pins %b: S%0d is %b, expected x", p, bad, pins, j, S[j]));
              check(SB[j] === 1'bx, $sformatf("pin G%0d at %b, pins %b: SB%0d is %b, expected x", p, bad, pins, j, SB[j]));
            end else begin
              check(S[j] === 1'b0, $sformatf("pin G%0d at %b, pins %b: S%0d is %b, expected 0", p, bad, pins, j, S[j]));
              check(SB[j] === 1'b1, $sformatf("pin G%0d at %b, pins %b: SB%0d is %b, expected 1", p, bad, pins, j, SB[j]));
            end
          end
        end
    {G2, G1, G0} = 3'bxxx;
    #1;
    for (int j = 0; j < 8; j++) begin
      check(S[j] === 1'bx, $sformatf("pins xxx: S%0d is %b, expected x", j, S[j]));
      check(SB[j] === 1'bx, $sformatf("pins xxx: SB%0d is %b, expected x", j, SB[j]));
    end

    // 4. gain at 1 MHz, codes up, then in jumps
    for (int k = 0; k < 8; k++) begin
      set_code(k);
      gain_db(g);
      $display("gain_c%0d_db = %.4f", k, g);
      check(g > 3.0 * k - TOL_DB && g < 3.0 * k + TOL_DB,
            $sformatf("code %0d: gain %.4f dB, expected %0d +/- %.1f dB", k, g, 3 * k, TOL_DB));
    end
    foreach (order[i]) begin
      set_code(order[i]);
      gain_db(g);
      check(g > 3.0 * order[i] - TOL_DB && g < 3.0 * order[i] + TOL_DB,
            $sformatf("code %0d after a jump: gain %.4f dB, expected %0d +/- %.1f dB",
                      order[i], g, 3 * order[i], TOL_DB));
    end

    // 5. power-down with the codes, and the wake
    for (int k = 0; k < 8; k++) begin
      PD = 1'b1;
      #10 set_code(k);
      #100;
      check(voutp == 0.0 && voutn == 0.0 ? 1'b1 : 1'b0,
            $sformatf("code %0d in power-down: OUTP %.6f V", k, voutp));
      check(voutn == 0.0, $sformatf("code %0d in power-down: OUTN %.6f V", k, voutn));
      PD = 1'b0;
      #2000;
      check((voutp + voutn) / 2.0 > 1.1 - 0.01 && (voutp + voutn) / 2.0 < 1.1 + 0.01,
            $sformatf("code %0d, 2 us after PD falls: common mode %.4f V, expected 1.1 +/- 0.01 V",
                      k, (voutp + voutn) / 2.0));
      gain_db(g, 1);
      check(g > 3.0 * k - TOL_DB && g < 3.0 * k + TOL_DB,
            $sformatf("code %0d from 2 us after PD falls: gain %.4f dB, expected %0d +/- %.1f dB",
                      k, g, 3 * k, TOL_DB));
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("logic_tb done");
    $finish;
  end
endmodule
