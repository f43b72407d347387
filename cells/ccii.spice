* ccii: CCII+ current conveyor core, Liu's long-tail-pair form, cascoded (redfern-vga)
*
* Ports: Y   high-impedance voltage input (gate of M2)
*        X   low-impedance output that follows Y (drives the Rx array's force gates)
*        XS  sense input (gate of M1), the Kelvin sense of the selected leg's end
*        Z   current output, i_z = i_x (the matched replica of the X stage), into Rz
*        CMC common-mode control from the zload OTA: gate of M9b, the Z sink's two trim units
*        VBN VCN VBP VCP  unit bias gates from the bias cell; VDD VSS
*
* Signal path: XS up -> M1 draws more -> D1 falls -> M4 (mirror of M3) sources more -> D2 rises
* -> M5 sources less -> X falls: the loop through XS is negative feedback and forces XS = Y.
* M6, the replica of M5 on the same gate D2, conveys the X current to Z.
*
* Design reasoning:
* - First stage: nfet_01v8_lvt pair (30 um^2 each, for offset), bodies at the tail (isolated
*   p-well in deep n-well), NMOS cascodes Mc1/Mc2 and a PMOS low-voltage cascode mirror:
*   r_x = 1/(gm1 Rout1 gm5).
* - The headroom of the PMOS side is VSG(M5) (D2 = VDD - VSG(M5)): it must hold M4 and Mc4
*   saturated. The lvt unit (W=20 L=0.5, 100 uA) gives 0.55 V at ff against Vdsat(M4) +
*   Vdsat(Mc4) = 0.40 + 0.38 V: M4 and Mc4 fell into triode and r_x was 17.9 ohm at ff.
*   M3..M6 are now wide regular-Vt units (pfet_01v8 W=20 L=0.18, 25 uA each): Vt is higher
*   (VSG 0.65 V ff, 1.06 V ss) and Vdsat lower (0.13 ff, 0.09 ss), and L = 0.18 keeps D1 = D2 =
*   0.56 V at ss for the NMOS side (L = 0.25 left 0.49 V, Mc1/Mc2 in triode at the input peak).
* - Liu's offset cancellation: M3 (4 units, 100 uA) and M5, M6 (28 units each, 700 uA) share
*   one current density and, with cascodes on matched gates, one VSD: D1 = D2 at zero X current.
* - Mirror offset share: gm3/gm1 = 0.80 tt (1.40 mS / 1.75 mS); offset_sigma (bench offset, tt)
*   went from 2.45 to 3.05 mV with it (limit 4 mV); 3.21 mV with the present sizes.
* - Mc3/Mc4: 4 units each of pfet_01v8_lvt W=20 L=0.5 (25 uA each): Vdsat 0.10 ss, 0.21 ff.
*   Small on purpose: the earlier W=40 L=1 units put about 1.3 pF on n3 and n4, so the M3
*   diode through Mc3 peaked D1 near 550 MHz and n4 held a pole near 250 MHz in half the loop
*   signal; the follower loop's gain came back to 1 there (ff). L = 0.35 cost too much
*   Rout1 (r_x 1.39 ohm ff). Their gate pcb1 comes from two units of the same density as a
*   diode (its VSG cancels Mc3's) over five unit resistors: VSD(M3) = VSD(M4) = 50 uA x 5R less
*   Mc3's body effect, 0.18 V ss, 0.25 ff; Mc4 keeps VSD 0.38 V at ff.
* - Mc5/Mc6: 7 units each of pfet_01v8_lvt W=20 L=0.5 (100 uA each) on pcb (one NMOS unit into
*   a pfet_01v8_lvt diode W/L 4): M5 at VSD 0.27 ss, 0.40 ff; Mc5 Vdsat 0.21 ss, 0.35 ff.
*   L = 0.5 (not 0.75) moves the n5 pole (gm 4.8 mS tt) out and raised the ff gain margin by
*   2.5 dB; W = 20 (not 30) trims Z for the common-mode loop (cmfb_loop ff 55.5 -> 56.1 deg).
* - ncb tracks the tail: one PMOS unit into an nfet_01v8_lvt diode of Mc1's density over three
*   unit resistors to the tail, so m1 = m2 = tail + 50 uA x 3R: M1/M2 at VDS 0.12 V ss, 0.15 tt,
*   0.19 ff whatever the input level (a fixed ncb left M1/M2 at VDS 0.03 V at the ss input
*   peak). The branch's 50 uA returns through the tail sink.
* - Tail: 5 non-cascoded units (nfet_01v8 W=40 L=1, 50 uA, Vdsat 0.08 ss) mirrored from a local
*   diode fed by one PMOS unit: 200 uA for the pair and 50 uA for the ncb branch. A cascoded
*   unit needs 0.26 V; the tail node falls to 0.15 V at the ss input trough (Y = 0.775 V).
* - Sinks: every 50 uA is one NMOS unit (nfet_01v8 W=16 L=1 under W=16 L=0.5, gates VBN/VCN),
*   its own two instances: X sink 14, Z sink 12 (M9a) + 2 on CMC (M9b), one unit each for pcb
*   and pcb1. PMOS units (VBP/VCP) feed ncb and the tail diode.
* - X stage current 700 uA (28 units), for the code-7 bandwidth: code 7 crosses near
*   A7/(1 + A7) gm1/Cc with A7 = gm5 R_7/2, so gm5 (10.2 mS tt, 12.4 ss, 8.0 ff) sets the ratio
*   of the code-7 crossover to the common-mode one (0.26 at ss with 500 uA, 0.29 with 700 uA),
*   and Cc is then sized by the common-mode margin. Costs 1.5 mW (bench power, tt: 8.85 mW).
* - Compensation: Miller Cc (MIM 35 x 35 um, 2.4 pF) from X to D2 through Rc = 250 ohm (four
*   unit resistors in parallel), above 1/gm5 (98 ohm tt, 124 ff): 1 kohm put the zero under the
*   crossover (margins below zero) and 500 ohm let the loop gain come back above 1 near 300 MHz.
*   Above the crossover the loop flattens at about gm1 (Rc - 1/gm5) times the Miller split, so
*   Rc is kept near 2/gm5. pcb and pcb1 are held to VDD by 1.8 pF MIM each: without them the
*   gates of Mc3..Mc6 (about 7 kohm) follow their sources above 10 MHz (6 deg lost at ff).
* - Follower loop (bench follower_loop; worst of codes 0..7 dm/cm and no leg): margin 70.5 tt,
*   62.7 ss, 65.0 ff deg, common-mode crossover 100 to 110 MHz; gain margin 8.2 / 10.7 / 7.4 dB
*   (smallest |T| wherever the phase is past -180). Code-7 bandwidth (bench gain): 44.0 tt,
*   34.1 ss, 43.2 ff MHz. The block bench's open case (XS through a 20 kohm stand-in, not a row)
*   reads 20 to 24 deg.
*
* Stack, channel at code 0 (bench stack; margins |VDS| - Vdsat):
*   ss idle: tail 0.27 V; M1 VDS 0.12 (Vdsat 0.07); Mc1 0.17 (0.08); D1 = D2 = 0.56 V; M3/M4 VSD
*     0.18 (0.09); Mc3/Mc4 0.87 (0.10); M5 VSD 0.27 (0.09); Mc5 0.45 (0.21); tail units VDS 0.27.
*   ss input peak, conveyor P: Mc5 VSD 0.26 against Vdsat 0.24 (123 uA in each unit).
*   ss input trough (conveyor N, Y = 0.775 V): tail 0.15 V, tail units 67 mV above Vdsat.
*   ss input peak (conveyor P, Y = 1.025 V): tail 0.39 V; M1 VDS 0.10 (0.07); Mc1 0.07 (0.09),
*     short of saturation with Mc2 (0.06, 0.09): D1 = 0.56 V at ss leaves 0.17 V for M1 and
*     Mc1. ncb is 1.21 V there and the ncb unit's cascode XBP2 sits 7 mV under its Vdsat.
*   ff idle: M1 VDS 0.19 (0.12); M3/M4 VSD 0.25 (0.13); Mc3/Mc4 0.38 (0.21); M5 0.40 (0.12);
*     Mc5 0.68 (0.35), Mc6 0.55 (0.35).
*
* Junction areas: ad = as = 0.29 W, pd = ps = 2 (W + 0.29) on every device.

.subckt ccii Y X XS Z CMC VBN VCN VBP VCP VDD VSS

* ---- input pair: 30 um^2 each (offset); W/L 120 at 100 uA keeps it weakly inverted, gm1 1.75 mS;
* body at the tail (own p-well): no body effect
XM1 m1 XS tail tail sky130_fd_pr__nfet_01v8_lvt W=60 L=0.5 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
XM2 m2 Y tail tail sky130_fd_pr__nfet_01v8_lvt W=60 L=0.5 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
* ---- NMOS cascodes on ncb: wide lvt, 2.5 uA/um
XMC1 d1 ncb m1 VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMC2 d2 ncb m2 VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* ---- cascode gate ncb, riding on the tail: one PMOS unit (50 uA) into XNB, a diode at Mc1's
* density (W=20 at 50 uA) whose source sits where Mc1's does, then three unit resistors
* (3 kohm tt) to the tail: M1/M2 VDS = 50 uA x 3R (0.12 ss, 0.19 ff, tracking their Vdsat)
XBP1 bp1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBP2 ncb VCP bp1 VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XNB ncb ncb nq VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRN1 nq rn1 VSS sky130_fd_pr__res_high_po_1p41 l=3.14
XRN2 rn1 rn2 VSS sky130_fd_pr__res_high_po_1p41 l=3.14
XRN3 rn2 tail VSS sky130_fd_pr__res_high_po_1p41 l=3.14

* ---- cascode gate pcb for Mc5/Mc6: one NMOS unit (50 uA) pulls a long pfet_01v8_lvt diode,
* W/L 4 at 50 uA: pcb = VDD - 1.09 V tt (1.21 ss, 0.97 ff), M5/M6 at VSD 0.27 ss, 0.40 ff
XPB pcb pcb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPBC pcb VCN pb1 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPBB pb1 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ---- cascode gate pcb1 for Mc3/Mc4: two Mc3 units as a diode (25 uA each, Mc3's density, so
* VSG cancels) over five unit resistors (5 kohm tt), pulled by one NMOS unit (50 uA):
* VSD(M3) = VSD(M4) = 50 uA x 5R less Mc3's body effect, 0.18 V ss, 0.25 V ff
XPD1A pd1 pd1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPD1B pd1 pd1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRP1 pd1 rp1 VSS sky130_fd_pr__res_high_po_1p41 l=3.14
XRP2 rp1 rp2 VSS sky130_fd_pr__res_high_po_1p41 l=3.14
XRP3 rp2 rp3 VSS sky130_fd_pr__res_high_po_1p41 l=3.14
XRP4 rp3 rp4 VSS sky130_fd_pr__res_high_po_1p41 l=3.14
XRP5 rp4 pcb1 VSS sky130_fd_pr__res_high_po_1p41 l=3.14
XPD1C pcb1 VCN pq1 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPD1S pq1 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ---- PMOS mirror, low-voltage cascode: M3/M4 gates on D1, the drain of Mc3
* M3, M4: four regular-Vt units each (W=20 L=0.18, 25 uA each): VSG 1.06 ss, 0.65 ff covers
* VSD(M4) + VSD(Mc4) at ff and leaves D1 = 0.56 V at ss
XM3A n3 d1 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3B n3 d1 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3C n3 d1 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3D n3 d1 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM4A n4 d1 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM4B n4 d1 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM4C n4 d1 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM4D n4 d1 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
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

* ---- X stage: M5 = 28 M3 units (700 uA, M3's density, so D2 = D1), gm5 10.2 mS tt; cascoded
* by Mc5 = 7 cascode units (W=20 L=0.5, 100 uA each) on pcb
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
XM5P n5 d2 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM5Q n5 d2 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM5R n5 d2 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM5S n5 d2 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM5T n5 d2 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM5U n5 d2 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM5V n5 d2 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM5W n5 d2 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM5X n5 d2 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM5Y n5 d2 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM5Z n5 d2 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM5AA n5 d2 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM5AB n5 d2 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMC5A X pcb n5 VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMC5B X pcb n5 VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMC5C X pcb n5 VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMC5D X pcb n5 VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMC5E X pcb n5 VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMC5F X pcb n5 VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMC5G X pcb n5 VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ---- Z stage: M6 the replica of M5 (28 units on D2), Mc6 the replica of Mc5 (7 units on pcb)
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
XM6P n6 d2 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM6Q n6 d2 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM6R n6 d2 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM6S n6 d2 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM6T n6 d2 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM6U n6 d2 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM6V n6 d2 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM6W n6 d2 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM6X n6 d2 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM6Y n6 d2 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM6Z n6 d2 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM6AA n6 d2 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM6AB n6 d2 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMC6A Z pcb n6 VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMC6B Z pcb n6 VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMC6C Z pcb n6 VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMC6D Z pcb n6 VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMC6E Z pcb n6 VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMC6F Z pcb n6 VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMC6G Z pcb n6 VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ---- compensation: Miller Cc from X to D2 through the nulling resistor Rc
* Cc: MIM 35 x 35 um, 2.4 pF: common-mode crossover 100 to 110 MHz, margin 62.7 deg or more;
* code-7 crossover 29 MHz ss (bandwidth 34 MHz)
XCC X nc sky130_fd_pr__cap_mim_m3_1 W=35 L=35
* Rc: four unit resistors in parallel, 250 ohm, above 1/gm5 (98 ohm tt, 124 ff) so the zero is
* in the left half plane, and small enough to keep the loop gain under 1 near 400 MHz
XRCA nc d2 VSS sky130_fd_pr__res_high_po_1p41 l=3.14
XRCB nc d2 VSS sky130_fd_pr__res_high_po_1p41 l=3.14
XRCC nc d2 VSS sky130_fd_pr__res_high_po_1p41 l=3.14
XRCD nc d2 VSS sky130_fd_pr__res_high_po_1p41 l=3.14
* bypass of the PMOS cascode gates to VDD (MIM 30 x 30 um, 1.8 pF each): holds pcb and pcb1
* (about 7 kohm each) against the Cgs of Mc3..Mc6 above 10 MHz
XCB0 pcb VDD sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCB1 pcb1 VDD sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* ---- tail: 5 NMOS units of W=40 L=1 (50 uA each, Vdsat 0.08 ss), no cascode, mirrored from
* XTD, the same device as a diode, fed by one PMOS unit: 200 uA for the pair and 50 uA for the
* ncb branch; saturated down to a tail node of 0.13 V (0.15 V at the ss input trough)
XBQ1 bq1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBQ2 tg VCP bq1 VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTD tg tg VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XT1 tail tg VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XT2 tail tg VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XT3 tail tg VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XT4 tail tg VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XT5 tail tg VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* ---- X sink: 14 NMOS units, 700 uA (M5's bias current)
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
XX11B x11 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XX11C X VCN x11 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XX12B x12 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XX12C X VCN x12 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XX13B x13 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XX13C X VCN x13 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XX14B x14 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XX14C X VCN x14 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ---- Z sink: M9a, 12 NMOS units on VBN/VCN (600 uA)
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
XZ10B z10 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XZ10C Z VCN z10 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XZ11B z11 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XZ11C Z VCN z11 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XZ12B z12 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XZ12C Z VCN z12 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* ---- Z sink: M9b, the common-mode control units (2 units, 100 uA): bottom gate CMC (CMC up ->
* more current -> Z down -> outputs down), cascode VCN. Two units, not one: the loop's DC gain
* scales with gm9b, and CMC's range of 0 to 4 units covers the M6 current against M9a at every
* corner; their gates are the zload's CMC load (four gates over both conveyors)
XZ13B z13 CMC VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XZ13C Z VCN z13 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XZ14B z14 CMC VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XZ14C Z VCN z14 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends ccii
