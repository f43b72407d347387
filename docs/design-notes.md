# Design notes: failures met, their causes and fixes

Each entry names the bench and corner (`signoff sim signoff/redfern_vga.toml BENCH --corner C`)
that showed it. Schematic view, except in the sections from "Drawn and extracted" on, whose
runs simulate the drawn conveyor core and Rx array as extracted. Before the section "Loops held
over temperature", the corner names are the earlier lock's: ss was ss, -40 C, 1.62 V with low
resistors and high capacitors, and ff was ff, 125 C, 1.98 V with high resistors and low
capacitors (both are now crossings, crossings/crossings.toml); tt, ss_hot and ff_lowv are as
locked now. From that section on, ss_cold and ff_cold are the locked corners of
signoff/corners.toml.

## Conveyor core (cells/ccii.spice, bench `ccii`)

- **Input pair in triode** (ccii, tt, first run): M1/M2 at VDS = 0.046 V with the tail cascode
  in triode (VDS 0.08 V), r_x = 11.6 ohm. Cause: body effect lifted VGS(M1) to 0.645 V, the tail
  fell to 0.255 V, and VCN (0.93 V) was too low a gate for the first-stage NMOS cascodes. Fix:
  pair bodies tied to the tail (isolated p-well in deep n-well in layout) and an internal cascode
  gate `ncb` near 1.12 V. r_x became 1.6 ohm.
- **VCP as the PMOS cascode gate** (ccii, tt): M3 to M6 at VSD 0.23 V against Vdsat 0.30 V,
  i_z/i_x at code 0 of 1.065 and a first-stage gain under 130. Fix: an internal gate `pcb`
  (one NMOS unit into a pfet_01v8_lvt diode); i_z/i_x at code 0 became 1.035, then 1.019 with
  longer cascodes.
- **Indirect compensation into Mc2's source** (ccii, tt; Cc 0.8 to 5 pF, Rc 1 ohm to 2 kohm):
  common-mode and code-0 loops unstable (margins -14 to -76 deg, a gain peak near 300 MHz).
  Cause: the compensation zero sits near the crossover because gm(Mc2) is close to gm1, with
  complex non-dominant poles. Fix: Miller compensation from X to D2 with a nulling resistor.
- **PMOS cascodes at L = 1 um** (ccii, tt): their source poles near 430 MHz cost 10 to 20 deg.
  Fix: L = 0.75 um.
- **Margin check too strict** (ccii, tt and ss): with the sweep starting at 1 kHz, above the
  dominant pole, the low-frequency phase test failed and printed -180 for healthy loops. Fix:
  the bench sweeps from 1 Hz; the test asks |T| > 1 with T within 90 deg of the positive real
  axis. A swapped M1/M2 pair still prints -180.
- **Miller resistor too large** (ccii, tt): 1 kohm with 3.6 pF put the zero at 44 MHz and lifted
  the common-mode crossover to 228 MHz (margin 20 deg) with wide cascode units on X; 333 ohm left
  the open case at 5 to 20 deg. Kept: narrower (W = 30 um) cascode units with 1 kohm and 4 pF.
- **Code-7 bandwidth against common-mode stability** (ccii tt/ss/ff; gain tt in the channel):
  closed-loop bandwidth at code 7 of 9 to 12 MHz (limit 30 MHz). Cause: Miller compensation
  with gm5 = 3.0 mS gives A7 = gm5 R_7/2 = 0.27, so code 7 crosses near A7/(1 + A7) gm1/Cc,
  a fifth of the common-mode crossover, and Cc is set by the common-mode case. A smaller Cc
  (1.8 pF) gave 22 MHz but a common-mode margin of 23 deg. Fixed later (entry "Smaller Cc
  alone" below): 46.6 / 40.2 / 45.8 MHz at tt / ss / ff in the final netlist (gain).
- **r_x = 18 ohm at ff** (ccii, ff): Mc3/Mc4 in triode (VSD 0.24 V against Vdsat 0.37 V) because
  VSG(M3) at ff is less than Vdsat(M3) + Vdsat(Mc3). Fixed by the regular-Vt mirror below
  (r_x 0.43 ohm at ff); the attempts on the way follow.
- **pcb raised** (ccii, all corners; diode XPB W = 8 in place of 4): r_x 11.6 ohm ff, 3.8 ss,
  4.4 tt, common-mode margin 8 deg ff. Cause: the room is VSG(M5) whatever pcb does; Mc4 gained
  VSD only as M4 and M5 lost it, and M5 in triode cut gm5. Back to W = 4.
- **Regular-Vt M5/M6 alone** (ccii, ss): r_x 1.0 ohm at ff but v_x/v_y 0.26 and r_x 214 ohm at
  ss. Cause: VSG(M5) near 1.2 V at -40 C put D2 at 0.42 V, below what Mc2 and M2 need. Fix: the
  regular-Vt units short (L = 0.18) and wide, and M3/M4 of the same unit (last entries).
- **Longer M5/M6** (ccii, L = 0.75 and 1 with the lvt units): r_x 2.5 and 2.3 ohm at ff, 1.5 and
  1.8 at tt, open-case margin down to -3 deg. Cause: more VSG at ff but a lower gm5 and a larger
  D2; Vdsat rose with VSG. Dropped.
- **Wide lvt M3/M4** (ccii, ff; 4 units each): VSG(M3) 0.32 V at ff, Mc3 in triode (VSD 0.07 V),
  M1 and M2 currents 8 to 20 % apart (systematic offset), r_x 3 to 4 ohm. Cause: for lvt at ff,
  VSG - Vdsat is about Vt - 2 kT/q = 0.15 V whatever the width, under a cascode's Vdsat.
- **Wide lvt Mc3/Mc4 on a resistor-set pcb1, unit lvt M3/M4** (ccii, ff; 4 to 7 resistors):
  r_x 4.5 to 6.9 ohm at ff. Cause: M4 still in triode (VSD 0.29 V, Vdsat 0.40 V, gm/gds 2.5),
  the same Vt limit. Kept pcb1 and the wide Mc3/Mc4 for the fix.
- **Replica-biased cascode, M3 as a plain diode** (ccii, ss): the replica stack, VSG(M3) +
  VSG(Mc4) = 1.6 V at ss, left pcb1 at 0.05 V and its NMOS sink starved (half current). Dropped.
- **pfet_01v8_hvt M3/M4** (ccii): r_x 0.79 ohm ff, but D1 = 0.32 V at ss with M1 in triode
  (v_x/v_y 3.4). Cause: hvt VSG at -40 C.
- **Regular-Vt M3/M4 with lvt M5/M6** (ccii, ss and tt; L = 0.5 to 0.18): r_x met, but v_x/v_y
  1.035 at ss and 1.004 at tt, 1.6 mV offset at ss. Cause: D1 (VDD - VSG(M3)) and D2 (VDD -
  VSG(M5)) 0.18 V apart, so Mc1 and Mc2 (and M1, M2) sat at different VDS with different gds:
  the input common mode turned into offset. Liu's cancellation needs D1 = D2. Fix: M5/M6 of the
  M3 unit at M3's density (20 units each): v_x/v_y 0.9999 at every corner.
- **Regular-Vt X stage with the old Rc** (ccii and follower_loop, all corners): common-mode and
  code-0 margins -48 to -90 deg with Rc = 1 kohm. Cause: gm5 rose to 7.3 mS tt, so Rc - 1/gm5
  put the Miller zero under the crossover. Rc = 500 ohm passed the margin row but the noleg and
  common-mode loop gains came back above 1 near 300 MHz (|T| 1.6 at ff). Fix: Rc = 250 ohm and
  pcb/pcb1 held to VDD by 1.8 pF: margin 74 deg or more, gain margin 3.5 dB at ff (noleg).
  Open: the block bench's open case (XS fed through a 20 kohm stand-in for the no-leg keeper)
  fell from 40-49 to 30-35 deg; the channel's noleg case, which the row reads, is 79-83 deg.
- **Operating point not found** (follower_loop, tt and ss, trial values Rc = 333 and 167 ohm):
  gmin and source stepping failed and the transient op settled at X = 1.73 V, printing a noleg
  loop gain of 0.007. A numerical fall-back, not a second state (the loop has no latch), but it
  hides the loop: check every run log for "Transient op started". The committed netlist finds
  its operating point at tt, ss and ff in the ccii, follower_loop and gain benches.
- **Pair in triode at the input peak, tail cascode crushed at the trough** (stack, ss): a fixed
  ncb left M1/M2 at VDS 0.03 V with Y = 1.025 V, and the cascoded tail at 0.15 V with Y =
  0.775 V (cascode VDS 0.04 V). Fix: ncb rides on the tail (diode over 3 unit resistors), a
  non-cascoded tail of low-Vdsat units (margin 66 mV at the trough). With M3 units at L = 0.25
  D1 was 0.49 V and Mc1/Mc2 took the squeeze instead (VDS 0.036 V); L = 0.18 gives D1 = 0.56 V,
  and Mc1/Mc2 still sit 22 and 36 mV under Vdsat at the ss peak. Open: D1 - tail = 0.17 V there,
  against about 0.19 V for M1 and Mc1 both saturated.
- **Mirror cascodes peaking the follower loop** (follower_loop, tt and ff): the loop gain came
  back to -1.7 dB at 560 MHz (noleg, tt) and +0.2 dB at 447 MHz (ff) with the phase past -180.
  Cause: Mc3/Mc4 at W = 40 L = 1 put about 1.3 pF on n3 and n4; the M3 diode through Mc3 then
  behaves as an active inductor with D1's gates (D1 peaked 10 dB near 550 MHz at ss) and n4 held
  a pole near 250 MHz in the mirror half of the signal. Fix: Mc3/Mc4 (and the pcb1 diode) at
  W = 20 L = 0.5: no peak below 1 GHz. W = 20 L = 0.35 gave r_x 1.39 ohm at ff (ccii), too
  little Rout1; W = 20 L = 0.5 gives 0.63 ohm.
- **Smaller Cc alone** (follower_loop, gain; ss and ff; Cc 2.4 pF, old X stage): code-7
  bandwidth 29.7 MHz ss, margin 54.4 deg at ff (cm0). Cause: code 7 crosses at about 0.26 of the
  common-mode crossover at ss (A7/(1 + A7) with gm5 8.8 mS), so 30 MHz at code 7 asks for a
  common-mode crossover near 115 MHz, past what the loop's other poles allow. Fix: with the mirror
  cascodes above, Mc5/Mc6 at L = 0.5 (n5 pole out, +2.5 dB gain margin at ff) and the X stage at
  700 uA (28 units, gm5 12.4 mS ss): ratio 0.29, 34.1 MHz at ss with 62.7 deg.
- **No help from an AC-held ncb or a smaller pair** (follower_loop, ss and ff): 1 pF from ncb to
  VSS changed nothing (under 0.2 deg); the pair at W = 40 (20 um^2) gained under 1 deg at a given
  crossover and cost gm1. Dropped; the pair stays at 30 um^2 for offset.
- **Cascode length against gain error** (gain, ff): Mc5/Mc6 at L = 0.5 raise the code-7 gain
  error at ff from 0.36 dB (L = 0.75) to 0.52 dB (limit 1), while L = 0.75 leaves 4.6 dB of gain
  margin (noleg, ff) against 7.4 dB. Kept L = 0.5. Open: the code-dependent part of this error
  was not traced.
- **Common-mode loop margin with the larger Z stage** (cmfb_loop, ff): 700 uA through Mc6 and
  14 sink units on Z took the margin from 56.6 to 55.5 deg (row limit 55) and the DC gain from
  51.4 to 44.2 dB. Mc5/Mc6 at W = 20 in place of 30 gave back 0.6 deg (56.1 deg, 43.9 dB).
  Fixed on the zload side (Cl 3 squares, see the common-mode loop): 62.6 deg at ff.
- **Mc5 near its edge at the ss input peak** (stack, ss): VSD 0.26 V against Vdsat 0.24 V (123
  uA a unit) for conveyor P. Open: hd3 at ss is -63.7 dBc (limit -50), so no harm is measured.

## Output buffer (cells/outbuf.spice, bench `outbuf`)

- **Buffer gain 0.96 against 0.985** (outbuf, all corners): the pfet_01v8_lvt follower at
  L = 0.5 um has gm/gds of about 27. L = 1 um gives 0.98 but needs VSG = 0.80 V at ss, L = 2 um
  meets 0.985 at 0.92 V; the Z node can't go that low at ss (its cascoded sink needs it at or
  above 0.45 V). Fixed by the drain bootstrap below: 0.991 / 0.989 / 0.991 at tt / ss / ff.
