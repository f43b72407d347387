* redfern-vga: zcap's centres tied to their Z by 1 Mohm each (review R21), for the benches that
* start from an operating point (gain, iq_match, ccii_pole, ccii_hd3).
* Each code's MIM pair sits on its centres p_k, n_k. While code k is not selected, their only DC
* paths are the junctions and the leakage of its switch and pull-downs, all off: a supply ramp lifts
* them with Z (C_Z is far larger than the junctions) and only leakage moves them afterwards
* (milliseconds hot, seconds or longer cold), while the operating point that starts an AC or a
* transient analysis puts them at their leakage solution (near VSS hot; cold, where the junctions to
* VSS and to VDD balance). zcap_hold ties each centre to its own Z by 1 Mohm: large against its load
* (the switch's channel and the MIM at the frequencies read), small against the junctions' leakage
* (1 Gohm loses to it hot), so the unselected codes' centres sit at their Z level, as a supply ramp
* leaves them. It does not hold the selected code's centres: that code's pull-downs (gate S_k at
* VDD) sink more current than 1 Mohm brings from Z, so they win and keep its centres near VSS, and a
* bench reads the selected code as its pull-downs hold it. Just after a change of code the new
* code's centres still sit at the Z level until its pull-downs bring them down; no bench here reads
* that state (signoff/pending, peaking_after_code_change). Cost: on the selected code the two
* resistors put about 2 Mohm across the 2 kohm Rz pair (through the closed switch), a gain about
* 0.01 dB lower at every code (0.0095 dB at ss_cold, where the centres conduct either way); on the
* other codes each resistor lies across its own MIM and adds nothing across ZP/ZN.
* A bench places it on the centres and Z nodes by their flattened names, for example
*   XH xdut.xcore.xzc.p0 xdut.xcore.xzc.n0 ... xdut.xcore.xzc.p7 xdut.xcore.xzc.n7
*   + xdut.xcore.zp xdut.xcore.zn zcap_hold
.subckt zcap_hold P0 N0 P1 N1 P2 N2 P3 N3 P4 N4 P5 N5 P6 N6 P7 N7 ZP ZN
RHP0 P0 ZP 1Meg
RHN0 N0 ZN 1Meg
RHP1 P1 ZP 1Meg
RHN1 N1 ZN 1Meg
RHP2 P2 ZP 1Meg
RHN2 N2 ZN 1Meg
RHP3 P3 ZP 1Meg
RHN3 N3 ZN 1Meg
RHP4 P4 ZP 1Meg
RHN4 N4 ZN 1Meg
RHP5 P5 ZP 1Meg
RHN5 N5 ZN 1Meg
RHP6 P6 ZP 1Meg
RHN6 N6 ZN 1Meg
RHP7 P7 ZP 1Meg
RHN7 N7 ZN 1Meg
.ends zcap_hold
