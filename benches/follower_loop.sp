redfern-vga follower_loop: phase margin of the conveyors' follower loops (row phase_margin)
* The channel's own core (vga_core) with the loop of each conveyor broken at its sense input:
* an inductor of 1 GH closes the loop at DC (so the operating point is the channel's), and a 1 F
* capacitor injects an AC source into the conveyor side. The deck writes H per case; the return
* ratio is T = -H (benches/measure.py), which must be negative feedback above 1 at low frequency
* or the case prints -180. Every case enters the row's figure pm_deg (the worst margin).
*
* Probes. Both loops broken (the code and no-leg cases): the differential loop is probed as a
* difference, H_dm = (v(xsp) - v(xsn)) / (v(xspc) - v(xsnc)), with the two injections in opposite
* phase; the common-mode loop as a sum, H_cm = (v(xsp) + v(xsn)) / (v(xspc) + v(xsnc)), with the
* injections in phase. A single-ended ratio picks up common-mode leakage once the halves differ
* under mismatch and can flip sign (review R16). One loop broken (the held cases): H = v(xs)/v(xsc)
* of that conveyor, the other conveyor's loop closed through its break as in vga_channel.
*
* Cases (files loop_CASE.txt):
*  dm0..dm7, cm0..cm7  every code, inputs at 0.9 V, the legs' gates driven by the real decoder
*                      (cells/decoder.spice) from its pins, as in vga_channel.
*  noleg_dm, noleg_cm  no leg on: see the second core, Xnl, below.
*  heldp_peak, heldp_trough, heldn_peak, heldn_trough  code 0 at full output, held still: the
*     inputs at DC 1.025 V and 0.775 V (0.9 V common mode, 0.25 V differential: the 0.5 Vppd
*     output at code 0), with one conveyor's loop broken at a time. "peak" puts the broken
*     conveyor's own input Y at 1.025 V (125 uA through leg 0 out of its X), "trough" at 0.775 V.
*     The slow corner's peak is the thin spot of the first stage (review R14: Mc1/Mc2 under Vdsat).
*
* Run (CI on a clean clone of commit 0cd175e, core and array extracted): worst 71.0 / 66.3 /
* 75.7 / 62.5 / 66.4 deg at tt / ss_cold / ff_cold / ss_hot / ff_lowv; ss_cold's worst is the
* held peak (heldp_peak, heldn_peak), ss_hot's and ff_lowv's the common mode at code 7, tt's and
* ff_cold's the held trough. Under 10 mismatch samples at ss_hot (signoff sim --samples 10,
* commit 0cd175e) the worst sample reads 61.96 deg.
*
* Legs' gates: the decoder's pins from DC sources through 100 ohm (as benches/pins_env.inc), its
* outputs to the array with the wire estimates that vga_channel carries (20 fF on each S and SB).
*
* Replica of M1's gate on the array side of each break: nfet_01v8_lvt W120 L0.5, as M1 in
* cells/ccii.spice (keep the two equal), body at VSS as M1's, source held at 0.3 V and drain at
* 0.6 V (near the tail and the cascode source in the stack table), so that the sense gate drives the load it
* drives in the closed channel; the conveyor side keeps the real M1. Each replica reaches its
* node through 1 mohm; where a break is closed (held cases) that resistor is set to 1 Tohm, so
* the closed side carries the real M1 alone, as in vga_channel.
* Closing a break (held cases): its inductor is set to 1 fH (a wire below 10^11 Hz) and its
* injection capacitor to 1 aF with the source's AC off (no path to the source).
.include cells/vga_channel.spice
.include benches/channel_env.inc
VDD vdd 0 {vdd}
IREF vdd iref 50u
VINP inp_s 0 dc 0.9
VINN inn_s 0 dc 0.9
Xdut inp inn outp outn xspc xsnc xsp xsn cmc cmc s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 0 iref vcmref vdd 0 vga_core

* ---- the gain pins and the decoder, as vga_channel wires them ----
RG0 g0_s g0 100
RG1 g1_s g1 100
RG2 g2_s g2 100
VG0 g0_s 0 dc 0
VG1 g1_s 0 dc 0
VG2 g2_s 0 dc 0
Xdec g0 g1 g2 s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 vdd 0 decoder
* estimated wire capacitance, decoder outputs to the array (as in vga_channel)
CwS0 s0 0 20f
CwSB0 sb0 0 20f
CwS1 s1 0 20f
CwSB1 sb1 0 20f
CwS2 s2 0 20f
CwSB2 sb2 0 20f
CwS3 s3 0 20f
CwSB3 sb3 0 20f
CwS4 s4 0 20f
CwSB4 sb4 0 20f
CwS5 s5 0 20f
CwSB5 sb5 0 20f
CwS6 s6 0 20f
CwSB6 sb6 0 20f
CwS7 s7 0 20f
CwSB7 sb7 0 20f

* ---- loop breaks ----
LBP xsp xspc 1G
CBP xspc injp 1
VINJP injp 0 dc 0 ac 1
LBN xsn xsnc 1G
CBN xsnc injn 1
VINJN injn 0 dc 0 ac 1 180
* replica gates of M1 on the array side
VRTS rts 0 dc 0.3
VRTD rtd 0 dc 0.6
RRGP xsp rgp 1m
RRGN xsn rgn 1m
XRGP rtd rgp rts 0 sky130_fd_pr__nfet_01v8_lvt W=120 L=0.5 nf=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
XRGN rtd rgn rts 0 sky130_fd_pr__nfet_01v8_lvt W=120 L=0.5 nf=1 ad=34.8 as=34.8 pd=240.58 ps=240.58

