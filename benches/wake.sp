redfern-vga wake: from power-down to a settled output common mode and gain (row wake)
* At codes 0 and 7, two transients each, the same 2 MHz tone in both:
*   reference: PD held low from the powered-up operating point, 2 us; its last two whole cycles
*     give the settled gain at 2 MHz (wake_ref_cK.txt);
*   wake: PD high from the powered-down operating point (IREF's source on, the channel's own
*     devices off), PD falls at tfall = 0.5 us with a 1 ns edge through 100 ohm, 6 us in all
*     (wake_cK.txt). Nothing is held: the zcap centres, the constant-gm loop and its start-up,
*     the common-mode loop's capacitors start where power-down left them (reviews R21, R23).
* benches/measure.py wake: the output common mode's settling time to within 10 mV of VCMREF (the
* pin's own level, point by point), and the gain's to within 0.1 dB of the reference's, from
* one-cycle windows stepped by 1/20 cycle (the time is a window's end: conservative by up to
* one cycle, 0.5 us). The tone: 0.05 V x 10^(-3k/20) peak a side (0.1 Vppd out at every code).
.include cells/vga_channel.spice
.include benches/channel_env.inc
.param tfall = 0.5u
.param pdon = 1
.param b0 = 0
.param b1 = 0
.param b2 = 0
.param amp = 0.05
VDD vdd 0 {vdd}
IREF vdd iref 50u
BINP inp_s 0 V = 0.9 + {amp} * sin(12.566370614359172e6 * time)
BINN inn_s 0 V = 0.9 - {amp} * sin(12.566370614359172e6 * time)
VG0 g0_s 0 dc {b0 * vdd}
VG1 g1_s 0 dc {b1 * vdd}
VG2 g2_s 0 dc {b2 * vdd}
RG0 g0_s g0 100
RG1 g1_s g1 100
RG2 g2_s g2 100
VPD pd_s 0 pwl(0 {pdon * vdd} {tfall} {pdon * vdd} {tfall + 1n} 0)
RPD pd_s pd 100
Xdut inp inn outp outn g0 g1 g2 pd iref vcmref vdd 0 vga_channel

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn inp inn vcmref pd
foreach code 0 7
  if $code = 0
    alterparam b0 = 0
    alterparam b1 = 0
    alterparam b2 = 0
    alterparam amp = 0.05
  else
    alterparam b0 = 1
    alterparam b1 = 1
    alterparam b2 = 1
    alterparam amp = 0.0044668
  end
  alterparam pdon = 0
  reset
  tran 2n 2u 0 2n
  let vod = v(outp) - v(outn)
  let vid = v(inp) - v(inn)
  wrdata wake_ref_c{$code}.txt vod vid
  alterparam pdon = 1
  reset
  tran 2n 6u 0 2n
  let vod = v(outp) - v(outn)
  let vid = v(inp) - v(inn)
  let vocm = (v(outp) + v(outn)) / 2
  let vref = v(vcmref)
  let vpd = v(pd)
  wrdata wake_c{$code}.txt vod vid vocm vref vpd
end
setplot new
let tfall = 0.5e-6
let ftone = 2e6
wrdata wake_par.txt tfall ftone
.endc
.end
