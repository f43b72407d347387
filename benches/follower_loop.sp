redfern-vga follower_loop: phase margin of the conveyors' follower loops (row phase_margin)
* The channel's own core (vga_core) with the loop of each conveyor broken at its sense input:
* an inductor of 1 GH closes the loop at DC (so the operating point is the channel's), and a 1 F
* capacitor injects the AC source into the conveyor side. H = v(array side) / v(conveyor side)
* is written per case; the return ratio is T = -H (benches/measure.py), which must be negative
* feedback above 1 at low frequency or the case prints -180.
* Cases: differential (the two injections in opposite phase) and common mode (in phase), at
* every code, and with no leg on. The legs' gates are driven here from sources through 1 kohm,
* standing in for the decoder's output inverters, so that no leg can also be selected.
.include cells/vga_channel.spice
.include benches/channel_env.inc
VDD vdd 0 {vdd}
IREF vdd iref 50u
VINP inp_s 0 dc 0.9
VINN inn_s 0 dc 0.9
Xdut inp inn outp outn xspc xsnc xsp xsn cmc cmc s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 iref vcmref vdd 0 vga_core
* loop breaks
LBP xsp xspc 1G
CBP xspc injp 1
VINJP injp 0 dc 0 ac 1
LBN xsn xsnc 1G
CBN xsnc injn 1
VINJN injn 0 dc 0 ac 1 180
* M1's gate on the array side of each break: a replica of M1 (nfet_01v8_lvt W60 L0.5, as in
* cells/ccii.spice) with its gate on xsp or xsn, source and body held at 0.3 V and drain at 0.6 V
* (near the tail and the cascode source in the stack table), so the sense gate drives the load it
* drives in the closed channel; the conveyor side keeps the real M1.
VRTS rts 0 dc 0.3
VRTD rtd 0 dc 0.6
XRGP rtd xsp rts rts sky130_fd_pr__nfet_01v8_lvt W=60 L=0.5 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
XRGN rtd xsn rts rts sky130_fd_pr__nfet_01v8_lvt W=60 L=0.5 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
* leg gates
RS0 s0_s s0 1k
RS1 s1_s s1 1k
RS2 s2_s s2 1k
RS3 s3_s s3 1k
RS4 s4_s s4 1k
RS5 s5_s s5 1k
RS6 s6_s s6 1k
RS7 s7_s s7 1k
RSB0 sb0_s sb0 1k
RSB1 sb1_s sb1 1k
RSB2 sb2_s sb2 1k
RSB3 sb3_s sb3 1k
RSB4 sb4_s sb4 1k
RSB5 sb5_s sb5 1k
RSB6 sb6_s sb6 1k
RSB7 sb7_s sb7 1k
VS0 s0_s 0 dc 0
VS1 s1_s 0 dc 0
VS2 s2_s 0 dc 0
VS3 s3_s 0 dc 0
VS4 s4_s 0 dc 0
VS5 s5_s 0 dc 0
VS6 s6_s 0 dc 0
VS7 s7_s 0 dc 0
VSB0 sb0_s 0 dc {vdd}
VSB1 sb1_s 0 dc {vdd}
VSB2 sb2_s 0 dc {vdd}
VSB3 sb3_s 0 dc {vdd}
VSB4 sb4_s 0 dc {vdd}
VSB5 sb5_s 0 dc {vdd}
VSB6 sb6_s 0 dc {vdd}
VSB7 sb7_s 0 dc {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vd = v(vdd)
set vdv = "$&vd"
* no leg on (all S low, SB high, as set in the netlist)
ac dec 20 1e3 1e11
let h = v(xsp) / v(xspc)
wrdata loop_noleg.txt h
foreach code 0 1 2 3 4 5 6 7
  foreach k 0 1 2 3 4 5 6 7
    let son = ($k eq $code) * $vdv
    let sbon = ($k ne $code) * $vdv
    alter vs$k dc = $&son
    alter vsb$k dc = $&sbon
  end
  alter vinjn acphase = 180
  ac dec 20 1e3 1e11
  let h = v(xsp) / v(xspc)
  wrdata loop_dm{$code}.txt h
  alter vinjn acphase = 0
  ac dec 20 1e3 1e11
  let h = v(xsp) / v(xspc)
  wrdata loop_cm{$code}.txt h
end
.endc
.end
