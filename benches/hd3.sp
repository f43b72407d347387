redfern-vga hd3: third harmonic at 0.5 Vppd differential output, 1 MHz, code 7 (row hd3)
* First an AC run at code 7 gives the gain at 1 MHz; the input amplitude is then set so that the
* output is 0.5 Vppd (0.25 V peak differential), and a 10 us transient is analysed over its last
* five cycles (benches/measure.py: hd3_dbc, and vod_ppd to show the level reached).
.include cells/vga_channel.spice
.include benches/channel_env.inc
.include benches/pins_env.inc
VDD vdd 0 {vdd}
IREF vdd iref 50u
VINP inp_s 0 dc 0.9 ac 0.5 sin(0.9 0 1e6 0 0 0)
VINN inn_s 0 dc 0.9 ac 0.5 180 sin(0.9 0 1e6 0 0 180)
VG0 g0_s 0 dc {vdd}
VG1 g1_s 0 dc {vdd}
VG2 g2_s 0 dc {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1 1e6 1e6
let g = mag(v(outp) - v(outn))
* per side: 0.125 V peak at the output over the gain
let a = 0.125 / g
echo "ac gain at 1 MHz: $&g, input amplitude per side $&a V"
alter @vinp[sin] = [ 0.9 $&a 1e6 0 0 0 ]
alter @vinn[sin] = [ 0.9 $&a 1e6 0 0 180 ]
tran 2n 10u 0 2n
let vod = v(outp) - v(outn)
wrdata hd3.txt vod
.endc
.end
