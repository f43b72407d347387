redfern-vga ccii: block bench of one conveyor core (voltage and current transfer, r_x, offset, follower loop)
*
* Eleven copies of one half-circuit, each with its own bias fixture, so that no AC signal crosses
* between them through the shared gate lines. A half-circuit (ccii_half, benches/ccii_fixture.inc,
* shared with benches/ccii_hd3.sp): bias fixture, one ccii,
* CMC from a cascoded NMOS diode unit fed 50 uA (so that M9b copies one unit), Z held by a DC
* source at 0.4 VDD (inside the Z range at every corner) that measures i_z, Y from a 0.9 V
* source through 100 ohm.
*
* The array around X is modelled as the architecture's estimates (not extracted):
*   C_X = 1.5 pF at X (all eight force gates), 0.1 pF at XS, sense gate 500 ohm from the leg end
*   to XS; code 0 is 1000 ohm and code 7 89.15 ohm from X to a 0.9 V virtual ground (R_k/2);
*   open (no leg on) is the plan's weak X-to-XS resistor, 20 kohm, alone. The array does not
*   use it (a keeper gate closes X to XS with no leg on, cells/rx_array.spice); the case stays
*   as a harsher sense path than the product has. The phase_margin row reads the channel's own
*   no-leg case (follower_loop, loop_noleg).
* Loop break at XS: L = 1 GH from X to the sense path, C = 1 F from an AC source into it; the
* return ratio is T = v(x)/v(xb), negative feedback when T is near -|T| at low frequency.
*
* Figures: vxvy_open, rx_ohm, izix_c0, izix_c7, off_x0_mv, off_p125_mv, off_m125_mv,
*          pm_c0_deg, pm_c7_deg, pm_open_deg, pm_cm_deg, fc_c7_mhz, fc_c0_mhz, fc_open_mhz,
*          fc_cm_mhz, bw_c7_mhz, i_vdd_ma.

.include cells/bias.spice
.include benches/ccii_fixture.inc