- **Cascoded source unit does not fit at ss at the top of the swing** (outbuf, ss): VDD - 1.275 V
  = 0.345 V against 0.46 V needed; its current falls 3% and its output conductance rises tenfold
  (gain at OUT = 1.275 V: 0.941). Fixed: single devices W60 L3 on VBP (Vdsat 0.22 V, 86 mV spare
  at the channel's ss peak of 1.316 V); gain at OUT = 1.275 V 0.983.
- **Single W20 L1 source units** (outbuf, tt/ss/ff, drain at VSS): 560 uA instead of 500 uA
  and the gain 0.005 lower (0.9545 at ss). Cause: the unit at VSD 0.47 V copies a reference held
  at 0.25 V (channel-length modulation) and its gds loads OUT. Fix: W60 L3, the unit's W/L three
  times longer: 0.47 to 0.49 mA and a gds small against gm1.
- **Drain bootstrap with a resistor sink** (outbuf, tt/ss): Mn3 (nfet_01v8 W2 L1, drain at VDD)
  with 100 kohm or 20 kohm of res_high_po to VSS gave 0.977 at tt and 0.972 at ss. Cause: Mn3 in
  strong inversion (VGS 0.90 V at tt, about 13 uA), so gm3 R was about 1.4 and G followed OUT
  by about 0.6 (estimated from gm3 R). With M2 at L = 0.5 um (2.8 pF of gate) behind 100 kohm the bootstrap pole also fell to a few
  MHz (ss gain 0.955, pole_mhz 208). Fix: a constant 50 uA sink (a mirrored NMOS unit) and Mn3
  wide (W8 L0.5, moderate inversion) as a diode from OUT; M2 at L = 0.35 um.
- **M2 at L = 0.15 um or 0.25 um** (outbuf, all corners): "could not find a valid modelname";
  pfet_01v8_lvt has no model under L = 0.35 um. Fix: L = 0.35 um.
- **Narrow Mn3** (outbuf, all corners; W2 L1 as the diode at 50 uA): gain 0.957 to 0.968 and
  gain_lo 0.944. Likely cause (not probed further; worst at the trough, gain_lo): the narrow
  diode needs a VGS3 near 1 V at 50 uA, which leaves G too low for the sink to stay saturated.
  Fix: W8 L0.5 (VGS3 0.80 V at ss, G 0.22 V at OUT = 1.025 V against the sink's Vdsat 0.12 V).
- **Bootstrap costs VSG** (outbuf, ss): with M1 at 640 um, VSG rose from 0.688 V to 0.722 V.
  Cause: DIBL; at VSD1 = 0.24 V instead of 1.15 V the device's threshold is about 35 mV higher.
  VSD1 can't rise much at ss (G's headroom). Fix: M1 four times wider (2560 um): VSG 0.643 V at
  ss, Z 44 mV higher than before in the stack table (0.527 V idle, 0.413 V at the trough).
- **M1 at L = 0.35 um** (outbuf, ss/ff): VSG 0.58 V at ss, but near 0 V at ff, where Z would sit
  at OUT and Mc6 in the conveyor would lose its margin at the peak; ss gain 0.9855. Not taken.

## Common-mode loop (cells/zload.spice, benches `zload`, `cmfb_loop`)

- **Weak first loop** (zload, tt): one diode load a side, a 2-unit tail and a sense ratio of
  0.4 gave 12.8 dB of DC loop gain and 48 mV of common-mode error. Causes: low Z-side resistance
  and the OTA pair in strong inversion. Fix: a 6-unit tail, a wider pair, loads of two diodes and
  one cross-coupled device a side: 22.5 dB and 11.7 mV with the bench's stand-in Z side.
- **OTA pair in triode at ff** (zload, ff): 13.9 dB and 99 mV. Cause: CMS at 0.4 of 1.15 V plus
  an lvt VSG of 0.35 V against drains at the diode's 0.71 V left the pair 0.14 V. Fix: sense
  ratio 0.5 (20.4 dB, 49 mV at ff with the stand-in).
- **Common-mode loop gain at its ceiling** (cmfb_loop, tt/ss/ff): 25.9 / 24.8 / 20.9 dB at DC,
  so the row printed -180 at every corner; ss also sat 30.7 mV off VCMREF. Cause: with C_cm
  dominant and CMC at low impedance the loop flattens at T0 Rz/r_z above the Rz*C_cm zero, and a
  crossover before that zero caps T0 near r_z/(2 Rz), 30 dB; r_z is 67 kohm (53 ss, 72 ff), set
  by the conveyor's M6/Mc6 side. Fix: a five-transistor OTA with CMC as its high-impedance
  output (A_ota 15), a lag-lead at CMC (2 kohm + 3.8 pF), C_cm 7.6 pF, M9b two units: 55.7 /
  55.6 / 51.9 dB, +0.3 / +1.3 / -1.0 mV, 103 / 108 / 96 deg.
- **More M9b units on the old OTA** (cmfb_loop in a scratch copy, tt; 6 and 10 units, C_cm 3.8
  pF): 41.6 and 46 dB, but the plateau above the C_cm zero rose over 0 dB and the loop crossed at
  107 to 175 MHz among the CMC and OTA poles: 55 and 42 deg, 29 and 11 deg with CMC's gate load.
  With C_cm 11 pF it met at tt, but ff stayed at 36.6 dB and -19.6 mV off VCMREF. Cause of the
  offset: the diode loads mirrored a fixed current into M9b, and the uncascoded tail (VSD 1.05 V
  at ff, 0.29 V at ss) moved it; the error needed to steer it back does not shrink with loop
  gain. Fix: the 5T OTA, whose output current is a difference.
- **Miller cap from ZC to CMC** (cmfb_loop in a scratch copy, tt): 62 dB but an unreadable
  margin (11 deg, phase rising to +155 deg). Cause: the bench breaks the loop at CMC, and there a
  second loop CMC -> Cc -> ZC -> Z -> outbuf -> OTA -> CMC is positive feedback: the open loop
  has a right-half-plane pole. Fix: nothing from the Z side to CMC; C_cm to VSS and the lag-lead
  at CMC to VSS.
- **5T OTA pair in triode at ff** (cmfb_loop, ff, pair bodies at TAIL): VSD 0.15 V against Vdsat
  0.19 V with its drain at CMC = 0.69 V and VSG only 0.28 V: 39.0 dB. Fix: pair bodies on VDD;
  body effect adds ~0.15 V of VSG at ff and ~0.05 V at ss: VSD 0.31 V at ff, tail Vdsat + 57 mV
  at ss (stack table): 51.9 dB.
- **cmfb_loop read the margin high** (cmfb_loop against a scratch copy with replica gates, all
  corners): the break put M9b's four gates (~0.4 pF) on the injected side, so CMC's real load was
  missing: 103 / 108 / 96 deg read, 85 / 89 / 78 deg with four replica gates on the zload side.
  Fix: the bench now carries the four replica gates on the zload side of its break. The same
  holds for follower_loop: a replica of M1's gate now loads the array side of each break.
- **Lag-lead too strong for the bootstrapped buffer** (cmfb_loop, tt, with the replica gates):
  with Rl = 2 kohm the loop above its zeros is flat near 0.8; once the buffer's pole fell from
  550 to 270 MHz (bootstrapped drain) it crossed at 130 MHz with 41 deg (22 deg at 172 MHz
  without the replica gates). Fix: Rl = 1 kohm, plateau near 0.4: 64 deg at 40 MHz tt, 68 ss,
  57 ff.
- **Common-mode margin thin at ff after the X stage grew to 0.7 mA** (cmfb_loop, ff): 56.1 deg
  (limit 55) and 43.9 dB. Cause: the larger Z stage lowers r_z and adds capacitance on Z. Tried
  (cmfb_loop ff, scratch copies): C_cm 6 squares 64.1 deg; Cl 3 squares 62.6 deg. Fix: Cl 3
  squares (one more square than C_cm would need two): 68.7 tt, 71.8 ss, 62.6 ff.
- **Block bench and channel bench disagree on the margin** (zload and cmfb_loop, tt and ff, after
  the Z side grew to 0.7 mA): zload reads 53.4 / 49.5 deg at tt / ff, cmfb_loop 68.7 / 62.5 deg.
  Compared point by point (ff): the zload bench's DC loop gain is 47.6 dB against 43.9 dB, and
  at 3 MHz its phase is -133 deg against -112 deg; above 30 MHz the two curves agree within 3 dB.
  Cause: the bench's stand-in Z side (cascoded bias units) has a higher output resistance than
  the conveyor's (M6 at L = 0.18 under Mc6), so the C_cm pole sits lower, next to the OTA's.
  Not changed: the row reads the real channel (cmfb_loop); the bench says so in its header.

## Rx array and decoder (cells/rx_array.spice from scripts/gen_rx_array.py, cells/decoder.spice; benches `rx_array`, `decoder`)

- **Off legs' wells left floating** (rx_array, tt): with the force gates' p-wells and n-wells
  tied only to the leg end through the on-state ties, an off leg's wells floated and its leg
  ends drifted to X +/- 0.6 V, near forward bias of the well junctions to X. Fix: minimum
  switches take the p-well to VSS and the n-well to VDD while the leg is off.
- **Force gate sized by the 5% rule alone cannot pass full output at code 0, ss/-40 C/1.62 V**
  (the second review's case): at the positive peak the leg end sits at 1.025 V, the NMOS has
  VGS = 0.595 V and passes about 0.1 uA/um, so X must climb into the headroom that M5 and Mc5
  need. Fix: the pfet_01v8 half of each force gate is sized for this case (32 um, body at the
  leg end, 4.7 uA/um at 95 mV), on every leg; the own row `force_gate_headroom` holds it
  (rx_array, ss: 12 mV of headroom left; 24 mV with the ss-sized gates below).
- **No-leg state**: the plan's weak resistor from X to XS would carry current whenever a leg is
  on (X and XS differ by the force gate's drop), and with the sense gate's ~1 kohm at ss it
  forms a divider that moves XS off the leg end. Chosen instead by this analysis, not after a
  measured failure: a keeper gate from X to XS, on only when no leg is on (NAND8 of SB0..SB7);
  the follower_loop case `loop_noleg` runs with it.
- **Force gates sized by the tt 5% rule distort at ss** (channel, ss: full_swing_hd3 -47.3 dBc at
  code 4, per code -49.2 / -60.1 / -64.4 / -52.4 / -47.3 / -52.2 / -57.5 / -59.1). Not settling
  or a measurement leak: each cycle of each code gives the same HD3 to 0.1 dB from the first
  cycle after the change, the output's mean stays at 0, code 4 alone for 10 us reads the same
  -47.3, and reltol 1e-5 with 1 ns steps changes nothing. Probed at code 4 alone (ss): vid clean
  (-116 dBc), the leg voltage XSP - XSN at -42 dBc, X at -22.5 dBc, Z and the output at -47 dBc,
  the harmonic near -100 deg from the fundamental (a quadrature error, not a clipped peak).
  Cause: at ss/-40 C the lvt NMOS gives 67 uS/um at 0.9 V and 3 uS/um at 1.025 V (457 at tt), so
  the gates sized for 5% of R_k at tt were 30% at 0.9 V and 41 to 95% of R_k at the codes' peaks
  (the gate is weakest between 0.93 and 0.99 V, where neither half conducts well: codes 1 to 4);
  at code 4 the P-side drop was 67 mV at the top and 12 mV at the bottom. The loop absorbs the
  drop, so X carries it, and the conveyor's Miller Cc from X to D2 turns X's third harmonic into
  a sense error (about j3wCc vX3/gm1, 0.48 mV at code 4) and a Cc current that M6 copies to Z.
  Codes 1 and 2 read well only because the sense error and the Z current partly cancel there.
  Fix (scripts/gen_rx_array.py): one gate at most R_k/3 at its code's ss peak and R_k/6 at
  0.9 V: NMOS 72 to 512 um, PMOS 192 / 128 / 64 / 64 / 64 / 32 / 32 / 32 um. Channel ss:
  -57.1 / -70.9 / -65.3 / -62.5 / -62.0 / -62.2 / -62.2 / -61.7 dBc; hd3 ss -58.8 to -61.3;
  force_gate_headroom 12 to 24 mV; bandwidth at ss 18.0 to 20.4 MHz. Cost: X carries 1.77 pF
  with no leg on (0.84 before); follower-loop margin 77.5 / 72.5 / 71.4 to 73.2 / 71.2 / 66.3
  deg at tt / ss / ff. Left: code 0 at -57 to -58 dBc even with a 384 um PMOS (-60.7), and codes 5
  to 7 near -62 whatever the gate: the conveyor (Miller Cc from X; the input stage at Y =
  1.025 V) and the output side, not the array. The channel bench's default tolerances read code 0
  1 dB high (-57.1; -58.0 with reltol 1e-4 and 2 ns steps). With the conveyor's 0.7 mA X stage
  and Cc = 2.4 pF (merged after this change): follower-loop margin 65.7 / 62.0 / 59.3 deg and
  code-7 bandwidth 46.6 / 40.2 / 45.8 MHz at tt / ss / ff (follower_loop, gain).
- **Gain steps thin under mismatch** (gain, ss, 20 mismatch samples, `--samples 20` on the
  default draw and on `--seed 1`; review R17): the smallest step read 2.715 and 2.634 dB (limit
  2.7), each step's sigma 0.070 to 0.116 and 0.074 to 0.153 dB. Cause: the unit resistor,
  res_high_po_1p41 l = 3.14. In the kit's simulated model (libs.tech/combined, continuous) the
  body varies with sigma 0.0206/sqrt(w l) and the heads with 0.063/sqrt(w), a figure of width
  alone: 1.40% a unit, 1.17% of it from the heads (221 of its 1002 ohm). The legs' sensitivities
  to their units then give steps of 0.07 to 0.15 dB from the resistors alone, as measured; the
  conveyors add little. Fix (scripts/gen_rx_array.py, the Rz lines of cells/zload.spice, the
  reference unit of benches/rx_array.sp): the unit is res_high_po_5p73 l = 16.35, the kit's
  widest res_high_po at 1 kohm (1000 ohm at typical, 94 um^2 of body, 0.25%); the counts stand,
  since Rz is still one unit. The generator refuses to type out the array unless Rz and the
  bench's unit are its unit. After, same draws: smallest step 2.894 and 2.856 dB, each step's
  sigma 0.012 to 0.024 and 0.014 to 0.026 dB (0.013 to 0.027 dB predicted from the resistors);
  gain error under mismatch at most 0.300 and 0.274 dB (0.406 and 0.398 before). Unchanged:
  rz_rk_ratio 0.237 / 0.237 / 0.230 % and force_gate_headroom 271 / 24 / 453 mV at tt / ss / ff
  (rx_array); nominal gains at tt within 0.001 dB (gain). Cost: 11.2 fF of poly a unit at
  typical (0.78 fF before), half at each end: 22 fF (leg 0) to 134 fF (legs 4, 6) on the
  selected leg, 5.6 fF more on each Z node; X with leg 7 on reads 2.324 pF against 2.283 at tt
  (rx_array cx_c7_pf; 2.330 against 2.276 at ss). Code-7 bandwidth 46.56 to 46.46 MHz at tt,
  40.21 to 40.00 ss, 45.82 to 46.13 ff, 21.12 to 21.30 ss_hot (gain, still under 30 at ss_hot,
  review R13); follower-loop margin 65.68 / 61.97 / 59.31 to 65.65 / 61.88 / 59.25 deg at tt /
  ss / ff (follower_loop); cmfb_loop 68.5 / 62.6 / 53.7 deg at tt / ff / ss_hot after (not run
  before). Poly area about 6,900 um^2 for the 65 units (about 480 before), before spacing and
  dummies. hd3 after: -65.4 dBc at ss, -52.3 dBc at ss_hot (hd3, not run before). Not run:
  offset with the new unit, and the whole sign-off run.
- **Behavioural decoder stand-in** (channel, tt, an early run): a B-source stand-in for the
  decoder gave ngspice "timestep too small" at the code edges; it was also not allowed in the
  IP (no ideal source between blocks). Fix: the transistor decoder in the channel from the
  start; the transient then runs at every corner.

- **Rz/R_k error of 1.2% at fs, 1.98 V, 125 C, high resistors** (make crossings, fs_hot_hiv,
  extracted array, commit 9bc3bb4; rzrk_err_hot_pct 1.195%, every locked corner 0.38% or less):
  the bench took R_k as the leg's voltage over the current from XP at one operating point, and
  hot, with fast NMOS at high supply, that current carries the leakage of the off legs' force
  gates into their floating ends and of the wells, tens of nA against the 5 uA of code 0's leg.
  In the channel the conveyor supplies that leakage from X as a DC offset current (tens of uV at
  the input); it does not follow the signal and is not gain. Fix: R_k from two operating points
  with XP and XN swapped (incremental), in both the corner's loop and the -40 / 125 C loop:
  0.245% at fs_hot_hiv, 0.237% at tt as before (`signoff sim crossings/crossings.toml rx_array
  --corner fs_hot_hiv`, `signoff sim signoff/redfern_vga.toml rx_array --corner tt`).

- **Wire resistance in the Rx array** (make rx-rc: Magic's extraction with resistance, 26,373
  wire resistors, benches/rx_array_rc.sp at tt, commit of this entry): R_k seen from XSP to XSN
  reads 0.9 to 1.34% above its capacitance-only value at every code (code 2, one unit: +6.9
  ohm; code 7: +2.4 ohm), so Rz/R_k against one schematic unit is 1.34% off at worst, against the
  1% of rz_rk_ratio. The hand estimate (0.1% of R_7 a side plus 0.03% a unit) was low: each
  unit's terminal path, poly head to licon, li and mcon, adds about 6.9 ohm a unit (code 2, one
  unit; one end's path reads 3.8 ohm in the extraction), 0.69% of a unit, twenty times the
  estimate for the stubs alone. An Rz drawn as the same unit carries the same ends: against a
  unit with 6.9 ohm added, the largest error is 0.65% (code 6). Not mended: zload (Rz) is a schematic cell, the rows extract capacitance
  only (the kit's notes), and the check runs outside CI; it stays listed (signoff/pending).
  The first run took minutes an operating point with ngspice's default solver; KLU, seconds.

## Measurement (benches/measure.py, tests/test_measure.py)

- **A one-cycle window refused** (a scratch per-cycle analysis of the channel, ss): `tone` tested
  `cycles < 1` before rounding, and (13e-6 - 12e-6) x 1e6 is 0.9999999999999989 in floating
  point, so one whole cycle failed as "not a whole number". No row used such a window (the
  channel analyses 4 cycles, hd3 5). Fix: round first, then require at least one whole cycle;
  test_one_cycle_window checks the amplitude, a -54 dBc third harmonic, the sign, and that half a
  cycle and an empty window still fail.
- **Follower-loop bench read single-ended, with stand-in gate drivers** (follower_loop; review
  R16): v(xsp)/v(xspc) picks up common-mode leakage once the halves differ under mismatch (-180
  in 4 of 10 samples at ff in the review), the legs' gates came from 1 kohm sources, no leg was
  run in differential mode alone, and code 0 at full output was not run at all (review R14).
  Fix (benches/follower_loop.sp): dm probed as a difference and cm as a sum; the real decoder
  from its pins through 100 ohm with 20 fF on each line; no leg in both modes on a second core
  whose lines are tied to the rails (the decoder never holds that state; the deck says why);
  code 0 held at 1.025 V / 0.775 V with one conveyor's loop broken at a time. The measurement
  now fails on a case it does not expect as well as on one missing. Run at tt and ss: code 7
  common mode read 67.2 deg with the stand-ins and 64.9 deg with the decoder (tt); no leg in dm
  is unchanged (71.0 deg tt), since in dm each S line drives both halves' gates in opposite
  phase and sits at a virtual ground whatever drives it; the held peak reads 38.9 deg at ss
  (row phase_margin, pending). The bench takes 50 to 70 s a corner (KLU; 83 s with Sparse)
  against 17 s before.


## Crossings (crossings/crossings.toml, `make crossings`, docs/crossings.md)

The first record (cells at 3066d32, before the redesign for the whole range) held nine binding
misses; the family at ff with low resistors and low supply (R12) and the buffer at ss_hot are
mended with the locked corners. The record of the schematic cells at 8887220 held seven. The
record of the drawn and extracted cells at 9bc3bb4 (make crossings, conveyor core and Rx array
extracted) held six, of which three were not the design's:
- **sf_cold_lowv ccii**: the run failed on a draft of the ccii bench edited while the record ran
  (a control variable read after a new plot). Rerun on the committed bench: r_x 1.14 ohm, met
  (1.67 on the schematic of 8887220).
- **fs_hot_hiv rz_rk_ratio 1.195%**: the bench's R_k counted hot leakage as current through the
  leg (Rx array section above); 0.245% with R_k taken incrementally.
- **ss_rh_cold peaking 1.84 dB** (code 0 near 72 MHz, codes 0..3 above 0.98 dB): C_X is only
  part MIM (Ca and Cm) while C_Z is all MIM, so at low capacitors C_Z fell further than C_X and
  the pole at Z no longer covered the zero that the Z stage copies from X. Fix: C_Z of codes
  0..3 17% larger (6.2 pF / G_k; zcap is a schematic cell): 0.67 dB at ss_rh_cold (codes 0 and
  4), and at ss 0.005 dB (0.52 before), ss_hot 0.008, ff_lowv 0.11 (0.29 before); code 7's
  bandwidth at ss_hot unchanged (31.86 MHz); code 0 at ss_hot -1.1 dB at 30 MHz (-0.3 before,
  its -3 dB point 76 MHz, 100 before); gain bench, commit c9f8e5c with the new zcap.
The record of the cells at f666ecb (make crossings, extracted core and array; docs/crossings.md)
holds the three that remain: the common-mode loop at ff_cold_hiv (36.8 deg) and ss_rh_cold (48.4
deg), and the follower loop at ss_rh_cold's held peak (52.7 deg). The rest, with three attempts
each (runs in a worktree of c9f8e5c; extracted core and array):
- **Common-mode loop cold with high resistors and low capacitors**: 36.7 deg at ff_cold_hiv
  (ff, 1.98 V, -40 C) and 48.4 deg at ss_rh_cold, crossing at 127 and 103 MHz (cmfb_loop). Cause:
  above the lag-lead zeros the loop is flat at gm_ota Rl 4 gm9b Rz/2 0.5 (cells/zload.spice),
  and cold the OTA pair and M9b, weakly inverted on fixed currents, have about 1.3 times their
  typical gm each, while Rl and Rz are high: the plateau passes 1 and the loop crosses among the
  buffer's and the mirror's poles. Hot, the loop crosses at 15 to 28 MHz, below the zeros, and
  needs them. Attempts (cmfb_loop at ff_cold_hiv / ss_rh_cold / ss_hot / ff_lowv):
  (a1) Rl halved and C_l doubled (the zero kept at 28 MHz): 77.7 / 72.3 / 50.2 / 55.8 deg;
  (a2) Rl about 0.67 kohm, C_l kept: 65.0 / 68.1 / 49.7 / 54.6; (a3) 0.85 pF from CMC to VSS:
  50.3 / 54.9 / 51.6 / 55.1. Each costs the locked ss_hot (58.0 deg) more than the cold
  crossings gain: the plateau's spread over temperature is gm_ota gm9b's, about three to one, and
  no fixed Rl holds both ends. Out of reach in this loop without a bias whose gm does not rise
  cold (a constant-gm reference for the OTA and M9b); not built. Best figure: the design as it
  is (36.7 deg at ff_cold_hiv).
- **Follower loop at the held peak, ss_rh_cold**: 52.6 deg (62.1 at the locked ss). Cause: Ca and
  Cm are MIMs, low at this corner, and cold raises the pair's gm and the crossover. Attempts
  (the MIMs edited alike in the schematic and the merged extraction; follower_loop at
  ss_rh_cold / ss, code-7 bandwidth at ss_hot): (f1) Ca 1304 to 1460 um^2: 54.8 / 63.6 deg,
  31.1 MHz; (f2) Ca 1616 um^2: 56.7 / 65.0 deg, 30.3 MHz; (f3) Ca 1460 um^2 with Rc halved:
  51.8 / 60.0 deg, 32.3 MHz. Only f2 meets the crossing, and it leaves 0.3 MHz of the locked
  30 MHz bandwidth at ss_hot before the larger MIM's own wiring is drawn: the margin at the cold
  crossing and the bandwidth hot are one trade in this core. Not mended; best figure 52.6 deg.

## Corners and mismatch over the whole range (review R12 to R18; locked corners ss_hot, ff_lowv)

Runs: `signoff sim signoff/redfern_vga.toml BENCH --corner C`, schematic, on intermediate cuts of
the cells (not committed) unless the entry names the final cells; the final figures are in the
review table (docs/design-review.md).

- **Z replica's cascode out of saturation hot at low supply** (R12; gain, channel, cmfb_loop,
  ff_lowv): gain error 2.24 dB, outputs 0.38 to 0.43 Vppd, common-mode loop DC gain 26.6 dB.
  Cause: Z sits at VCMREF - VSG(buffer), 1.15 - 0.11 V there, while pcb (a fixed lvt diode)
  put M6 at VSD 0.39 V and left Mc6 (7 units of W20 L0.5, 100 uA each, Vdsat 0.36 V) 0.20 V.
  Fix: pcb from a replica of the stack (M5 units at a quarter density under an Mc5 unit as a
  diode), so VSD(M6) is a regular-Vt/lvt threshold step (0.27 V at ff_lowv); Mc5/Mc6 as 10
  wide units (W28 L0.35, Vdsat 0.20 V); VCMREF 1.1 V (the architecture's low end), which takes
  Z 50 mV lower. The output stage back to 500 uA (20 units) took another 0.03 V of Vdsat.
  Gain error at ff_lowv then 0.68 dB (final cells).
- **Buffer gain at low supply, hot** (outbuf, ff_lowv): 0.981 (own row 0.985). Cause: the source
  devices (W60 L3, VBP's Vdsat 0.35 V hot) at VSD 0.47 V are near their edge and their gds is
  70 uS against a follower gm of 5.7 mS. Fix: VCMREF 1.1 V (VSD 0.52 V) and W100 L5 sources:
  0.987. (W80 L4: 0.986.)
- **Low codes peak far above the band** (R15; gain, every corner): +15 to +16 dB at code 0 near
  130 to 160 MHz. Cause: M6 copies the X stage's current into X's capacitance. Fix: cells/zcap
  (a switched differential capacitor per code at Z, C_Z,k = C_X / G_k). C_X was chosen from the
  bench: 3.0 pF left +1.5 dB at code 0 (ff), 3.6 pF +0.3 dB, 4.4 pF under 0.2 dB at every code
  and corner (final cells). A fixed pole at Z was not taken: at code 7 it would sit at
  1/(2 pi Rz C_X), inside the band for any C_X near 4 pF.
- **Code-7 bandwidth hot** (R13; gain, ss_hot): 21.1 MHz with the Miller Cc, 16.5 MHz with the
  output stage at 500 uA. Cause: the Miller capacitor loads D2 by Cc (1 + A7) and at code 7 the
  X stage's gain A7 = gm5 (R_7/2 + R_f) is about 0.5 (ss_hot), so the code-7 crossover is a fifth
  of the common-mode one; the pair's gm falls hot (weakly inverted, fixed current). Tried and
  left: (1) 700 uA in the X stage: the same code-7 crossover at ss_hot (18.9 MHz), less margin
  (D2's capacitance grows); (2) cross-coupled capacitors from the other X to D2: in differential
  mode they subtract from the Miller action but add to D2's loading, so code 7 fell (39.5 to
  33.7 MHz, tt); (3) a resistor between the X stage and the force gates (to raise A7): common-
  mode margin fell 10 deg and code 7 to 9.5 MHz at ss_hot; (4) pfet_01v8_lvt M3..M6 (L 0.35,
  for D1 headroom): Mc3/Mc4 out of saturation hot, margins 28 to 44 deg; (5) Ca alone to m2
  (the cascode-node feedback, no D2 loading): code 6 crossed at 65 MHz at tt (39 before) with
  79 deg at the first crossover, but the loop X - Ca - m2 - Mc2 - D2 - M5 - X has two
  integrators above gm(Mc2)/Ca and its gain came back above 1 near 300 MHz, -23 deg at that
  second crossover (tt); the margin measurement then read only the first crossover (see the
  measurement entry). Fix: Ca (X to m2) with Cm (Miller, X to D2 through Rc of one unit,
  1 kohm): Cm damps the inner loop, Rc at 1 kohm (not 250 ohm) gave the common mode 10 to
  15 deg more at the same crossover. With D2's capacitance halved (two M3 units of 50 uA) the
  margins rose 6 deg, but the mirror's offset share grew (offset sigma 4.24 mV at tt, 30
  samples) and D1 fell 43 mV at ss: four units kept.
- **Follower loop at the slow corner's full-output peak** (R14; follower_loop held cases, ss):
  38.9 deg, |T| 486 at low frequency against 6497 at the trough. Two causes. (a) The sense
  gate: at the ss peak (leg end 1.025 V, VGS of the lvt NMOS 0.6 V) only the 4 um PMOS carries
  the sense node into M1's gate; an ideal 20 ohm across leg 0's sense gate took the case from
  37 to 70 deg. Fix: sense PMOS 96 / 48 / 24 / 8 um on legs 0 to 3 (4 um above, where the leg
  ends stay near 0.9 V and every sense PMOS's drain loads XS): 60.6 deg at that cut. A uniform
  40 um on every leg gained less (XS's capacitance). (b) Mc1/Mc2 under Vdsat (D1 = VDD -
  VSG(M3) = 0.52 to 0.56 V at ss): the pair's bodies at VSS lower the tail 40 mV at the peak
  (|T| 486 to 1335 at that cut).
- **M1's drain voltage hot** (gain, ss_hot): with ncb from XNB at Mc1's density over two unit
  resistors, code 7 fell to 21.7 MHz at ss_hot (31.3 MHz with three): M1 needs VDS of a few
  kT/q, which grows hot, while the resistors are low at ss_hot. Fix: XNB at twice Mc1's density
  (a step of n kT/q ln 2 in weak inversion) over three resistors: 36 MHz at that cut. At four
  times (W5) or in strong inversion (W10 L2) the held ss peak lost 6 to 13 deg (Mc1 squeezed).
- **Offset** (R17; offset, 30 and 100 samples): with the pair at 30 um^2 the tt sigma read 3.24
  mV over 100 samples (3.78 to 4.24 mV over 30 on intermediate cuts, limit 4); the 30-sample
  figure also moves by some 15% whenever an instance is added, since each device's draw moves.
  Fix: the pair at 60 um^2 (W120 L0.5): 2.62 mV over 100 samples at tt; the compensation grew
  (Ca 1.5 pF, Cm 1.4 pF) to keep the margins with the pair's larger gm.
- **Common-mode loop, DC gain and margin** (cmfb_loop, ff_lowv and ss_hot): DC gain 38.4 dB at
  ff_lowv (the measurement requires 40 dB), 50.8 deg at ss_hot. Tried: the OTA pair at L = 1
  (+9 dB, but 31.7 deg at ss_hot); the OTA mirror at L = 2 (no gain, 3 to 5 mV more output
  common-mode error). Fix: three M9b units a conveyor (M9a 7), the bias cell's level shift RN
  at five units (the Z sinks' bottom devices had 39 mV over Vdsat at ff_lowv), C_l of four
  squares: 42.6 dB at ff_lowv, 60.8 deg at ss_hot.
- **Well junctions** (R18): the pair now sits in the substrate (bodies at VSS), so it has no well
  of its own; the buffer's n-wells are estimated as the array's are (cells/outbuf.spice: 371 fF
  at OUT, 105 fF at D) until extraction.

## Measurement: every crossover

- **A loop whose gain comes back above 1** (follower_loop, tt, Ca-only trial): the margin was
  taken at the first downward crossing only, 79 deg, while the loop gain rose above 1 again near
  300 MHz with the phase past -180 (the gain bench showed a resonance there, +28 dB at code 1).
  Fix: benches/measure.py judges every downward crossing and returns the smallest margin; a
  loop that ends the sweep above 1 is undecided and fails (tests: a two-pole loop with a
  resonant bump, known answer 15.7 deg at 378 MHz; a loop lifted by a zero).
- **M6 out of saturation at the slow, hot peak** (stack and hd3, ss_hot, cells of 875f074): the
  pcb replica at an eighth of M5's density left M5/M6 26 to 33 mV over their edge idle and 16 to
  23 mV under it at the peak (Mc5/Mc6 had 250 to 500 mV to spare there): HD3 -51.3 dBc at
  ss_hot. Fix: the replica at a quarter density (6 units): -57.9 dBc, with Mc6 36 mV over its
  edge at ff_lowv's peak (hd3, gain, follower_loop, cmfb_loop at ss, ss_hot and ff_lowv rerun).
- **Crossings record unreadable** (make crossings, every crossing): the gain bench's run failed
  the record at all eleven crossings, because the own row step_min_mismatch (sampled at ss) is
  judged at every corner passed, so each crossing drew 20 samples and signoff printed a
  "mismatch:" line the record's reader does not take. Fix: scripts/crossings.py runs the
  nominal circuit alone (--samples 0), as its record says.

## Drawn and extracted (layout/ccii.tcl, layout/rx_array.tcl; signoff/ccii.toml, signoff/rx_array.toml)

Runs: `signoff sim signoff/redfern_vga.toml BENCH --corner C` with the drawn cells extracted
(capacitance only), unless the entry says otherwise; the final figures are those of the CI run
named in the README.

- **Rows missed once both cells were extracted** (follower_loop and gain, ss, cells of e437527):
  follower-loop margin 54.5 deg at the held peak (schematic 57.3), peaking 1.29 dB at code 0
  near 70 MHz (schematic 0.33). Cause: the drawn array adds about 0.4 pF at each X (XP carries
  792 fF of wiring, most of it the force gates' finger metal coupling XP to the leg ends; the
  bench's cx_off_pf went from 1.82 to 2.20 pF at ss), which lowers the X stage's pole in the
  follower loop and moves the zero that the Z stage copies from X's capacitance away from the
  per-code Z capacitors' pole. Fixes: (1) zcap's C_Z,k from 4.4 pF / G_k to 5.3 pF / G_k (4.84
  pF left 0.64 dB at ss, 5.28 pF 0.19 dB, gain bench); (2) Ca from 784 to 1304 um^2 (a second
  MIM, 26 x 20 um, under the right column). Trials on the schematic core with the extracted
  array (follower_loop at ss / gain bandwidth at ss_hot): Cm 30 x 30 58.8 deg / 29.5 MHz (the
  bandwidth row missed); Cm 29 x 29 57.3 / 31.7; Rc 1.5 units 55.2 deg, 2 units 53.3; Ca
  30 x 30 56.3 / 36.2; Ca 34 x 34 59.9 / 34.6; Ca 36 x 36 61.4 / 33.8. Ca raises the
  non-dominant pole (the cascode path splits the poles without loading D2), where Cm only moves
  the crossover down.
- **Two layout scripts in one folder** (make layout): the second script deleted the first one's
  generated device cells (the recipe deletes `sky130_fd_pr__*.mag` before drawing), and the
  conveyor's extraction failed to read its resistor cell. Fix: `make layout` empties the folder
  once; each script deletes only its own cell (the generated cells are named by a hash of their
  parameters, so two scripts' copies of one cell are the same).
- **CI too slow on the extracted cells** (every bench at the five corners, cells of 9a82314: 184
  core-minutes, the Rx array bench 16 to 19 minutes a corner): ngspice's expansion of the kit's
  device subcircuits grows with the square of their count (500, 1000, 2000 plain nfet_01v8
  instances: 2.1, 7.0, 26 s), and Magic extracts one device a finger (the array 818
  transistors, the core 255). Fix: scripts/merge_fingers.py merges the parallel fingers of
  Magic's extraction into one device each (W, AD, AS, PD, PS summed, nf the finger count), the
  netlist the configurations simulate (`extracted`, checked by signoff against the schematic
  and against Magic's capacitance); the Rx array bench runs two copies of the array, not five.
  Every bench at the five corners then took 32 core-minutes, the longest run 107 s. The force
  gates' resistance reads 187 ohm at code 0 ss merged (as the schematic), 193 ohm finger by
  finger: the model's finger handling (nf) differs from 64 separate devices by 3%; the held-peak
  margin at ss read 62.1 deg merged with nf, 62.0 finger by finger, 60.8 merged without nf.
- **The core's own row judged on the schematic** (first CI run, signoff/ccii.toml): "r_x: bias
  has no layout yet; met on the schematic", a failure in a configuration of kind analog. Cause:
  the conveyor's block bench fed the core from the bias cell, which is not drawn, so the row did
  not judge the drawn block alone. Fix: the bench biases the core from a fixture of its own
  (reference currents into a kit NMOS and PMOS diode and unit resistors, the bias cell's levels
  without its cascodes); r_x at tt 0.349 ohm against 0.319 with the bias cell.
- **Rx array bench, two copies** (rx_array, ss, first trial): every r_k, rf_k and dr_k printed
  "equals what?": the sense gate's second operating point opens a new plot, and the vectors of
  the first were gone. Fix: each figure of the first operating point is set as a variable before
  the second runs.
- **Conveyor core, DRC** (signoff run signoff/ccii.toml --only drc,lvs,pex): li.3 and li.c2 at
  two row-end dummies (a dummy's gate tie in li ran to the inner VSS region beside a
  neighbour's gate contact; fix: tie it at its island's end); met1.2 and met1.4 at the resistor
  row's ring (the dummy's tie drawn on the wrong side of the ring; fix: the offset's sign); a
  Tcl procedure named `port` hid Magic's own command (renamed `pin`); capm.2b and capm.11 when
  the second Ca MIM was first drawn 23 x 23 um, 1.3 um under XCB1 (fix: 26 x 20 um, clear of it).
- **Conveyor core, p+ tap to n-well** (diff/tap.11, 0.13 um; the kit's KLayout deck
  sky130A.lydrc with its front-end checks switched on, on build/extracted/ccii.gds): the
  resistors' p+ guard ring stood 0.035 um from the n-well over P3, which ran 0.3 um beyond P3's
  n-tap ring; the guard ring lies 0.335 um beyond that ring. Magic's DRC in `signoff run
  signoff/ccii.toml` passes that layout, and the kit's other KLayout deck, sky130A_mr.drc, has no
  such rule. Fix: the n-well 0.19 um beyond P3's ring on that side (0.18 um n-tap enclosure,
  0.145 um to the p+ tap); the extraction then differs in three wiring capacitances only (VBG to
  VDD and to VSS, VDD to VSS, by under 0.15 fF each).
- **Rx array, DRC** (signoff run signoff/rx_array.toml --only drc,lvs,pex): met1 minimum area at
  the unused gate pads of single-finger devices (pads lengthened 0.13 um); met3 minimum area
  between via2 and via3 in the gate-lane stacks (a 0.6 x 0.6 um met3 pad in each); on legs 5 to 7
  the leg-end trunks took the met3 room of the force drains (the required trunks placed first);
  a via over the tie's leg-end pad came 0.105 um from its other gate pad (grown east-west).
- **Rx array, wire resistance** (hand estimate, not simulated: the configurations extract
  capacitance only, as the kit's notes advise): the first cut's 1.5 um met1 stubs, 2 um met2
  leg-end track and 0.6 um trunks added an estimated 0.2 to 0.4% to R_7 on each side; 4 um
  stubs, a 3 um met2 track with met3 over it and 1 um trunks bring it to about 0.1% per side,
  with 0.03% per unit from the stubs. The XP/XN buses (2.5 um met2, about 410 um, about 20 ohm
  end to end) sit inside the loop: no gain error, about 2.5 mV more force drop at code 7. The
  code-0 headroom case sits at their left end, where the ports are: the top level should join
  X there.
- Noticed, not changed: Magic's extraction adds about 4.5% of each MIM's value between its plate
  nets as wiring (X-nc 66 fF, X-m2 70 fF, pcb-VDD 100 fF, pcb1-VDD 89 fF), on top of the MIM
  model, so Cm and Ca act about 4.5% larger in the extracted core than drawn; D2 carries 87 fF
  of wiring (49 fF on D1), most of it the M5/M6 gates' coupling to their source contacts.

## Model (model/vga_model.sv, model/model_bench.py; docs/model.md)

- **A gain term common to the codes, 0.1 to 0.18 dB, at ss, ff and ff_lowv** (model, every
  corner, extracted core and array, benches of 28bade7): model against transistors 0.023 /
  0.108 / 0.175 / 0.008 / 0.158 dB at tt / ss / ff / ss_hot / ff_lowv (row 0.2 dB), the
  difference within 0.05 dB of itself over the codes of a corner. Two causes, both in the
  benches the model reads. (1) The zload bench drove Rz from a stand-in of the conveyor's first
  cut (0.7 mA, cascoded bias units), whose output resistance (49, 39, 13 kohm at tt, ss,
  ff_lowv) was not the present Z stage's. Fix: the zload bench drives Rz from the two real
  conveyors (X open, no leg). With that alone: 0.078 dB at ff and +0.18 dB at ff_lowv (the
  sign turned). (2) The ccii bench held Z at 0.4 VDD, 0.65 V at ff_lowv, where the channel's Z
  sits at VCMREF less the buffer's VSG (about 1.1 V there): M6's VSD, and so its current copy,
  differed from the channel's. Fix: the ccii bench takes the Z level as a parameter (vzhold,
  0.4 VDD when it runs alone, so the r_x row is unchanged), and the model's command bench sets
  it to the zload bench's vz_dc_v. Model against transistors then 0.018 / 0.023 / 0.053 / 0.023
  / 0.052 dB (`signoff sim signoff/redfern_vga.toml model --corner C`, commit a53adce).
- **The planted Rz fault not caught** (CI on commit 35044eb, faults check: "no item of
  spec:model_gain_nominal went from pass to fail"): with Rz on the narrower device the model's
  command bench stopped at the ccii_hd3 bench's level check (Z swung 0.064 V a side against the
  channel's 0.126 V), so the row had no value instead of a missed one. Cause: that bench loaded Z
  with a fixed unit resistor while the leg current it was driven with came from the zload
  bench's R_z, which the slip had doubled. Fix: the command bench puts the run's own Rz device
  (zload's XRZP line in the run's netlist) into the bench, so the slip reaches the conveyor's
  cubic as it reaches the channel: model_gain_nominal 5.87 dB under the fault at tt (missed),
  0.21 dB without; the model against the transistors 0.009 and 0.016 dB (signoff sim model
  --corner tt, commit 3999987, the fault applied to a scratch copy).
- **The model's cubic from the buffer alone** (model, code 7, 0.5 Vppd out, 1 MHz: the model's
  HD3 -73.1 dBc at ss and -68.7 at ss_hot, the transistor channel's -62.9 and -57.5, hd3 and
  hd3_sweep benches). Cause: the conveyor's share was judged from DC figures (its X-to-Y error
  at +/-125 uA, the current copy, the Z stage's conductance), which gave -91 dBc at ss; at
  1 MHz the X loop has far less gain than at DC and holds M5's large-signal error down less,
  with a lag, and the Z side's copy adds its own with Z swinging at the channel's level. Fix:
  benches/ccii_hd3.sp (one core at code 7 and full output at 1 MHz, Z through Rz at the zload
  bench's Z level) gives the cubic of the Z excursion, complex (-0.077 - 0.073j /V^2 at ss); the
  model adds it to the buffer's, in phase and in quadrature, scaled per code by
  (R_7 + 2 r_x) / (R_eq + 2 r_x): -64.4 dBc at ss, -58.3 at ss_hot (signoff sim model, commit
  5dc1ca6). Left: 1.5 and 0.8 dB under the transistors there, and no term above the cubic, so
  the model is optimistic above 0.5 Vppd (-52.3 against -40.9 dBc at 1 Vppd, ss).

- **The model's pole from the wrong bench** (review R25; model, every corner): fp was the ccii
  bench's code-7 closed-loop bandwidth (one conveyor, X on an ideal 89 ohm leg with an estimated
  1.5 pF), 50.7 MHz at ss_cold against the channel's 57.7 (gain bench), 0 to 42% under over the
  corners and crossings. Cause: the channel's code-7 pole is not the X loop's alone: M6 copies
  M5's current into X's capacitance (the whole drawn array and the core), a zero in i_z that
  zcap's C_Z,7 cancels with Rz, and the buffers with their loads add their own pole. Fix:
  benches/ccii_pole.sp, vga_core at code 7 with ideal selects (the conveyors, the drawn array,
  zload, zcap and the buffers, no decoder), its -3 dB frequency read as measure.py reads the gain
  bench's: 57.79 MHz at ss_cold, the model's own -3 dB 57.65 against the channel's 57.74
  (-0.15%; signoff sim model --corner ss_cold, tree of 9c98d81 before commit).
- **The cubic per code: code 0 at full output 19 dB under the channel** (model, ss_cold, commit
  5d10644: the model's HD3 at 0.5 Vppd out -70.3 / -69.8 / -69.1 / -68.2 / -67.0 / -65.7 /
  -64.0 / -62.1 dBc at codes 0..7 against the channel transient's -51.6 / -60.7 / -63.3 / -66.9 /
  -61.4 / -60.5 / -60.3 / -60.3). The code-7 cubic scaled down to the low codes by the X loop's
  law missed two things. (1) The one-conveyor bench run at each code (X on R_f,k + R_k/2, XS
  between) gave a cubic at Z of -0.12 to -0.13 /V^2 at every code: the in-phase part is the Z
  side's and does not fall with the code. (2) Code 0: a channel run saving the inner nodes
  (ss_cold, code 0, 0.5 Vppd out) read the sensed leg voltage at -65.3 dBc, the Z difference at
  -52.6 and X at -34.4: the force gate's drop is strongly nonlinear in the leg-end level (177
  ohm at the peak, where the PMOS carries it, 41 ohm at the trough, where the NMOS is strong),
  and M6 copies the current of X's capacitance and conductance with X's harmonic in it. The
  force gate's headroom itself (xhead_mv) is not what compresses. A bench of the conveyor pair
  with the drawn array at code k and Rz to a fixed level caught code 0 (-53.0 dBc with the
  buffer's k3) but read 4.2, 4.3, 5.6 and 3.0 dB off at codes 1 to 4, where the array's share
  and the Z side's nearly cancel and the Z side's common-mode impedance (zload's loop, C_cm)
  sets how each side's even harmonics turn into the third. Fix: benches/ccii_hd3.sp is vga_core
  at code k with the real Z side, read at Z (before the buffers, whose cubic stays the outbuf
  bench's), and the model takes one complex cubic a code: model against channel within 0.63 dB
  at every code at ss_cold (signoff sim model --corner ss_cold, tree of 9c98d81 before commit).

- **The cubic per code 3.4 dB off at ss_hot, code 0** (model, ss_hot, commit 9c98d81: the model
  -73.8 dBc against the channel's -70.4, code 1 -70.7 against -73.4; row model_hd3, 3 dB). There
  the array's share, the Z side's and the buffer's nearly cancel (-70 dBc), and the ccii_hd3
  bench's own output read -73.1: the bench, not the model's equations (within 0.7 dB of the
  bench), was off the channel. Cause: the bench starts from an operating point, which puts the
  off codes' zcap centres at their leakage level (near VSS hot), while the channel's supply ramp
  leaves them near Z (review R21); their junctions, in series with the MIMs on Z, add a cubic of
  their own that differs with that level. Fix: the bench ties every centre to its Z through
  1 Mohm, as the gain and ccii_pole benches do, which holds the off codes' centres at the Z level
  (the selected code's pull-downs win over it): code 0 -70.8 against -70.4, code 1 -73.6
  against -73.4 (the two codes rerun on that run's header and netlist).

- **The model bench's transistor runs read other figures than signoff's** (review M4; CI run on
  fcf39bf: the gain bench inside the model bench gave the code-7 bandwidth 43.05 MHz at ss_hot,
  the gain row 42.58, and 57.73 against 57.45 at ss_cold). Cause: run_ngspice wrote a .spiceinit
  of its own (one thread) into each run folder, which ngspice reads before signoff's start-up
  file (SPICE_USERINIT_DIR), so these runs lost signoff's options (ngbehavior=hsa among them).
  Fix: under signoff the bench writes none (63907ee): the gain run inside it reads 42.58 MHz at
  ss_hot, the gain row's figure. The model's parameters moved with it (model_gain_nominal 0.160
  to 0.143 dB at ss_cold). With it the bench runs four ngspice processes at a time, the Rx
  array's bench apart from zload and ccii (129 s at ss_cold against about 210 s in that CI run).

## Loops held over temperature (review R19 to R23; locked corners ss_cold, ff_cold)

Runs in this section: `signoff sim signoff/redfern_vga.toml BENCH --corner C -j 1` (with
`--samples 0` on the gain bench) on the drawn core and array as extracted, the other cells
schematic, unless a line says `--schematic` (every cell schematic). "Commit d7f8653" is the
design as committed; earlier figures are from working copies before it.

- **The lock's re-chosen corners miss two rows** (cells of 11c2ab4 with the new lock):
  follower_loop 52.69 deg at ss_cold (the held code-0 peak), cmfb_loop 36.76 deg at ff_cold,
  code-7 bandwidth 31.86 MHz at ss_hot. Cause (review R19): the stages that set the crossovers
  (the conveyor's pair, the common-mode OTA's pair) were weakly inverted on copies of IREF, so
  their gm went as I/(n kT/q), 1.7 times larger cold than hot, against fixed capacitors. Fix:
  cells/bias.spice gains a constant-gm loop (a beta multiplier whose diode is the pair's device at
  the pair's density, K = 4, RS one res_high_po_1p41 of l = 4.7: gm = ln 4 / RS); its current
  feeds each conveyor's tail and ncb (XBQ, XBP) and the OTA's tail (XTB1/2) through the gm unit,
  pfet_01v8_lvt W=40 L=1. The pair's gm at two gm units (bias bench, gm_pair_ms): 1.54 / 1.96 /
  1.93 / 2.04 / 1.70 mS at ss_cold / tt / ff_cold / ss_hot / ff_lowv. First cut (gm unit W=60
  L=1, schematic): follower_loop 68.1 deg at ss_cold, cmfb_loop 65.0 at ff_cold, code-7
  bandwidth 45.9 MHz at ss_hot.
- **The gm unit at L = 0.5 copies with a 34% error** (bias bench, tt, units W=40 L=0.5): 70.6 uA
  at 0.6 V of drain and 52.6 uA at 1.3 V; at ss_cold 42.2 and 27.0. Cause: the lvt PMOS at L =
  0.5 um has a low output resistance (DIBL), and the gm unit has no cascode (the ncb feed has
  only 0.3 V above ncb at the full-output peak at ss_hot and ff_lowv). Fix: L = 1 at W = 40:
  49.0 and 44.9 uA (10%); W = 80 L = 2 read 4 to 8% but needs twice the area for the same
  headroom. RS was set with the unit (l = 3.6: 62 uA at tt; 4.8: 49 uA; 4.7 taken).
- **The drawn gm units did not fit the core at first** (make extract, signoff extract's match):
  three fingers of L = 1 each (W = 60) took the P3 row into the resistors' guard ring (VBG and
  VDD shorted through the substrate's ring); with the gates on P3's top track VBG's bar ran into
  pcb1's (LVS: port VBG also held pcb1's devices). Fix: two fingers of 20 um at L = 1 each about
  a shared VDD strip (the old row's length), the gates on the bottom track where VCP ran, VBG's
  trunk and strap where VCP's were.
- **An operating point does not show the start-up** (startup bench, first form): from a
  .nodeset at the off rails ngspice found the working point with the start-up removed as well,
  at every corner (a guess, not a state). Fix: the bench holds VBG at VDD and the diode's gate
  at VSS with .ic, solves the operating point with them held, and releases them at t = 0: with
  the start-up removed the loop stays at 1.2 nA (tt), 0.02 nA (ss_cold), 0.7 nA (ff_cold) and
  7 nA (ss_hot) 3 us later; ff_lowv starts by its own leakage (52 uA after 0.46 us), as review
  R23 warned. The planted fault tests/faults/startup_left_out.patch is aimed at that row.
- **The start-up handed over at a few uA at ss_cold** (startup bench: 2.0 us to 10 uA at
  ss_cold, 20 to 80 ns elsewhere). Cause: its switch was a regular-Vt PMOS with its source at
  VBG; VBG's working level is 0.81 V at ss_cold, under that device's threshold, so it stopped
  pulling long before the loop's own regeneration took over. Fix: an lvt switch, and a smaller
  sense (W 0.5 against the gm unit's 40, with a 0.2 uA pull-down) so that it hands over nearer
  the working point: 76 ns at ss_cold, 14 to 19 ns elsewhere; what it leaves on is its sense
  branch, 0.18 to 0.26 uA.
- **Common-mode loop at ss_hot, 58.5 deg** (cmfb_loop, extracted core, C_l of four squares):
  the OTA's tail on the gm unit carries 1.28 times tt's current at ss_hot, so its gm no longer
  falls there, and the crossover rose. Fix: C_l of five squares (9.5 pF): 63.8 deg at ss_hot
  (schematic), 63.2 on the extracted core with the final zcap; ff_lowv 66.2.
- **Trial not taken: Ca without XCA2** (1.57 pF against 2.53; schematic, ss_hot): code-7
  bandwidth 44.1 to 48.9 MHz, but the follower loop at ss_hot 64.2 to 57.7 deg and at ss_cold
  68.1 to 62.6. With gm held, ss_hot is the follower loop's least margin, and Ca is what holds
  it there; the 45 MHz bandwidth aim is missed at ss_hot (table in docs/design-review.md).
- **zcap as a transmission gate opens a gap cold** (gain bench with the centres held at Z, and
  from the operating point). The first fix of review R21 put a pfet_01v8 of 32 um on SB_k
  beside each NMOS switch: ff_lowv's +9.55 dB peak went to 0.048 dB. But at ss, -40 C, 1.62 V
  the two thresholds with their body bias exceed VDD: the gate is above 1 kohm for centre levels
  from 0.75 to 1.15 V at any PMOS width, and with the PMOS's junction to VDD the centres leak to
  mid-rail: from the operating point code 0 peaked +8.7 dB at 167 MHz at ss_cold. Its 15 fF a
  centre also cost code 7 1 to 6% of its bandwidth. Fix: the NMOS switch alone with a weak
  pull-down on each centre (nfet_01v8 0.42/10 um, gate S_k): the selected centres go to VSS
  whatever the ramp left. Peaking with every centre tied to its Z through 1 Mohm (the selected
  code's pull-downs win over it; the other codes' centres at Z) 0.005 / 0.078 / 0.004 / 0.006 /
  0.195 dB (tt / ss_cold / ff_cold / ss_hot / ff_lowv); from the operating point 0.054 dB at
  ss_cold and 0.093 at ff_lowv; cmfb_loop unchanged within 0.5 deg.
- **Left: the first stage's NMOS side at the ss_cold peak** (stack table, ss_cold): Mc2 of the
  conveyor at its peak sits 30 mV under its Vdsat (VDS 0.050 V), M2 50 mV over. D1 = VDD -
  VSG(M3) is lowest there (regular-Vt mirror, slow and cold), and the tail rides up with Y at the
  peak. The code-0 HD3 at full output reads -51.6 dBc at ss_cold (channel bench; row
  full_swing_hd3, limit -50), against -52.6 at the same point before the change; code 7's HD3
  is -59.9 dBc there. Not mended: the gm unit's current is smallest there (33 uA), which already
  lowers ncb; the room is the mirror's VSG.
- **Full-output HD3 at sf_cold_lowv, code 0: -47.85 dBc** (make crossings on d7f8653, channel
  bench; row full_swing_hd3, limit -50; -50.24 on the cells of f666ecb). Cause: at the conveyor's
  input peak (Y = 1.025 V) slow NMOS and a regular-Vt mirror cold leave the first stage's NMOS
  side no room under D1 = VDD - VSG(M3) (0.58 V there): Mc1 and Mc2 sit 75 and 94 mV under their
  Vdsat, M2 at its edge (stack bench at the crossing, `signoff sim crossings/crossings.toml stack
  --corner sf_cold_lowv --schematic`; the cells of 11c2ab4 read Mc1/Mc2 106 and 117 mV under).
  The pair carries 85 uA a side there on the gm unit against 98 uA as an IREF copy, so the loop
  gain that holds the triode's error down is lower. Codes 1 to 7 read -52.3 to -54.2 dBc there
  (the Z sink's cascodes at the N conveyor's trough are 11 mV under their Vdsat), as before.
  Attempts (channel at sf_cold_lowv; "schematic" runs take every cell schematic, whose figure
  reads about 0.85 dB worse than the extracted core's: -47.01 against -47.85 as built):
  (h1) the gm current 17% higher at every corner, RS l = 4.0: -49.36 dBc (extracted);
  (h2) VDS(M1) raised by ncb's string, 2 / 4 / 5 / 6 units in place of 3: -45.2 / -48.4 / -49.3 /
  -49.9 dBc (schematic; fewer units put M1/M2 in triode, worse than Mc1/Mc2); or by a longer XNB,
  L = 1 / 1.5 in place of 0.5: -47.9 / -48.5 dBc (schematic);
  (h3) both: RS l = 4.0 with XNB L = 1: -49.4; with 4 units -49.8; with 5 units -50.7 dBc
  (schematic). Only the last meets the row, and it lifts ncb by about 0.1 V at ss_hot, where the
  ncb feed XBP keeps 51 mV over its Vdsat at the peak (review R20), besides two more resistors in
  the drawn core's resistor row, which has no room beside the P3 row. Each of these lifts ncb hot
  by I_g R, which grows with temperature, while the room is short only cold. ss_cold and ss_hot
  hold (code 0 -51.6 and -57.7 dBc, extracted). Not mended; listed in signoff/pending with the
  figure as built.

## Power-down (pin PD; cells bias, zload, outbuf; benches `pd`, `wake`)

- **The design.** The bias cell makes PDB (a minimum inverter) and, while PD = 1, shunts IREF's
  50 uA to VSS at its pin, pulls VBN and VCN to VSS, VBG to VDD and the constant-gm loop's diode
  gate to VSS, and holds the start-up's sense node at VSS so that its switch is on when PD
  falls. zload pulls CMC and both Z nodes to VSS and opens the foot of the reference divider
  (and of the sense divider, its twin, so both ratios carry the same switch). Each outbuf pulls
  its source's gate PG to VDD and its output to VSS. The conveyor core (drawn) has no device of
  its own for power-down: every gate in it is a diode of a branch fed from VBN, VCN or VBG, and
  those branches carry nothing once the three are at their rails. The decoder is static and
  keeps the selected leg on.
- **A wake from floating Z nodes left the gain 0.3 dB low** (bench wake, ss_cold, first cut with
  Z floating in power-down: t_gain 5.5 us, the whole record, at codes 0 and 7). Cause: in power-
  down Z drifted to 1.61 V on the Z stage's leakage; at the wake it fell to 0.45 V and pulled the
  floating centres of zcap's unselected codes to -0.45 V through their MIMs, so their switches
  (gates at VSS) conducted and put those capacitors across ZP/ZN; leakage brings the centres back
  in milliseconds. Fix: Z held at VSS in power-down (XPDZP, XPDZN in zload), so that a wake
  lifts Z as a supply ramp does (review R21) and the unselected switches stay off. After it:
  t_gain 1.05 us at ss_cold, and the gain 5.5 us after the wake equals the powered-up one within
  0.001 dB at every corner run.
- **The wake's windows ran past the record** (benches/measure.py window_gains_db, a variant of the
  wake bench with PD falling at 7 us in a 13 us record: "window ... outside the data"). Cause:
  the window ends were a running sum of the step, which overshot the record's end by a rounding
  error. Fix (1460c57): the windows counted from the record's length, the last ending at its
  end; a test with a fall at 7 us.
- **Leakage at the fast, hot corner.** The power-down current is 0.015 uA at tt and 12.2 uA at
  ff_lowv (bench pd). At 125 C the lvt PMOS devices on VBG leak with VSG = 0 (about 0.2 uA each
  of W=40, bench pd at ff_lowv, schematic, device currents printed), and the one feeding the
  tail's diode XTD is copied five times into the tail; each buffer's source (2000 um of lvt
  PMOS with its gate at VDD) leaks about 1.2 uA into its output's pull-down. The row holds the
  current at tt; the other corners print it (stretch row pd_current_corners). Not mended: the
  tail's diode gate is inside the drawn core, and a header switch over the buffer's source
  would take its headroom (0.395 V at 1.62 V).
