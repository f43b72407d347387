redfern-vga iq_match: I/Q gain and phase match of the pair at the IF, codes 0, 2 and 7 (one mismatch sample a run)
* The pair (vga_iq) at the corner's supply, each channel in the surroundings of the channel benches
* (benches/channel_env.inc, benches/pins_env.inc), doubled where the pair has two pins and single
* where it has one: each channel's inputs through its own 100 ohm a side from 0.9 V, its own 1 pF
* loads and its own IREF (50 uA from VDD with 1 Mohm); one VCMREF of 1.1 V from 1 kohm, shared as
* the pin is; G0..G2 through 100 ohm each and PD held low through 100 ohm, shared.
* The same 1 V differential AC input (0.5 V a side in opposite phase) drives I and Q. Codes 0, 2
* and 7 are set in turn by altering the pin sources, each with its own AC analysis at 2 MHz (the
* IF), so one run is one mismatch sample held across the three codes.
* Figures per code k: gi_cK_db, gq_cK_db each channel's gain vod/vid; dg_cK_db the gain of I minus
* that of Q; dph_cK_deg the phase of I minus that of Q, taken as the phase of the complex ratio
* hI/hQ (near 0, so it cannot wrap). Their sigmas over the samples are the pair's match.
.include cells/vga_channel.spice
.include cells/vga_iq.spice
.include benches/zcap_hold.inc
VDD vdd 0 {vdd}
* inputs: the same differential source drives both channels, each through its own 100 ohm a side
VINP in_p 0 dc 0.9 ac 0.5
VINN in_n 0 dc 0.9 ac 0.5 180
RSPI in_p inpi 100
RSNI in_n inni 100
RSPQ in_p inpq 100
RSNQ in_n innq 100
* outputs: 1 pF each (the next stage's input)
CLPI outpi 0 1p
CLNI outni 0 1p
CLPQ outpq 0 1p
CLNQ outnq 0 1p
* VCMREF 1.1 V from one 1 kohm source, shared as the pin is
VREF vref 0 1.1
RVREF vref vcmref 1k
* IREF: each channel its own 50 uA source from vdd, with its source's own 1 Mohm
IREFI vdd irefi 50u
RREFI vdd irefi 1Meg
IREFQ vdd irefq 50u
RREFQ vdd irefq 1Meg
* the shared pins: gain pins through 100 ohm each, PD held low (powered up) through 100 ohm
VG0 g0_s 0 dc 0
VG1 g1_s 0 dc 0
VG2 g2_s 0 dc 0
RG0 g0_s g0 100
RG1 g1_s g1 100
RG2 g2_s g2 100
RPD 0 pd 100
Xdut inpi inni inpq innq outpi outni outpq outnq g0 g1 g2 pd irefi irefq vcmref vdd 0 vga_iq
* zcap's centres tied to their own Z by 1 Mohm in each channel, as in benches/gain.sp (review
* R21; benches/zcap_hold.inc gives the reasons and the cost): the selected code's pull-downs win
* and keep its centres near VSS, the other codes' sit at their Z level, as a supply ramp leaves
* them. Both channels carry the same load, so it does not enter the difference.
XHI xdut.xi.xcore.xzc.p0 xdut.xi.xcore.xzc.n0 xdut.xi.xcore.xzc.p1 xdut.xi.xcore.xzc.n1
+ xdut.xi.xcore.xzc.p2 xdut.xi.xcore.xzc.n2 xdut.xi.xcore.xzc.p3 xdut.xi.xcore.xzc.n3
+ xdut.xi.xcore.xzc.p4 xdut.xi.xcore.xzc.n4 xdut.xi.xcore.xzc.p5 xdut.xi.xcore.xzc.n5
+ xdut.xi.xcore.xzc.p6 xdut.xi.xcore.xzc.n6 xdut.xi.xcore.xzc.p7 xdut.xi.xcore.xzc.n7
+ xdut.xi.xcore.zp xdut.xi.xcore.zn zcap_hold
XHQ xdut.xq.xcore.xzc.p0 xdut.xq.xcore.xzc.n0 xdut.xq.xcore.xzc.p1 xdut.xq.xcore.xzc.n1
+ xdut.xq.xcore.xzc.p2 xdut.xq.xcore.xzc.n2 xdut.xq.xcore.xzc.p3 xdut.xq.xcore.xzc.n3
+ xdut.xq.xcore.xzc.p4 xdut.xq.xcore.xzc.n4 xdut.xq.xcore.xzc.p5 xdut.xq.xcore.xzc.n5
+ xdut.xq.xcore.xzc.p6 xdut.xq.xcore.xzc.n6 xdut.xq.xcore.xzc.p7 xdut.xq.xcore.xzc.n7
+ xdut.xq.xcore.zp xdut.xq.xcore.zn zcap_hold

.control
set num_threads=1
* the supply's level for the pins, from the source itself (no operating point needed)
let vd = @vdd[dc]
set vdv = "$&vd"
foreach code 0 2 7
  let b0 = ($code - 2*floor($code/2)) * $vdv
  let b1 = (floor($code/2) - 2*floor($code/4)) * $vdv
  let b2 = floor($code/4) * $vdv
  alter vg0 dc = $&b0
  alter vg1 dc = $&b1
  alter vg2 dc = $&b2
  ac lin 1 2e6 2e6
  let hi = v(outpi) - v(outni)
  let hq = v(outpq) - v(outnq)
  let gi = db(hi)
  let gq = db(hq)
  let dg = db(hi/hq)
  let dph = 180/pi*ph(hi/hq)
  echo "gi_c{$code}_db = $&gi"
  echo "gq_c{$code}_db = $&gq"
  echo "dg_c{$code}_db = $&dg"
  echo "dph_c{$code}_deg = $&dph"
end
.endc
.end
