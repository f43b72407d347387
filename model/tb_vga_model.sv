// tb_vga_model: self-checking bench of the real-number model (model/vga_model.sv)
//
// Two runs (make model-test):
//   +expect=nominal  no parameter file: the model's nominal parameters
//   +expect=case     +model_params=tests/cases/model_params_check.txt, unequal values chosen so
//                    that every term shows (alpha 0.98, r_x 10 ohm, b0 1.02, g_x 20 uS, R_z 990
//                    ohm, A_buf 0.95, fp 20 MHz, vos 2 mV, k3 -0.5 /V^2, k3x -1.2 /V^2, k3xq
//                    +0.9 /V^2 at code 7, vclip 0.2 V, vocm 1.0 V, R_k 2000 1400 1000 700 500 350
//                    250 180 ohm, R_f 20 18 16 14 12 10 8 6 ohm; the cubic at Z of every other
//                    code is code 7's times s_k = (R_7 + 2 r_x) / (R_k + 2 r_x), except code 3's,
//                    -2.0 - 0.5j /V^2, which no such law gives)
// The cubic at a per-side Z amplitude a (after the pole) and DC level u_dc, 1 MHz: with
// k = k3 + s (k3x + j k3xq), s = (R_7 + 2 r_x) / (R_k + 2 r_x), the third harmonic is k a^3 / 4
// and the fundamental a (1 + (3 Re k + j Im k)(u_dc^2 + a^2 / 4)); its phase against three times
// the fundamental's, as tone() reads it (sine phases), is arg(k) - 180 deg.
// Power-down (both runs, every code): with pd high both outputs must be exactly 0 V whatever the
// input; 2 us after pd falls the output common mode is vocm (1 - e^(-2 us / TWAKE)) and the gain
// over the next whole period of a 1 MHz tone is the code's own times the mean of w = 1 - e^(-t /
// TWAKE) over 2 to 3 us (nominal) or 4 to 5 us (case, where the offset's DC output would leak in
// earlier). TWAKE = 350 ns: e^(-2/0.35) = 0.0032967, so the common mode is 1.0963716 V
// (vocm 1.1) or 0.9967015 V (vocm 1.0), within 10 mV of vocm, and the mean of w is 1 - 0.35
// (e^(-2/0.35) - e^(-3/0.35)) = 0.9989118, -0.009457 dB (TWAKE twice as long: -0.27 dB; no reset
// in power-down: 0 dB, 0.0095 dB off).
// Each check compares a figure measured on the model's outputs with a known answer worked out
// by hand from the parameters (the arithmetic is in the comments); the tolerances are far under
// a factor of 2 (6 dB) and a sign. Every check is printed; the bench ends with the count of
// failures and $fatal when it is not zero.
`timescale 1ns/1ps
module tb_vga_model;
  real vinp, vinn, voutp, voutn;
  logic [7:0] s;
  logic pd;
  vga_model dut (.vinp(vinp), .vinn(vinn), .s(s), .pd(pd), .voutp(voutp), .voutn(voutn));

  localparam real PI = 3.14159265358979;
  localparam real TS = 0.05;   // the model's step, ns

  integer failures = 0, checks = 0;
  reg [8*16-1:0] mode;

  task automatic check(input string what, input real got, input real want, input real tol);
    begin
      checks = checks + 1;
      if (!(got == got) || $abs(got - want) > tol) begin
        failures = failures + 1;
        $display("FAIL %0s: %.6f, expected %.6f +/- %.6f", what, got, want, tol);
      end else
        $display("ok   %0s: %.6f, expected %.6f +/- %.6f", what, got, want, tol);
    end
  endtask

  // an output that must not be a number (an unknown select line or pd gives NaN)
  task automatic check_nan(input string what, input real got);
    begin
      checks = checks + 1;
      if (got == got) begin
        failures = failures + 1;
        $display("FAIL %0s: output %.6f is a number", what, got);
      end else
        $display("ok   %0s: output is NaN", what);
    end
  endtask

  // one tone: 0.9 V +/- amp/2 sin(w t) a side; returns the gain (dB) and phase (deg) of v_od
  // against v_id at f, HD3 (dBc) and the phase of the third harmonic against three times the
  // fundamental's (deg, wrapped to +/-180: 0 when the cubic compresses, 180 when it expands)
  task automatic tone(input [7:0] sel, input real amp, input real freq, input integer settle,
                      input integer cycles, output real g_db, output real ph_deg,
                      output real hd3_dbc, output real ph3_deg);
    real w, t, vod, vid, o1c, o1s, o3c, o3s, i1c, i1s, a1, ai, a3, p1, pi1, p3;
    integer i, n, npts;
    begin
      s = sel;
      w = 2.0 * PI * freq * 1.0e-9;
      npts = $rtoi(cycles / (freq * 1.0e-9) / TS + 0.5);
      n = $rtoi(settle / (freq * 1.0e-9) / TS + 0.5);
      o1c = 0; o1s = 0; o3c = 0; o3s = 0; i1c = 0; i1s = 0;
      for (i = 0; i < n + npts; i = i + 1) begin
        t = i * TS;
        vinp = 0.9 + amp / 2.0 * $sin(w * t);
        vinn = 0.9 - amp / 2.0 * $sin(w * t);
        #(TS);
        if (i >= n) begin
          vod = voutp - voutn;
          vid = vinp - vinn;
          o1c = o1c + vod * $cos(w * t);     o1s = o1s + vod * $sin(w * t);
          o3c = o3c + vod * $cos(3.0 * w * t); o3s = o3s + vod * $sin(3.0 * w * t);
          i1c = i1c + vid * $cos(w * t);     i1s = i1s + vid * $sin(w * t);
        end
      end
      a1 = $sqrt(o1c * o1c + o1s * o1s);
      ai = $sqrt(i1c * i1c + i1s * i1s);
      a3 = $sqrt(o3c * o3c + o3s * o3s);
      p1 = $atan2(o1c, o1s); pi1 = $atan2(i1c, i1s); p3 = $atan2(o3c, o3s);
      g_db    = 20.0 * $log10(a1 / ai);
      ph_deg  = (p1 - pi1) * 180.0 / PI;
      hd3_dbc = 20.0 * $log10((a3 > 1.0e-30 ? a3 : 1.0e-30) / a1);
      ph3_deg = (p3 - 3.0 * p1) * 180.0 / PI;
      while (ph3_deg > 180.0) ph3_deg = ph3_deg - 360.0;
      while (ph3_deg < -180.0) ph3_deg = ph3_deg + 360.0;
    end
  endtask

  // a DC input held for 200 ns (over 20 time constants of either pole): v_od at the end
  task automatic dc(input [7:0] sel, input real vp, input real vn, output real vod);
    begin
      s = sel; vinp = vp; vinn = vn;
      #(200.0);
      vod = voutp - voutn;
    end
  endtask

  // power-down at code k, then a wake: the outputs at 0 V in power-down with 0.1 V in, then, with
  // no differential input, 2 us after pd falls the common mode, then the gain of a 1 mV tone
  // over one period from t_gain (2 us after the fall, or later) against want_db, the code's own
  // gain less the mean wake over that period
  task automatic pd_wake(input integer kk, input real cm_want, input real t_gain,
                         input real want_db);
    real gw, phw, h3w, p3w;
    begin
      s = 8'b1 << kk; vinp = 0.95; vinn = 0.85; pd = 1'b1;
      #(100.0);
      check($sformatf("power-down, code %0d: OUTP (V)", kk), voutp, 0.0, 0.0);
      check($sformatf("power-down, code %0d: OUTN (V)", kk), voutn, 0.0, 0.0);
      vinp = 0.9; vinn = 0.9; pd = 1'b0;
      #(2000.0);
      check($sformatf("wake, code %0d: output common mode at 2 us (V)", kk),
            (voutp + voutn) / 2.0, cm_want, 1.0e-5);
      #(t_gain - 2000.0);
      tone(8'b1 << kk, 0.001, 1.0e6, 0, 1, gw, phw, h3w, p3w);
      check($sformatf("wake, code %0d: gain over one period from %0.0f ns (dB)", kk, t_gain), gw,
            want_db, 0.003);
      #(10000.0);   // settled again for what follows
    end
  endtask

  real g, ph, h3, p3, vod, vcm, gnom;
  integer k;
  real want_db [0:7];

  initial begin
    if (!$value$plusargs("expect=%s", mode)) $fatal(1, "tb_vga_model: needs +expect=nominal|case");
    vinp = 0.9; vinn = 0.9; s = 8'b0; pd = 1'b0;
    #(TS / 2.0);  // drive between the model's ticks

    if (mode == "nominal") begin
      // ---- gain per code: G_k = 2 Rz / R_k = 10^(3k/20), 3k dB; 10 mV at 1 MHz, where the
      // ---- 70 MHz pole takes 10 log10(1 + (1/70)^2) = 0.00089 dB (and the cubic, at code 7,
      // ---- u = 0.056 V, k = -0.055 - 0.055j: 3/4 Re k u^2 = -1.3e-4, 0.0011 dB)
      for (k = 0; k < 8; k = k + 1) begin
        tone(8'b1 << k, 0.01, 1.0e6, 1, 1, g, ph, h3, p3);
        check($sformatf("nominal gain, code %0d (dB)", k), g, 3.0 * k - 0.00089, 0.005);
      end
      // ---- the pole: at fp = 70 MHz, |H| = 1/sqrt(2), -3.0103 dB, and -45 deg (the step's
      // ---- half-sample delay moves the phase by 0.63 deg there); code 0, 10 mV
      tone(8'b1, 0.01, 70.0e6, 5, 7, g, ph, h3, p3);
      check("nominal pole: gain at 70 MHz (dB)", g, -3.0103, 0.02);
      check("nominal pole: phase at 70 MHz (deg)", ph, -45.0, 1.0);
      // ---- clipping: code 0, v_id = +1 V (each side 0.5 V off 0.9 V): both leg ends stop at
      // ---- +/- vclip = 0.4 V, Z differential 2 x 0.4 = 0.8 V, per side u = 0.4 V; the cubic
      // ---- at code 0: s = R_7 / R_0 = 10^(-21/20) = 0.0891251, k = -0.03 - 0.025 x 0.0891251 =
      // ---- -0.0322281 (at DC the quadrature term is 0): u + k u^3 = 0.4 - 0.0322281 x 0.064 =
      // ---- 0.3979374, v_od = 0.795875 V; and -0.795875 V (s taken as 1: 0.792960; s twice:
      // ---- 0.795590; s with its sign turned: 0.796445)
      dc(8'b1, 1.4, 0.4, vod);
      check("nominal clip, code 0, +1 V in (V)", vod, 0.795875, 0.0001);
      dc(8'b1, 0.4, 1.4, vod);
      check("nominal clip, code 0, -1 V in (V)", vod, -0.795875, 0.0001);
      // ---- HD3 of the cubic: code 7, u = 0.125 V a side (0.5 Vppd out): input 2 u / G_7 =
      // ---- 0.25 / 11.2202 = 0.022281 V; the pole, before the cubic, leaves u = 0.125 x
      // ---- 0.999898 = 0.1249872 at 1 MHz; k = -0.03 + (-0.025 - 0.055j) = -0.055 - 0.055j,
      // ---- |k| = 0.0777817: HD3 = |k| u^2/4 / |1 + (3 Re k + j Im k) u^2/4| = 3.03774e-4 /
      // ---- |0.999356 - 0.000215j| = -70.343 dBc (k3 alone: -78.62); the harmonic's phase
      // ---- arg(k) - 180 = -135 - 180 = -315, +45 deg, less three times the fundamental's
      // ---- turn (-0.012 deg): +45.04 deg (k3xq with its sign turned: -45)
      tone(8'b1 << 7, 0.022281, 1.0e6, 1, 1, g, ph, h3, p3);
      check("nominal HD3, code 7, 0.5 Vppd (dBc)", h3, -70.343, 0.05);
      check("nominal HD3 phase (deg)", p3, 45.04, 2.0);
      // ---- no leg: zero gain, v_od = 0 with 0.1 V in; common mode at vocm = 1.1 V
      dc(8'b0, 0.95, 0.85, vod);
      check("nominal, no leg: v_od (V)", vod, 0.0, 1.0e-12);
      vcm = (voutp + voutn) / 2.0;
      check("nominal output common mode (V)", vcm, 1.1, 1.0e-9);
      // ---- two legs, 0 and 7: conductances add, G = 1 + 11.2202 = 12.2202 (21.7414 dB, less
      // ---- the pole's 0.0009 dB at 1 MHz)
      tone(8'b1000_0001, 0.01, 1.0e6, 1, 1, g, ph, h3, p3);
      check("nominal, legs 0 and 7 (dB)", g, 21.7405, 0.005);
      // ---- a select line unknown: NaN outputs
      s = 8'b0000_000x; #(1.0);
      check_nan("nominal, select unknown", voutp);
      // ---- pd unknown: NaN outputs
      s = 8'b1; pd = 1'bx; #(1.0);
      check_nan("nominal, pd unknown", voutp);
      pd = 1'b0; #(200.0);
      // ---- power-down and wake at every code: the gain 3k dB less the pole's 0.00089 dB
      for (k = 0; k < 8; k = k + 1)
        pd_wake(k, 1.0963716, 2000.0, 3.0 * k - 0.00089 - 0.009457);
    end else if (mode == "case") begin
      // ---- gain per code: beta_k = b0 + g_x (R_k/2 + R_f,k), G_k = alpha beta_k 2 R_z A_buf /
      // ---- (R_k + 2 r_x), at 1 MHz less 10 log10(1 + (1/20)^2) = 0.010826 dB of the 20 MHz
      // ---- pole:
      // ----   code 0: beta 1.02 + 2e-5 x 1020 = 1.0404; G 0.98 x 1.0404 x 1980 x 0.95 / 2020
      // ----           = 0.949432, -0.450723 dB, at 1 MHz -0.461549 dB
      // ----   code 1: beta 1.03436, G 1.342760, 2.549139   code 2: 1.03032, 1.862031, 5.388911
      // ----   code 3: beta 1.02728, G 2.630094, 8.388598   code 4: 1.02524, 3.634436, 11.197915
      // ----   code 5: beta 1.02370, G 5.100184, 14.140891  code 6: 1.02266, 6.982041, 16.868822
      // ----   code 7: beta 1.02192, G 9.418934, 19.469209
      // ---- and the 2 mV offset puts u_dc = -G_k/A_buf vos/2 at the cubic, which moves the
      // ---- fundamental by |1 + (3 Re k + j Im k) u_dc^2| (a^2 of 1 mV is nothing): at code 7
      // ---- u_dc = -9.9147 mV, k = -1.7 + 0.9j: -0.004627 dB; code 6 -0.002077, code 5
      // ---- -0.000917, code 4 -0.000390, code 3 -0.000177, codes 0..2 under 0.0001 dB:
      // ---- (code 3: its own cubic at Z, k = -0.5 + (-2.0 - 0.5j) = -2.5 - 0.5j, u_dc =
      // ---- -2.76852 mV: -0.000499 dB)
      want_db[0] = -0.461566; want_db[1] = 2.549102; want_db[2] = 5.388833;
      want_db[3] = 8.388099; want_db[4] = 11.197525; want_db[5] = 14.139974;
      want_db[6] = 16.866745; want_db[7] = 19.464582;
      for (k = 0; k < 8; k = k + 1) begin
        tone(8'b1 << k, 0.001, 1.0e6, 1, 1, g, ph, h3, p3);
        check($sformatf("case gain, code %0d (dB)", k), g, want_db[k], 0.005);
      end
      // ---- the pole: -3.0103 dB and -45 deg at 20 MHz, relative to the code-3 gain G_3,
      // ---- 8.399424 dB
      tone(8'b1 << 3, 0.001, 20.0e6, 5, 7, g, ph, h3, p3);
      check("case pole: gain at 20 MHz less G_3 (dB)", g - 8.399424, -3.0103, 0.02);
      check("case pole: phase at 20 MHz (deg)", ph, -45.0, 1.0);
      // ---- offset: v_id = 0 at code 3: Z differential x = -G_3/A_buf vos = -2.768520 x 0.002 =
      // ---- -5.53704 mV, u = -2.76852 mV, v_od = 2 x 0.95 (u + k3 u^3) = -5.26017 mV
      dc(8'b1 << 3, 0.9, 0.9, vod);
      check("case offset, code 3, no input (mV)", vod * 1.0e3, -5.26017, 0.001);
      // ---- clipping at vclip = 0.2 V, code 0: the static cubic there k3 + s k3x with s =
      // ---- (180 + 20) / (2000 + 20) = 0.0990099: -0.5 - 0.118812 = -0.618812. +1 V in:
      // ---- x = G_0/A_buf (0.4 - 0.002) = 0.999402 x 0.398 = 0.397762, u = 0.198881, v_od =
      // ---- 1.9 (u - 0.618812 u^3) = 0.368625 V; -1 V in: x = 0.999402 x (-0.402) = -0.401760,
      // ---- v_od = -0.372141 V (k3 alone: 0.370401, -0.373971; s twice: 0.366845)
      dc(8'b1, 1.4, 0.4, vod);
      check("case clip, code 0, +1 V in (V)", vod, 0.368625, 0.0005);
      dc(8'b1, 0.4, 1.4, vod);
      check("case clip, code 0, -1 V in (V)", vod, -0.372141, 0.0005);
      // ---- HD3: code 7, u = 0.1 V a side: input 2 u A_buf / G_7 = 0.2 x 0.95 / 9.418934 =
      // ---- 0.0201721 V (offset 2 mV adds DC only, and even terms cancel);
      // ---- at 1 MHz the 20 MHz pole, before the cubic, leaves a = 0.1 x 0.998752 = 0.0998752;
      // ---- s = 1, k = -0.5 + (-1.2 + 0.9j) = -1.7 + 0.9j, |k| = 1.923538; u_dc = -9.91467 mV:
      // ---- HD3 = |k| a^2/4 / |1 + (3 Re k + j Im k)(u_dc^2 + a^2/4)| = 4.79689e-3 /
      // ---- |0.986780 + 0.002333j| = -46.265 dBc (k3 alone -58.05; k3x, k3xq twice -41.20);
      // ---- phase arg(k) - 180 less three times the fundamental's turn arg(0.986780 + 0.002333j)
      // ---- = 0.1355 deg: 152.103 - 180 - 0.406 = -28.30 deg (k3xq with its sign turned: +27.49)
      tone(8'b1 << 7, 0.0201721, 1.0e6, 1, 1, g, ph, h3, p3);
      check("case HD3, code 7, u = 0.1 V (dBc)", h3, -46.265, 0.05);
      check("case HD3 phase, code 7 (deg)", p3, -28.30, 2.0);
      // ---- HD3 at code 0: 0.3 V peak differential in (0.15 V a side, inside vclip): a = 0.15 x
      // ---- 0.999402 x 0.998752 = 0.1497233; s = 0.0990099, k = -0.5 + s (-1.2 + 0.9j) =
      // ---- -0.618812 + 0.089109j, |k| = 0.625195; u_dc = -0.999402 mV: HD3 = 3.50378e-3 /
      // ---- |0.989594 + 0.000499j| = -49.018 dBc (k3 alone -50.98; s twice -47.32; s with its
      // ---- sign turned -53.12; s taken as 1 -39.10); phase arg(k) - 180 less three times
      // ---- arg(0.989594 + 0.000499j) = 0.029 deg: -8.19 - 0.09 = -8.28 deg
      tone(8'b1, 0.3, 1.0e6, 1, 1, g, ph, h3, p3);
      check("case HD3, code 0, 0.3 V in (dBc)", h3, -49.018, 0.05);
      check("case HD3 phase, code 0 (deg)", p3, -8.28, 2.0);
      // ---- HD3 at code 3, its own cubic at Z (no law from code 7 gives it): u = 0.1 V a side:
      // ---- input 2 u A_buf / G_3 = 0.2 x 0.95 / 2.630094 = 0.0722408 V; a = 0.1 x 0.998752 =
      // ---- 0.0998752; k = -0.5 + (-2.0 - 0.5j) = -2.5 - 0.5j, |k| = 2.549510; u_dc = -2.76852
      // ---- mV: HD3 = |k| a^2/4 / |1 + (-7.5 - 0.5j)(u_dc^2 + a^2/4)| = -43.769 dBc (code 7's
      // ---- cubic scaled by s_3 = 200/720: -53.22); phase arg(k) - 180 less three times the
      // ---- fundamental's turn: 191.31 - 180 + 0.22 = +11.53 deg (k3xq3 with its sign turned:
      // ---- about -11.5)
      tone(8'b1 << 3, 0.0722408, 1.0e6, 1, 1, g, ph, h3, p3);
      check("case HD3, code 3, u = 0.1 V (dBc)", h3, -43.769, 0.05);
      check("case HD3 phase, code 3 (deg)", p3, 11.53, 2.0);
      // ---- two legs, 0 and 1: G = 0.949432 + 1.342760 = 2.292192, 7.205018 dB, at 1 MHz
      // ---- 7.194192 dB
      tone(8'b0000_0011, 0.001, 1.0e6, 1, 1, g, ph, h3, p3);
      check("case, legs 0 and 1 (dB)", g, 7.194192, 0.005);
      // ---- output common mode vocm = 1.0 V, no leg
      dc(8'b0, 0.9, 0.9, vod);
      vcm = (voutp + voutn) / 2.0;
      check("case output common mode (V)", vcm, 1.0, 1.0e-9);
      // ---- power-down and wake at every code, against the gains above (a 1 mV tone: the
      // ---- offset's share as in the gain checks). The gain from 4 us: with the 2 mV offset the
      // ---- output holds a DC level, which the wake scales as w, and from 2 us its tail would
      // ---- reach the fundamental (0.015 dB at code 7); from 4 us the mean wake is 1 - 0.35
      // ---- (e^(-4/0.35) - e^(-5/0.35)) = 1 - 3.8e-6 and that tail is 1e-4 of what it was at 2 us
      for (k = 0; k < 8; k = k + 1)
        pd_wake(k, 0.9967015, 4000.0, want_db[k]);
    end else
      $fatal(1, "tb_vga_model: +expect=%0s is neither nominal nor case", mode);

    $display("tb_vga_model %0s: %0d checks, failures = %0d", mode, checks, failures);
    if (failures != 0) $fatal(1, "tb_vga_model: %0d of %0d checks failed", failures, checks);
    $finish;
  end
endmodule