* ---- no leg on: a second core, Xnl ----
* With no leg on, every S_k is low and every SB_k high; the array's keeper (NAND8 of SB0..SB7)
* then closes each X to its XS, and that is the loop this case measures. The one-hot decoder
* never holds this state: at any pin code one leg is on. The channel passes through it only
* while a pin rises, between its inverted buffer falling and its true buffer rising (every NAND3
* then has one low input): about a gate delay, with the sixteen lines at their rails, held by
* the decoder's output devices that hold the off lines at every code. (A falling pin instead
* overlaps two legs for that time.) Xnl is that state held still: a second copy of the same
* vga_core with its S lines tied to VSS and its SB lines to VDD directly, nothing between (no
* stand-in driver, no switch). Left out: the decoder's output resistance on the lines (its 4 um
* NMOS on S, its 2 um NAND3 pull-ups on SB), which the code cases carry. Xnl has its own
* reference current, inputs at 0.9 V through 100 ohm, 1 pF loads, VCMREF through 1 kohm, breaks
* and replica gates, all as for Xdut; the two cores share only ideal sources (VDD, VREF), so
* each one's AC response is its own, and Xnl's injections run in the same sweeps as Xdut's.
IREFNL vdd nl_iref 50u
RREFNL vdd nl_iref 1Meg
VNLP nl_inp_s 0 dc 0.9
VNLN nl_inn_s 0 dc 0.9
RSPNL nl_inp_s nl_inp 100
RSNNL nl_inn_s nl_inn 100
CLPNL nl_outp 0 1p
CLNNL nl_outn 0 1p
RVREFNL vref nl_vcmref 1k
Xnl nl_inp nl_inn nl_outp nl_outn nl_xspc nl_xsnc nl_xsp nl_xsn nl_cmc nl_cmc 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd 0 nl_iref nl_vcmref vdd 0 vga_core
LNLP nl_xsp nl_xspc 1G
CNLP nl_xspc nl_injp 1
VNLJP nl_injp 0 dc 0 ac 1
LNLN nl_xsn nl_xsnc 1G
CNLN nl_xsnc nl_injn 1
VNLJN nl_injn 0 dc 0 ac 1 180
XRGPNL rtd nl_xsp rts 0 sky130_fd_pr__nfet_01v8_lvt W=120 L=0.5 nf=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
XRGNNL rtd nl_xsn rts 0 sky130_fd_pr__nfet_01v8_lvt W=120 L=0.5 nf=1 ad=34.8 as=34.8 pd=240.58 ps=240.58

.control
set num_threads=1
* KLU: the same figures as Sparse to 1e-4 deg at tt, in 50 s against 83 s (two cores and the
* decoder); no .noise here, which KLU would break
option klu
set wr_singlescale
set wr_vecnames
save vdd xsp xsn xspc xsnc nl_xsp nl_xsn nl_xspc nl_xsnc
op
let vd = v(vdd)
set vdv = "$&vd"

* ---- every code, differential and common mode (both loops broken, inputs at 0.9 V) ----
foreach code 0 1 2 3 4 5 6 7
  let b0 = ($code - 2*floor($code/2)) * $vdv
  let b1 = (floor($code/2) - 2*floor($code/4)) * $vdv
  let b2 = floor($code/4) * $vdv
  alter vg0 dc = $&b0
  alter vg1 dc = $&b1
  alter vg2 dc = $&b2
  alter vinjn acphase = 180
  alter vnljn acphase = 180
  ac dec 20 1e3 1e11
  let h = (v(xsp) - v(xsn)) / (v(xspc) - v(xsnc))
  wrdata loop_dm{$code}.txt h
  if $code = 0
    let h = (v(nl_xsp) - v(nl_xsn)) / (v(nl_xspc) - v(nl_xsnc))
    wrdata loop_noleg_dm.txt h
  end
  alter vinjn acphase = 0
  alter vnljn acphase = 0
  ac dec 20 1e3 1e11
  let h = (v(xsp) + v(xsn)) / (v(xspc) + v(xsnc))
  wrdata loop_cm{$code}.txt h
  if $code = 0
    let h = (v(nl_xsp) + v(nl_xsn)) / (v(nl_xspc) + v(nl_xsnc))
    wrdata loop_noleg_cm.txt h
  end
end

* ---- code 0 at full output, held still, one conveyor's loop broken at a time ----
alter vg0 dc = 0
alter vg1 dc = 0
alter vg2 dc = 0
* conveyor P broken alone: close N's break
alter lbn = 1e-15
alter cbn = 1e-18
alter vinjn acmag = 0
alter rrgn = 1e12
alter vinjp acphase = 0
alter vinp dc = 1.025
alter vinn dc = 0.775
ac dec 20 1e3 1e11
let h = v(xsp) / v(xspc)
wrdata loop_heldp_peak.txt h
alter vinp dc = 0.775
alter vinn dc = 1.025
ac dec 20 1e3 1e11
let h = v(xsp) / v(xspc)
wrdata loop_heldp_trough.txt h
* conveyor N broken alone: reopen N's break, close P's
alter lbn = 1G
alter cbn = 1
alter vinjn acmag = 1
alter rrgn = 1m
alter lbp = 1e-15
alter cbp = 1e-18
alter vinjp acmag = 0
alter rrgp = 1e12
alter vinn dc = 1.025
alter vinp dc = 0.775
ac dec 20 1e3 1e11
let h = v(xsn) / v(xsnc)
wrdata loop_heldn_peak.txt h
alter vinn dc = 0.775
alter vinp dc = 1.025
ac dec 20 1e3 1e11
let h = v(xsn) / v(xsnc)
wrdata loop_heldn_trough.txt h
.endc
.end
