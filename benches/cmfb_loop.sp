redfern-vga cmfb_loop: the output common-mode loop (row cmfb_phase_margin)
* The channel's core with the common-mode loop broken between the zload's CMC output (cmcz) and
* the conveyors' CMC input (cmcc): 1 GH closes it at DC, 1 F injects. H = v(cmcz) / v(cmcc);
* T = -H; the zload side carries replicas of the M9b gates (below). benches/measure.py prints
* the margin, the DC loop gain and the output common mode against VCMREF, and credits
* no margin (prints -180) below 40 dB at DC or more than 30 mV off.
* Code 7 through the legs' gates (sources through 1 kohm); inputs at 0.9 V; the operating point
* values are written to cm_op.txt.
.include cells/vga_channel.spice
.include benches/channel_env.inc
VDD vdd 0 {vdd}
IREF vdd iref 50u
VINP inp_s 0 dc 0.9
VINN inn_s 0 dc 0.9
Xdut inp inn outp outn xsp xsn xsp xsn cmcc cmcz s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 0 iref vcmref vdd 0 vga_core
LB cmcz cmcc 1G
CB cmcc inj 1
VINJ inj 0 dc 0 ac 1
* CMC's own load on the zload side of the break: replicas of the six M9b bottom devices (three a
* conveyor, nfet_01v8 W16 L1 as in cells/ccii.spice), gates on cmcz, drains held at 0.2 V (their
* drain node sits near 0.15 to 0.3 V in the stack table, saturated), so the zload output is
* loaded as in the closed channel; the injected side keeps the real ones.
VDRL drl 0 dc 0.2
XRL1 drl cmcz 0 0 sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRL2 drl cmcz 0 0 sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRL3 drl cmcz 0 0 sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRL4 drl cmcz 0 0 sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRL5 drl cmcz 0 0 sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRL6 drl cmcz 0 0 sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* code 7: leg 7 on, the others off
VS s7_s 0 dc {vdd}
RS7 s7_s s7 1k
VSB sb7_s 0 dc 0
RSB7 sb7_s sb7 1k
RS0 s0 0 1k
RS1 s1 0 1k
RS2 s2 0 1k
RS3 s3 0 1k
RS4 s4 0 1k
RS5 s5 0 1k
RS6 s6 0 1k
RSB0 sb0 vdd 1k
RSB1 sb1 vdd 1k
RSB2 sb2 vdd 1k
RSB3 sb3 vdd 1k
RSB4 sb4 vdd 1k
RSB5 sb5 vdd 1k
RSB6 sb6 vdd 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata cm_op.txt v(outp) v(outn) v(vcmref)
ac dec 20 1e2 1e11
let h = v(cmcz) / v(cmcc)
wrdata cmloop_main.txt h
.endc
.end
