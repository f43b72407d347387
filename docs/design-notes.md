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
  above 0.45 V). Not fixed: about -0.36 dB on every code, carried in the gain error.
- **Cascoded source unit does not fit at ss at the top of the swing** (outbuf, ss): VDD - 1.275 V
  = 0.345 V against 0.46 V needed; its current falls 3% and its output conductance rises tenfold
  (gain at OUT = 1.275 V: 0.941). Open.

## Common-mode loop (cells/zload.spice, benches `zload`, `cmfb_loop`)

- **Weak first loop** (zload, tt): one diode load a side, a 2-unit tail and a sense ratio of
  0.4 gave 12.8 dB of DC loop gain and 48 mV of common-mode error. Causes: low Z-side resistance
  and the OTA pair in strong inversion. Fix: a 6-unit tail, a wider pair, loads of two diodes and
  one cross-coupled device a side: 22.5 dB and 11.7 mV with the bench's stand-in Z side.
- **OTA pair in triode at ff** (zload, ff): 13.9 dB and 99 mV. Cause: CMS at 0.4 of 1.15 V plus
  an lvt VSG of 0.35 V against drains at the diode's 0.71 V left the pair 0.14 V. Fix: sense
  ratio 0.5 (20.4 dB, 49 mV at ff with the stand-in).
