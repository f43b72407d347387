* bias: the unit sink's cascode bias and the constant-gm current (redfern-vga)
*
* Ports: IREF PD VBN VCN VBG PDB VDD VSS. IREF = 50 uA (the unit current) enters IREF from VDD.
*        PD, power-down in (1 = down, static CMOS level); PDB its complement out, for the
*        power-down switches of zload and outbuf.
* Outputs: VBN and VCN for the NMOS unit (nfet_01v8 W=16 L=1 under W=16 L=0.5): every sink of the
*          output stages, the Z replica and the buffers, a copy of IREF (constant over temperature);
*          VBG for the gm unit (pfet_01v8_lvt W=40 L=1, no cascode): the current that feeds each
*          conveyor's tail and its ncb branch and the common-mode OTA's tail, whose transconductance
*          it holds over temperature (review R19).
*
* NMOS unit (IREF): one branch, the unit stack in its own reference with a level-shift resistor
* between the cascode gate and the bottom gate (the drain of the cascode):
*   VCN = VBN + IREF*RN. The bottom device then sits at
*   VDS = VCN - VGS(cascode) = IREF*RN + VGS(bottom) - VGS(cascode),
*   and every unit sink elsewhere, with the same gates and the same stack, copies that VDS and so
*   copies the reference current exactly (no channel-length error). RN is the project's unit
*   resistor: the bottom VDS tracks resistor and Vdsat together.
*
* gm unit (constant-gm loop, a beta multiplier): XGA, a diode of the conveyor's input device at
* the pair's current density (nfet_01v8_lvt L=0.5, 50 uA on W=60 as the pair's 100 uA on W=120),
* and XGB1..4, four of it (K = 4) with XRS in their sources, both fed by the gm unit pair XGP1/XGP2
* (1:1). Weakly inverted, n Ut ln K = I RS, so I = n Ut ln(K) / RS and the diode's
* gm = I / (n Ut) = ln(K) / RS: a resistor, not a temperature. The conveyor's pair carries two gm
* units a side at the same density and the same device, so gm1 = 2 ln(K) / RS too, and each loop's
* crossover gm1 / C goes as 1 / (RS C) (review R22 names the passives' pairings this moves).
* The current follows absolute temperature over the resistor: 33 uA at ss, -40 C, high resistors,
* 49 uA at tt, 65 uA at ss, 125 C, low resistors (bench startup, schematic bias). The pair's
* transconductance at two gm units (bench bias, gm_pair_ms): 1.54 mS at ss_cold, 1.96 at tt,
* 2.04 at ss_hot, against 1.7 times as large cold as hot when the tail was an IREF copy.
*   XRS: one res_high_po_1p41 of l = 4.7 um (about 1.25 unit resistors): sets 50 uA at tt, the
*   current the compensation was balanced at (l = 3.6: 62 uA; l = 4.8: 49 uA).
*   K = 4: ln 4 = 1.39 (about 48 mV on RS at tt); a larger K costs area for little more.
*   XGP1/XGP2, the gm unit: lvt W=40 L=1. No cascode: the ncb feed has only 0.3 V of VSD at the
*   conveyor's full-output peak at ss_hot and ff_lowv, where the old W=20 L=1 under W=20 L=0.5
*   stack sat up to 0.3 V under its Vdsat (review R20); at W/L 40 the unit's Vdsat is 0.26 V at
*   ss_hot (stack table). L=1, not 0.5: at L=0.5 the unit's current moved 34% between 0.6 and
*   1.3 V of drain (bench bias, ig_unit_lo/hi), at L=1 about 10%.
*
* Start-up (review R23): the loop's zero-current state is an equilibrium, so a static start-up
* fed from IREF's mirror pulls VBG down while the loop is off, and stops once it runs:
*   XSUS, a sliver of the gm unit (W=0.5 against 40: 1/80), senses the loop's current; XSUD, a long
*   NMOS on VBN (W=0.42 L=8, about 0.2 uA), pulls su down. Loop off: XSUS carries nothing, su at
*   VSS, the switch XSUM conducts and the NMOS unit sink XSUC/XSUB draws up to 50 uA from VBG.
*   Loop on: XSUS's share (0.4 uA at ss_cold's 33 uA, more elsewhere) beats XSUD's 0.2 uA, su
*   rises to VDD and XSUM is off (its source VBG sits 0.3 to 0.8 V under su).
*   XSUM is lvt: VBG's working level is 0.81 V at ss_cold, under a regular PMOS's threshold there,
*   which left the loop to grow alone from a few uA (2 us to 10 uA at ss_cold); lvt hands over
*   near the working point (76 ns). What it leaves on: XSUD's 0.18 to 0.26 uA (bench startup).
*
* Current: IREF (50 uA) + the loop's two branches (2 x 49 uA at tt) + the start-up's 0.2 uA.
*
* Power-down (PD = 1): IREF's 50 uA shunted to VSS at the pin (XPDI; the source outside stays on),
*   VBN and VCN pulled to VSS (XPDN, XPDC), VBG pulled to VDD (XPDG) and the loop's diode gate vgn
*   to VSS (XPDV): every unit gate of the channel at its off rail and the constant-gm loop stopped.
*   The start-up's sense node su is pulled to VSS (XPDS), so its switch XSUM is on and its sink
*   (off while VBN and VCN are at VSS) pulls VBG down the moment PD falls: a wake starts the
*   loop as a supply ramp does (review R23). The switches are minimum-length; each passes only
*   a gate node's charge or IREF's 50 uA (XPDI: W=2, about 20 mV at ss_cold).
* The IREF-fed PMOS unit (VBP, VCP) that the first cut had is gone: its two users, the outbuf's
* sink bias and the OTA's tail, take VBN and VBG.

