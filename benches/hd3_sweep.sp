redfern-vga hd3_sweep: third harmonic against output level, 1 MHz, code 7 (datasheet curve)
* As benches/hd3.sp, at six output levels: an AC run at code 7 gives the gain at 1 MHz, then for
* each level L (0.1 to 1.0 Vppd differential at the output) the input amplitude per side is set
* to L/4 over that gain, and a 10 us transient is written to hd3_sweep_<L in mV>.txt. The last
* five whole cycles of each are analysed by benches/measure.py hd3_sweep (its HD3_LEVELS must
* list the same levels).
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
echo "ac gain at 1 MHz: $&g"
set gv = "$&g"
foreach lev 100 200 300 500 700 1000
  * per side: a quarter of the differential peak-to-peak output, over the gain
  let a = $lev * 1e-3 / 4 / $gv
  alter @vinp[sin] = [ 0.9 $&a 1e6 0 0 0 ]
  alter @vinn[sin] = [ 0.9 $&a 1e6 0 0 180 ]
  tran 2n 10u 0 2n
  let vod = v(outp) - v(outn)
  wrdata hd3_sweep_{$lev}.txt vod
end
.endc
.end
