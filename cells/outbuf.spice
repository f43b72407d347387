* outbuf: output buffer of the redfern-vga channel, a PMOS source follower with a bootstrapped
* drain (R8)
*
* Ports: IN   the conveyor's Z node (0.45 V at ss/-40 C up to 1.0 V at ff/125 C, +/-0.125 V)
*        OUT  the channel output, IN + VSG, held near VCMREF = 1.1 V by the common-mode loop;
*             load 1 pF plus the sense divider of zload (>= 200 kohm)
*        VBN VCN  the NMOS unit's gates (from bias): the sink of Mn3 and the PG branch
*        PD PDB   power-down and its complement (from bias): OUT pulled to VSS, PG to VDD
*        VDD VSS  supplies
*
* Design:
* - Follower M1, pfet_01v8_lvt L = 0.5 um, W = 32 x 80 um, body at its source (OUT) in its own
*   n-well: no body effect. Its gain is gm1/(gm1 + gds1 (1 - a) + G_source + G_load), where a is
*   how closely its drain D follows OUT. With its drain at VSS (a = 0) the lvt device at
*   L = 0.5 um has gm/gds of only about 27 (DIBL) and the gain stopped at 0.960 (see the notes).
* - Bootstrap: M1's drain is held at a fixed VSD below OUT, so its VSD does not move with the
*   signal and DIBL no longer costs gain. Mn3, a diode-connected nfet_01v8 from OUT, sets
*   G = OUT - VGS3 at a constant 50 uA (the sink Ns); M2, a pfet_01v8_lvt, carries M1's current
*   from D to VSS with its gate at G, so D = G + VSG2 and VSD1 = VGS3 - VSG2, about 0.24 V at ss,
*   0.41 V at tt, 0.62 V at ff. Bodies: Mn3 at its source G (isolated p-well in deep n-well in
*   layout), M2 at its source D (own n-well), so each follows with a gain near one (a about 0.8
*   to 0.9, judged from the gain).
*   OUT - VGS3 also sets the sink's headroom: at ss and OUT = 1.025 V, G = 0.22 V against the
*   sink's Vdsat of 0.12 V, so VSD1 can't be made much larger at ss.
* - M1 is wide for a low VSG, not for gm: at VSD1 = 0.24 V its DIBL raises VSG by about 30 mV
*   at ss; W = 2560 um (moderate to weak inversion) takes that back and more: VSG = 0.643 V at ss
*   against 0.691 V before, so Z sits 48 mV higher at the same OUT. Its gate capacitance is
*   bootstrapped at both ends (source and drain follow IN), so the load on Z falls to 37 fF at ss
*   (47 fF before). L = 0.35 um gave another 0.1 V at ss but VSG = 0 at ff (Z = OUT there): not
*   taken (see the notes).
* - M2: 8 x 80 um at L = 0.35 um, short for a low VSG2 (so G has headroom) and a small gate: G is
*   driven from 1/gm3 (about 1.5 kohm), and the bootstrap gives up above that node's pole. The
*   bench's -3 dB pole falls from 470-650 MHz to 222-333 MHz, still ten times the loops' 10-22 MHz.
* - Source: 20 single PMOS devices W = 100 um L = 5 um on their own gate PG, 25 uA each (0.5 mA),
*   mirrored from two of the same devices as a diode fed by one NMOS unit (50 uA): half the
*   unit's current density, so their Vdsat is about 0.7 of VBP's, and L = 5 um for a low gds.
*   No cascode: at 1.62 V the top of the swing (OUT = VCMREF + 0.125 V = 1.225 V) leaves 0.395 V.
*   On VBP (10 devices W60 L3) the source had Vdsat 0.35 V at ff, 125 C, 1.62 V, and the gain
*   read 0.981 there; W100 L5 on VBP 0.987; and on PG the gain at the top of the swing at ss_hot
*   rose from 0.976 to 0.985, which took 1.3 dB off the channel's HD3 there (notes).
* - Sink: Ns, the bias cell's NMOS unit bottom device (nfet_01v8 W16 L1) on VBN, takes 50 uA from
*   OUT through Mn3. It had its own diode Nd fed by the IREF-fed PMOS unit (VBP, VCP), whose stack
*   sat up to 30 mV under its Vdsat at ss_hot (stack table); VBN is the same unit's gate, so the
*   branch went (50 uA less a buffer). No cascode: G is 0.22 V at ss, cold, at the top of the
*   swing, against Ns's Vdsat of 0.12 V.
*   VDD current of the cell: about 0.55 mA (0.5 mA source, 50 uA for PG).
*
* Figures, bench outbuf (signoff sim signoff/redfern_vga.toml outbuf --corner C), schematic,
* OUT held at 1.1 V (gain_lo/gain_hi at 0.975 / 1.225 V):
*   corner   gain_1mhz  vsg_v  pole_mhz  i_vdd_ua
*   tt       0.991      0.407  252       610
*   ss       0.991      0.646  299       602
*   ff       0.991      0.118  205       619
*   ss_hot   0.990      0.310  201       607
*   ff_lowv  0.989      0.116  201       609
*   (first cut, drain at VSS: 0.960 at tt; bootstrapped with its source on VBP: 0.981 at ff_lowv)