.subckt bias IREF PD VBN VCN VBG PDB VDD VSS

* ---- NMOS reference: IREF -> VCN -> RN -> VBN (cascode drain, bottom gate) ----
* RN: 5 unit resistors in series, about 5 kohm at tt: 0.25 V of level shift, which with
* VGS(bottom) - VGS(cascode, shorter) puts the bottom near Vdsat + 0.1 V (4 units left the Z
* sinks' bottom devices 39 mV above Vdsat at ff, 125 C, 1.62 V, and the Z node's resistance,
* which sets the common-mode loop's DC gain, fell with it).
XRN1 VCN rn1 VSS sky130_fd_pr__res_high_po_1p41 l=3.14
XRN2 rn1 rn2 VSS sky130_fd_pr__res_high_po_1p41 l=3.14
XRN3 rn2 rn3 VSS sky130_fd_pr__res_high_po_1p41 l=3.14
XRN4 rn3 rn4 VSS sky130_fd_pr__res_high_po_1p41 l=3.14
XRN5 rn4 VBN VSS sky130_fd_pr__res_high_po_1p41 l=3.14
* IREF enters one unit resistor above VCN (the pin and VCN are two nets; 50 mV of headroom).
XRN0 IREF VCN VSS sky130_fd_pr__res_high_po_1p41 l=3.14
* reference cascode: the unit cascode, gate VCN (copied by every unit sink)
XMN2 VBN VCN nn1 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* reference bottom: the unit bottom device, gate VBN = its drain through the cascode
XMN1 nn1 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ---- constant-gm loop: XGA the diode at the pair's density, XGB1..4 (K = 4) over XRS ----
XGA vgn vgn VSS VSS sky130_fd_pr__nfet_01v8_lvt W=60 L=0.5 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
XGB1 VBG vgn gs VSS sky130_fd_pr__nfet_01v8_lvt W=60 L=0.5 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
XGB2 VBG vgn gs VSS sky130_fd_pr__nfet_01v8_lvt W=60 L=0.5 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
XGB3 VBG vgn gs VSS sky130_fd_pr__nfet_01v8_lvt W=60 L=0.5 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
XGB4 VBG vgn gs VSS sky130_fd_pr__nfet_01v8_lvt W=60 L=0.5 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
* RS: sets gm = ln(K)/RS, 50 uA at tt (see the header)
XRS gs VSS VSS sky130_fd_pr__res_high_po_1p41 l=4.7
* the gm unit pair, 1:1; XGP1 the diode (VBG) on the K side, XGP2 feeds XGA
XGP1 VBG VBG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XGP2 vgn VBG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* ---- start-up: on only while the loop is off, fed from IREF's mirror (XSUC/XSUB, 50 uA) ----
* sense: 1/80 of the gm unit; its pull-down: about 0.2 uA from VBN
XSUS su VBG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSUD su VBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* switch: lvt, so it still conducts with VBG at its 0.81 V working level at ss_cold
XSUM sn su VBG VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the pull on VBG: one NMOS unit sink (IREF's copy)
XSUC sn VCN sn2 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XSUB sn2 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ---- power-down: PDB for the other cells, then the switches (each off while PD = 0) ----
* inverter: minimum devices; PDB drives six switch gates (a few fF)
XPDIP PDB PD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDIN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* IREF shunt: 50 uA to VSS at about 20 mV (W=2: a few hundred ohm at ss_cold)
XPDI IREF PD VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the NMOS unit's gates to VSS, the gm unit's gate to VDD, the loop's diode gate to VSS
XPDC VCN PD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDN VBN PD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDG VBG PDB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPDV vgn PD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the start-up armed: su to VSS, so XSUM conducts as PD falls
XPDS su PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends bias
