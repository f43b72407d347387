* decoder: static CMOS 3-to-8 one-hot decoder for the Rx array (redfern-vga)
*
* Ports: G0 G1 G2 (pins, G0 the LSB), S0..S7, SB0..SB7, VDD VSS.
* Code k = 4*G2 + 2*G1 + G0 selects leg k: S_k high and SB_k low; every other S low, SB high.
*
* Structure: each pin feeds one inverter (GiB) and a second inverter (GiT), so a pin sees one
* small gate; eight NAND3 of GiT/GiB give SB_k directly (low when selected) and an inverter per
* code gives S_k. The pins are static: a few ns of settling is the target, not speed.
* Loads: SB_k drives the PMOS gates of leg k (2 x 32 to 2 x 192 um force, 2 x 4 um sense, ties,
* the keeper's NAND8 input and the S_k inverter): 0.15 pF (legs 5..7) to about 0.65 pF (leg 0).
* S_k drives the NMOS gates of leg k, up to 2 x 512 um force plus 2 x 16 um sense at leg 7:
* about 1.8 pF (the array's force gates are sized at ss, see rx_array); bench decoder at ss
* settles in 3.4 ns with these loads.
* Static current: none but leakage (every node is at a rail between edges).

.subckt decoder G0 G1 G2 S0 S1 S2 S3 S4 S5 S6 S7 SB0 SB1 SB2 SB3 SB4 SB5 SB6 SB7 VDD VSS

* ---- pin inverters: GiB = not Gi, GiT = Gi buffered (each pin sees one 1.5 um gate) ----
XMIP0 g0b G0 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pin inverter: 1 um PMOS, 0.5 um NMOS, drives GiT and four NAND3 inputs
XMIN0 g0b G0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pin inverter
XMTP0 g0t g0b VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ true-phase buffer: 2 um PMOS, 1 um NMOS, drives four NAND3 inputs
XMTN0 g0t g0b VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ true-phase buffer
XMIP1 g1b G1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pin inverter: 1 um PMOS, 0.5 um NMOS, drives GiT and four NAND3 inputs
XMIN1 g1b G1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pin inverter
XMTP1 g1t g1b VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ true-phase buffer: 2 um PMOS, 1 um NMOS, drives four NAND3 inputs
XMTN1 g1t g1b VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ true-phase buffer
XMIP2 g2b G2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pin inverter: 1 um PMOS, 0.5 um NMOS, drives GiT and four NAND3 inputs
XMIN2 g2b G2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pin inverter
XMTP2 g2t g2b VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ true-phase buffer: 2 um PMOS, 1 um NMOS, drives four NAND3 inputs
XMTN2 g2t g2b VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ true-phase buffer

* ---- code 0 (G2 G1 G0 = 000): SB0 = NAND3(g2b, g1b, g0b), S0 = not SB0 ----
XMP00 SB0 g0b VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND3 pull-up: 2 um, one alone raises SB in about 1 ns
XMP01 SB0 g1b VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND3 pull-up: 2 um, one alone raises SB in about 1 ns
XMP02 SB0 g2b VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND3 pull-up: 2 um, one alone raises SB in about 1 ns
XMN02 SB0 g2b n0a VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NAND3 pull-down, top: 3 um, three in series pull SB down in about 1 ns
XMN01 n0a g1b n0b VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NAND3 pull-down, middle
XMN00 n0b g0b VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NAND3 pull-down, bottom
XMOP0 S0 SB0 VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ S inverter: 8 um PMOS raises up to 1.8 pF in a few ns
XMON0 S0 SB0 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ S inverter: 4 um NMOS

* ---- code 1 (G2 G1 G0 = 001): SB1 = NAND3(g2b, g1b, g0t), S1 = not SB1 ----
XMP10 SB1 g0t VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND3 pull-up: 2 um, one alone raises SB in about 1 ns
XMP11 SB1 g1b VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND3 pull-up: 2 um, one alone raises SB in about 1 ns
XMP12 SB1 g2b VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND3 pull-up: 2 um, one alone raises SB in about 1 ns
XMN12 SB1 g2b n1a VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NAND3 pull-down, top: 3 um, three in series pull SB down in about 1 ns
XMN11 n1a g1b n1b VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NAND3 pull-down, middle
XMN10 n1b g0t VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NAND3 pull-down, bottom
XMOP1 S1 SB1 VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ S inverter: 8 um PMOS raises up to 1.8 pF in a few ns
XMON1 S1 SB1 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ S inverter: 4 um NMOS

* ---- code 2 (G2 G1 G0 = 010): SB2 = NAND3(g2b, g1t, g0b), S2 = not SB2 ----
XMP20 SB2 g0b VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND3 pull-up: 2 um, one alone raises SB in about 1 ns
XMP21 SB2 g1t VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND3 pull-up: 2 um, one alone raises SB in about 1 ns
XMP22 SB2 g2b VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND3 pull-up: 2 um, one alone raises SB in about 1 ns
XMN22 SB2 g2b n2a VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NAND3 pull-down, top: 3 um, three in series pull SB down in about 1 ns
XMN21 n2a g1t n2b VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NAND3 pull-down, middle
XMN20 n2b g0b VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NAND3 pull-down, bottom
XMOP2 S2 SB2 VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ S inverter: 8 um PMOS raises up to 1.8 pF in a few ns
XMON2 S2 SB2 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ S inverter: 4 um NMOS

* ---- code 3 (G2 G1 G0 = 011): SB3 = NAND3(g2b, g1t, g0t), S3 = not SB3 ----
XMP30 SB3 g0t VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND3 pull-up: 2 um, one alone raises SB in about 1 ns
XMP31 SB3 g1t VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND3 pull-up: 2 um, one alone raises SB in about 1 ns
XMP32 SB3 g2b VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND3 pull-up: 2 um, one alone raises SB in about 1 ns
XMN32 SB3 g2b n3a VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NAND3 pull-down, top: 3 um, three in series pull SB down in about 1 ns
XMN31 n3a g1t n3b VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NAND3 pull-down, middle
XMN30 n3b g0t VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NAND3 pull-down, bottom
XMOP3 S3 SB3 VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ S inverter: 8 um PMOS raises up to 1.8 pF in a few ns
XMON3 S3 SB3 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ S inverter: 4 um NMOS

* ---- code 4 (G2 G1 G0 = 100): SB4 = NAND3(g2t, g1b, g0b), S4 = not SB4 ----
XMP40 SB4 g0b VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND3 pull-up: 2 um, one alone raises SB in about 1 ns
XMP41 SB4 g1b VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND3 pull-up: 2 um, one alone raises SB in about 1 ns
XMP42 SB4 g2t VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND3 pull-up: 2 um, one alone raises SB in about 1 ns
XMN42 SB4 g2t n4a VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NAND3 pull-down, top: 3 um, three in series pull SB down in about 1 ns
XMN41 n4a g1b n4b VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NAND3 pull-down, middle
XMN40 n4b g0b VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NAND3 pull-down, bottom
XMOP4 S4 SB4 VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ S inverter: 8 um PMOS raises up to 1.8 pF in a few ns
XMON4 S4 SB4 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ S inverter: 4 um NMOS

* ---- code 5 (G2 G1 G0 = 101): SB5 = NAND3(g2t, g1b, g0t), S5 = not SB5 ----
XMP50 SB5 g0t VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND3 pull-up: 2 um, one alone raises SB in about 1 ns
XMP51 SB5 g1b VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND3 pull-up: 2 um, one alone raises SB in about 1 ns
XMP52 SB5 g2t VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND3 pull-up: 2 um, one alone raises SB in about 1 ns
XMN52 SB5 g2t n5a VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NAND3 pull-down, top: 3 um, three in series pull SB down in about 1 ns
XMN51 n5a g1b n5b VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NAND3 pull-down, middle
XMN50 n5b g0t VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NAND3 pull-down, bottom
XMOP5 S5 SB5 VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ S inverter: 8 um PMOS raises up to 1.8 pF in a few ns
XMON5 S5 SB5 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ S inverter: 4 um NMOS

* ---- code 6 (G2 G1 G0 = 110): SB6 = NAND3(g2t, g1t, g0b), S6 = not SB6 ----
XMP60 SB6 g0b VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND3 pull-up: 2 um, one alone raises SB in about 1 ns
XMP61 SB6 g1t VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND3 pull-up: 2 um, one alone raises SB in about 1 ns
XMP62 SB6 g2t VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND3 pull-up: 2 um, one alone raises SB in about 1 ns
XMN62 SB6 g2t n6a VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NAND3 pull-down, top: 3 um, three in series pull SB down in about 1 ns
XMN61 n6a g1t n6b VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NAND3 pull-down, middle
XMN60 n6b g0b VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NAND3 pull-down, bottom
XMOP6 S6 SB6 VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ S inverter: 8 um PMOS raises up to 1.8 pF in a few ns
XMON6 S6 SB6 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ S inverter: 4 um NMOS

* ---- code 7 (G2 G1 G0 = 111): SB7 = NAND3(g2t, g1t, g0t), S7 = not SB7 ----
XMP70 SB7 g0t VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND3 pull-up: 2 um, one alone raises SB in about 1 ns
XMP71 SB7 g1t VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND3 pull-up: 2 um, one alone raises SB in about 1 ns
XMP72 SB7 g2t VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND3 pull-up: 2 um, one alone raises SB in about 1 ns
XMN72 SB7 g2t n7a VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NAND3 pull-down, top: 3 um, three in series pull SB down in about 1 ns
XMN71 n7a g1t n7b VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NAND3 pull-down, middle
XMN70 n7b g0t VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NAND3 pull-down, bottom
XMOP7 S7 SB7 VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ S inverter: 8 um PMOS raises up to 1.8 pF in a few ns
XMON7 S7 SB7 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ S inverter: 4 um NMOS

.ends decoder
