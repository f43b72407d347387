// tb_model_tone: one tone through the model (a measurement bench, not a self-check)
//
// Plusargs: +code=K (0..7, one leg selected), +amp=V (differential input peak, V), +freq=HZ,
// +settle=N and +cycles=M (whole cycles: N to settle, M to analyse), and +model_params=FILE for
// the model. The input is 0.9 V +/- amp/2 sin(w t) a side. Over the M cycles the bench
// correlates v_od and v_id with sin and cos of the fundamental and of its third harmonic and
// prints, as "name = value":
//   gain_db    20 log10 |V_od(f) / V_id(f)|
//   phase_deg  phase of V_od(f) / V_id(f)
//   vod_ppd    2 |V_od(f)|, the output's fundamental, V peak-to-peak differential
//   hd3_dbc    20 log10 |V_od(3f)| / |V_od(f)|
// model/model_bench.py and scripts/model_records.py read them; a missing plusarg is fatal.
// With +dump=FILE (and +decim=N, default 1) the bench also writes, over the M cycles, every
// N-th sample as "t_s v_od" lines under a "time vod" header (the long spectrum's record).
`timescale 1ns/1ps
module tb_model_tone;
  real vinp, vinn, voutp, voutn;
  logic [7:0] s;
  vga_model dut (.vinp(vinp), .vinn(vinn), .s(s), .pd(1'b0), .voutp(voutp), .voutn(voutn));

  localparam real PI = 3.14159265358979;
  localparam real TS = 0.05;   // sample and drive step, ns, the model's own step

  integer code, settle, cycles, n, i, npts;
  real amp, freq, w, t, vod, vid;
  real o1c, o1s, o3c, o3s, i1c, i1s;
  real a_out, a_in, ph_out, ph_in, a3;
  reg [8*1024-1:0] dump;
  integer fd, decim;

  initial begin
    if (!$value$plusargs("code=%d", code) || !$value$plusargs("amp=%g", amp)
        || !$value$plusargs("freq=%g", freq) || !$value$plusargs("settle=%d", settle)
        || !$value$plusargs("cycles=%d", cycles))
      $fatal(1, "tb_model_tone: needs +code +amp +freq +settle +cycles");
    if (code < 0 || code > 7 || amp <= 0.0 || freq <= 0.0 || cycles < 1 || settle < 0)
      $fatal(1, "tb_model_tone: a plusarg is out of range");
    fd = 0;
    if (!$value$plusargs("decim=%d", decim)) decim = 1;
    if (decim < 1) $fatal(1, "tb_model_tone: +decim must be at least 1");
    if ($value$plusargs("dump=%s", dump)) begin
      fd = $fopen(dump, "w");
      if (fd == 0) $fatal(1, "tb_model_tone: cannot write %0s", dump);
      $fdisplay(fd, "time vod");
    end
    s = 8'b1 << code;
    w = 2.0 * PI * freq * 1.0e-9;   // rad/ns
    // whole cycles on the step grid: npts steps per analysis window
    npts = $rtoi(cycles / (freq * 1.0e-9) / TS + 0.5);
    if ($abs(npts * TS * freq * 1.0e-9 - cycles) > 1.0e-6)
      $fatal(1, "tb_model_tone: %0d cycles of %g Hz are not a whole number of %g ns steps",
             cycles, freq, TS);
    o1c = 0; o1s = 0; o3c = 0; o3s = 0; i1c = 0; i1s = 0;
    // drive half a step after the model's ticks, sample the outputs there too
    #(TS / 2.0);
    n = $rtoi(settle / (freq * 1.0e-9) / TS + 0.5);
    for (i = 0; i < n + npts; i = i + 1) begin
      t = $realtime;
      vinp = 0.9 + amp / 2.0 * $sin(w * t);
      vinn = 0.9 - amp / 2.0 * $sin(w * t);
      #(TS);
      if (i >= n) begin
        // the outputs now answer the input set one step ago (the model ticked in between)
        vod = voutp - voutn;
        vid = vinp - vinn;
        o1c = o1c + vod * $cos(w * t);
        o1s = o1s + vod * $sin(w * t);
        o3c = o3c + vod * $cos(3.0 * w * t);
        o3s = o3s + vod * $sin(3.0 * w * t);
        i1c = i1c + vid * $cos(w * t);
        i1s = i1s + vid * $sin(w * t);
        if (fd != 0 && (i - n) % decim == 0)
          $fdisplay(fd, "%.15e %.17e", (t - n * TS) * 1.0e-9, vod);
      end
    end
    if (fd != 0) $fclose(fd);
    a_out  = 2.0 / npts * $sqrt(o1c * o1c + o1s * o1s);
    a_in   = 2.0 / npts * $sqrt(i1c * i1c + i1s * i1s);
    a3     = 2.0 / npts * $sqrt(o3c * o3c + o3s * o3s);
    ph_out = $atan2(o1c, o1s);
    ph_in  = $atan2(i1c, i1s);
    if (a_in <= 0.0 || a_out <= 0.0) $fatal(1, "tb_model_tone: no fundamental");
    $display("gain_db = %.9g", 20.0 * $log10(a_out / a_in));
    $display("phase_deg = %.9g", (ph_out - ph_in) * 180.0 / PI);
    $display("vod_ppd = %.9g", 2.0 * a_out);
    $display("hd3_dbc = %.9g", 20.0 * $log10((a3 > 1.0e-30 ? a3 : 1.0e-30) / a_out));
    $finish;
  end
endmodule
