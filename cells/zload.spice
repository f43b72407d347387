* zload: Z load and output common-mode control of the redfern-vga channel (R2, R9)
*
* Ports: ZP ZN    the two conveyors' Z nodes (Rz+ and Rz- to the centre ZC)
*        OUTP OUTN the buffered outputs, sensed for their common mode
*        VCMREF   output common-mode reference, 1.1 V (1.1 to 1.2 V allowed) from a 1 kohm source
*        CMC      the OTA's output: bottom gate of M9b (three units) in each conveyor
*        VBG      the gm unit's gate (the OTA's tail, from the bias cell's constant-gm loop)
*        PD PDB   power-down and its complement (from the bias cell): CMC to VSS and both
*                 dividers' feet open while down
*        VDD VSS
*
* Design:
* - Rz+ and Rz- are each exactly one project unit resistor (res_high_po_5p73 l=16.35, 1 kohm), the
*   same unit the Rx legs are counted in, so 2Rz/Rx is a ratio of unit counts. The unit is the
*   kit's widest res_high_po for matching (mismatch sigma 0.25% against 1.40% for the first
*   unit, res_high_po_1p41 l=3.14; see scripts/gen_rx_array.py); it puts 5.6 fF of poly on Z.
* - ZC floats at DC: the Z common mode is set only by this loop. C_cm from ZC to VSS carries no
*   differential current (ZC is a virtual ground for vod). Per side the Z node sees r_z (67 kohm
*   at tt, 53 ss, 72 ff: the M6/Mc6 side, ~65 kohm, sets it) at DC and Rz above the zero
*   1/(2 pi Rz/2 C_cm). With C_cm dominant and CMC at low impedance the loop flattens there at
*   T0 Rz/r_z, so a crossover before the zero needs T0 <= r_z/(2 Rz), 30 dB: the first cut read
*   26 dB (cmfb_loop, tt). 40 dB needs gain that falls away before that zero: a second pole.
* - Loop: CMS -> OTA (gm_ota into CMC) -> M9b (3 units a conveyor, gm9b 0.58 mS a unit) -> Z
*   (r_z, C_cm) -> outbuf (0.99) -> divider (0.5) -> CMS.
*   DC: T0 = gm_ota R_o * 4 gm9b * r_z/2 * 0.5 with gm_ota 0.70 mS and R_o, the OTA's output
*   resistance, 21 kohm at tt (the pair's drains at L = 0.5): A_ota 15; T0 51 dB tt, 53 ss, 44 ff
*   (the Z stage of the conveyor sets r_z).
*   Poles and zeros: the OTA's at CMC, 1/(2 pi R_o C_l) (~1.3 MHz), and C_cm's,
*   1/(2 pi (r_z + Rz)/2 C_cm) (~0.6 MHz); zeros Rl C_l (28 MHz) and Rz/2 C_cm (42 MHz). Above
*   them the loop is flat at gm_ota Rl * 4 gm9b Rz/2 * 0.5 ~0.4 (0.7 mS * 1k * 1.15 * 0.5), so it
*   crosses 0 dB near the zeros, 28 to 35 MHz, before the CMC, Z, buffer (~270 MHz) and OTA
*   mirror poles.
*   Figures: cmfb_loop (the zload side of its break carries replicas of the six M9b gates),
*   below; output common mode +2.0 / +5.0 / +3.3 / -1.0 / +0.9 mV from VCMREF at tt / ss_cold /
*   ff_cold / ss_hot / ff_lowv (CI on 0cd175e, core and array extracted).
* - Sense: Rs1 (2 units) from each output to CMS, Rs2 (1 unit) from CMS to VSS, unit =
*   res_high_po_0p35 l=89.4 (~100 kohm): CMS = 0.5 Vocm, 200 kohm per output for differential
*   signals, 400 kohm per output in common mode. The reference divider is a replica (two strings
*   of 2 units in parallel and 1 unit), so CMR = 0.5 VCMREF with the same ratio error; it draws
*   5.75 uA, 5.75 mV across the 1 kohm reference source. Cs1 across each Rs1 compensates the
*   divider against the pair's gate capacitance on CMS (no pole at CMS).
* - OTA: the five-transistor OTA of the plan, pfet_01v8_lvt pair (4 fingers a side, bodies on
*   VDD, see the pair), tail 2 gm units (100 uA at tt), NMOS mirror of the M9b unit's bottom
*   device. The pair is weakly inverted, so on the gm unit (a current that follows absolute
*   temperature over a resistor) its gm no longer falls hot and rises cold: on IREF's copy the
*   loop kept 36.8 deg at ff_cold (review R19).
*   CMC is its high-impedance output: M9b's current is whatever the Z node needs, so the tail's
*   CLM and the unit mismatch no longer set the output common mode. The first cut's diode-and-
*   cross-coupled loads mirrored a fixed 50 uA into M9b; its tail (no cascode) at VSD 1.05 V ff
*   and 0.29 V ss steered that current off and held the outputs -20 mV (ff) and +31 mV (ss) from
*   VCMREF whatever the loop gain.
* - Current: 100 uA at tt (0.18 mW at 1.8 V), the plan's 100 uA; 58 uA at ss_cold to 122 uA at
*   ss_hot (stack table, schematic, commit 0cd175e: the tail's two gm units).
* - Stack at ss/-40 C/1.62 V (stack table): CMS 0.57 V + VSG(pair) 0.76 V + tail VSD 0.28 V
*   (Vdsat 0.23) = 1.62 V; at VCMREF = 1.2 V the tail keeps Vdsat + 38 mV. At ff/125 C/1.98 V the
*   pair keeps VSD 0.31 V (Vdsat 0.16) with its drain at CMC = 0.69 V.
* - Area: C_cm 4 and C_l 5 MIM squares of 30 x 30 um (9 x 1.9 pF).
* - With the conveyor's 500 uA Z stage and three M9b units a conveyor (cmfb_loop, schematic, the
*   cells of b093554 with the IREF-fed OTA tail, the earlier lock's ss and ff): DC gain 55.2 /
*   58.8 / 48.1 / 48.5 / 42.7 dB and margin 71.7 / 77.1 / 64.4 / 59.5 / 63.5 deg at tt / ss / ff
*   / ss_hot / ff_lowv. On the cut before the final pair and buffer
*   sizes, C_l of 3 squares left 55.0 deg at ss_hot, 4 squares 60.8, 2 squares 47.5. With the
*   OTA's tail on the gm unit (1.28 times tt's current at ss_hot) 4 squares left 58.5 deg at
*   ss_hot on the extracted core; 5 squares 63.8 (schematic; cmfb_loop, design notes). As built
*   (CI on 0cd175e, core and array extracted): DC gain 55.1 / 59.4 / 54.6 / 51.2 / 42.3 dB and
*   margin 73.2 / 74.5 / 71.6 / 63.0 / 66.2 deg at tt / ss_cold / ff_cold / ss_hot / ff_lowv.

.subckt zload ZP ZN OUTP OUTN VCMREF CMC VBG PD PDB VDD VSS

* ---- Rz pair: one unit resistor each (the Rx legs' unit, 1 kohm, 94 um^2 of body for matching) ----
XRZP ZP ZC VSS sky130_fd_pr__res_high_po_5p73 l=16.35
XRZN ZN ZC VSS sky130_fd_pr__res_high_po_5p73 l=16.35

* ---- C_cm: common-mode-only cap ZC to VSS, bottom plate (c0, met3) on VSS; 4 x 30x30 um ----
* ---- (7.6 pF): zero Rz/2 * C_cm at 42 MHz, below the 55 to 95 MHz crossover ----
XCCM1 VSS ZC sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCCM2 VSS ZC sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCCM3 VSS ZC sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCCM4 VSS ZC sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* ---- sense divider: Rs1 = 2 units from each output, Rs2 = 1 unit; unit ~100 kohm ----
XRSP1 OUTP sp1 VSS sky130_fd_pr__res_high_po_0p35 l=89.4
XRSP2 sp1  CMS VSS sky130_fd_pr__res_high_po_0p35 l=89.4
XRSN1 OUTN sn1 VSS sky130_fd_pr__res_high_po_0p35 l=89.4
XRSN2 sn1  CMS VSS sky130_fd_pr__res_high_po_0p35 l=89.4
XRS2  CMS  sft VSS sky130_fd_pr__res_high_po_0p35 l=89.4
* foot switch, the twin of the reference divider's (XFR): on while up, so that both dividers carry
* the same switch resistance (about 0.3 kohm against 100 kohm) and their ratios stay equal
XFS   sft  PDB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Cs1: divider compensation, Rs1*Cs1 = Rs2*C(CMS), Cs1 = C(CMS)/2; C(CMS) is mostly the pair's
* gates (about 0.3 pF, from the bench), so Cs1 ~0.16 pF: 9 x 9 um each
XCSP OUTP CMS sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XCSN OUTN CMS sky130_fd_pr__cap_mim_m3_1 W=9 L=9

* ---- reference divider: the replica of the sense divider on VCMREF ----
XRRA1 VCMREF ra1 VSS sky130_fd_pr__res_high_po_0p35 l=89.4
XRRA2 ra1    CMR VSS sky130_fd_pr__res_high_po_0p35 l=89.4
XRRB1 VCMREF rb1 VSS sky130_fd_pr__res_high_po_0p35 l=89.4
XRRB2 rb1    CMR VSS sky130_fd_pr__res_high_po_0p35 l=89.4
XRR2  CMR    rft VSS sky130_fd_pr__res_high_po_0p35 l=89.4
* foot switch: open while down, so the divider draws nothing from VCMREF (5.75 uA while up)
XFR   rft    PDB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- OTA tail: 2 gm units (pfet_01v8_lvt W40 L1 on VBG, 100 uA at tt, half a side). No ----
* ---- cascode (no VCP port): the tail's CLM no longer moves the output (5T OTA, high DC gain). ----
XTB1 TAIL VBG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XTB2 TAIL VBG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* ---- pair: 4 fingers of W20 L0.5 a side (12.5 uA a finger: weak inversion, gm ~0.7 mS a side at ----
* ---- tt; 40 um^2 a side for offset). Bodies on VDD, not TAIL: body effect lifts VSG by about ----
* ---- 0.15 V at ff/125 C (source-body 1 V) and 0.05 V at ss (0.3 V), which holds the pair out ----
* ---- of triode at ff (VSD 0.31 V, 0.15 V with bodies at TAIL) and leaves the tail Vdsat + 57 mV ----
* ---- at ss. CMS side drains to the mirror diode DS, CMR side drains to CMC. ----
XPS1 DS  CMS TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPS2 DS  CMS TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPS3 DS  CMS TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPS4 DS  CMS TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPR1 CMC CMR TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPR2 CMC CMR TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPR3 CMC CMR TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPR4 CMC CMR TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ---- mirror load: the M9b unit's bottom device (W16 L1), one diode and one output device. At ----
* ---- balance CMC sits at the diode's VGS at 50 uA, the VGS M9b's units need for their 50 uA, ----
* ---- so the systematic offset is small. When CMS rises the CMS side carries less, the mirror ----
* ---- pulls less from CMC, CMC rises, M9b sinks more and Z and the outputs fall. ----
XND DS  DS VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNO CMC DS VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ---- lag-lead at CMC: Rl (1 unit, 1 kohm) in series with Cl (5 x 30x30 um, 9.5 pF) to VSS. ----
* ---- DC: CMC sees the OTA's output resistance (21 kohm tt), A_ota 15; above 1/(2 pi Rl Cl) = ----
* ---- 28 MHz it sees Rl (gm_ota Rl = 0.7), and with C_cm's zero the loop flattens near 0.4. ----
* ---- Rl = 2 kohm (plateau near 0.8) crossed at 130 MHz, 41 deg, once the buffer's pole fell to ----
* ---- 270 MHz with its bootstrapped drain; Cl = 3.8 pF left 56 deg at ff once the conveyor's Z ----
* ---- stage grew to 0.7 mA (cmfb_loop tt and ff, see the design notes). ----
XRL1 CMC CL VSS sky130_fd_pr__res_high_po_1p41 l=3.14
XCL1 VSS CL sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCL2 VSS CL sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCL3 VSS CL sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCL4 VSS CL sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCL5 VSS CL sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* ---- power-down: CMC (M9b's gates, an NMOS unit gate) to VSS; minimum switch, off while up ----
XPDM CMC PD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- and ZP, ZN to VSS. Left floating, Z drifts to VDD on the Z stage's leakage (1.61 V at ----
* ---- ss_cold), and a wake then pulls it down to its 0.45 V through zcap's MIMs: the floating ----
* ---- centres of the codes not selected go to -0.45 V, their switches conduct, and the gain sat ----
* ---- 0.3 dB low 5.5 us after the wake (bench wake, ss_cold). Held at VSS, Z rises at a wake as ----
* ---- at a supply ramp, which lifts the centres and leaves those switches off (review R21). ----
XPDZP ZP PD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDZN ZN PD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends zload
