* zcap: per-code Z capacitors of the redfern-vga channel (review R15)
*
* Ports: ZP ZN     the two conveyors' Z nodes (Rz+ and Rz- to the zload centre)
*        S0..S7    the decoder's one-hot leg selects (S_k high for code k)
*        VSS
*
* Why: each conveyor's Z stage M6 copies all of M5's current, including the current into X's
* capacitance C_X (the compensation caps, the eight legs' force gates, Mc5 and the sinks): per
* side i_z = v_x (2/R_k + s C_X), a zero at 1/(pi C_X R_k) that lifted code 0 by +16 dB near
* 130 MHz (gain bench, ff). A pole at Z with Rz C_Z,k = C_X R_k / 2 cancels it at code k:
* C_Z,k = C_X / G_k, G_k = 2 Rz / R_k = 10^(3k/20). C_X here is 5.3 pF a side, for the drawn
* conveyor core and Rx array (extracted): the schematic's 4.4 pF (from the gain bench's rise:
* 3.0 pF left +1.5 dB at code 0 ff, 3.6 pF +0.3 dB) left +1.29 dB at code 0 ss on the extracted
* cells, whose wiring adds about 0.4 pF at each X (mostly the force gates' finger metal); 4.84
* pF left +0.64 dB there, 5.28 pF +0.19 dB (design notes, "Drawn and extracted").
*
* Structure: for code k, one MIM from each Z to its own centre (p_k, n_k) and one NMOS switch
* between the two centres, gate S_k. With the switch on, ZP and ZN see C_Z,k in series through
* the switch: a differential capacitor, C_Z,k from each side to the centre, which is a virtual
* ground for the differential signal and floats for the common mode, so the common-mode loop
* does not see it. With the switch off each MIM hangs from its Z into a floating plate (only the
* switch's junction behind it). The bottom plate (c0) is on the centre side, so its parasitic
* to the substrate loads the centre, not Z. The centres rest near VSS (the switch's junction
* to the substrate is their only DC path), so the switch has its full gate drive VDD.
* Switch: nfet_01v8 W=40 L=0.15: a few tens of ohm, well under Rz = 1 kohm, so the
* pole stays at 1/(2 pi Rz C_Z,k).
*
* MIM side s (um) for C_Z,k (about 1.96 fF/um^2 with its edge): C_Z,k = 5.3 pF / G_k for codes
* 4..7, and 6.2 pF / G_k (17% more) for codes 0..3. C_X is only part MIM (Ca and Cm; the force
* gates, the sinks and the wiring are not), while C_Z is all MIM: at high resistors and low
* capacitors, cold (ss, 1.62 V, -40 C), C_Z fell further than C_X and codes 0..3 peaked by up
* to 1.84 dB near 72 MHz (make crossings, ss_rh_cold); with 17% more on codes 0..3 the worst is
* 0.67 dB there, and the locked corners' response at those codes is flatter (design notes):
*   code 0: 6.25 pF, 56.5 x 56.5 um
*   code 1: 4.42 pF, 47.5 x 47.5 um
*   code 2: 3.14 pF, 40 x 40 um
*   code 3: 2.20 pF, 33.5 x 33.5 um
*   code 4: 1.33 pF, 26 x 26 um
*   code 5: 0.94 pF, 22 x 22 um
*   code 6: 0.67 pF, 18.5 x 18.5 um
*   code 7: 0.47 pF, 15.5 x 15.5 um
*
* Figures: peaking (gain bench, largest rise of |H| above its 1 MHz value, every code) in the
* review table (docs/design-review.md, R15).

.subckt zcap ZP ZN S0 S1 S2 S3 S4 S5 S6 S7 VSS
* ---- code 0: C_Z = 5.30 pF a side ----
XCP0 p0 ZP sky130_fd_pr__cap_mim_m3_1 W=56.5 L=56.5
XCN0 n0 ZN sky130_fd_pr__cap_mim_m3_1 W=56.5 L=56.5
XSW0 p0 S0 n0 VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* ---- code 1: C_Z = 3.75 pF a side ----
XCP1 p1 ZP sky130_fd_pr__cap_mim_m3_1 W=47.5 L=47.5
XCN1 n1 ZN sky130_fd_pr__cap_mim_m3_1 W=47.5 L=47.5
XSW1 p1 S1 n1 VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* ---- code 2: C_Z = 2.66 pF a side ----
XCP2 p2 ZP sky130_fd_pr__cap_mim_m3_1 W=40 L=40
XCN2 n2 ZN sky130_fd_pr__cap_mim_m3_1 W=40 L=40
XSW2 p2 S2 n2 VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* ---- code 3: C_Z = 1.88 pF a side ----
XCP3 p3 ZP sky130_fd_pr__cap_mim_m3_1 W=33.5 L=33.5
XCN3 n3 ZN sky130_fd_pr__cap_mim_m3_1 W=33.5 L=33.5
XSW3 p3 S3 n3 VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* ---- code 4: C_Z = 1.33 pF a side ----
XCP4 p4 ZP sky130_fd_pr__cap_mim_m3_1 W=26 L=26
XCN4 n4 ZN sky130_fd_pr__cap_mim_m3_1 W=26 L=26
XSW4 p4 S4 n4 VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* ---- code 5: C_Z = 0.94 pF a side ----
XCP5 p5 ZP sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XCN5 n5 ZN sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XSW5 p5 S5 n5 VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* ---- code 6: C_Z = 0.67 pF a side ----
XCP6 p6 ZP sky130_fd_pr__cap_mim_m3_1 W=18.5 L=18.5
XCN6 n6 ZN sky130_fd_pr__cap_mim_m3_1 W=18.5 L=18.5
XSW6 p6 S6 n6 VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* ---- code 7: C_Z = 0.47 pF a side ----
XCP7 p7 ZP sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5
XCN7 n7 ZN sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5
XSW7 p7 S7 n7 VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
.ends zcap
