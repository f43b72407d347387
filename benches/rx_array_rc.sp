redfern-vga rx_array_rc: the Rx array extracted with wire resistance, Rz/R_k at the sense ports
* One copy of the array, XP and XN at 0.9 V +/- 5 mV, XS open (as at the gate of M1): the
* resistance the conveyors' loops hold is the one seen from XSP to XSN, R_kel = (XSP - XSN) / I,
* wires included; against one unit resistor (Rz) at the same corner. tt only (leakage is
* negligible at 27 C, so one operating point a code). KLU: the extraction's 26,000 wire
* resistors took minutes an operating point with the default solver, seconds with KLU.
* Run by `make rx-rc` (outside CI) on Magic's extraction with resistance (layout/rx_array_rc.toml);
* the same deck on the capacitance-only extraction reads what benches/rx_array.sp reads.
VDD vdd 0 {vdd}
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
VAP xpa 0 0.905
VAN xna 0 0.895
XA xpa xna xspa xsna s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 vdd 0 rx_array
VU1 u1 0 0.95
VU2 u2 0 0.85
XRU u1 u2 0 sky130_fd_pr__res_high_po_5p73 l=16.35
.option klu
.control
set num_threads=1
op
let vd = v(vdd)
set vdd = $&vd
set emax = 0
foreach k 0 1 2 3 4 5 6 7
  alter vs$k dc = $vdd
  alter vsb$k dc = 0
  op
  let ik = -i(vap)
  let ru = 0.1/(-i(vu1))
  let rkel = (v(xspa) - v(xsna))/ik
  let err = ((ru/rkel)/(0.5*10^(3*$k/20)) - 1)*100
  echo "rkel_ohm_c$k = $&rkel"
  echo "rzrk_pct_c$k = $&err"
  let aerr = abs(err)
  let m2 = 0.5*($emax + aerr + abs($emax - aerr))
  set emax = $&m2
  alter vs$k dc = 0
  alter vsb$k dc = $vdd
end
echo "rzrk_kel_err_pct = $emax"
.endc
.end
