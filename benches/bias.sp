redfern-vga bias: unit sink currents, the constant-gm current and the transconductance it sets
* IREF = 50 uA from VDD with 1 Mohm in parallel (the bench reference). The units under test are
* fed from their own supplies, so that i_bias_ua is the bias cell's draw alone (its VDD current
* plus IREF).
* - NMOS unit sinks (bottom W16 L1 on VBN, cascode W16 L0.5 on VCN), drain at 0.45 V and 1.2 V:
*   the IREF copies.
* - gm units (pfet_01v8_lvt W40 L1 on VBG), drain at 0.6 V and 1.3 V: the constant-gm current
*   i_g that feeds each conveyor's tail and ncb and the common-mode OTA's tail.
* - gm_pair_ms: the transconductance (the model's gm at its operating point) of a conveyor input
*   device (nfet_01v8_lvt W120 L0.5, source at 0.45 V, body at VSS) carrying two gm units, as the
*   pair's side does: what the loop holds.
* - i_startup_ua: what the start-up draws once the loop runs (its sense branch), and
*   i_startup_sw_ua: the current its switch still takes from VBG (should be leakage).
* {vdd} is the corner's supply, given by signoff.
VDD vdd 0 {vdd}
VDDT vddt 0 {vdd}
IREF vdd iref 50u
RREF vdd iref 1Meg
Xdut iref 0 vbn vcn vbg pdb vdd 0 bias

XN1B n1s vbn 0 0 sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XN1C n1d vcn n1s 0 sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
VN1 n1d 0 0.45
XN2B n2s vbn 0 0 sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XN2C n2d vcn n2s 0 sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
VN2 n2d 0 1.2
XG1 g1d vbg vddt vddt sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
VG1 g1d 0 0.6
XG2 g2d vbg vddt vddt sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
VG2 g2d 0 1.3
* a conveyor input device on two gm units (the pair's side), drain held at its diode level
XPA pa vbg vddt vddt sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XPB pa vbg vddt vddt sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM1 pa pa ps 0 sky130_fd_pr__nfet_01v8_lvt W=120 L=0.5 nf=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
VPS ps 0 0.45

.control
set num_threads=1
op
let in_lo = i(vn1)*1e6
let in_hi = i(vn2)*1e6
let ig_lo = -i(vg1)*1e6
let ig_hi = -i(vg2)*1e6
let ipair = i(vps)*1e6
let ibias = -i(vdd)*1e6
let vdsn = v(n1s)
let vdsn_hi = v(n2s)
let gmp = @m.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]*1e3
let isu = @m.xdut.xsud.msky130_fd_pr__nfet_01v8[id]*1e6
let isw = abs(@m.xdut.xsum.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
echo "vbn = $&v(vbn)"
echo "vcn = $&v(vcn)"
echo "vbg = $&v(vbg)"
echo "in_unit_lo_ua = $&in_lo"
echo "in_unit_hi_ua = $&in_hi"
echo "ig_unit_lo_ua = $&ig_lo"
echo "ig_unit_hi_ua = $&ig_hi"
echo "ipair_ua = $&ipair"
echo "gm_pair_ms = $&gmp"
echo "i_bias_ua = $&ibias"
echo "vds_nbot_lo_v = $&vdsn"
echo "vds_nbot_hi_v = $&vdsn_hi"
echo "i_startup_ua = $&isu"
echo "i_startup_sw_ua = $&isw"
.endc
.end
