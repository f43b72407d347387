redfern-vga ccii_hd3: the conveyors' third harmonic at Z at one code, full output, 1 MHz (the model's cubic per code)
*
* The two conveyor cores with the drawn Rx array at code `code` and the real Z side, at the
* channel's operating point: vga_core (cells/vga_channel.spice) with its select lines held by
* ideal sources, PD low, both loop-break pairs closed, in the channel benches' surroundings
* (benches/channel_env.inc), and a 1 MHz sine of vamp peak a side at the inputs (opposite
* phases), vamp = 0.125 V / G_k for 0.5 Vppd out (the model's command bench sets code and vamp
* from the block benches' gain; alone the bench runs code 7 at the nominal 11.14 mV).
* Why all of it (design notes, "The cubic per code"): at full output the cubic at Z is not the
* conveyor's alone. The force gates' drop is strongly nonlinear in the leg-end level (the PMOS
* carries the top of the swing, the NMOS the bottom: at ss_cold, code 0, 177 ohm at the peak and
* 41 ohm at the trough), so X swings with a third harmonic of -34 dBc; M6 copies M5's current,
* which includes the current of X's capacitance (the whole array and the core) and of X's own
* conductance, so that harmonic reaches Z (-53 dBc at code 0, where the old one-conveyor bench
* with an ideal leg read -65). The Z side adds its own (M6 and the sink with Z swinging), and its
* common-mode impedance (zload's loop and C_cm) sets how the even harmonics of the two sides mix
* into the third: the conveyor pair with the array and Rz to a fixed level read 4 to 6 dB off the
* channel at codes 1 to 3. With the real Z side the cubic at Z with the buffer's from the outbuf
* bench came within 0.8 dB of the channel's HD3 at every code at ss_cold.
* The buffers' own cubic is the outbuf bench's (k3); this bench reads Z, before the buffers.
* The transient runs 5 us after an operating point at the sine's centre; model/model_bench.py
* analyses the last four whole cycles (1 to 5 us).
* zcap's centres are tied to their Z by 1 Mohm each (benches/zcap_hold.inc; why, below).
* Writes ccii_hd3.txt: vz = (v(zp) - v(zn)) / 2, the Z excursion a side, vleg = (v(xsp) -
* v(xsn)) / 2, the sensed leg voltage a side (the loops' share), and vod, against time.
.include cells/vga_channel.spice
.include benches/channel_env.inc
.include benches/zcap_hold.inc
.param code = 7
.param vamp = 11.14m
VDD vdd 0 {vdd}
IREF vdd iref 50u
VINP inp_s 0 DC 0.9 SIN(0.9 {vamp} 1e6 0 0 0)
VINN inn_s 0 DC 0.9 SIN(0.9 {-vamp} 1e6 0 0 0)
* the code: S_code high, the others low, SB the complement
VS0 s0 0 {vdd*(code==0)}
VS1 s1 0 {vdd*(code==1)}
VS2 s2 0 {vdd*(code==2)}
VS3 s3 0 {vdd*(code==3)}
VS4 s4 0 {vdd*(code==4)}
VS5 s5 0 {vdd*(code==5)}
VS6 s6 0 {vdd*(code==6)}
VS7 s7 0 {vdd*(code==7)}
VSB0 sb0 0 {vdd*(1-(code==0))}
VSB1 sb1 0 {vdd*(1-(code==1))}
VSB2 sb2 0 {vdd*(1-(code==2))}
VSB3 sb3 0 {vdd*(1-(code==3))}
VSB4 sb4 0 {vdd*(1-(code==4))}
VSB5 sb5 0 {vdd*(1-(code==5))}
VSB6 sb6 0 {vdd*(1-(code==6))}
VSB7 sb7 0 {vdd*(1-(code==7))}
VPD pd 0 0
Xdut inp inn outp outn xsp xsn xsp xsn cmc cmc s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5
+ sb6 sb7 pd iref vcmref vdd 0 vga_core
* zcap's centres tied to their Z through 1 Mohm (as benches/gain.sp and benches/ccii_pole.sp, review
* R21), which holds the off codes' centres at their Z level, the state a supply ramp leaves them in
* (the selected code's pull-downs win over its pair of holds); from an operating point alone the off
* codes' centres sit at their leakage level (near VSS hot), and their junctions, in series with the
* MIMs on Z, then add a different cubic (ss_hot: 2.7 dB at code 0, where the array's share, the Z
* side's and the buffer's nearly cancel)
XH xdut.xzc.p0 xdut.xzc.n0 xdut.xzc.p1 xdut.xzc.n1
+ xdut.xzc.p2 xdut.xzc.n2 xdut.xzc.p3 xdut.xzc.n3
+ xdut.xzc.p4 xdut.xzc.n4 xdut.xzc.p5 xdut.xzc.n5
+ xdut.xzc.p6 xdut.xzc.n6 xdut.xzc.p7 xdut.xzc.n7
+ xdut.zp xdut.zn zcap_hold

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 5u 0 2n
let vz = (v(xdut.zp) - v(xdut.zn))/2
let vleg = (v(xsp) - v(xsn))/2
let vod = v(outp) - v(outn)
wrdata ccii_hd3.txt vz vleg vod
.endc
.end
