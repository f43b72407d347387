redfern-vga zload: output common-mode loop and the Rz pair
* The bias cell, one zload, the two real outbufs and the two real conveyors (ccii), whose Z sides
* drive the Rz pair as in the channel, X open (no leg). VCMREF = 1.1 V through 1 kohm; 1 pF on
* each output.
* The common-mode loop is broken at CMC between the zload and the conveyors' M9b gates: L = 1 GH
* closes it at DC, C = 1 F injects the AC source on the M9b side. The zload side keeps its real
* load: six replica M9b units (three a conveyor) whose bottom gates are on the zload side
* (drains to a 0.5 V source).
* T = -v(cmc_z)/v(cmc_g): a loop that is not negative feedback with |T(0)| > 1 prints
* pm_deg = -180. rz_diff_ohm is (OUTP - OUTN) per differential current into ZP/ZN at 1 MHz: Rz in
* parallel with the Z stages' own output resistance, the sense divider and the buffer inputs,
* times the buffers' gain (the model's R_z, model/model_bench.py).
* The row cmfb_phase_margin reads cmfb_loop, which runs the whole channel; this bench is for the
* block with its real neighbours and no Rx array.
* {vdd} is the corner's supply, given by signoff.
VDD vdd 0 {vdd}
IREF vdd iref 50u
RREF vdd iref 1Meg
Xb iref 0 vbn vcn vbg pdb vdd 0 bias

VREF vref0 0 1.1
RREFS vref0 vcmref 1k
Xdut zp zn outp outn vcmref cmc_z vbg 0 pdb vdd 0 zload
XOP zp outp vbn vcn 0 pdb vdd 0 outbuf
XON zn outn vbn vcn 0 pdb vdd 0 outbuf
COP outp 0 1p
CON outn 0 1p

* loop break
LBRK cmc_z cmc_g 1G
CBRK cmc_g inj 1
VINJ inj 0 dc 0 ac 1
* zload side load: six replica M9b units (three a conveyor; bottom gate cmc_z, cascode VCN)
XR1B rr1 cmc_z 0 0 sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XR1C rpd vcn rr1 0 sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XR2B rr2 cmc_z 0 0 sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XR2C rpd vcn rr2 0 sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XR3B rr3 cmc_z 0 0 sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XR3C rpd vcn rr3 0 sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XR4B rr4 cmc_z 0 0 sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XR4C rpd vcn rr4 0 sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XR5B rr5 cmc_z 0 0 sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XR5C rpd vcn rr5 0 sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XR6B rr6 cmc_z 0 0 sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XR6C rpd vcn rr6 0 sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
VRPD rpd 0 0.5

* differential test current into ZP and ZN (AC only)
IDP 0 zp dc 0 ac 0
IDN 0 zn dc 0 ac 0 180

* ---- the two conveyors, the real cells (ccii, as every channel bench simulates it): Y at 0.9 V
* through 100 ohm, X open with XS on X (no leg: no X current, the channel's operating point at
* zero signal), CMC from the loop break's M9b side; each Z drives ZP / ZN
VYC yc 0 0.9
RYP yc yp 100
RYN yc yn 100
XCP yp xp xp zp cmc_g vbn vcn vbg vdd 0 ccii
XCN yn xn xn zn cmc_g vbn vcn vbg vdd 0 ccii

.control
set num_threads=1
op
let vocm = (v(outp) + v(outn))/2
let err = (vocm - 1.1)*1000
let vcmc = v(cmc_z)
let vzc = (v(zp) + v(zn))/2
let vcms = v(xdut.cms)
let vcmr = v(xdut.cmr)
let vtail = v(vdd) - v(xdut.tail)
echo "vocm_v = $&vocm"
echo "vocm_err_mv = $&err"
echo "cmc_v = $&vcmc"
echo "vz_dc_v = $&vzc"
echo "cms_v = $&vcms"
echo "cmr_v = $&vcmr"
echo "vsd_tail_v = $&vtail"
* ---- common-mode loop gain T = -v(cmc_z)/v(cmc_g) ----
ac dec 50 1 1e10
let T = -v(cmc_z)/v(cmc_g)
let tdb = db(T)
let tph = cph(T)*180/pi
let t0re = real(T[0])
let t0db = tdb[0]
echo "dc_gain_db = $&t0db"
let fcx = 0
let phx = -360
if t0re > 1
  meas ac fcx when tdb=0 fall=1
  meas ac phx find tph at=fcx
  let pm = 180 + phx
else
  let pm = -180
end
let fcm = fcx/1e6
echo "pm_deg = $&pm"
echo "fc_mhz = $&fcm"
* ---- differential: (OUTP - OUTN) per differential current into Z, 1 MHz ----
alter @vinj[acmag] = 0
alter @idp[acmag] = 1
alter @idn[acmag] = 1
ac lin 1 1e6 1e6
let rzd = real(v(outp) - v(outn))
echo "rz_diff_ohm = $&rzd"
.endc
.end
