* vga_channel: one I channel of redfern-vga, the top cell (wiring only; not a leaf cell)
*
* Ports: INP INN   differential input, 0.9 V common mode (drives the two conveyors' Y)
*        OUTP OUTN buffered differential output, common mode held at VCMREF
*        G0 G1 G2  static gain pins, code k = 4*G2 + 2*G1 + G0, gain 3k dB (G0 is the LSB)
*        PD        power-down, 1 = down (static CMOS level like G0..G2)
*        IREF      50 uA reference current in (from VDD); VCMREF output common-mode reference
*        VDD VSS
*
* Signal path: Y(ccii P) = INP, Y(ccii N) = INN; the selected Kelvin leg R_k floats between the
* conveyors' X nodes, its ends sensed at XSP/XSN; the conveyed currents leave Z into Rz (zload);
* the Z nodes drive the PMOS followers, whose outputs the common-mode loop senses (zload -> CMC ->
* M9b of both conveyors). Gain vod/vid = 2 Rz / R_k.
* zcap puts a switched capacitor per code across ZP/ZN (leg selects S0..S7), so that the current
* the Z stages copy into X's capacitance gives no peak (review R15).
*
* Two subcircuits, both wiring only: vga_core is everything but the decoder, with the two places
* where the row benches break a loop brought out as pairs of ports (XSPC/XSNC the conveyors' sense
* inputs, XSP/XSN the array's sense nodes; CMCC the conveyors' common-mode control input, CMCZ the
* zload's output); vga_channel closes both pairs and adds the decoder. So the loop benches and the
* channel simulate the same netlist.
*
* The wire capacitances below are estimates for a compact floorplan (about 0.2 fF/um of metal
* over substrate), not extracted; they stand until the core is drawn and extracted.

.subckt vga_core INP INN OUTP OUTN XSPC XSNC XSP XSN CMCC CMCZ S0 S1 S2 S3 S4 S5 S6 S7 SB0 SB1 SB2 SB3 SB4 SB5 SB6 SB7 PD IREF VCMREF VDD VSS

Xbias IREF PD VBN VCN VBG PDB VDD VSS bias

XcP INP XP XSPC ZP CMCC VBN VCN VBG VDD VSS ccii
XcN INN XN XSNC ZN CMCC VBN VCN VBG VDD VSS ccii

Xrx XP XN XSP XSN S0 S1 S2 S3 S4 S5 S6 S7 SB0 SB1 SB2 SB3 SB4 SB5 SB6 SB7 VDD VSS rx_array

Xzl ZP ZN OUTP OUTN VCMREF CMCZ VBG PD PDB VDD VSS zload
Xzc ZP ZN S0 S1 S2 S3 S4 S5 S6 S7 VSS zcap
XbP ZP OUTP VBN VCN PD PDB VDD VSS outbuf
XbN ZN OUTN VBN VCN PD PDB VDD VSS outbuf
* estimated wire capacitance (not extracted)
* X: conveyor output to the array, about 100 um each
CwXP XP VSS 20f
CwXN XN VSS 20f
* XS: array sense nodes back to M1's gate, about 100 um each
CwXSP XSPC VSS 20f
CwXSN XSNC VSS 20f
* Z: conveyor to zload and buffer, about 150 um each
CwZP ZP VSS 30f
CwZN ZN VSS 30f
* OUT: buffer to the sense divider and the pad side, about 150 um each
CwOP OUTP VSS 30f
CwON OUTN VSS 30f
* CMC: zload to both conveyors' M9b, about 300 um
CwCMC CMCC VSS 60f
.ends vga_core

.subckt vga_channel INP INN OUTP OUTN G0 G1 G2 PD IREF VCMREF VDD VSS
Xcore INP INN OUTP OUTN XSP XSN XSP XSN CMC CMC S0 S1 S2 S3 S4 S5 S6 S7 SB0 SB1 SB2 SB3 SB4 SB5 SB6 SB7 PD IREF VCMREF VDD VSS vga_core
Xdec G0 G1 G2 S0 S1 S2 S3 S4 S5 S6 S7 SB0 SB1 SB2 SB3 SB4 SB5 SB6 SB7 VDD VSS decoder
* estimated wire capacitance (not extracted): decoder outputs to the array, about 100 um each
CwS0 S0 VSS 20f
CwSB0 SB0 VSS 20f
CwS1 S1 VSS 20f
CwSB1 SB1 VSS 20f
CwS2 S2 VSS 20f
CwSB2 SB2 VSS 20f
CwS3 S3 VSS 20f
CwSB3 SB3 VSS 20f
CwS4 S4 VSS 20f
CwSB4 SB4 VSS 20f
CwS5 S5 VSS 20f
CwSB5 SB5 VSS 20f
CwS6 S6 VSS 20f
CwSB6 SB6 VSS 20f
CwS7 S7 VSS 20f
CwSB7 SB7 VSS 20f
.ends vga_channel
