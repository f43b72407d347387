redfern-vga decoder_view: the transistor decoder at every code, for the view comparison
* Run by benches/decoder_view.py, which puts the run's paths in place of $SIGNOFF_HEADER,
* $SIGNOFF_NETLIST and $SIGNOFF_DIR, runs this deck in ngspice in $SIGNOFF_DIR and holds the
* levels it writes against the truth table of the logic view (rtl/decoder.sv).
* Pins G2..G0 from PWL sources through 100 ohm with 1 ns edges: codes 0, 1, ..., 7 and back to 0,
* 20 ns a code (the decoder settles in 3.4 ns at ss with the real array, bench decoder); the
* script reads every output 19 ns into each code.
* Loads: each output drives kit MOS gates of the array's widths on that line (scripts/
* gen_rx_array.py), channel and body held at 0.9 V as X is:
*   S_k:  nfet_01v8_lvt, both sides' force gate plus sense gate, 2 x (W_FN[k] + 16) um;
*   SB_k: pfet_01v8, both sides' force gate plus sense gate, 2 x (W_FP[k] + W_SP[k]) um.
* The array's minimum well-tie gates (0.42 um each) and the keeper's NAND8 input (3 um) are left
* out: under 1% of the smallest load.
* {vdd} is the corner's supply (the header's .param vdd).

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

VDDD vddd 0 {vdd}
VX x 0 0.9

VG0 pg0 0 PWL(0n 0 20n 0 21n {vdd} 40n {vdd} 41n 0 60n 0 61n {vdd} 80n {vdd} 81n 0 100n 0 101n {vdd} 120n {vdd} 121n 0 140n 0 141n {vdd} 160n {vdd} 161n 0)
VG1 pg1 0 PWL(0n 0 40n 0 41n {vdd} 80n {vdd} 81n 0 120n 0 121n {vdd} 160n {vdd} 161n 0)
VG2 pg2 0 PWL(0n 0 80n 0 81n {vdd} 160n {vdd} 161n 0)
RG0 pg0 g0 100
RG1 pg1 g1 100
RG2 pg2 g2 100

XDEC g0 g1 g2 s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 vddd 0 decoder

* ---- S_k loads: nfet_01v8_lvt, 2 x (W_FN[k] + 16) um in 8 um fingers ----
XLS0 x s0 x x sky130_fd_pr__nfet_01v8_lvt W=176 L=0.15 nf=22 ad=51.04 as=51.04 pd=352.6 ps=352.6
XLS1 x s1 x x sky130_fd_pr__nfet_01v8_lvt W=224 L=0.15 nf=28 ad=64.96 as=64.96 pd=448.6 ps=448.6
XLS2 x s2 x x sky130_fd_pr__nfet_01v8_lvt W=320 L=0.15 nf=40 ad=92.8 as=92.8 pd=640.6 ps=640.6
XLS3 x s3 x x sky130_fd_pr__nfet_01v8_lvt W=416 L=0.15 nf=52 ad=120.64 as=120.64 pd=832.6 ps=832.6
XLS4 x s4 x x sky130_fd_pr__nfet_01v8_lvt W=544 L=0.15 nf=68 ad=157.76 as=157.76 pd=1088.6 ps=1088.6
XLS5 x s5 x x sky130_fd_pr__nfet_01v8_lvt W=672 L=0.15 nf=84 ad=194.88 as=194.88 pd=1344.6 ps=1344.6
XLS6 x s6 x x sky130_fd_pr__nfet_01v8_lvt W=800 L=0.15 nf=100 ad=232 as=232 pd=1600.6 ps=1600.6
XLS7 x s7 x x sky130_fd_pr__nfet_01v8_lvt W=1056 L=0.15 nf=132 ad=306.24 as=306.24 pd=2112.6 ps=2112.6

* ---- SB_k loads: pfet_01v8, 2 x (W_FP[k] + W_SP[k]) um in 8 um fingers ----
XLB0 x sb0 x x sky130_fd_pr__pfet_01v8 W=576 L=0.15 nf=72 ad=167.04 as=167.04 pd=1152.6 ps=1152.6
XLB1 x sb1 x x sky130_fd_pr__pfet_01v8 W=352 L=0.15 nf=44 ad=102.08 as=102.08 pd=704.6 ps=704.6
XLB2 x sb2 x x sky130_fd_pr__pfet_01v8 W=176 L=0.15 nf=22 ad=51.04 as=51.04 pd=352.6 ps=352.6
XLB3 x sb3 x x sky130_fd_pr__pfet_01v8 W=144 L=0.15 nf=18 ad=41.76 as=41.76 pd=288.6 ps=288.6
XLB4 x sb4 x x sky130_fd_pr__pfet_01v8 W=136 L=0.15 nf=17 ad=39.44 as=39.44 pd=272.6 ps=272.6
XLB5 x sb5 x x sky130_fd_pr__pfet_01v8 W=72 L=0.15 nf=9 ad=20.88 as=20.88 pd=144.6 ps=144.6
XLB6 x sb6 x x sky130_fd_pr__pfet_01v8 W=72 L=0.15 nf=9 ad=20.88 as=20.88 pd=144.6 ps=144.6
XLB7 x sb7 x x sky130_fd_pr__pfet_01v8 W=72 L=0.15 nf=9 ad=20.88 as=20.88 pd=144.6 ps=144.6

.control
set num_threads=1
save v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) v(s7) v(sb0) v(sb1) v(sb2) v(sb3) v(sb4) v(sb5) v(sb6) v(sb7)
tran 50p 180n
set wr_singlescale
set wr_vecnames
wrdata $SIGNOFF_DIR/decoder_view.txt v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) v(s7) v(sb0) v(sb1) v(sb2) v(sb3) v(sb4) v(sb5) v(sb6) v(sb7)
echo "decoder_view_done"
.endc
.end
