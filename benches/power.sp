redfern-vga power: idle supply power from a transient (row power, at typical)
* Code 7, inputs at 0.9 V, no signal. The supply current includes IREF (its source hangs on vdd).
* A transient, not an operating point, gives the current (a failed operating point would
* silently be a transient one); the average over its second half is the figure.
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n 2u
let ivdd = -i(vdd)
let vvdd = v(vdd)
wrdata power.txt ivdd vvdd
.endc
.end
