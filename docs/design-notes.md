# Design notes: failures met, their causes and fixes

Each entry names the bench and corner (`signoff sim signoff/redfern_vga.toml BENCH --corner C`)
that showed it. Schematic view throughout; nothing here is extracted.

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
  (1.8 pF) gave 22 MHz but a common-mode margin of 23 deg. Open: see the pending list.
- **r_x = 18 ohm at ff** (ccii, ff): Mc3/Mc4 in triode (VSD 0.24 V against Vdsat 0.37 V) because
  VSG(M3) at ff is less than Vdsat(M3) + Vdsat(Mc3). Open: see the pending list.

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
  (rx_array, ss: 12 mV of headroom left).
- **No-leg state**: the plan's weak resistor from X to XS would carry current whenever a leg is
  on (X and XS differ by the force gate's drop), and with the sense gate's ~1 kohm at ss it
  forms a divider that moves XS off the leg end. Chosen instead by this analysis, not after a
  measured failure: a keeper gate from X to XS, on only when no leg is on (NAND8 of SB0..SB7);
  the follower_loop case `loop_noleg` runs with it.
- **Behavioural decoder stand-in** (channel, tt, an early run): a B-source stand-in for the
  decoder gave ngspice "timestep too small" at the code edges; it was also not allowed in the
  IP (no ideal source between blocks). Fix: the transistor decoder in the channel from the
  start; the transient then runs at every corner.
