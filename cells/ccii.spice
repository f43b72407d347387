* ccii: CCII+ current conveyor core, Liu's long-tail-pair form, cascoded (redfern-vga)
*
* Ports: Y   high-impedance voltage input (gate of M2)
*        X   low-impedance output that follows Y (drives the Rx array's force gates)
*        XS  sense input (gate of M1), the Kelvin sense of the selected leg's end
*        Z   current output, i_z = i_x (the matched replica of the X stage), into Rz
*        CMC common-mode control from the zload OTA: gate of M9b, the Z sink's trim unit
*        VBN VCN VBP VCP  unit bias gates from the bias cell; VDD VSS
*
* Signal path: XS up -> M1 draws more -> D1 falls -> M4 (mirror of M3) sources more -> D2 rises
* -> M5 sources less -> X falls: the loop through XS is negative feedback and forces XS = Y.
* M6, the replica of M5 on the same gate D2, conveys the X current to Z.
*
* Design reasoning:
* - First stage: nfet_01v8_lvt pair (30 um^2 each, for offset), bodies at the tail (isolated
*   p-well in deep n-well: with the body at VSS, VGS = 0.645 V and the tail units sat in triode),
*   NMOS cascodes Mc1/Mc2 and a PMOS low-voltage cascode mirror: gm1 Rout1 well above 130, so
*   r_x = 1/(gm1 Rout1 gm5) is near 1 ohm although gm5 is only 3 mS (R6).
* - Liu's offset cancellation: M3 is one PMOS unit (pfet_01v8_lvt W=20 L=0.5) at 100 uA; M5 and
*   M6 are five such units each at 500 uA, and the cascodes Mc3..Mc6 are one cascode unit
*   (W=30 L=0.75) likewise, all on one gate pcb: equal current density and equal VSD, so
*   D1 = D2 at zero X current.
* - Mirror offset share: gm3/gm1 = 0.34 tt (0.60 mS / 1.77 mS), held by the short strongly
*   inverted M3 unit against a weakly inverted pair, not by area; D2 carries 11 unit gates.
* - Mc5 and Mc6 share pcb, an internal gate, not VCP: VCP leaves M3..M6 at VSD = 0.23 V tt
*   (vdsat 0.30), which cost 6 % in i_z/i_x and a first-stage gain under 130.
* - Sinks: every 50 uA is one NMOS unit (nfet_01v8 W=16 L=1 under W=16 L=0.5, gates VBN/VCN),
*   its own two instances: tail 4 units, X sink 10, Z sink 9 (M9a) + 1 on CMC (M9b), and one
*   unit for pcb. One PMOS unit (VBP/VCP) feeds the NMOS cascode gate ncb.
* - Compensation: Miller Cc (MIM, 4 pF) from X to D2 through one unit resistor. Sized for the
*   common-mode case (X loaded by C_X = 1.5 pF only, an estimate of the array's force gates):
*   crossover 144 MHz tt against the output pole gm5/(C_X + C_D2). Indirect compensation into
*   the source of Mc2 was tried: its zero at gm(Mc2)/Cc sits at the crossover (gm(Mc2) = gm1)
*   and left a peak above 0 dB near 300 MHz.
*
* Stack at ss, -40 C, 1.62 V (block bench, X = 0.9 V, Z = 0.65 V): tail 0.27 V (tail cascode
* VDS 0.10, vdsat 0.09); M1 VDS 0.13 (vdsat 0.07); Mc1 VDS 0.30; D1 = D2 = 0.70 V; M3..M6 VSD
* 0.25 (vdsat 0.24); Mc5 VSD 0.47 at X = 0.9 V, 0.25 at X = 1.12 V (vdsat 0.22).
*
* Junction areas: ad = as = 0.29 W, pd = ps = 2 (W + 0.29) on every device.

.subckt ccii Y X XS Z CMC VBN VCN VBP VCP VDD VSS

* ---- input pair: 30 um^2 each (offset); W/L 120 at 100 uA keeps it weakly inverted, gm1 1.8 mS;
* body at the tail (own p-well): no body effect, the tail node stays at 0.27 V or more
XM1 m1 XS tail tail sky130_fd_pr__nfet_01v8_lvt W=60 L=0.5 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
XM2 m2 Y tail tail sky130_fd_pr__nfet_01v8_lvt W=60 L=0.5 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
* ---- NMOS cascodes on ncb: wide lvt so that their sources sit high, M1/M2 keep VDS >= 0.13 V
XMC1 d1 ncb m1 VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMC2 d2 ncb m2 VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* ---- cascode gate ncb: one PMOS unit (50 uA) into a long nfet_01v8_lvt diode, W/L 1 at
* 50 uA: strongly inverted near its zero-temperature point, 1.12 V tt, 1.12 ss, 1.16 ff, inside
* the window that keeps M1/M2 and Mc1/Mc2 saturated at all three corners (VCN, 0.93 V, is
* too low: with it M1/M2 sat at VDS = 0.05 V)
XBP1 bp1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBP2 ncb VCP bp1 VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XNB ncb ncb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- cascode gate pcb for Mc3..Mc6: one NMOS unit (50 uA) pulls a long pfet_01v8_lvt diode,
* W/L 4 at 50 uA: pcb = VDD - 1.09 V tt (1.22 ss, 0.96 ff), so M3..M6 sit at VSD = 0.3 V.
* Tracks VDD, which sets the headroom at X. At ff it leaves Mc3/Mc4 at VSD 0.24 (vdsat 0.37):
* the first-stage gain falls there (see the bench, rx_ohm at ff).
XPB pcb pcb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPBC pcb VCN pb1 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPBB pb1 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ---- PMOS mirror, low-voltage cascode: M3/M4 gates on D1, the drain of Mc3
* M3, M4: one PMOS unit each (W=20 L=0.5), 100 uA; short to keep D2 small, strong inversion
* keeps gm3 near a third of gm1
XM3 n3 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM4 n4 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* Mc3, Mc4: one cascode unit each (W=30 L=0.75) on pcb, so n3 = n4 = n5 = n6 (equal VSD for
* M3..M6); L = 0.75 for output resistance, not longer: the n5 pole (gm/Cgs) sits in the loop
XMC3 d1 pcb n3 VDD sky130_fd_pr__pfet_01v8_lvt W=30 L=0.75 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMC4 d2 pcb n4 VDD sky130_fd_pr__pfet_01v8_lvt W=30 L=0.75 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* ---- X stage: M5 = 5 units of M3 (500 uA, equal density), cascoded by Mc5 = 5 cascode units
XM5A n5 d2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM5B n5 d2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM5C n5 d2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM5D n5 d2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM5E n5 d2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMC5A X pcb n5 VDD sky130_fd_pr__pfet_01v8_lvt W=30 L=0.75 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMC5B X pcb n5 VDD sky130_fd_pr__pfet_01v8_lvt W=30 L=0.75 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMC5C X pcb n5 VDD sky130_fd_pr__pfet_01v8_lvt W=30 L=0.75 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMC5D X pcb n5 VDD sky130_fd_pr__pfet_01v8_lvt W=30 L=0.75 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMC5E X pcb n5 VDD sky130_fd_pr__pfet_01v8_lvt W=30 L=0.75 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* ---- Z stage: M6 the replica of M5 (5 units on D2), Mc6 the replica of Mc5 (5 units on pcb)
XM6A n6 d2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM6B n6 d2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM6C n6 d2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM6D n6 d2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM6E n6 d2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMC6A Z pcb n6 VDD sky130_fd_pr__pfet_01v8_lvt W=30 L=0.75 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMC6B Z pcb n6 VDD sky130_fd_pr__pfet_01v8_lvt W=30 L=0.75 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMC6C Z pcb n6 VDD sky130_fd_pr__pfet_01v8_lvt W=30 L=0.75 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMC6D Z pcb n6 VDD sky130_fd_pr__pfet_01v8_lvt W=30 L=0.75 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMC6E Z pcb n6 VDD sky130_fd_pr__pfet_01v8_lvt W=30 L=0.75 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* ---- compensation: Miller Cc from X to D2 through the nulling resistor Rc
* Cc: MIM 45 x 45 um, 4 pF: common-mode crossover gm1/Cc about 144 MHz tt, below the output pole
* gm5/(C_X + C_D2) with C_X = 1.5 pF (an estimate until the array is drawn)
XCC X nc sky130_fd_pr__cap_mim_m3_1 W=45 L=45
* Rc: one unit resistor (1 kohm, > 1/gm5 = 330 ohm): moves the Miller zero into the left half plane
XRC nc d2 VSS sky130_fd_pr__res_high_po_1p41 l=3.14

* ---- tail: 4 NMOS units, 200 uA (bottom gate VBN, cascode gate VCN)
XT1B t1 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XT1C tail VCN t1 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XT2B t2 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XT2C tail VCN t2 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XT3B t3 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XT3C tail VCN t3 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XT4B t4 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XT4C tail VCN t4 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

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

* ---- Z sink: M9a, 9 NMOS units on VBN/VCN (450 uA)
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
XZ8B z8 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XZ8C Z VCN z8 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XZ9B z9 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XZ9C Z VCN z9 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* ---- Z sink: M9b, the common-mode trim unit: bottom gate CMC (CMC up -> more current -> Z down
* -> outputs down), cascode VCN
XZ10B z10 CMC VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XZ10C Z VCN z10 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends ccii