* Ports VBN VCN: the NMOS unit's gates, for the sink that sets PG.
.subckt outbuf IN OUT VBN VCN PD PDB VDD VSS
* ---- M1, follower: 32 fingers of W = 80 um, L = 0.5 um (2560 um); body at OUT, drain at D ----
XMF1 D IN OUT OUT sky130_fd_pr__pfet_01v8_lvt W=80 L=0.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMF2 D IN OUT OUT sky130_fd_pr__pfet_01v8_lvt W=80 L=0.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMF3 D IN OUT OUT sky130_fd_pr__pfet_01v8_lvt W=80 L=0.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMF4 D IN OUT OUT sky130_fd_pr__pfet_01v8_lvt W=80 L=0.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMF5 D IN OUT OUT sky130_fd_pr__pfet_01v8_lvt W=80 L=0.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMF6 D IN OUT OUT sky130_fd_pr__pfet_01v8_lvt W=80 L=0.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMF7 D IN OUT OUT sky130_fd_pr__pfet_01v8_lvt W=80 L=0.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMF8 D IN OUT OUT sky130_fd_pr__pfet_01v8_lvt W=80 L=0.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMF9 D IN OUT OUT sky130_fd_pr__pfet_01v8_lvt W=80 L=0.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMF10 D IN OUT OUT sky130_fd_pr__pfet_01v8_lvt W=80 L=0.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMF11 D IN OUT OUT sky130_fd_pr__pfet_01v8_lvt W=80 L=0.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMF12 D IN OUT OUT sky130_fd_pr__pfet_01v8_lvt W=80 L=0.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMF13 D IN OUT OUT sky130_fd_pr__pfet_01v8_lvt W=80 L=0.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMF14 D IN OUT OUT sky130_fd_pr__pfet_01v8_lvt W=80 L=0.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMF15 D IN OUT OUT sky130_fd_pr__pfet_01v8_lvt W=80 L=0.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMF16 D IN OUT OUT sky130_fd_pr__pfet_01v8_lvt W=80 L=0.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMF17 D IN OUT OUT sky130_fd_pr__pfet_01v8_lvt W=80 L=0.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMF18 D IN OUT OUT sky130_fd_pr__pfet_01v8_lvt W=80 L=0.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMF19 D IN OUT OUT sky130_fd_pr__pfet_01v8_lvt W=80 L=0.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMF20 D IN OUT OUT sky130_fd_pr__pfet_01v8_lvt W=80 L=0.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMF21 D IN OUT OUT sky130_fd_pr__pfet_01v8_lvt W=80 L=0.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMF22 D IN OUT OUT sky130_fd_pr__pfet_01v8_lvt W=80 L=0.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMF23 D IN OUT OUT sky130_fd_pr__pfet_01v8_lvt W=80 L=0.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMF24 D IN OUT OUT sky130_fd_pr__pfet_01v8_lvt W=80 L=0.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMF25 D IN OUT OUT sky130_fd_pr__pfet_01v8_lvt W=80 L=0.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMF26 D IN OUT OUT sky130_fd_pr__pfet_01v8_lvt W=80 L=0.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMF27 D IN OUT OUT sky130_fd_pr__pfet_01v8_lvt W=80 L=0.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMF28 D IN OUT OUT sky130_fd_pr__pfet_01v8_lvt W=80 L=0.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMF29 D IN OUT OUT sky130_fd_pr__pfet_01v8_lvt W=80 L=0.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMF30 D IN OUT OUT sky130_fd_pr__pfet_01v8_lvt W=80 L=0.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMF31 D IN OUT OUT sky130_fd_pr__pfet_01v8_lvt W=80 L=0.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMF32 D IN OUT OUT sky130_fd_pr__pfet_01v8_lvt W=80 L=0.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58

