redfern-vga decoder: one-hot outputs, settling and static current, driving the real rx_array
* Pins G2..G0 from PWL sources through 100 ohm, 1 ns edges, codes 0, 1, ..., 7 and back to 0,
* 20 ns a code (the last edge, 7 to 0, moves all three pins). The decoder has its own supply
* VDDD so that i_static_ua is its current alone; the array (force, sense and keeper logic) is on
* VDDA. X held at 0.9 V on both sides, XS open as at the gate of M1.
* Figures: dec_errors (code, output) pairs not within 10% of VDD of their level at mid-code;
* t_settle_ns the worst time from a pin edge to every output within 10% of its final level;
* i_static_ua the decoder's largest mean supply current over the last 5 ns of a code.
* {vdd} is the corner's supply (supplied by signoff).

VDDD vddd 0 {vdd}
VDDA vdda 0 {vdd}

VG0 pg0 0 PWL(0n 0 20n 0 21n {vdd} 40n {vdd} 41n 0 60n 0 61n {vdd} 80n {vdd} 81n 0 100n 0 101n {vdd} 120n {vdd} 121n 0 140n 0 141n {vdd} 160n {vdd} 161n 0)
VG1 pg1 0 PWL(0n 0 40n 0 41n {vdd} 80n {vdd} 81n 0 120n 0 121n {vdd} 160n {vdd} 161n 0)
VG2 pg2 0 PWL(0n 0 80n 0 81n {vdd} 160n {vdd} 161n 0)
RG0 pg0 g0 100
RG1 pg1 g1 100
RG2 pg2 g2 100

XDEC g0 g1 g2 s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 vddd 0 decoder

VXP xp 0 0.9
VXN xn 0 0.9
XRX xp xn xsp xsn s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 vdda 0 rx_array

.control
set num_threads=1
save vddd g0 g1 g2 s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 vddd#branch vdda#branch
tran 20p 180n
let vd = v(vddd)[0]
set vdd = $&vd

* expected code at each time point: code c holds from 20c+1 ns to 20c+20 ns (c = 8 is code 0)
let code = floor((time - 1e-9)/20e-9)
let code = code*(code gt 0)*(code lt 8)

* error of every output against its final level, the worst at each time point, as a share of VDD
let emax = 0*time
foreach j 0 1 2 3 4 5 6 7
  let on = (code eq $j)
  let es = abs(v(s$j) - $vdd*on)/$vdd
  let eb = abs(v(sb$j) - $vdd*(1 - on))/$vdd
  let emax = 0.5*(emax + es + abs(emax - es))
  let emax = 0.5*(emax + eb + abs(emax - eb))
end

* dec_errors: each (code, output) pair at mid-code (20c + 10 ns)
let nbad = 0
foreach c 0 1 2 3 4 5 6 7
  let tm = 20e-9*$c + 10e-9
  foreach j 0 1 2 3 4 5 6 7
    meas tran ms find v(s$j) at=$&tm
    meas tran mb find v(sb$j) at=$&tm
    if $c = $j
      let bad = (ms lt 0.9*$vdd) + (mb gt 0.1*$vdd)
    else
      let bad = (ms gt 0.1*$vdd) + (mb lt 0.9*$vdd)
    end
    let nbad = nbad + bad
  end
end
echo "dec_errors = $&nbad"

* t_settle_ns: after each edge (20c ns, c = 1..8), the last time the worst output is out of band
let tset = 0
foreach c 1 2 3 4 5 6 7 8
  let t0 = 20e-9*$c
  let t1 = t0 + 19e-9
  meas tran tl when emax=0.1 fall=last from=$&t0 to=$&t1
  let ts = (tl - t0)*1e9
  let tset = 0.5*(tset + ts + abs(tset - ts))
end
echo "t_settle_ns = $&tset"

* i_static_ua: mean decoder supply current over 20c + 15 .. 20c + 20 ns, the largest
let istat = 0
foreach c 0 1 2 3 4 5 6 7
  let ta = 20e-9*$c + 15e-9
  let tb = ta + 5e-9
  meas tran ia avg vddd#branch from=$&ta to=$&tb
  let iu = abs(ia)*1e6
  let istat = 0.5*(istat + iu + abs(istat - iu))
end
echo "i_static_ua = $&istat"
.endc
.end
