// vga_model: real-number model of one redfern-vga channel (behavioural, not synthesisable)
//
// Compiled with iverilog -g2012. Gain per code, one pole, an input-referred offset, a cubic term
// per code, clipping and power-down, each term named after the block that makes it and the block bench that measures
// it (model/model_bench.py derives the parameter file from those benches at one corner).
//
// The circuit, per side (cells/vga_channel.spice):
//   INP -> Y of conveyor P; the conveyor's loop holds its sense input XS (through the sense gate,
//   which carries only gate current) at Y, and XS sits on the selected leg's end a_k, so the
//   leg end follows the input:  v_a = alpha v_y - r_x i_x.
//   alpha is the conveyor's voltage transfer (ccii bench, vxvy_open), r_x its X resistance as
//   the loop leaves it (ccii bench, rx_ohm). The force gates between X and the leg ends sit
//   inside the loop, so they drop out; the loop holds the resistance between the sensed leg
//   ends, R_k (rx_array bench, rK_ohm: a_k to b_k, the Kelvin-sensed resistance).
//   With the two sides in antiphase (v_aP - v_aN = alpha v_id - 2 r_x i_x) the leg carries
//       i_x = alpha v_id / (R_k + 2 r_x).
//   The X stage M5 sources i_x plus what X's own conductance g_x (the X sink and M5's stack)
//   draws as X swings by v_x = R_k i_x / 2 + R_f,k i_x (R_f,k the force gate), and the Z stage
//   M6, M5's replica on the same gate, copies the lot:
//       i_z = beta_k i_x,   beta_k = b + g_x (R_k/2 + R_f,k)
//   (b and g_x from the ccii bench's izix_c0 and izix_c7, two loads on X).
//   i_z flows into the Z load, Rz from Z to the zload's centre (a virtual ground for the
//   differential signal) in parallel with the Z side's own output resistance: R_z, as the
//   zload bench sees it (rz_diff_ohm / (2 A_buf)). The PMOS follower adds its gain A_buf
//   (outbuf bench, gain_1mhz):
//       v_od = 2 A_buf R_z i_z = G_k v_id,   G_k = alpha beta_k 2 R_z A_buf / (R_k + 2 r_x)
//   Nominal: alpha = beta_k = A_buf = 1, r_x = 0, R_z = 1 kohm, R_k = 2 kohm 10^(-3k/20):
//   G_k = 10^(3k/20), 3k dB.
//
// The model's chain, per time step DT (the equations in the body below):
//   1. clipping: each leg end follows its input only within +/- vclip of the 0.9 V common mode
//      (the room X has above the leg end before M5 and Mc5 leave saturation: rx_array bench,
//      xhead_mv, at code 0 and full current), e_p = clip(v_inp - 0.9), e_n = clip(v_inn - 0.9);
//   2. offset and gain: x = G_k / A_buf (e_p - e_n - vos), the differential Z voltage; with no
//      leg selected x = 0, with two legs their conductances add (G = sum of their G_k);
//   3. one pole at fp: dy/dt = 2 pi fp (x - y), integrated exactly over each step. fp is the
//      -3 dB frequency of the two conveyors at code 7 with the drawn array and the real Z side
//      (ccii_pole bench: the follower loops on the array's capacitance, the copy of X's
//      capacitive current into Z and zcap's pole on it, the buffers and their loads); every code
//      shares it (the channel's own response, shaped per code by zcap, is not modelled);
//   4. the cubic, per side: u = y / 2 (the Z excursion),
//          v_out = A_buf (u + (k3 + s k3x_m) u^3 + s k3xq_m / (3 w0) d(u^3)/dt),   w0 = 2 pi 1 MHz;
//      k3 is the buffer's (outbuf bench); k3x_k + j k3xq_k the cubic at Z at code k (ccii_hd3
//      bench: the two conveyors with the drawn array at code k and the real Z side, 0.5 Vppd
//      out, 1 MHz; 4 P3 / P1^3 of the Z excursion a side), one pair a code. It holds what the
//      conveyors make between the inputs and Z at that code: M5's large-signal error, which
//      their X loops hold down less at 1 MHz than at DC; the Z side's own (M6 and the sink with
//      Z swinging); and the force gates' nonlinear drop, which puts a third harmonic on X that
//      M6 copies into Z through X's capacitance and conductance. That last one sets code 0 at
//      full output (the force gate carried by its PMOS at the top of the swing and its NMOS at
//      the bottom: at ss_cold X swings with -34 dBc of third harmonic and Z with -53 dBc), and
//      it is why a law over the codes from code 7's cubic does not hold (the cubic at Z at
//      ss_cold falls from code 7 to a null near code 3 and rises again to code 0). Its
//      quadrature part, the copy through X's capacitance and the loops' lag, enters through
//      the derivative, which gives j k3xq_k at 1 MHz and grows with frequency.
//      With one leg selected (every state of the decoder) m = k and s = 1. With several
//      legs, m is the selected leg of least resistance and s = (R_m + 2 r_x) / (R_eq + 2 r_x),
//      R_eq = 1 / sum(1 / R_k) over the selected legs: the X loop's law for a lower parallel
//      resistance (no leg: s = 0). The two sides are in antiphase, so the cubic stays and even
//      terms cancel: v_outp = vocm + v_out, v_outn = vocm - v_out. At a per-side Z amplitude u,
//      1 MHz,
//          HD3 = |k| u^2 / 4 / |1 + (3 Re k + j Im k) u^2 / 4|,   k = k3 + s (k3x_m + j k3xq_m).
//   5. power-down: while pd is 1 both outputs are 0 V (the channel pulls OUTP and OUTN to VSS),
//      the pole's state is cleared and the wake state w is 0. After pd falls w returns as
//          dw/dt = (1 - w) / TWAKE,   v_outp = w (vocm + v_out),   v_outn = w (vocm - v_out),
//      so the output common mode and the gain come back together with the time constant
//      TWAKE (a module parameter, 350 ns by default). The number is the model's own, not a
//      block bench's (a wake is the whole channel's); the architecture gives the wake as at most
//      2 us to within 10 mV of VCMREF and 0.1 dB of the gain, and the channel's wake bench reads
//      0.85 to 1.05 us, so the model's 1.6 us is the slower (docs/model.md, Power-down).
//      350 ns leaves 1.1 V e^(-2 us / 350 ns) = 3.6 mV and 20 log10(1 - e^(-5.71)) = -0.029 dB
//      at 2 us (2 us is 5.7 time constants); the 10 mV bound alone would allow 425 ns. The
//      model starts powered up (w = 1) unless pd is 1 at its first step.
//   A select line or pd at X or Z gives NaN outputs: an unknown gain is never a number.
`timescale 1ns/1ps
module vga_model #(
  parameter real TWAKE = 350.0e-9   // wake time constant after pd falls, s (the model's own)
) (
  input  real        vinp,   // input voltages, V (0.9 V common mode)
  input  real        vinn,
  input  logic [7:0] s,      // leg select from the decoder, s[k] = S_k (one-hot)
  input  logic       pd,     // power-down, 1 = down (outputs at 0 V)
  output real        voutp,  // output voltages, V
  output real        voutn
);
// With no parameter file given, the model holds nominal parameters: gain per code
// 10^(3k/20) (k = the set bit), a pole near the channel's, zero offset, a small cubic term,
// clipping near the channel's swing. A plusarg +model_params=FILE loads derived ones.
// No leg selected gives zero differential gain; two legs give the sum of their conductances.

  localparam real VICM = 0.9;    // input common mode of the benches, V
  localparam real DT   = 0.05;   // time step, ns (a fiftieth of the period at 400 MHz)
  localparam real PI   = 3.14159265358979;

  // ---- parameters, nominal values (a parameter file replaces every one of them) ----
  real alpha;      // conveyor voltage transfer v_x / v_y
  real r_x;        // conveyor X resistance, ohm
  real rk [0:7];   // Kelvin-sensed leg resistance R_k, ohm
  real rf [0:7];   // force-gate resistance R_f,k, ohm (enters through beta_k only)
  real b0;         // current transfer i_z / i_x with X at AC ground (no X swing)
  real gx;         // X node's own conductance (X sink and M5's stack), S
  real rz;         // Z load per side as the Z node sees it, ohm
  real abuf;       // output buffer gain
  real fp;         // the pole, Hz
  real vos;        // input-referred differential offset, V
  real k3;         // buffer cubic coefficient, 1/V^2, against the per-side Z excursion
  real k3x  [0:7]; // cubic at Z at code k, in phase at 1 MHz, 1/V^2, same excursion
  real k3xq [0:7]; // cubic at Z at code k, in quadrature at 1 MHz, 1/V^2
  real vclip;      // leg-end excursion limit per side, V
  real vocm;       // output common mode, V

  integer k;
  initial begin
    alpha = 1.0;
    r_x   = 0.0;
    for (k = 0; k < 8; k = k + 1) begin
      rk[k] = 2000.0 * 10.0 ** (-3.0 * k / 20.0);
      rf[k] = 0.0;
    end
    b0    = 1.0;
    gx    = 0.0;
    rz    = 1000.0;
    abuf  = 1.0;
    fp    = 70.0e6;    // the channel's code-7 bandwidth is 72.6 MHz at tt (gain bench)
    vos   = 0.0;
    k3    = -0.03;     // the buffer's curvature at tt: HD3 -78 dBc at 0.125 V a side
    // the cubic at Z: code 7's near the conveyor's at tt (with k3, HD3 -70.3 dBc at 0.125 V a
    // side), the other codes scaled from it by R_7 / R_k (nominal values only; a parameter
    // file gives each code its own)
    for (k = 0; k < 8; k = k + 1) begin
      k3x[k]  = -0.025 * rk[7] / rk[k];
      k3xq[k] = -0.055 * rk[7] / rk[k];
    end
    vclip = 0.4;       // the leg ends' room at tt, about 0.4 V a side
    vocm  = 1.1;       // VCMREF
    load_params();
  end

  // ---- parameter file: one "name value" a line; "#" starts a comment line. Every parameter
  // ---- must appear exactly once; an unknown name, a garbled line or a missing parameter is fatal.
  localparam integer NPAR = 43;
  task automatic load_params;
    reg [8*1024-1:0] fname;
    reg [8*256-1:0]  line;
    reg [8*64-1:0]   name;
    reg [8*64-1:0]   extra;
    real             v;
    integer          fd, n, lineno, idx, j;
    integer          seen [0:NPAR-1];
    begin
      if ($value$plusargs("model_params=%s", fname)) begin
        for (j = 0; j < NPAR; j = j + 1) seen[j] = 0;
        fd = $fopen(fname, "r");
        if (fd == 0) $fatal(1, "vga_model: cannot open parameter file %0s", fname);
        lineno = 0;
        while ($fgets(line, fd)) begin
          lineno = lineno + 1;
          name = 0;
          n = $sscanf(line, "%s %g %s", name, v, extra);
          if (n <= 0 || first_char(name) == "#") continue;
          if (n != 2) $fatal(1, "vga_model: %0s:%0d: expected \"name value\"", fname, lineno);
          if (v != v) $fatal(1, "vga_model: %0s:%0d: %0s is not a number", fname, lineno, name);
          idx = -1;
          case (name)
            "alpha":     begin idx = 0;  alpha = v; end
            "r_x_ohm":   begin idx = 1;  r_x   = v; end
            "b0":        begin idx = 2;  b0    = v; end
            "gx_s":      begin idx = 3;  gx    = v; end
            "rz_ohm":    begin idx = 4;  rz    = v; end
            "abuf":      begin idx = 5;  abuf  = v; end
            "fp_hz":     begin idx = 6;  fp    = v; end
            "vos_v":     begin idx = 7;  vos   = v; end
            "k3_per_v2": begin idx = 8;  k3    = v; end
            "vclip_v":   begin idx = 9;  vclip = v; end
            "vocm_v":    begin idx = 10; vocm  = v; end
            "rk0_ohm": begin idx = 11; rk[0] = v; end
            "rk1_ohm": begin idx = 12; rk[1] = v; end
            "rk2_ohm": begin idx = 13; rk[2] = v; end
            "rk3_ohm": begin idx = 14; rk[3] = v; end
            "rk4_ohm": begin idx = 15; rk[4] = v; end
            "rk5_ohm": begin idx = 16; rk[5] = v; end
            "rk6_ohm": begin idx = 17; rk[6] = v; end
            "rk7_ohm": begin idx = 18; rk[7] = v; end
            "rf0_ohm": begin idx = 19; rf[0] = v; end
            "rf1_ohm": begin idx = 20; rf[1] = v; end
            "rf2_ohm": begin idx = 21; rf[2] = v; end
            "rf3_ohm": begin idx = 22; rf[3] = v; end
            "rf4_ohm": begin idx = 23; rf[4] = v; end
            "rf5_ohm": begin idx = 24; rf[5] = v; end
            "rf6_ohm": begin idx = 25; rf[6] = v; end
            "rf7_ohm": begin idx = 26; rf[7] = v; end
            "k3x0_per_v2":  begin idx = 27; k3x[0]  = v; end
            "k3x1_per_v2":  begin idx = 28; k3x[1]  = v; end
            "k3x2_per_v2":  begin idx = 29; k3x[2]  = v; end
            "k3x3_per_v2":  begin idx = 30; k3x[3]  = v; end
            "k3x4_per_v2":  begin idx = 31; k3x[4]  = v; end
            "k3x5_per_v2":  begin idx = 32; k3x[5]  = v; end
            "k3x6_per_v2":  begin idx = 33; k3x[6]  = v; end
            "k3x7_per_v2":  begin idx = 34; k3x[7]  = v; end
            "k3xq0_per_v2": begin idx = 35; k3xq[0] = v; end
            "k3xq1_per_v2": begin idx = 36; k3xq[1] = v; end
            "k3xq2_per_v2": begin idx = 37; k3xq[2] = v; end
            "k3xq3_per_v2": begin idx = 38; k3xq[3] = v; end
            "k3xq4_per_v2": begin idx = 39; k3xq[4] = v; end
            "k3xq5_per_v2": begin idx = 40; k3xq[5] = v; end
            "k3xq6_per_v2": begin idx = 41; k3xq[6] = v; end
            "k3xq7_per_v2": begin idx = 42; k3xq[7] = v; end
            default: $fatal(1, "vga_model: %0s:%0d: unknown parameter %0s", fname, lineno, name);
          endcase
          if (seen[idx]) $fatal(1, "vga_model: %0s:%0d: %0s given twice", fname, lineno, name);
          seen[idx] = 1;
        end
        $fclose(fd);
        for (j = 0; j < NPAR; j = j + 1)
          if (!seen[j]) $fatal(1, "vga_model: %0s lacks parameter number %0d", fname, j);
        if (fp <= 0.0 || rz <= 0.0 || vclip <= 0.0)
          $fatal(1, "vga_model: %0s: fp_hz, rz_ohm and vclip_v must be positive", fname);
      end
    end
  endtask

  // the first character of a %s field (right-justified in its vector)
  function automatic [7:0] first_char(input [8*64-1:0] w);
    integer i;
    begin
      first_char = 8'd0;
      for (i = 0; i < 64; i = i + 1)
        if (w[8*i +: 8] != 8'd0) first_char = w[8*i +: 8];
    end
  endfunction

  function automatic real clip(input real v, input real lim);
    clip = (v > lim) ? lim : ((v < -lim) ? -lim : v);
  endfunction

  // G_k / A_buf: the differential Z voltage per volt of v_id through leg k
  function automatic real z_gain(input integer kk);
    real beta;
    begin
      beta   = b0 + gx * (rk[kk] / 2.0 + rf[kk]);
      z_gain = alpha * beta * 2.0 * rz / (rk[kk] + 2.0 * r_x);
    end
  endfunction

  // ---- the time steps ----
  localparam real W0 = 2.0 * PI * 1.0e6;   // where k3xq is measured, rad/s
  real ep, en, g, gl, sx, x, y, u, u3, u3_last, vo, a_pole, w, a_wake;
  integer m;
  logic unknown;
  initial begin
    y = 0.0;
    u3_last = 0.0;
    w = 1.0;
    #0;
    a_pole = 1.0 - $exp(-2.0 * PI * fp * DT * 1.0e-9);
    a_wake = 1.0 - $exp(-DT * 1.0e-9 / TWAKE);
    voutp = (pd === 1'b1) ? 0.0 : vocm;
    voutn = voutp;
    forever begin
      #(DT);
      // 1. the leg ends follow the inputs within +/- vclip
      ep = clip(vinp - VICM, vclip);
      en = clip(vinn - VICM, vclip);
      // 2. offset and gain, summed over the selected legs; their conductance and the leg of
      //    least resistance (m) for the cubic at Z
      g = 0.0;
      gl = 0.0;
      m = -1;
      unknown = (pd !== 1'b0 && pd !== 1'b1);
      for (k = 0; k < 8; k = k + 1) begin
        if (s[k] === 1'b1) begin
          g = g + z_gain(k);
          gl = gl + 1.0 / rk[k];
          if (m < 0 || rk[k] < rk[m]) m = k;
        end else if (s[k] !== 1'b0) unknown = 1'b1;
      end
      x = g * (ep - en - vos);
      // 5. power-down: the pole's state cleared and the wake state at 0 while down; after pd
      //    falls, w returns to 1 with TWAKE (exact over each step)
      if (pd === 1'b1) begin
        y = 0.0;
        u3_last = 0.0;
        w = 0.0;
      end else
        w = w + a_wake * (1.0 - w);
      // 3. one pole
      if (pd !== 1'b1) y = y + a_pole * (x - y);
      // 4. the cubic, the two sides in antiphase: code m's cubic at Z, s = (R_m + 2 r_x) /
      //    (R_eq + 2 r_x) with R_eq = 1 / gl (1 with one leg), written so that no leg (gl = 0)
      //    gives s = 0
      u  = y / 2.0;
      u3 = u * u * u;
      if (m < 0)
        vo = abuf * (u + k3 * u3);
      else begin
        sx = (rk[m] + 2.0 * r_x) * gl / (1.0 + 2.0 * r_x * gl);
        vo = abuf * (u + (k3 + sx * k3x[m]) * u3
                     + sx * k3xq[m] / (3.0 * W0) * (u3 - u3_last) / (DT * 1.0e-9));
      end
      u3_last = u3;
      if (unknown) begin
        voutp = $sqrt(-1.0);
        voutn = $sqrt(-1.0);
      end else begin
        voutp = w * (vocm + vo);
        voutn = w * (vocm - vo);
      end
    end
  end
endmodule
