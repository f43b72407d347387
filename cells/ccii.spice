* ccii: CCII+ current conveyor core, Liu's long-tail-pair form, cascoded (redfern-vga)
*
* Ports: Y   high-impedance voltage input (gate of M2)
*        X   low-impedance output that follows Y (drives the Rx array's force gates)
*        XS  sense input (gate of M1), the Kelvin sense of the selected leg's end
*        Z   current output, i_z = i_x (the matched replica of the X stage), into Rz
*        CMC common-mode control from the zload OTA: gate of M9b, the Z sink's three trim units
*        VBN VCN  the NMOS unit's gates (IREF copies) from the bias cell
*        VBG      the gm unit's gate from the bias cell's constant-gm loop (tail and ncb feeds)
*        VDD VSS
*
* Signal path: XS up -> M1 draws more -> D1 falls -> M4 (mirror of M3) sources more -> D2 rises
* -> M5 sources less -> X falls: the loop through XS is negative feedback and forces XS = Y.
* M6, the replica of M5 on the same gate D2, conveys the X current to Z.
*
* Design reasoning (figures: signoff sim signoff/redfern_vga.toml BENCH --corner C on these
* cells, schematic view; the review table docs/design-review.md names each run):
* - First stage: nfet_01v8_lvt pair, W120 L0.5 (60 um^2 each, for offset: offset_sigma at tt read
*   3.24 mV over 100 samples with 30 um^2, 2.62 mV with 60 um^2), weakly inverted at two gm
*   units a side (100 uA at tt; 66 uA at ss_cold to 128 uA at ss_hot), so that its gm, which
*   sets both loops' crossovers, is the bias cell's ln(K)/RS and holds over temperature (review
*   R19; cells/bias.spice). Bodies at VSS (in the substrate, no isolated p-well): the body effect lowers the tail
*   by about 40 mV at the slow corner's input peak, where the first stage's NMOS side had no
*   room (review R14), and leaves the trough (Y = 0.775 V) 45 mV above the tail units' Vdsat.
*   NMOS cascodes Mc1/Mc2 and a PMOS low-voltage cascode mirror: r_x = 1/(gm1 Rout1 gm5).
* - Liu's offset cancellation: M3 (3 units, 100 uA) and M5, M6 (15 units each, 500 uA) share one
*   PMOS unit (pfet_01v8 W20 L0.18, 33 uA) and, with cascodes on matched gates, one VSD: D1 = D2
*   at zero X current. Three units, not four or two: D2's capacitance (the gates of M5 and M6)
*   costs loop margin, the mirror's area costs offset, and its density costs D1 at ss and the X/Z
*   copy's linearity (HD3 at ss_hot, hd3 bench, pcb replica at an eighth density: -49.5 dBc with
*   4:20 units, -51.3 with 3:15, -52.2 with 2:10; offset sigma at tt over 100 samples 2.62 /
*   2.58 / 3.40 mV). The unit is regular-Vt: its VSG (about 1.08 V ss, 0.65 V ff) covers VSD(M4)
*   + VSD(Mc4) at ff; D1 = VDD - VSG(M3) is then the slow corner's limit for the NMOS side. A
*   pfet_01v8_lvt unit (L 0.35) put Mc3/Mc4 out of saturation hot and halved the margins (notes).
* - Output stages at 500 uA (the specification's "near 0.5 mA"; 700 uA before): the current sets
*   gm5 and the code-7 return gain A7 = gm5 R_7/2, but the loop's margins are set by D2's
*   capacitance, which grows with M5 and M6: in a Miller-only trial 700 uA gave the same code-7
*   crossover at ss_hot as 500 uA (18.9 MHz, follower loop) and less margin.
* - Z headroom (review R12): Z sits at VCMREF - VSG(buffer), up to 1.11 V at ff, 125 C, 1.62 V,
*   so M6 and Mc6 have 0.5 V there. Mc5/Mc6 are 10 wide lvt units (W28 L0.35, 50 uA each, Vdsat
*   0.20 V at ff_lowv where 7 units of W20 L0.5 had 0.36 V), and pcb comes from a replica of the
*   X/Z stack: 6 M5 units (a quarter of M5's density) under one Mc unit as a diode, 50 uA. Then
*   VSD(M6) = VSG(M5 unit at 1/4 density) - VSG(Mc6): the regular-Vt against lvt threshold
*   difference, which falls hot as the buffer's VSG does (0.29 V at ff_lowv, 0.22 V at ss_hot,
*   against 0.40 V ff and 0.27 V ss with the fixed diode). At an eighth of the density M6 left
*   its edge at ss_hot's peak (-16 mV) and HD3 there read -51.3 dBc; at a quarter -57.9 dBc,
*   with Mc6 36 mV over its edge at ff_lowv's peak. See the stack table (docs/stack.md).
* - ncb rides on the tail through XNB, a diode at twice Mc1's density (W10 at one gm unit), and
*   three unit resistors: VDS(M1) = I_g x 3R + VGS(XNB) - VGS(Mc1), I_g one gm unit. The density step adds a term that
*   grows with temperature (n kT/q ln 2 in weak inversion): M1 needs more VDS hot (its
*   saturation voltage goes as kT/q), while the resistors are low at ss_hot. With XNB at Mc1's
*   density the code-7 bandwidth at ss_hot read 31 MHz, with W10 36 MHz (gain bench, on the cut
*   with the 30 um^2 pair).
* - Compensation, two capacitors from X (review R13): Cm (MIM 27 x 27 um, 1.4 pF) is a Miller
*   capacitor to D2 through Rc (one unit resistor, about 1 kohm), and Ca (two MIMs, 1304 um^2, 2.5 pF)
*   goes to m2, the source of the cascode Mc2 (a low-impedance node that passes its current to
*   D2). A Miller capacitor loads D2 by C(1 + A) where A is the X stage's gain, and at code 7
*   A7 = gm5 (R_7/2) is about 0.5 (ss_hot): most of its capacitance then only slows D2, and the
*   code-7 crossover fell to a fifth of the common-mode one. The cascode path feeds back the X
*   current without loading D2 (C A, no 1), so code 7 keeps more of the loop. Ca alone (no Cm)
*   left an undamped loop X - Ca - m2 - Mc2 - D2 - M5 - X: the loop gain came back above 1 near
*   300 MHz (-23 deg at that second crossover, tt, first trial with 2.4 pF); Cm with Rc damps
*   it. Rc above 1/gm5 puts the Miller zero in the left half plane.
* - pcb and pcb1 are held to VDD by 1.8 pF MIM each: without them the gates of Mc3..Mc6 follow
*   their sources above 10 MHz.
*
* Junction areas: ad = as = 0.29 W, pd = ps = 2 (W + 0.29) on every device, the schematic's
* estimate; the benches simulate the drawn core (layout/ccii.tcl), whose extraction gives each
* device its drawn junctions (the stacks' inner nodes have no contacts and are smaller). The pair
* sits in the substrate (bodies at VSS): it has no well junction of its own (review R18).

.subckt ccii Y X XS Z CMC VBN VCN VBG VDD VSS

* ---- input pair: 60 um^2 each (offset); W/L 240 at 100 uA keeps it weakly inverted; bodies at
* VSS (body effect lowers the tail at the slow peak)
XM1 m1 XS tail VSS sky130_fd_pr__nfet_01v8_lvt W=120 L=0.5 nf=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
XM2 m2 Y tail VSS sky130_fd_pr__nfet_01v8_lvt W=120 L=0.5 nf=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
* ---- NMOS cascodes on ncb: wide lvt, 2.5 uA/um
XMC1 d1 ncb m1 VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMC2 d2 ncb m2 VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* ---- cascode gate ncb, riding on the tail: one gm unit (I_g, 50 uA at tt) into XNB, a diode at
* twice Mc1's density (W=10), then three unit resistors (3 kohm tt) to the tail:
* M1/M2 VDS = I_g x 3R + VGS(XNB) - VGS(Mc1), the density step growing hot with kT/q.
* XBP, the gm unit (pfet_01v8_lvt W=40 L=1, no cascode): ncb sits high (tail + VDS(M1) +
* VGS(Mc1)), and at the full-output peak at ss_hot and ff_lowv only about 0.3 V is left above
* it; the old W=20 L=1 under W=20 L=0.5 stack sat 0.1 to 0.3 V under its Vdsat there and its
* current fell with the signal (review R20); the single W/L-40 device keeps Vdsat + 50 mV.
XBP ncb VBG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XNB ncb ncb nq VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRN1 nq rn1 VSS sky130_fd_pr__res_high_po_1p41 l=3.14
XRN2 rn1 rn2 VSS sky130_fd_pr__res_high_po_1p41 l=3.14
XRN3 rn2 tail VSS sky130_fd_pr__res_high_po_1p41 l=3.14

* ---- cascode gate pcb for Mc5/Mc6, a replica of the X/Z stack: 6 M5 units (gate pcb, a quarter
* of M5's density) under one Mc5 unit as a diode, pulled by one NMOS unit (50 uA):
* VSD(M5) = VSD(M6) = VSG(M5 unit, 1/4 density) - VSG(Mc5), the regular-Vt/lvt step (R12)
XPBMA nb pcb VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPBMB nb pcb VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPBMC nb pcb VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPBMD nb pcb VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPBME nb pcb VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPBMF nb pcb VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPBC1 pcb pcb nb VDD sky130_fd_pr__pfet_01v8_lvt W=28 L=0.35 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
XPBC pcb VCN pb1 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPBB pb1 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ---- cascode gate pcb1 for Mc3/Mc4: two Mc3 units as a diode over five unit resistors (5 kohm
* tt), pulled by XPD1S, a tail unit's copy on tg (nfet_01v8 L=1, W=48 against the unit's 40: 1.2
* gm units, 60 uA at tt). The pull-down moves with the pair (review R20, the branches referenced
* to it): the diode's units carry 0.6 gm unit each against Mc3's 0.5 (the pair's side, two gm
* units, over four), so VSG nearly cancels at every corner (a step of n Ut ln 1.2, about 6 mV),
* and VSD(M3) = VSD(M4) = 1.2 I_g x 5R less Mc3's body effect: I_g R is n Ut ln K times a
* resistor ratio, so M3's VSD follows absolute temperature as its Vdsat does (the pair's current
* rises hot). On an IREF copy (as first built, 50 uA) M3 kept 18 mV over its Vdsat at ss_hot;
* on 1.2 gm units it is not within 100 mV of it at any of the four stack corners (stack table).
* No cascode on the sink: pcb1 sits near VDD - 0.9 V, and at L=1 the copy's error is a few %.
XPD1A pd1 pd1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPD1B pd1 pd1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRP1 pd1 rp1 VSS sky130_fd_pr__res_high_po_1p41 l=3.14
XRP2 rp1 rp2 VSS sky130_fd_pr__res_high_po_1p41 l=3.14
XRP3 rp2 rp3 VSS sky130_fd_pr__res_high_po_1p41 l=3.14
XRP4 rp3 rp4 VSS sky130_fd_pr__res_high_po_1p41 l=3.14
XRP5 rp4 pcb1 VSS sky130_fd_pr__res_high_po_1p41 l=3.14
XPD1S pcb1 tg VSS VSS sky130_fd_pr__nfet_01v8 W=48 L=1 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58

* ---- PMOS mirror, low-voltage cascode: M3/M4 gates on D1, the drain of Mc3
* M3, M4: three regular-Vt units each (W=20 L=0.18, 33 uA each): VSG about 1.08 ss, 0.65 ff
* covers VSD(M4) + VSD(Mc4) at ff and leaves D1 near 0.54 V at ss
XM3A n3 d1 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3B n3 d1 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3C n3 d1 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM4A n4 d1 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM4B n4 d1 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM4C n4 d1 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* Mc3, Mc4: four lvt cascode units each (W=20 L=0.5, 25 uA each) on pcb1: Vdsat 0.10 ss, 0.21 ff;
* small Cgs on n3/n4 (no peaking at D1 below 1 GHz), gm ro enough for r_x 0.63 ohm at ff
XMC3A d1 pcb1 n3 VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMC3B d1 pcb1 n3 VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMC3C d1 pcb1 n3 VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMC3D d1 pcb1 n3 VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMC4A d2 pcb1 n4 VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMC4B d2 pcb1 n4 VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMC4C d2 pcb1 n4 VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMC4D d2 pcb1 n4 VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ---- X stage: M5 = 15 M3 units (500 uA, M3's density, so D2 = D1); cascoded by Mc5 = 10 wide
* lvt units (W=28 L=0.35, 50 uA each: Vdsat 0.20 V at ff, 125 C) on pcb
XM5A n5 d2 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM5B n5 d2 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM5C n5 d2 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM5D n5 d2 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM5E n5 d2 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM5F n5 d2 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM5G n5 d2 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM5H n5 d2 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM5I n5 d2 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM5J n5 d2 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM5K n5 d2 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM5L n5 d2 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM5M n5 d2 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM5N n5 d2 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM5O n5 d2 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMC5A X pcb n5 VDD sky130_fd_pr__pfet_01v8_lvt W=28 L=0.35 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
XMC5B X pcb n5 VDD sky130_fd_pr__pfet_01v8_lvt W=28 L=0.35 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
XMC5C X pcb n5 VDD sky130_fd_pr__pfet_01v8_lvt W=28 L=0.35 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
XMC5D X pcb n5 VDD sky130_fd_pr__pfet_01v8_lvt W=28 L=0.35 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
XMC5E X pcb n5 VDD sky130_fd_pr__pfet_01v8_lvt W=28 L=0.35 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
XMC5F X pcb n5 VDD sky130_fd_pr__pfet_01v8_lvt W=28 L=0.35 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
XMC5G X pcb n5 VDD sky130_fd_pr__pfet_01v8_lvt W=28 L=0.35 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
XMC5H X pcb n5 VDD sky130_fd_pr__pfet_01v8_lvt W=28 L=0.35 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
XMC5I X pcb n5 VDD sky130_fd_pr__pfet_01v8_lvt W=28 L=0.35 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
XMC5J X pcb n5 VDD sky130_fd_pr__pfet_01v8_lvt W=28 L=0.35 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58

* ---- Z stage: M6 the replica of M5 (15 units on D2), Mc6 the replica of Mc5 (10 units on pcb)
XM6A n6 d2 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM6B n6 d2 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM6C n6 d2 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM6D n6 d2 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM6E n6 d2 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM6F n6 d2 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM6G n6 d2 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM6H n6 d2 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM6I n6 d2 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM6J n6 d2 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM6K n6 d2 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM6L n6 d2 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM6M n6 d2 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM6N n6 d2 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM6O n6 d2 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMC6A Z pcb n6 VDD sky130_fd_pr__pfet_01v8_lvt W=28 L=0.35 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
XMC6B Z pcb n6 VDD sky130_fd_pr__pfet_01v8_lvt W=28 L=0.35 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
XMC6C Z pcb n6 VDD sky130_fd_pr__pfet_01v8_lvt W=28 L=0.35 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
XMC6D Z pcb n6 VDD sky130_fd_pr__pfet_01v8_lvt W=28 L=0.35 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
XMC6E Z pcb n6 VDD sky130_fd_pr__pfet_01v8_lvt W=28 L=0.35 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
XMC6F Z pcb n6 VDD sky130_fd_pr__pfet_01v8_lvt W=28 L=0.35 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
XMC6G Z pcb n6 VDD sky130_fd_pr__pfet_01v8_lvt W=28 L=0.35 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
XMC6H Z pcb n6 VDD sky130_fd_pr__pfet_01v8_lvt W=28 L=0.35 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
XMC6I Z pcb n6 VDD sky130_fd_pr__pfet_01v8_lvt W=28 L=0.35 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
XMC6J Z pcb n6 VDD sky130_fd_pr__pfet_01v8_lvt W=28 L=0.35 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58

* ---- compensation: Cm (Miller, X to D2 through Rc) and Ca (X to m2, Mc2's source)
* Cm: MIM 27 x 27 um, 1.4 pF; Ca: two MIMs, 28 x 28 and 26 x 20 um (1304 um^2, 2.5 pF), sized
* for the follower loop's margin at the slow peak against the code-7 bandwidth at ss_hot, on the
* drawn core and array (extracted): their wiring adds about 0.4 pF at X, which lowers the X
* stage's pole. Ca raises it (the cascode path splits the poles without loading D2). Trials on
* this core's schematic with the extracted array (follower_loop at ss, gain at ss_hot): Ca
* 28 x 28 alone 54.3 deg at the held peak; Ca 1296 um^2 61.4 deg with 33.8 MHz, where a larger
* Cm (29 x 29) gave 57.3 deg and 31.7 MHz (design notes). Both drawn and extracted, in CI on
* b44fcd0 (the earlier lock's ss, IREF-fed pair): 62.1 deg at ss, 31.9 MHz at ss_hot. With the
* pair on the constant-gm unit (CI on 0cd175e): 66.3 deg at ss_cold, 62.5 at ss_hot (the least),
* 42.6 MHz at ss_hot (docs/design-review.md, R19)
XCC X nc sky130_fd_pr__cap_mim_m3_1 W=27 L=27
XCA X m2 sky130_fd_pr__cap_mim_m3_1 W=28 L=28
XCA2 X m2 sky130_fd_pr__cap_mim_m3_1 W=26 L=20
* Rc: one unit resistor (about 1 kohm): above 1/gm5, and it damps the loop through Ca
* (250 ohm left 54 to 56 deg at ff, ff_lowv and ss_hot in common mode)
XRC nc d2 VSS sky130_fd_pr__res_high_po_1p41 l=3.14
* bypass of the PMOS cascode gates to VDD (MIM 30 x 30 um, 1.8 pF each): holds pcb and pcb1
* (about 7 kohm each) against the Cgs of Mc3..Mc6 above 10 MHz
XCB0 pcb VDD sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCB1 pcb1 VDD sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* ---- tail: 5 NMOS units of W=40 L=1 (one gm unit each, 50 uA at tt, Vdsat 0.08 V cold), no
* cascode, mirrored from XTD, the same device as a diode, fed by one gm unit (XBQ, on VBG): four
* units for the pair and one for the ncb branch, so the pair carries four gm units and ncb one
* at every corner (the pair is an exact count of the loop's current)
XBQ tg VBG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XTD tg tg VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XT1 tail tg VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XT2 tail tg VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XT3 tail tg VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XT4 tail tg VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XT5 tail tg VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* ---- X sink: 10 NMOS units, 500 uA (M5's bias current)
XX1B x1 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XX1C X VCN x1 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XX2B x2 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XX2C X VCN x2 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XX3B x3 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XX3C X VCN x3 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XX4B x4 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XX4C X VCN x4 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XX5B x5 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XX5C X VCN x5 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XX6B x6 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XX6C X VCN x6 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XX7B x7 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XX7C X VCN x7 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XX8B x8 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XX8C X VCN x8 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XX9B x9 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XX9C X VCN x9 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XX10B x10 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XX10C X VCN x10 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ---- Z sink: M9a, 7 NMOS units on VBN/VCN (350 uA)
XZ1B z1 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XZ1C Z VCN z1 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XZ2B z2 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XZ2C Z VCN z2 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XZ3B z3 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XZ3C Z VCN z3 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XZ4B z4 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XZ4C Z VCN z4 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XZ5B z5 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XZ5C Z VCN z5 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XZ6B z6 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XZ6C Z VCN z6 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XZ7B z7 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XZ7C Z VCN z7 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* ---- Z sink: M9b, the common-mode control units (3 units, about 150 uA): bottom gate CMC (CMC
* up -> more current -> Z down -> outputs down), cascode VCN. Three units: the loop's DC gain
* scales with gm9b (two units left 38 dB at ff_lowv against the 40 dB the loop needs); their
* gates are the zload's CMC load (six gates over both conveyors)
XZ13B z13 CMC VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XZ13C Z VCN z13 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XZ14B z14 CMC VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XZ14C Z VCN z14 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XZ15B z15 CMC VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XZ15C Z VCN z15 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends ccii
