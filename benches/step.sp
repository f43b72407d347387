redfern-vga step: small-signal step response of the channel at codes 7 and 0 (datasheet curve)
* A differential step through the 100 ohm sources of channel_env.inc, a linear 1 ns edge from
* tstep = 20 ns (+vid/2 on INP, -vid/2 on INN about 0.9 V), outputs into 1 pF each. The step's
* size is set per code so that the output moves by 0.1 V differential at the nominal gain (vid =
* 0.1 V x 10^(-3k/20)): small against the 1 Vppd swing, so the response is the linear one.
* Each code runs 20 + 400 ns and writes time, vod = v(outp) - v(outn) and vid = v(inp) - v(inn)
* (at the conveyors' inputs) to step_cK.txt; benches/measure.py step reads the initial and final
* levels, the 10-90% rise, the overshoot and the settling to 1% and 0.1% of the step.
* The times below and those written to step_par.txt must agree (both here).
.include cells/vga_channel.spice
.include benches/channel_env.inc
.include benches/pins_env.inc
VDD vdd 0 {vdd}
IREF vdd iref 50u
VINP inp_s 0 pwl(0 0.9 20n 0.9 21n 0.9)
VINN inn_s 0 pwl(0 0.9 20n 0.9 21n 0.9)
VG0 g0_s 0 dc 0
VG1 g1_s 0 dc 0
VG2 g2_s 0 dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vd = v(vdd)
set vdv = "$&vd"
foreach code 7 0
  let b0 = ($code - 2*floor($code/2)) * $vdv
  let b1 = (floor($code/2) - 2*floor($code/4)) * $vdv
  let b2 = floor($code/4) * $vdv
  alter vg0 dc = $&b0
  alter vg1 dc = $&b1
  alter vg2 dc = $&b2
  let h = 0.05 * 10^(-3 * $code / 20)
  let hi = 0.9 + h
  let lo = 0.9 - h
  alter @vinp[pwl] = [ 0 0.9 20n 0.9 21n $&hi ]
  alter @vinn[pwl] = [ 0 0.9 20n 0.9 21n $&lo ]
  tran 0.02n 420n 0 0.02n
  let vod = v(outp) - v(outn)
  let vid = v(inp) - v(inn)
  wrdata step_c{$code}.txt vod vid
end
setplot new
let idx = 0
let tstep = 20e-9
let tedge = 1e-9
wrdata step_par.txt idx tstep tedge
.endc
.end