* Z is held at vzhold: 0.4 VDD (inside the Z range at every corner) when the bench runs alone;
* the model's command bench (model/model_bench.py) sets it to the Z level that the zload bench
* reads (vz_dc_v, VCMREF less the buffer's VSG), since M6's current copy and output resistance
* follow its VSD
.param vzhold = {0.4*vdd}
VDD vdd 0 {vdd}
VDDA vdda 0 {vdd}

* ---- A: X open, XS tied to X: v_x/v_y, offset at i_x = 0, supply current
VYA ysa 0 DC 0.9 AC 1
RYA ysa ya 100
XA ya xa xa za vdd vdda ccii_half
VZA za 0 {vzhold}

* ---- B: r_x: 1 A AC into X, XS tied to X, Y quiet
VYB ysb 0 DC 0.9
RYB ysb yb 100
XB yb xb0 xb0 zb vdd vdd ccii_half
VZB zb 0 {vzhold}
IXB 0 xb0 DC 0 AC 1

* ---- C, D: i_z/i_x with X loaded by code 0 (1000 ohm) and code 7 (89.15 ohm) to 0.9 V
VYC ysc 0 DC 0.9 AC 1
RYC ysc yc 100
XC yc xc xc zc vdd vdd ccii_half
VZC zc 0 {vzhold}
RLC xc xlc 1000
VLC xlc 0 0.9
VYD ysd 0 DC 0.9 AC 1
RYD ysd yd 100
XD yd xd xd zd vdd vdd ccii_half
VZD zd 0 {vzhold}
RLD xd xld 89.15
VLD xld 0 0.9

* ---- E, F: offset with 125 uA forced out of X and into X
VYE yse 0 DC 0.9
RYE yse ye 100
XE ye xe xe ze vdd vdd ccii_half
VZE ze 0 {vzhold}
IXE xe 0 125u
VYF ysf 0 DC 0.9
RYF ysf yf 100
XF yf xf xf zf vdd vdd ccii_half
VZF zf 0 {vzhold}
IXF xf 0 -125u

* ---- G, H, I, J: loop broken at XS (code 0, code 7, open, common mode)
VYG ysg 0 DC 0.9
RYG ysg yg 100
XG yg xg xsg zg vdd vdd ccii_half
VZG zg 0 {vzhold}
LBG xg xbg 1G
CBG xbg ig 1
VIG ig 0 DC 0 AC 1
RSG xbg xsg 500
CSG xsg 0 0.1p
CXG xg 0 1.5p
RLG xg xlg 1000
VLG xlg 0 0.9

VYH ysh 0 DC 0.9
RYH ysh yh 100
XH yh xh xsh zh vdd vdd ccii_half
VZH zh 0 {vzhold}
LBH xh xbh 1G
CBH xbh ih 1
VIH ih 0 DC 0 AC 1
RSH xbh xsh 500
CSH xsh 0 0.1p
CXH xh 0 1.5p
RLH xh xlh 89.15
VLH xlh 0 0.9

* open: no leg on, XS held only by the weak 20 kohm from X
VYI ysi 0 DC 0.9
RYI ysi yi 100
XI yi xi xsi zi vdd vdd ccii_half
VZI zi 0 {vzhold}
LBI xi xbi 1G
CBI xbi ii 1
VII ii 0 DC 0 AC 1
RSI xbi xsi 20k
CSI xsi 0 0.1p
CXI xi 0 1.5p

* common mode (a leg on, no differential current): C_X only, sensed through the 500 ohm gate
VYJ ysj 0 DC 0.9
RYJ ysj yj 100
XJ yj xj xsj zj vdd vdd ccii_half
VZJ zj 0 {vzhold}
LBJ xj xbj 1G
CBJ xbj ij 1
VIJ ij 0 DC 0 AC 1
RSJ xbj xsj 500
CSJ xsj 0 0.1p
CXJ xj 0 1.5p

* ---- K: closed loop at code 7 for the bandwidth: 89.15 ohm, C_X, sense gate and C_XS
VYK ysk 0 DC 0.9 AC 1
RYK ysk yk 100
XK yk xk xsk zk vdd vdd ccii_half
VZK zk 0 {vzhold}
RSK xk xsk 500
CSK xsk 0 0.1p
CXK xk 0 1.5p
RLK xk xlk 89.15
VLK xlk 0 0.9

.control
set num_threads=1
save v(ya) v(xa) v(ye) v(xe) v(yf) v(xf) i(vdda)
op
let off0 = (v(xa) - v(ya))*1e3
let offp = (v(xe) - v(ye))*1e3
let offm = (v(xf) - v(yf))*1e3
let ivdd = -i(vdda)*1e3
echo "off_x0_mv = $&off0"
echo "off_p125_mv = $&offp"
echo "off_m125_mv = $&offm"
echo "i_vdd_ma = $&ivdd"

save v(ya) v(xa) v(xb0) v(xc) v(xd) i(vzc) i(vzd) i(vlc) i(vld) v(xg) v(xbg) v(xh) v(xbh) v(xi) v(xbi) v(xj) v(xbj) v(yk) v(xk)
ac dec 50 1 10G
let fr = real(frequency)
let n = length(fr)

* single-frequency figures: nearest point at or above 1 MHz and 10 kHz
let i1 = 0
while fr[i1] < 0.999e6
  let i1 = i1 + 1
end
let i10k = 0
while fr[i10k] < 0.999e4
  let i10k = i10k + 1
end
let hopen = mag(v(xa)/v(ya))
let vxvy = hopen[i1]
let zx = real(v(xb0))
let rx = zx[i10k]
let r0 = real(i(vzc)/i(vlc))
let r7 = real(i(vzd)/i(vld))
let izix0 = r0[i1]
let izix7 = r7[i1]
echo "vxvy_open = $&vxvy"
echo "rx_ohm = $&rx"
echo "izix_c0 = $&izix0"
echo "izix_c7 = $&izix7"

* follower-loop phase margins: A = -T; -180 unless, at 1 Hz, |A| > 1 and A lies within 90 deg
* of the positive real axis (negative feedback; a swapped pair gives A near -|A| or |A| < 1)
foreach lp g h i j
  let a = -v(x$lp)/v(xb$lp)
  let am = mag(a)
  let ap = cph(a)*180/pi
  let pm = -180
  let fcx = 0
  if am[0] > 1
    if abs(ap[0]) < 90
      let k = 1
      while k < n
        if am[k] < 1
          let w = (ln(am[k-1]))/(ln(am[k-1]) - ln(am[k]))
          let fcx = exp(ln(fr[k-1]) + w*(ln(fr[k]) - ln(fr[k-1])))/1e6
          let pm = 180 + ap[k-1] + w*(ap[k] - ap[k-1])
          break
        end
        let k = k + 1
      end
    end
  end
  let pm_$lp = pm
  let fc_$lp = fcx
end
echo "pm_c0_deg = $&pm_g"
echo "pm_c7_deg = $&pm_h"
echo "pm_open_deg = $&pm_i"
echo "pm_cm_deg = $&pm_j"
echo "fc_c7_mhz = $&fc_h"
echo "fc_c0_mhz = $&fc_g"
echo "fc_open_mhz = $&fc_i"
echo "fc_cm_mhz = $&fc_j"

* closed-loop bandwidth at code 7: -3 dB of v_x/v_y against its value at 1 kHz
let hk = mag(v(xk)/v(yk))
let bw = 0
let k = 1
while k < n
  if hk[k] < hk[0]/sqrt(2)
    let w = (hk[k-1] - hk[0]/sqrt(2))/(hk[k-1] - hk[k])
    let bw = exp(ln(fr[k-1]) + w*(ln(fr[k]) - ln(fr[k-1])))/1e6
    break
  end
  let k = k + 1
end
echo "bw_c7_mhz = $&bw"
.endc
.end