* ---- M2, drain bootstrap: 8 x W = 80 um, L = 0.35 um (low VSG2, small gate); body at D ----
XMC1 VSS G D D sky130_fd_pr__pfet_01v8_lvt W=80 L=0.35 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMC2 VSS G D D sky130_fd_pr__pfet_01v8_lvt W=80 L=0.35 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMC3 VSS G D D sky130_fd_pr__pfet_01v8_lvt W=80 L=0.35 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMC4 VSS G D D sky130_fd_pr__pfet_01v8_lvt W=80 L=0.35 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMC5 VSS G D D sky130_fd_pr__pfet_01v8_lvt W=80 L=0.35 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMC6 VSS G D D sky130_fd_pr__pfet_01v8_lvt W=80 L=0.35 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMC7 VSS G D D sky130_fd_pr__pfet_01v8_lvt W=80 L=0.35 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMC8 VSS G D D sky130_fd_pr__pfet_01v8_lvt W=80 L=0.35 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58

* ---- Mn3: diode from OUT to G, VGS3 sets VSD1 = VGS3 - VSG2; W8 L0.5 at 50 uA, body at G ----
XMN3 OUT OUT G G sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- sink of Mn3: Ns, the NMOS unit's bottom device on VBN (50 uA) ----
XNS G VBN VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ---- source: 20 PMOS devices W = 100 um L = 5 um on PG, 25 uA each (half the unit's density) ----
XPS1 OUT PG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=100 L=5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XPS2 OUT PG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=100 L=5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XPS3 OUT PG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=100 L=5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XPS4 OUT PG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=100 L=5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XPS5 OUT PG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=100 L=5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XPS6 OUT PG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=100 L=5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XPS7 OUT PG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=100 L=5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XPS8 OUT PG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=100 L=5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XPS9 OUT PG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=100 L=5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XPS10 OUT PG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=100 L=5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XPS11 OUT PG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=100 L=5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XPS12 OUT PG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=100 L=5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XPS13 OUT PG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=100 L=5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XPS14 OUT PG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=100 L=5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XPS15 OUT PG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=100 L=5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XPS16 OUT PG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=100 L=5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XPS17 OUT PG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=100 L=5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XPS18 OUT PG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=100 L=5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XPS19 OUT PG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=100 L=5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XPS20 OUT PG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=100 L=5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
* ---- PG: two source devices as a diode, fed by one NMOS unit (VBN/VCN), 50 uA ----
XPGA PG PG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=100 L=5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XPGB PG PG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=100 L=5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XPGC PG VCN pgn VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPGS pgn VBN VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* ---- estimated well junctions (not in the MOS models; to be replaced by extraction), the
* ---- same estimate as the Rx array's wells: n-well to substrate, 0.7 x (0.1 fF/um^2 x area
* ---- + 0.82 fF/um x perimeter) at about 1 V of reverse bias
* M1's n-well at OUT: 2560 um as 320 fingers of 8 um at 0.6 um pitch, 194.5 x 10 um
CNWF OUT VSS 371f
* M2's n-well at D: 640 um as 80 fingers, 50.5 x 10 um
CNWB D VSS 105f
* ---- power-down: the source's gate PG to VDD, and OUT pulled to VSS (a defined output, and no ----
* ---- current in the sense divider); W=2 L=0.15: 1 pF to VSS in a few ns, nA of leakage while up ----
XPDP PG PDB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDO OUT PD VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends outbuf
