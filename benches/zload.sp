redfern-vga zload: output common-mode loop and the Rz pair
* The bias cell, one zload, the two real outbufs, and for each conveyor a stand-in of its Z side
* built from kit units: 14 PMOS units into Z (M6's 0.7 mA), 12 NMOS units out of Z (M9a, gates
* VBN/VCN) and 2 NMOS units M9b (bottom gate CMC, cascode VCN). VCMREF = 1.1 V through 1 kohm;
* 1 pF on each output.
* The stand-in follows the conveyor's first cut (a 0.7 mA Z stage, two M9b units), not the present
* one (0.5 mA, three M9b units): no row reads this bench; the row cmfb_phase_margin reads cmfb_loop,
* which runs the real conveyors.
* The common-mode loop is broken at CMC between the zload and the two M9b gates: L = 1 GH closes it
* at DC, C = 1 F injects the AC source on the M9b side. The zload side keeps its real load: four
* replica M9b units whose bottom gates are on the zload side (drains to a 0.5 V source).
* T = -v(cmc_z)/v(cmc_g): a loop that is not negative feedback with |T(0)| > 1 prints
* pm_deg = -180. rz_diff_ohm is (OUTP - OUTN) per differential current into ZP/ZN at 1 MHz.
* The stand-in's Z side has a higher output resistance than the conveyor's (cascoded bias units
* against M6 at L = 0.18 under Mc6), so its DC loop gain reads about 4 dB higher, its two
* low-frequency poles sit closer and its margin reads lower than cmfb_loop's on the real channel
* (ff: 49.5 against 62.5 deg). The row cmfb_phase_margin reads cmfb_loop; this bench is for the
* block alone.
* {vdd} is the corner's supply, given by signoff.
VDD vdd 0 {vdd}
IREF vdd iref 50u
RREF vdd iref 1Meg
Xb iref vbn vcn vbp vcp vdd 0 bias

VREF vref0 0 1.1
RREFS vref0 vcmref 1k
Xdut zp zn outp outn vcmref cmc_z vbp vdd 0 zload
XOP zp outp vbn vcn vbp vcp vdd 0 outbuf
XON zn outn vbn vcn vbp vcp vdd 0 outbuf
COP outp 0 1p
CON outn 0 1p

* loop break
LBRK cmc_z cmc_g 1G
CBRK cmc_g inj 1
VINJ inj 0 dc 0 ac 1
* zload side load: replica M9b units (bottom gate cmc_z, cascode VCN)
XRPB rp1 cmc_z 0 0 sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRPC rpd vcn rp1 0 sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRNB rn1 cmc_z 0 0 sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRNC rpd vcn rn1 0 sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRP2B rp2 cmc_z 0 0 sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRP2C rpd vcn rp2 0 sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRN2B rn2 cmc_z 0 0 sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRN2C rpd vcn rn2 0 sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
VRPD rpd 0 0.5

* differential test current into ZP and ZN (AC only)
IDP 0 zp dc 0 ac 0
IDN 0 zn dc 0 ac 0 180

