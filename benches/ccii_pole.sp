redfern-vga ccii_pole: the two conveyors at code 7 with the real Z side, their -3 dB frequency (the model's pole, review R25)
*
* What sets the channel's code-7 pole, and so what this bench holds:
* - the two conveyor cores (and the bias cell that feeds their constant-gm pair): their follower
*   loops hold the leg ends; at code 7 each X sees R_7/2 and the capacitance of the whole drawn
*   array (all eight legs' force gates, the sense gates on XS), which sets the loop's closed-loop
*   bandwidth (the ccii bench's bw_c7_mhz, with an estimated 1.5 pF at X and an ideal leg);
* - the copy into Z: M6 copies M5's current, the current into C_X included, which is a zero at
*   1/(pi C_X R_7) in i_z; zcap's code-7 capacitor C_Z,7 across ZP/ZN puts a pole on it with Rz
*   (review R15), so the Z load is Rz (zload) with the Z side's output resistance, C_Z,7, the
*   buffers' inputs, the sense divider's Cs1 and the wires, and the zcap centres tied to Z by
*   1 Mohm as in the gain bench (review R21): code 7's pull-downs win over the hold and keep its
*   centres near VSS, the other codes' sit at the Z level, as a supply ramp leaves them;
* - the common-mode loop (zload), which holds Z and so M6's operating point;
* - the output buffers with the 1 pF loads and the sense divider: their own pole (200 to 300 MHz,
*   outbuf bench) takes a few percent off the -3 dB frequency.
* The ccii bench's code-7 bandwidth leaves out the second and third and the real array, and reads
* 0 to 42% under the channel (50 against 72.6 MHz at tt). So this bench holds vga_core
* (cells/vga_channel.spice: the cells above wired as in the channel, with the estimated wires)
* with its select lines held at code 7 by ideal sources, PD low, both loop-break pairs closed,
* and the surroundings of the channel benches (benches/channel_env.inc: 100 ohm inputs, 1 pF
* loads, VCMREF from 1 kohm). It leaves out the decoder and the pins: static at AC, they set no
* pole. One code only; the model's other codes share the pole (docs/model.md).
* Writes ccii_pole.txt: h = v(outp) - v(outn) per 1 V of differential input, 10 kHz to 10 GHz,
* 50 points a decade; `python3 model/model_bench.py ccii_pole` prints its -3 dB frequency against
* its 10 kHz value (bw_c7_mhz, as benches/measure.py reads the gain bench's bw_mhz) and the
* largest rise above it (peak_c7_db). The model's command bench takes fp from it.
.include cells/vga_channel.spice
.include benches/channel_env.inc
.include benches/zcap_hold.inc
VDD vdd 0 {vdd}
IREF vdd iref 50u
VINP inp_s 0 dc 0.9 ac 0.5
VINN inn_s 0 dc 0.9 ac 0.5 180
* code 7: S7 high, every other S low, SB the complement
VS0 s0 0 0
VS1 s1 0 0
VS2 s2 0 0
VS3 s3 0 0
VS4 s4 0 0
VS5 s5 0 0
VS6 s6 0 0
VS7 s7 0 {vdd}
VSB0 sb0 0 {vdd}
VSB1 sb1 0 {vdd}
VSB2 sb2 0 {vdd}
VSB3 sb3 0 {vdd}
VSB4 sb4 0 {vdd}
VSB5 sb5 0 {vdd}
VSB6 sb6 0 {vdd}
VSB7 sb7 0 0
VPD pd 0 0
* the core: sense pairs and the common-mode control closed as vga_channel closes them
Xdut inp inn outp outn xsp xsn xsp xsn cmc cmc s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5
+ sb6 sb7 pd iref vcmref vdd 0 vga_core
* zcap's centres tied to their Z through 1 Mohm (benches/zcap_hold.inc, as benches/gain.sp; what
* that holds and what it does not, in the header above)
XH xdut.xzc.p0 xdut.xzc.n0 xdut.xzc.p1 xdut.xzc.n1
+ xdut.xzc.p2 xdut.xzc.n2 xdut.xzc.p3 xdut.xzc.n3
+ xdut.xzc.p4 xdut.xzc.n4 xdut.xzc.p5 xdut.xzc.n5
+ xdut.xzc.p6 xdut.xzc.n6 xdut.xzc.p7 xdut.xzc.n7
+ xdut.zp xdut.zn zcap_hold

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
print v(xdut.zp) v(xdut.zn) v(outp) v(outn) v(xdut.xzc.p7) v(xdut.xzc.n7)
ac dec 50 1e4 1e10
let h = v(outp) - v(outn)
wrdata ccii_pole.txt h
.endc
.end
