redfern-vga startup: the constant-gm loop released from an operating point held at its off rails
* The bias cell's constant-gm loop (XGA, XGB1..4, XRS, XGP1/2) has a zero-current state besides
* its working point, and an operating point alone does not show which one the loop takes: ngspice
* found the working point from a .nodeset at the off rails even with the start-up removed (a
* guess, not a state). So the loop is held: .ic sets VBG at VDD (the gm units off) and the diode's
* gate vgn at VSS, the transient's operating point solves the channel with those two nodes held
* there, and at t = 0 they are released with the supply already up, as after a wake from
* power-down (review R23). Without a start-up the loop stays in its zero-current state (nA; hot
* leakage alone starts it at ff, 125 C).
* Prints the loop's current i_loop_ua 3 us after the release (the diode XGA's drain current; the
* row startup reads it), its value at release (i_loop_start_ua), the time to 10 uA (t_up) and
* VBG. It names no start-up device, so that the bench runs the same with the start-up left out
* (the planted fault); what the start-up draws once the loop runs is the bias bench's
* i_startup_ua.
* The whole channel at code 7, inputs at 0.9 V; {vdd} is the corner's supply, given by signoff.
.include cells/vga_channel.spice
.include benches/channel_env.inc
.include benches/pins_env.inc
VDD vdd 0 {vdd}
IREF vdd iref 50u
VINP inp_s 0 dc 0.9
VINN inn_s 0 dc 0.9
VG0 g0_s 0 dc {vdd}
VG1 g1_s 0 dc {vdd}
VG2 g2_s 0 dc {vdd}
.ic v(xdut.xcore.vbg)={vdd} v(xdut.xcore.xbias.vgn)=0

.control
set num_threads=1
save v(xdut.xcore.vbg) @m.xdut.xcore.xbias.xga.msky130_fd_pr__nfet_01v8_lvt[id]
tran 2n 3u
let iloop = @m.xdut.xcore.xbias.xga.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
meas tran i_loop_start_ua find iloop at=1n
meas tran i_loop_ua find iloop at=3u
meas tran vbg_v find v(xdut.xcore.vbg) at=3u
* the time to 10 uA: none where the loop stays off (listed in the bench's may_fail)
meas tran t_up when iloop=10 rise=1
.endc
.end
