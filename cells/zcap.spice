* zcap: per-code Z capacitors of the redfern-vga channel (reviews R15, R21)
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
* Structure: for code k, one MIM from each Z to its own centre (p_k, n_k), one NMOS switch
* between the two centres (gate S_k), and a weak pull-down from each centre to VSS (gate S_k).
* With the switch on, ZP and ZN see C_Z,k in series through it: a differential capacitor, C_Z,k
* from each side to the centre, which is a virtual ground for the differential signal. With the
* switch off each MIM hangs from its Z into a floating plate (only junctions behind it). The
* bottom plate (c0) is on the centre side, so its parasitic to the substrate loads the centre,
* not Z.
* Centre level (review R21): a supply ramp or a wake lifts the centres with Z (C_Z is far larger
* than the junctions), up to the Z level (0.45 V at ss_cold to 0.98 V at ff_lowv), and with
* junctions alone behind them only leakage brings them down (milliseconds hot, seconds or longer
* cold). The NMOS switch has little drive at a high centre level: at ff_lowv (VGS 0.64 V with
* 0.98 V of body bias) it was 2.4 kohm with the centres held at Z, and code 0 peaked +9.2 dB
* near 132 MHz (0.11 dB from the operating point, centres near VSS).
* - Pull-downs XDP_k, XDN_k (nfet_01v8 W=0.42 L=10, gate S_k): the DC path that the review
*   names. While code k is selected they take its centres to VSS, where the switch has its full
*   gate drive VDD and no body bias (10 to 30 ohm); a few uA at the Z level, so a lifted centre
*   comes down in about a microsecond. Off codes keep floating centres: their switches are off at
*   any level. The pull-downs load the selected centres to VSS through a few hundred kohm, which
*   is a common-mode load on Z only through C_Z (far above r_z / 2 at the common-mode loop's
*   crossover, so its margin does not move, cmfb_loop).
* - A transmission gate (a PMOS of 32 um on SB_k beside the NMOS) was tried first: it conducts at
*   the Z level, but cold at 1.62 V the two thresholds with their body bias exceed VDD (above
*   1 kohm from 0.75 to 1.15 V of centre level at ss, -40 C at any PMOS width), and with the
*   PMOS's junction to VDD the centres no longer leak toward VSS: from the operating point they
*   sat at 0.81 V and code 0 peaked +8.7 dB near 167 MHz at ss_cold. Its 15 fF a centre also
*   cost code 7 1 to 6% of its bandwidth (design notes, "Held over temperature").
* - Switch: nfet_01v8 W=40 L=0.15: tens of ohm with the centres at VSS, well under Rz = 1 kohm,
*   so the pole stays at 1/(2 pi Rz C_Z,k) (an ideal 500 ohm switch left the worst code at
*   0.07 dB, 700 ohm 1.04 dB at ff_lowv).
*
* MIM side s (um) for C_Z,k (about 1.96 fF/um^2 with its edge): C_Z,k = 5.3 pF / G_k for codes
* 4..7, and 6.2 pF / G_k (17% more) for codes 0..3. C_X is only part MIM (Ca and Cm; the force
* gates, the sinks and the wiring are not), while C_Z is all MIM: at high resistors and low
* capacitors, cold (ss, 1.62 V, -40 C), C_Z fell further than C_X and codes 0..3 peaked by up
* to 1.84 dB near 72 MHz (make crossings, at the crossing then named ss_rh_cold, now the locked ss_cold); with 17% more on codes 0..3 the worst is
* 0.67 dB there, and the locked corners' response at those codes is flatter (design notes):
*   code 0: 6.25 pF, 56.5 x 56.5 um
*   code 1: 4.42 pF, 47.5 x 47.5 um
*   code 2: 3.14 pF, 40 x 40 um
*   code 3: 2.20 pF, 33.5 x 33.5 um
*   code 4: 1.33 pF, 26 x 26 um
*   code 5: 0.94 pF, 22 x 22 um
*   code 6: 0.67 pF, 18.5 x 18.5 um
*   code 7: 0.47 pF, 15.5 x 15.5 um
* Junction areas: ad = as = 0.29 um x W, pd = ps = 2 W + 0.58 um (one finger's source and drain).
*
* Figures: peaking (gain bench, largest rise of |H| above its 1 MHz value, every code) in the
* review table (docs/design-review.md, R15 and R21). The bench ties every centre to its Z through
* 1 Mohm (benches/zcap_hold.inc); the selected code's pull-downs win over that hold and keep its
* centres near VSS, so only the other codes' centres sit at their Z level. Just after a change
* into codes 0 to 3 the new code's centres still sit at the Z level, where the switch has little
* drive, until its pull-downs bring them down; no bench reads that state (signoff/pending).

.subckt zcap ZP ZN S0 S1 S2 S3 S4 S5 S6 S7 VSS
* ---- code 0: C_Z = 6.25 pF a side (6.2 pF / G_0), MIM 56.5 x 56.5 um ----
XCP0 p0 ZP sky130_fd_pr__cap_mim_m3_1 W=56.5 L=56.5 $ C_Z,0 from ZP to its centre: 6.25 pF
XCN0 n0 ZN sky130_fd_pr__cap_mim_m3_1 W=56.5 L=56.5 $ C_Z,0 from ZN to its centre: 6.25 pF
XSW0 p0 S0 n0 VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ switch: tens of ohm with the centres at VSS
XDP0 p0 S0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pull-down: the selected centre to VSS (a few uA)
XDN0 n0 S0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pull-down: the selected centre to VSS (a few uA)
* ---- code 1: C_Z = 4.42 pF a side (6.2 pF / G_1), MIM 47.5 x 47.5 um ----
XCP1 p1 ZP sky130_fd_pr__cap_mim_m3_1 W=47.5 L=47.5 $ C_Z,1 from ZP to its centre: 4.42 pF
XCN1 n1 ZN sky130_fd_pr__cap_mim_m3_1 W=47.5 L=47.5 $ C_Z,1 from ZN to its centre: 4.42 pF
XSW1 p1 S1 n1 VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ switch: tens of ohm with the centres at VSS
XDP1 p1 S1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pull-down: the selected centre to VSS (a few uA)
XDN1 n1 S1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pull-down: the selected centre to VSS (a few uA)
* ---- code 2: C_Z = 3.14 pF a side (6.2 pF / G_2), MIM 40 x 40 um ----
XCP2 p2 ZP sky130_fd_pr__cap_mim_m3_1 W=40 L=40 $ C_Z,2 from ZP to its centre: 3.14 pF
XCN2 n2 ZN sky130_fd_pr__cap_mim_m3_1 W=40 L=40 $ C_Z,2 from ZN to its centre: 3.14 pF
XSW2 p2 S2 n2 VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ switch: tens of ohm with the centres at VSS
XDP2 p2 S2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pull-down: the selected centre to VSS (a few uA)
XDN2 n2 S2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pull-down: the selected centre to VSS (a few uA)
* ---- code 3: C_Z = 2.20 pF a side (6.2 pF / G_3), MIM 33.5 x 33.5 um ----
XCP3 p3 ZP sky130_fd_pr__cap_mim_m3_1 W=33.5 L=33.5 $ C_Z,3 from ZP to its centre: 2.20 pF
XCN3 n3 ZN sky130_fd_pr__cap_mim_m3_1 W=33.5 L=33.5 $ C_Z,3 from ZN to its centre: 2.20 pF
XSW3 p3 S3 n3 VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ switch: tens of ohm with the centres at VSS
XDP3 p3 S3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pull-down: the selected centre to VSS (a few uA)
XDN3 n3 S3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pull-down: the selected centre to VSS (a few uA)
* ---- code 4: C_Z = 1.33 pF a side (5.3 pF / G_4), MIM 26 x 26 um ----
XCP4 p4 ZP sky130_fd_pr__cap_mim_m3_1 W=26 L=26 $ C_Z,4 from ZP to its centre: 1.33 pF
XCN4 n4 ZN sky130_fd_pr__cap_mim_m3_1 W=26 L=26 $ C_Z,4 from ZN to its centre: 1.33 pF
XSW4 p4 S4 n4 VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ switch: tens of ohm with the centres at VSS
XDP4 p4 S4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pull-down: the selected centre to VSS (a few uA)
XDN4 n4 S4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pull-down: the selected centre to VSS (a few uA)
* ---- code 5: C_Z = 0.94 pF a side (5.3 pF / G_5), MIM 22 x 22 um ----
XCP5 p5 ZP sky130_fd_pr__cap_mim_m3_1 W=22 L=22 $ C_Z,5 from ZP to its centre: 0.94 pF
XCN5 n5 ZN sky130_fd_pr__cap_mim_m3_1 W=22 L=22 $ C_Z,5 from ZN to its centre: 0.94 pF
XSW5 p5 S5 n5 VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ switch: tens of ohm with the centres at VSS
XDP5 p5 S5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pull-down: the selected centre to VSS (a few uA)
XDN5 n5 S5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pull-down: the selected centre to VSS (a few uA)
* ---- code 6: C_Z = 0.67 pF a side (5.3 pF / G_6), MIM 18.5 x 18.5 um ----
XCP6 p6 ZP sky130_fd_pr__cap_mim_m3_1 W=18.5 L=18.5 $ C_Z,6 from ZP to its centre: 0.67 pF
XCN6 n6 ZN sky130_fd_pr__cap_mim_m3_1 W=18.5 L=18.5 $ C_Z,6 from ZN to its centre: 0.67 pF
XSW6 p6 S6 n6 VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ switch: tens of ohm with the centres at VSS
XDP6 p6 S6 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pull-down: the selected centre to VSS (a few uA)
XDN6 n6 S6 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pull-down: the selected centre to VSS (a few uA)
* ---- code 7: C_Z = 0.47 pF a side (5.3 pF / G_7), MIM 15.5 x 15.5 um ----
XCP7 p7 ZP sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5 $ C_Z,7 from ZP to its centre: 0.47 pF
XCN7 n7 ZN sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5 $ C_Z,7 from ZN to its centre: 0.47 pF
XSW7 p7 S7 n7 VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ switch: tens of ohm with the centres at VSS
XDP7 p7 S7 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pull-down: the selected centre to VSS (a few uA)
XDN7 n7 S7 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pull-down: the selected centre to VSS (a few uA)
.ends zcap