* ---- stand-in of conveyor P's Z side ----
XP1B pp1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP1C zp vcp pp1 vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP2B pp2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP2C zp vcp pp2 vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP3B pp3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP3C zp vcp pp3 vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP4B pp4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP4C zp vcp pp4 vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP5B pp5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP5C zp vcp pp5 vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP6B pp6 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP6C zp vcp pp6 vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP7B pp7 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP7C zp vcp pp7 vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP8B pp8 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP8C zp vcp pp8 vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP9B pp9 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP9C zp vcp pp9 vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP10B pp10 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP10C zp vcp pp10 vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP11B pp11 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP11C zp vcp pp11 vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP12B pp12 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP12C zp vcp pp12 vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP13B pp13 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP13C zp vcp pp13 vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP14B pp14 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP14C zp vcp pp14 vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XA1B pa1 vbn 0 0 sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XA1C zp vcn pa1 0 sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XA2B pa2 vbn 0 0 sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XA2C zp vcn pa2 0 sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XA3B pa3 vbn 0 0 sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XA3C zp vcn pa3 0 sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XA4B pa4 vbn 0 0 sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XA4C zp vcn pa4 0 sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XA5B pa5 vbn 0 0 sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XA5C zp vcn pa5 0 sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XA6B pa6 vbn 0 0 sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XA6C zp vcn pa6 0 sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XA7B pa7 vbn 0 0 sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XA7C zp vcn pa7 0 sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XA8B pa8 vbn 0 0 sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XA8C zp vcn pa8 0 sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XA9B pa9 vbn 0 0 sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XA9C zp vcn pa9 0 sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XA10B pa10 vbn 0 0 sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XA10C zp vcn pa10 0 sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XA11B pa11 vbn 0 0 sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XA11C zp vcn pa11 0 sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XA12B pa12 vbn 0 0 sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XA12C zp vcn pa12 0 sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XBPB pbp cmc_g 0 0 sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XBPC zpb vcn pbp 0 sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XBP2B pbp2 cmc_g 0 0 sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XBP2C zpb vcn pbp2 0 sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
VM9P zp zpb 0
* ---- stand-in of conveyor N's Z side ----
XQ1B qp1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQ1C zn vcp qp1 vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQ2B qp2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQ2C zn vcp qp2 vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQ3B qp3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQ3C zn vcp qp3 vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQ4B qp4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQ4C zn vcp qp4 vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQ5B qp5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQ5C zn vcp qp5 vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQ6B qp6 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQ6C zn vcp qp6 vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQ7B qp7 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQ7C zn vcp qp7 vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQ8B qp8 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQ8C zn vcp qp8 vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQ9B qp9 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQ9C zn vcp qp9 vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQ10B qp10 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQ10C zn vcp qp10 vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQ11B qp11 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQ11C zn vcp qp11 vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQ12B qp12 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQ12C zn vcp qp12 vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQ13B qp13 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQ13C zn vcp qp13 vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQ14B qp14 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQ14C zn vcp qp14 vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XG1B qa1 vbn 0 0 sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XG1C zn vcn qa1 0 sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XG2B qa2 vbn 0 0 sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XG2C zn vcn qa2 0 sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XG3B qa3 vbn 0 0 sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XG3C zn vcn qa3 0 sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XG4B qa4 vbn 0 0 sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XG4C zn vcn qa4 0 sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XG5B qa5 vbn 0 0 sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XG5C zn vcn qa5 0 sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XG6B qa6 vbn 0 0 sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XG6C zn vcn qa6 0 sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XG7B qa7 vbn 0 0 sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XG7C zn vcn qa7 0 sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XG8B qa8 vbn 0 0 sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XG8C zn vcn qa8 0 sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XG9B qa9 vbn 0 0 sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XG9C zn vcn qa9 0 sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XG10B qa10 vbn 0 0 sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XG10C zn vcn qa10 0 sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XG11B qa11 vbn 0 0 sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XG11C zn vcn qa11 0 sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XG12B qa12 vbn 0 0 sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XG12C zn vcn qa12 0 sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XBNB pbn cmc_g 0 0 sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XBNC znb vcn pbn 0 sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XBN2B pbn2 cmc_g 0 0 sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XBN2C znb vcn pbn2 0 sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
VM9N zn znb 0

.control
set num_threads=1
op
let vocm = (v(outp) + v(outn))/2
let err = (vocm - 1.1)*1000
let vcmc = v(cmc_z)
* i_m9b_ua: both M9b units of one conveyor (100 uA nominal)
let i9b = (i(vm9p) + i(vm9n))/2*1e6
let vzc = (v(zp) + v(zn))/2
let vcms = v(xdut.cms)
let vcmr = v(xdut.cmr)
let vtail = v(vdd) - v(xdut.tail)
echo "vocm_v = $&vocm"
echo "vocm_err_mv = $&err"
echo "cmc_v = $&vcmc"
echo "i_m9b_ua = $&i9b"
echo "vz_dc_v = $&vzc"
echo "cms_v = $&vcms"
echo "cmr_v = $&vcmr"
echo "vsd_tail_v = $&vtail"
* ---- common-mode loop gain T = -v(cmc_z)/v(cmc_g) ----
ac dec 50 1 1e10
let T = -v(cmc_z)/v(cmc_g)
let tdb = db(T)
let tph = cph(T)*180/pi
let t0re = real(T[0])
let t0db = tdb[0]
echo "dc_gain_db = $&t0db"
let fcx = 0
let phx = -360
if t0re > 1
  meas ac fcx when tdb=0 fall=1
  meas ac phx find tph at=fcx
  let pm = 180 + phx
else
  let pm = -180
end
let fcm = fcx/1e6
echo "pm_deg = $&pm"
echo "fc_mhz = $&fcm"
* ---- differential: (OUTP - OUTN) per differential current into Z, 1 MHz ----
alter @vinj[acmag] = 0
alter @idp[acmag] = 1
alter @idn[acmag] = 1
ac lin 1 1e6 1e6
let rzd = real(v(outp) - v(outn))
echo "rz_diff_ohm = $&rzd"
.endc
.end
