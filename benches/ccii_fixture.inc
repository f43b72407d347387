* ccii_fixture: one conveyor core with the bench fixture around it (redfern-vga benches)
*
* Included by benches/ccii.sp and benches/ccii_hd3.sp, so that the two benches test the same
* half-circuit: the bias fixture (below), one ccii, CMC from a cascoded NMOS diode unit fed
* 50 uA (so that M9b copies one unit). Ports: Y X XS Z of the core, VDD (fixture and core
* supply) and VDDC (the core's own supply, a separate source where a bench measures its current).

.subckt ccii_half Y X XS Z VDD VDDC
* bias fixture: 50 uA into an NMOS unit's bottom device as a diode (VBN) through five unit
* resistors (VCN 5R x 50 uA above it), the bias cell's NMOS levels without its cascode; VBG, the
* constant-gm gate that sets the pair's tail and ncb, from the bias cell itself (its own 50 uA
* reference), since the pair's current follows the cell's loop (corner and temperature). The
* including deck includes cells/bias.spice (at its top level, where the model's command bench
* and signoff resolve it)
IBN VDD vcn 50u
XFR1 vcn fr1 0 sky130_fd_pr__res_high_po_1p41 l=3.14
XFR2 fr1 fr2 0 sky130_fd_pr__res_high_po_1p41 l=3.14
XFR3 fr2 fr3 0 sky130_fd_pr__res_high_po_1p41 l=3.14
XFR4 fr3 fr4 0 sky130_fd_pr__res_high_po_1p41 l=3.14
XFR5 fr4 vbn 0 sky130_fd_pr__res_high_po_1p41 l=3.14
XFN vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
IBG VDD fref 50u
XFB fref 0 fbn fcn vbg fpdb VDD 0 bias
* CMC: a cascoded NMOS diode unit (bottom W=16 L=1 gate = cascode drain, cascode on VCN), 50 uA
ICMC VDD cmc 50u
XDC cmc vcn dn 0 sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XDB dn cmc 0 0 sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xdut Y X XS Z cmc vbn vcn vbg VDDC 0 ccii
.ends ccii_half
