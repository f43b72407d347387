redfern-vga bias: unit sink and unit source currents from the bias cell
* IREF = 50 uA from VDD with 1 Mohm in parallel (the bench reference). The unit sink and source
* under test are fed from their own supplies so that i_bias_ua is the bias cell's draw alone
* (its VDD current plus IREF).
VDD vdd 0 {vdd}
VDDT vddt 0 {vdd}
IREF vdd iref 50u
RREF vdd iref 1Meg
Xdut iref vbn vcn vbp vcp vdd 0 bias

* unit NMOS sinks (bottom W16 L1 gate VBN, cascode W16 L0.5 gate VCN), drain at 0.45 V and 1.2 V
XN1B n1s vbn 0 0 sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XN1C n1d vcn n1s 0 sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
VN1 n1d 0 0.45
XN2B n2s vbn 0 0 sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XN2C n2d vcn n2s 0 sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
VN2 n2d 0 1.2
* unit PMOS sources (bottom W20 L1 gate VBP, cascode W20 L0.5 gate VCP), drain at 0.6 V and 1.3 V
XP1B p1s vbp vddt vddt sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP1C p1d vcp p1s vddt sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
VP1 p1d 0 0.6
XP2B p2s vbp vddt vddt sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP2C p2d vcp p2s vddt sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
VP2 p2d 0 1.3

.control
set num_threads=1
op
let in_lo = i(vn1)*1e6
let in_hi = i(vn2)*1e6
let ip_lo = -i(vp1)*1e6
let ip_hi = -i(vp2)*1e6
let ibias = -i(vdd)*1e6
let vdsn = v(n1s)
let vdsn_hi = v(n2s)
let vsdp = v(vddt) - v(p1s)
let vsdp_hi = v(vddt) - v(p2s)
echo "vbn = $&v(vbn)"
echo "vcn = $&v(vcn)"
echo "vbp = $&v(vbp)"
echo "vcp = $&v(vcp)"
echo "in_unit_lo_ua = $&in_lo"
echo "in_unit_hi_ua = $&in_hi"
echo "ip_unit_lo_ua = $&ip_lo"
echo "ip_unit_hi_ua = $&ip_hi"
echo "i_bias_ua = $&ibias"
echo "vds_nbot_lo_v = $&vdsn"
echo "vds_nbot_hi_v = $&vdsn_hi"
echo "vsd_pbot_lo_v = $&vsdp"
echo "vsd_pbot_hi_v = $&vsdp_hi"
.endc
.end
