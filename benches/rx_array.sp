redfern-vga rx_array: leg resistances, Rz/R_k ratio, force and sense gates, headroom, X capacitance
* Two copies of the array share the gate lines S0..S7 / SB0..SB7 (ideal sources, set per code);
* two, not five: ngspice's expansion of the kit's device subcircuits grows with the square of
* their count (five copies of the array extracted finger by finger, 880 devices each, took 310 s
* to expand; two took 50 s; the merged extraction has about 215 a copy).
*  A: XP, XN at 0.9 V +/- 5 mV: R_k between a_k and b_k, one force gate (XP to a_k), and the
*     Kelvin resistance seen from XSP to XSN (XS open, as at the gate of M1); then 1 uA drawn
*     from XSP: one sense gate (a_k to XSP). AC at XP: with XN AC grounded and no leg on, and
*     with XN driven with XP at code 7, the capacitance at X.
*  B: the hard case: 125 uA forced into XP, XN driven by a high-gain bench loop that holds the
*     sense node XSP (so the leg end a_k) at 1.025 V: the force gate's drop XP - a_k.
* R_unit: one unit resistor (the value of Rz) at the same corner and temperature; the generator
* (scripts/gen_rx_array.py) refuses to type out the array unless XRU and Rz are its unit.
* {vdd} is the corner's supply (supplied by signoff).

VDD vdd 0 {vdd}

* gate lines: all off to start; the control block selects one leg at a time
VS0 s0 0 0
VS1 s1 0 0
VS2 s2 0 0
VS3 s3 0 0
VS4 s4 0 0
VS5 s5 0 0
VS6 s6 0 0
VS7 s7 0 0
VSB0 sb0 0 {vdd}
VSB1 sb1 0 {vdd}
VSB2 sb2 0 {vdd}
VSB3 sb3 0 {vdd}
VSB4 sb4 0 {vdd}
VSB5 sb5 0 {vdd}
VSB6 sb6 0 {vdd}
VSB7 sb7 0 {vdd}

* copy A: midpoint drive (XP 0.905 V with the AC source, XN 0.895 V), XS open; IDS draws
* 1 uA from XSP for a third operating point at each code (the sense gate)
VAP xpa 0 DC 0.905 AC 1
VAN xna 0 DC 0.895 AC 0
IDS xspa 0 0
XA xpa xna xspa xsna s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 vdd 0 rx_array

* copy B: 125 uA into XP; XN = 0.9 V + 0.5 V tanh(2e4 (1.025 V - V(XSP))) holds the leg end
* at 1.025 V (gain 1e4, bounded to 0.4..1.4 V while no leg is on); 100 Mohm keeps XP defined
IBP 0 xpb 0
RBP xpb bmid 100Meg
VBMID bmid 0 0.9
BBN xnb 0 V = 0.9 + 0.5*tanh(2e4*(1.025 - v(xspb)))
XB xpb xnb xspb xsnb s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 vdd 0 rx_array

* one unit resistor, 0.1 V across at a 0.9 V mean
VU1 u1 0 0.95
VU2 u2 0 0.85
XRU u1 u2 0 sky130_fd_pr__res_high_po_5p73 l=16.35

.control
set num_threads=1
op
let vd = v(vdd)
set vdd = $&vd

