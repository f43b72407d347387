* zload: Z load and output common-mode control of the redfern-vga channel (R2, R9)
*
* Ports: ZP ZN    the two conveyors' Z nodes (Rz+ and Rz- to the centre ZC)
*        OUTP OUTN the buffered outputs, sensed for their common mode
*        VCMREF   output common-mode reference, 1.15 V (1.1 to 1.2 V) from a 1 kohm source
*        CMC      gate of the diode-connected NMOS unit: drives M9b (one unit) in each conveyor
*        VBP      the PMOS unit's bottom gate (tail source), VDD VSS
*
* Design:
* - Rz+ and Rz- are each exactly one project unit resistor (res_high_po_1p41 l=3.14, ~1 kohm), the
*   same unit the Rx legs are counted in, so 2Rz/Rx is a ratio of unit counts.
* - ZC floats at DC: the Z common mode is set only by this loop. C_cm from ZC to VSS carries no
*   differential current (ZC is a virtual ground for vod), so it is the dominant pole of the
*   common-mode loop alone: per side r_z with C_cm/2. Its series Rz puts a zero at
*   1/(2 pi Rz C_cm/2), above which the loop gain flattens at gm_eff*Rz < 1: crossover stays
*   below that zero and gains its phase lead. C_cm = 2 x 30x30 um MIM (3.6 pF): crossover 10 to
*   22 MHz, 1/10 or less of the CMC, Z and buffer poles (estimated >= 250 MHz).
* - Sense: Rs1 (2 units) from each output to CMS, Rs2 (1 unit) from CMS to VSS, unit =
*   res_high_po_0p35 l=89.4 (~100 kohm): CMS = 0.5 Vocm, 200 kohm per output for differential
*   signals, 400 kohm per output in common mode. 0.5, not 0.4: at ff/125 C the lvt pair's VSG
*   is only ~0.35 V, and with CMS at 0.4 Vocm its drains (at the diode's VGS, 0.71 V) left it
*   0.14 V of VSD, in triode; at ss/1.62 V 0.5 still leaves the tail Vdsat + 60 mV.
*   The reference divider is a replica (two strings of 2 units in parallel and 1 unit), so
*   CMR = 0.5 VCMREF with the same ratio error. Cs1 across each Rs1 compensates the divider
*   against the pair's gate capacitance on CMS (no pole at CMS).
* - OTA: pfet_01v8_lvt pair (bodies at their common source), tail the bottoms of 6 PMOS units
*   (300 uA), NMOS loads of the M9b unit's bottom device (nfet_01v8 W16 L1; no cascode as there
*   is no VCN port, and a diode's VDS = VGS keeps it saturated), three a side at 50 uA each:
*   two diodes and one device cross-coupled from the other side. Reference side: CMC, the gate of
*   the diodes (low impedance, R9). When CMS rises the pair steers current to the reference
*   side, CMC rises, M9b sinks more and both Z and the outputs fall (negative feedback).
*   At balance each load unit carries 50 uA, so M9b (one unit) carries its nominal 50 uA.
* - Loop gain: the steered
*   current dI = gm_pair*vcms/2 meets a differential load of 2 gm - gm = gm, so CMC moves by
*   dI/gm and M9b's current by dI: gm_eff = 0.5 * gm_pair/2 per volt of output common mode,
*   with gm_pair (six fingers at 150 uA, 1.8 mS at tt) three times that of a 50 uA pair. Then
*   T0 = gm_eff * r_z * A_buf, about 25 dB with the bench's cascoded unit stand-ins (r_z ~57 kohm).
*   Ceiling with C_cm dominant: gm_eff * Rz must stay below ~0.5 for the crossover to fall
*   before the Rz*C_cm zero, so T0 <= r_z/(2 Rz), about 29 dB at r_z = 57 kohm; 40 dB needs
*   r_z >= 200 kohm from the conveyor's Z side.
* - Current: 300 uA (0.54 mW at 1.8 V) against the 100 uA plan: the price of 3x gm_eff.
* - Stack at ss/1.62 V: CMS 0.58 V + VSG(pair) ~0.75 V + tail 0.29 V (Vdsat 0.23 V) = 1.62 V.

.subckt zload ZP ZN OUTP OUTN VCMREF CMC VBP VDD VSS

* ---- Rz pair: one unit resistor each ----
XRZP ZP ZC VSS sky130_fd_pr__res_high_po_1p41 l=3.14
XRZN ZN ZC VSS sky130_fd_pr__res_high_po_1p41 l=3.14

* ---- C_cm: common-mode-only cap ZC to VSS, bottom plate (c0, met3) on VSS; 2 x 30x30 um ----
XCCM1 VSS ZC sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCCM2 VSS ZC sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* ---- sense divider: Rs1 = 2 units from each output, Rs2 = 1 unit; unit ~100 kohm ----
XRSP1 OUTP sp1 VSS sky130_fd_pr__res_high_po_0p35 l=89.4
XRSP2 sp1  CMS VSS sky130_fd_pr__res_high_po_0p35 l=89.4
XRSN1 OUTN sn1 VSS sky130_fd_pr__res_high_po_0p35 l=89.4
XRSN2 sn1  CMS VSS sky130_fd_pr__res_high_po_0p35 l=89.4
XRS2  CMS  VSS VSS sky130_fd_pr__res_high_po_0p35 l=89.4
* Cs1: divider compensation, Rs1*Cs1 = Rs2*C(CMS), Cs1 = C(CMS)/2; C(CMS) is mostly the pair's
* gates (about 0.3 pF, from the bench), so Cs1 ~0.16 pF: 9 x 9 um each
XCSP OUTP CMS sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XCSN OUTN CMS sky130_fd_pr__cap_mim_m3_1 W=9 L=9

* ---- reference divider: the replica of the sense divider on VCMREF ----
XRRA1 VCMREF ra1 VSS sky130_fd_pr__res_high_po_0p35 l=89.4
XRRA2 ra1    CMR VSS sky130_fd_pr__res_high_po_0p35 l=89.4
XRRB1 VCMREF rb1 VSS sky130_fd_pr__res_high_po_0p35 l=89.4
XRRB2 rb1    CMR VSS sky130_fd_pr__res_high_po_0p35 l=89.4
XRR2  CMR    VSS VSS sky130_fd_pr__res_high_po_0p35 l=89.4

* ---- OTA tail: the bottom devices of 6 PMOS units (W20 L1 on VBP, 300 uA: 150 uA a side, ----
* ---- three NMOS load units of 50 uA each). The port list has no VCP, so no cascode: the ----
* ---- tail's VSD is free to sit anywhere above its Vdsat (0.23 V at ss), which the stack at ----
* ---- ss needs; its CLM error moves the tail current by a few percent, which the loop absorbs. ----
XTB1 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTB2 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTB3 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTB4 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTB5 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTB6 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ---- pair: 6 fingers of W20 L0.5 a side (W/L = 240 at 150 uA: moderate inversion, gm ~2.5 mS; ----
* ---- 60 um^2 a side for offset); bodies at TAIL (one n-well) ----
XPS1 DS CMS TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPS2 DS CMS TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPS3 DS CMS TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPS4 DS CMS TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPS5 DS CMS TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPS6 DS CMS TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPR1 CMC CMR TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPR2 CMC CMR TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPR3 CMC CMR TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPR4 CMC CMR TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPR5 CMC CMR TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPR6 CMC CMR TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ---- loads: the M9b unit's bottom device (W16 L1), three a side at 50 uA each: two diodes and ----
* ---- one cross-coupled device (gate on the other side). Common-mode conductance 3 gm, ----
* ---- differential 2 gm - gm = gm: the steered current reaches CMC three times over (against ----
* ---- one diode on 50 uA a side) with no latch, as the diodes outnumber the cross device. ----
* ---- M9b mirrors one diode unit: 50 uA at balance, as planned. ----
XND1 CMC CMC VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XND2 CMC CMC VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNX1 CMC DS  VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNS1 DS  DS  VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNS2 DS  DS  VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNX2 DS  CMC VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends zload
