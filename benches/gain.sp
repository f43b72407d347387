redfern-vga gain: AC gain at every code, input to buffered output (rows gain, step_min, step_max, bandwidth, peaking)
* The channel at the corner's supply; a 1 V differential AC input (0.5 V a side in opposite
* phase) at 0.9 V common mode; the pins set code by code with DC levels. For each code the
* differential output h = v(outp) - v(outn) is written to gain_cK.txt; benches/measure.py gives
* the gain at 1 MHz per code, the largest error against 3k dB, the steps, the -3 dB
* bandwidth at code 7, and the peaking (largest rise above the 1 MHz value, any code).
.include cells/vga_channel.spice
.include benches/channel_env.inc
.include benches/pins_env.inc
.include benches/zcap_hold.inc
VDD vdd 0 {vdd}
IREF vdd iref 50u
VINP inp_s 0 dc 0.9 ac 0.5
VINN inn_s 0 dc 0.9 ac 0.5 180
VG0 g0_s 0 dc 0
VG1 g1_s 0 dc 0
VG2 g2_s 0 dc 0
* zcap's centres, each tied to its own Z by 1 Mohm (benches/zcap_hold.inc: why, and the cost,
* about 0.01 dB at every code; review R21). The selected code's pull-downs win over the 1 Mohm and
* keep that code's centres near VSS; only the other codes' centres sit at their Z level, as a
* supply ramp leaves them. So the peaking row reads each code with its own centres where its
* pull-downs hold them, not the state just after a change of code. run.log prints the levels at
* the operating point, at code 0: code 0's centres at its pull-downs' level, code 7's at the
* hold's, a little under Z (hot leakage through the 1 Mohm), which shows that the names reach the
* centres. Nodes by their flattened names (the channel is Xdut in benches/pins_env.inc).
XH xdut.xcore.xzc.p0 xdut.xcore.xzc.n0 xdut.xcore.xzc.p1 xdut.xcore.xzc.n1
+ xdut.xcore.xzc.p2 xdut.xcore.xzc.n2 xdut.xcore.xzc.p3 xdut.xcore.xzc.n3
+ xdut.xcore.xzc.p4 xdut.xcore.xzc.n4 xdut.xcore.xzc.p5 xdut.xcore.xzc.n5
+ xdut.xcore.xzc.p6 xdut.xcore.xzc.n6 xdut.xcore.xzc.p7 xdut.xcore.xzc.n7
+ xdut.xcore.zp xdut.xcore.zn zcap_hold

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
* the held levels at code 0, in run.log
print v(xdut.xcore.zp) v(xdut.xcore.zn) v(xdut.xcore.xzc.p0) v(xdut.xcore.xzc.n0) v(xdut.xcore.xzc.p7) v(xdut.xcore.xzc.n7)
let vd = v(vdd)
set vdv = "$&vd"
foreach code 0 1 2 3 4 5 6 7
  let b0 = ($code - 2*floor($code/2)) * $vdv
  let b1 = (floor($code/2) - 2*floor($code/4)) * $vdv
  let b2 = floor($code/4) * $vdv
  alter vg0 dc = $&b0
  alter vg1 dc = $&b1
  alter vg2 dc = $&b2
  ac dec 20 1e4 1e10
  let h = v(outp) - v(outn)
  wrdata gain_c{$code}.txt h
end
.endc
.end