* ---- no leg on: capacitance at XP (XN AC grounded), and at XSP ----
ac lin 1 1e6 1e6
let c = imag(-vap#branch)/(2*pi*1e6)*1e12
echo "cx_off_pf = $&c"

alter ibp dc = 125e-6
set dmax = 0
set emax = 0
set kmax = 0
foreach k 0 1 2 3 4 5 6 7
  alter vs$k dc = $vdd
  alter vsb$k dc = 0
  op
  let ik = -i(vap)
  let vab = v(xa.a$k) - v(xa.b$k)
  set vab1 = $&vab
  set ik1 = $&ik
  let rf = (v(xpa) - v(xa.a$k))/ik
  let kel = abs((v(xspa) - v(xsna))/vab - 1)*100
  let drop = (v(xpb) - v(xb.a$k))*1000
  set rf$k = $&rf
  set dr$k = $&drop
  let m1 = 0.5*($dmax + drop + abs($dmax - drop))
  set dmax = $&m1
  let m3 = 0.5*($kmax + kel + abs($kmax - kel))
  set kmax = $&m3
* R_k incremental, from a second operating point with XP and XN swapped (a new plot), so that
* a current that does not follow the leg's voltage drops out of R_k: the off legs' and the
* wells' leakage, drawn from XP hot as from X in the channel, is an offset current there, not
* gain (a single operating point read 1.2% at fs, 1.98 V, 125 C: design notes)
  alter vap dc = 0.895
  alter van dc = 0.905
  op
  let rk = ($vab1 - (v(xa.a$k) - v(xa.b$k)))/($ik1 + i(vap))
  let ru = 0.1/(-i(vu1))
  let err = abs((ru/rk)/(0.5*10^(3*$k/20)) - 1)*100
  set r$k = $&rk
  let m2 = 0.5*($emax + err + abs($emax - err))
  set emax = $&m2
  alter vap dc = 0.905
  alter van dc = 0.895
* the sense gate, in a third operating point (a new plot: the vectors above are gone)
  alter ids dc = 1e-6
  op
  let rs = (v(xa.a$k) - v(xspa))/1e-6
  set rs$k = $&rs
  alter ids dc = 0
  if $k = 7
    alter @van[acmag] = 1
    ac lin 1 1e6 1e6
    let c = imag(-vap#branch)/(2*pi*1e6)*1e12
    set cx7 = $&c
    alter @van[acmag] = 0
  end
  alter vs$k dc = 0
  alter vsb$k dc = $vdd
end
echo "r0_ohm = $r0"
echo "r1_ohm = $r1"
echo "r2_ohm = $r2"
echo "r3_ohm = $r3"
echo "r4_ohm = $r4"
echo "r5_ohm = $r5"
echo "r6_ohm = $r6"
echo "r7_ohm = $r7"
echo "rzrk_err_pct = $emax"
echo "rf0_ohm = $rf0"
echo "rf1_ohm = $rf1"
echo "rf2_ohm = $rf2"
echo "rf3_ohm = $rf3"
echo "rf4_ohm = $rf4"
echo "rf5_ohm = $rf5"
echo "rf6_ohm = $rf6"
echo "rf7_ohm = $rf7"
echo "rs0_ohm = $rs0"
echo "rs1_ohm = $rs1"
echo "rs2_ohm = $rs2"
echo "rs3_ohm = $rs3"
echo "rs4_ohm = $rs4"
echo "rs5_ohm = $rs5"
echo "rs6_ohm = $rs6"
echo "rs7_ohm = $rs7"
echo "drop0_mv = $dr0"
echo "drop1_mv = $dr1"
echo "drop2_mv = $dr2"
echo "drop3_mv = $dr3"
echo "drop4_mv = $dr4"
echo "drop5_mv = $dr5"
echo "drop6_mv = $dr6"
echo "drop7_mv = $dr7"
let xh = ($vdd - 0.5 - 1.025)*1000 - $dmax
echo "xhead_mv = $&xh"
echo "kelvin_err_pct = $kmax"
echo "cx_c7_pf = $cx7"

* ---- Rz/R_k over temperature (same corner otherwise) ----
foreach t -40 125
  option temp=$t
  set emax = 0
  foreach k 0 1 2 3 4 5 6 7
    alter vs$k dc = $vdd
    alter vsb$k dc = 0
    op
    let vab = v(xa.a$k) - v(xa.b$k)
    set vab1 = $&vab
    let ik = -i(vap)
    set ik1 = $&ik
    alter vap dc = 0.895
    alter van dc = 0.905
    op
    let rk = ($vab1 - (v(xa.a$k) - v(xa.b$k)))/($ik1 + i(vap))
    let ru = 0.1/(-i(vu1))
    let err = abs((ru/rk)/(0.5*10^(3*$k/20)) - 1)*100
    alter vap dc = 0.905
    alter van dc = 0.895
    let m2 = 0.5*($emax + err + abs($emax - err))
    set emax = $&m2
    alter vs$k dc = 0
    alter vsb$k dc = $vdd
  end
  if $t < 0
    set ecold = $emax
  else
    set ehot = $emax
  end
end
echo "rzrk_err_cold_pct = $ecold"
echo "rzrk_err_hot_pct = $ehot"
.endc
.end
