redfern-vga channel: the whole channel from a supply ramp, codes 0..7 on the pins in turn (rows function_tt, function)
* VDD and IREF ramp from 0 over 5 us. From tstart = 10 us each code k holds for tcode = 6 us:
* the pins change with 1 ns edges through 100 ohm, and a 1 MHz tone of 0.125 V x 10^(-3k/20)
* peak a side (opposite phases) gives a 0.5 Vppd output at every code if the gain is right,
* so each code is driven to full output, the lowest codes included. After tsettle = 2 us the
* last 4 whole cycles of each code are analysed: gain per code = |Vod(1 MHz)| / |Vid(1 MHz)|
* (benches/measure.py), vid taken at the conveyors' inputs.
* The timing below and the values written to channel_par.txt must agree (both here).
.include cells/vga_channel.spice
.include benches/channel_env.inc
.include benches/pins_env.inc
VDD vdd 0 pwl(0 0 5u {vdd})
IREF vdd iref pwl(0 0 5u 50u)
* tone amplitude per side, code by code (0.125 V x 10^(-3k/20)); zero before tstart
VAMP amp 0 pwl(0 0 10u 0 10.001u 0.125 16u 0.125 16.001u 0.088493 22u 0.088493 22.001u 0.062648
+ 28u 0.062648 28.001u 0.044352 34u 0.044352 34.001u 0.031399 40u 0.031399 40.001u 0.022228
+ 46u 0.022228 46.001u 0.015737 52u 0.015737 52.001u 0.011141)
BINP inp_s 0 V = 0.9 + v(amp) * sin(6.283185307179586e6 * time)
BINN inn_s 0 V = 0.9 - v(amp) * sin(6.283185307179586e6 * time)
* pins: code k from 10 us + k x 6 us (G0 LSB), 1 ns edges
VG0 g0_s 0 pwl(0 0 16u 0 16.001u {vdd} 22u {vdd} 22.001u 0 28u 0 28.001u {vdd} 34u {vdd} 34.001u 0
+ 40u 0 40.001u {vdd} 46u {vdd} 46.001u 0 52u 0 52.001u {vdd})
VG1 g1_s 0 pwl(0 0 22u 0 22.001u {vdd} 34u {vdd} 34.001u 0 46u 0 46.001u {vdd})
VG2 g2_s 0 pwl(0 0 34u 0 34.001u {vdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n 58u 0 5n
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
wrdata channel.txt vod vid
setplot new
let idx = 0
let tstart = 10e-6
let tcode = 6e-6
let tsettle = 2e-6
let ftone = 1e6
wrdata channel_par.txt idx tstart tcode tsettle ftone
.endc
.end
