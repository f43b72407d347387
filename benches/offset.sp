redfern-vga offset: input-referred offset at code 7 (row offset_sigma; signoff draws the mismatch)
* Inputs shorted to 0.9 V through 100 ohm each; the output offset vod at the operating point,
* divided by the gain at 1 kHz from an AC run at the same point (benches/measure.py).
.include cells/vga_channel.spice
.include benches/channel_env.inc
.include benches/pins_env.inc
VDD vdd 0 {vdd}
IREF vdd iref 50u
VINP inp_s 0 dc 0.9 ac 0.5
VINN inn_s 0 dc 0.9 ac 0.5 180
* code 7: all pins high
VG0 g0_s 0 dc {vdd}
VG1 g1_s 0 dc {vdd}
VG2 g2_s 0 dc {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vod = v(outp) - v(outn)
wrdata offset_op.txt vod
ac lin 2 1e3 2e3
let h = v(outp) - v(outn)
wrdata offset_ac.txt h
.endc
.end
