# redfern-vga

redfern-vga is transistor-level IP on SKY130: one channel of a programmable-gain baseband
amplifier for the receive path of a low-IF 2.4 GHz radio, and the I/Q pair of two such channels,
0 to 21 dB of differential gain in 3 dB steps from three static pins, 1.62 to 1.98 V, -40 to
125 C, with a power-down pin (PD) that takes the channel to nA of leakage and back within about
1 us. The gain is a resistor ratio,
2Rz/Rx, carried by two CCII+ current conveyors in Liu's long-tail-pair form ("Long Tail Pair
Based Positive CMOS Current Conveyors: A Review", section 2). Two things set the design apart.
Each conveyor uses Liu's offset cancellation: the mirror device M3 and the X and Z output
devices M5 and M6 are built of one PMOS unit at one current density (3, 15 and 15 units), so
the pair's drains sit equal at zero X current (systematic offset within 0.15 mV from -125 to
+125 uA of X current, in the conveyor's block bench at every corner). And every Rx leg
is Kelvin-switched: force gates at both ends of the leg sit inside the conveyor's follower
loop, and separate sense gates take the leg's ends back to the conveyors' sense inputs, so the
switches' resistance, which grows about sevenfold from typical to slow, cold, low supply,
drops out of the gain.
Rz and every leg are series-parallel counts of one unit resistor, so 2Rz/Rx is a ratio of
unit counts. The stages that set the loops' crossovers (each conveyor's input pair and the
common-mode OTA) run on a constant-gm current from the bias cell, a beta multiplier on the
pair's own device with gm = ln 4 / R_S, so their gm, and with it each loop's crossover, follows
a resistor and not the temperature; the output stages, the sinks and the buffers stay on
copies of IREF.

## Block diagram

```
            100R          +----------+
  INP ---/\/\--- Y(M2) ---| ccii P   |-- Z -- ZP --+-- outbuf --- OUTP --+-- 1 pF
                          | X   XS   |             |                    Rs1
                          +-+----+---+           Rz (1 unit)             +-- CMS -+
                            |    |                 |                    Rs2       |  OTA <- VCMREF
                  rx_array: X+ -Tf- a -[R_k]- b -Tf- X-     ZC (floats,    (VSS)  |  (same divider)
                            a -Ts- XS+     b -Ts- XS-      C_cm to VSS)          |
                            |    |                 |                             v
                          +-+----+---+           Rz (1 unit)              CMC -> M9b of both cores
                          | X   XS   |             |
  INN ---/\/\--- Y(M2) ---| ccii N   |-- Z -- ZN --+-- outbuf --- OUTN --+-- 1 pF (and Rs1 to CMS)
            100R          +----------+
  G2..G0 --> decoder --> S7..S0, SB7..SB0 --> rx_array          IREF --> bias --> VBN VCN VBG
                                                                 PD --> bias --> PDB (zload, outbuf)
```

Tf: force gate (nfet_01v8_lvt with pfet_01v8, bodies at the leg end while on); Ts: sense gate.
zcap (not drawn above): a switched capacitor per code across ZP and ZN, driven by S7..S0, which
cancels the zero the Z stages copy from X's capacitance (review R15).
The leaf cells are in `cells/` (`bias`, `ccii`, `rx_array`, `decoder`, `zload`, `outbuf`, `zcap`), one
hand-written SPICE subcircuit a file, each device with the reason for its size beside it;
`cells/rx_array.spice` is typed out by `scripts/gen_rx_array.py` and says so.
`cells/vga_channel.spice` only wires them, and `cells/vga_iq.spice` wires two channels as the
I/Q pair (shared G0..G2, PD and VCMREF, an IREF each: IREFI, IREFQ). The conveyor core and the Rx array are drawn in
Magic (`layout/ccii.tcl`, `layout/rx_array.tcl`; see Layout) and every row simulates their
extraction. The stack table at ss_cold, ff_cold, ss_hot and ff_lowv is
`docs/stack.md` (the devices within 100 mV of their edge, schematic view; `make stack` writes
every entry to build/stack_full.md); the crossings beyond the locked corners are in
`docs/crossings.md` (`make crossings`, outside CI, on the extracted core and array);
the review table is `docs/design-review.md`; the failures met and their fixes are in
`docs/design-notes.md`.

## Results

The datasheet, [docs/datasheet.md](docs/datasheet.md), opens with the gain error budget (each
term from its block bench) and the input-referred noise estimate, then gives every row, the
main curves and what is not met.

Every transistor figure below is from the **extracted view**: the two conveyor cores and the Rx
array are drawn (`layout/`, see Layout below) and simulated as Magic extracts them (capacitance
only, no wire resistance), with their parallel fingers merged into one device each
(`scripts/merge_fingers.py`); the other blocks (bias, output buffers, zload, zcap, decoder) are
still schematics with estimated wire loads, and so are the wires between blocks. The model's
figures are from the model (model/vga_model.sv in Icarus), the logic's from the decoder's
SystemVerilog view and its stock flow. All figures come from one run: `signoff run` on every
configuration, in CI (`.ci/run`, `make test`) on a clean clone of commit 63907ee. Corners
(locked in `signoff/corners.toml`): tt 27 C 1.8 V; ss_cold ss -40 C 1.62 V (high resistors, low
capacitors); ff_cold ff -40 C 1.98 V (high resistors, low capacitors); ss_hot ss 125 C 1.62 V
(low resistors, high capacitors); ff_lowv ff 125 C 1.62 V (high resistors, low capacitors). The
worst figure names its corner. Figures are rounded. signoff's own record of the run
(`build/signoff/redfern_vga/spec/values.csv`) marks the channel's figures "schematic" because
the channel still holds schematic cells; the core and the array in those runs are the extracted
netlists (the run's `netlists/` folder holds `ccii.spice` and `rx_array.spice` as extracted, the
others as `CELL.schematic.spice`).

| row (the specification, Acceptance) | limit | worst | tt / ss_cold / ff_cold / ss_hot / ff_lowv | view | status |
|---|---|---|---|---|---|
| gain error, every code (AC, 1 MHz) | <= 1 dB | 0.67 (ff_lowv) | 0.21 / 0.15 / 0.24 / 0.24 / 0.67 | extracted core and array | met |
| step between codes, smallest | >= 2.7 dB | 2.87 (ff_lowv) | 2.92 / 2.92 / 2.89 / 2.93 / 2.87 | extracted core and array | met |
| step between codes, largest | <= 3.3 dB | 2.99 (tt) | 2.99 / 2.99 / 2.99 / 2.98 / 2.97 | extracted core and array | met |
| -3 dB bandwidth at 21 dB | >= 30 MHz | 42.6 (ss_hot) | 68.7 / 57.4 / 93.0 / 42.6 / 69.7 | extracted core and array | met (stretch 60 MHz: missed at ss_cold and ss_hot) |
| HD3, 0.5 Vppd, 1 MHz, 21 dB, slow corner at 1.62 V | <= -50 dBc | -57.4 (ss_hot) | -59.9 / -57.4 (ss_cold / ss_hot) | extracted core and array | met (stretch -60: missed at both) |
| input offset sigma, 21 dB, 30 mismatch samples at each corner | <= 4 mV | 3.37 (ss_cold) | 3.01 / 3.37 / 3.18 / 2.88 / 2.81 | extracted core and array | met |
| follower-loop phase margin, every code, both modes, no leg, code 0 held at the full-output peak and trough | >= 55 deg | 62.5 (ss_hot) | 71.0 / 66.3 / 75.7 / 62.5 / 66.4 | extracted core and array | met |
| supply power | <= 10 mW | 7.53 (tt) | tt only | extracted core and array | met |
| whole channel from a supply ramp, codes on the pins (transient) | <= 1 dB | 0.71 (ff_lowv) | 0.21 / 0.13 / 0.24 / 0.27 / 0.71 | extracted core and array | met at tt (function_tt) and every corner |
| common-mode loop phase margin (DC gain >= 40 dB, on VCMREF) | >= 55 deg | 63.1 (ss_hot) | 73.2 / 74.5 / 71.6 / 63.1 / 66.1 | extracted core and array | met |
| model against transistors, every code | <= 0.2 dB | 0.031 (ss_hot) | 0.007 / 0.008 / 0.012 / 0.031 / 0.014 | model, against the extracted core and array | met |
| decoder logic bench around the model, PD included | 0 failures | 0 of 1472 checks | tt (no corners) | logic view and model | met |
| reset test | 0 unknown outputs | 0 of 162 | tt (no corners) | logic view and model | met |
| stock flow: worst slack at the slow and fast corner, 5% derate | >= 0 ns | 4.26 (slow) | 4.26 / 4.28 (slow / fast) | flow (sky130hd) | met |
| stock flow: routing and antenna violations | 0 | 0 | 0 | flow | met |

The project's own rows (block budgets and review cases, same run):

| row | limit | tt / ss_cold / ff_cold / ss_hot / ff_lowv | view |
|---|---|---|---|
| r_x (ccii) | <= 1.5 ohm | 0.33 / 0.33 / 0.34 / 0.47 / 0.91 | extracted core |
| Rz/R_k error (rx_array, also at -40 C and 125 C) | <= 1 % | 0.24 at every corner (0.237 to 0.242) | extracted array |
| force-gate headroom at code 0, full output (rx_array) | >= 0 mV | 271 / 24 / 453 / 83 / 89 | extracted array |
| HD3 at 0.5 Vppd, every code (channel transient) | <= -50 dBc | -70.9 / -51.6 / -74.9 / -57.7 / -55.1 | extracted core and array |
| output buffer gain, OUT at 1.1 V (outbuf) | >= 0.985 | 0.991 / 0.991 / 0.992 / 0.989 / 0.989 | schematic |
| decoder outputs wrong at mid-code (decoder) | 0 | 0 / 0 / 0 / 0 / 0 | schematic decoder, extracted array |
| decoder against its logic view, every code (decoder_view) | 0 | 0 / 0 / 0 / 0 / 0 (of 144 each) | schematic decoder, logic view |
| largest rise of the gain above its 1 MHz value, every code, the selected code's zcap centres where its pull-downs hold them, the other codes' at their Z level (gain) | <= 1 dB | 0.005 / 0.078 / 0.004 / 0.006 / 0.189 | extracted core and array |
| smallest step over 20 mismatch samples at ss_cold (gain) | >= 2.7 dB | 2.872 (ss_cold) | extracted core and array |
| the model's own gain against 3k dB, every code (model) | <= 1 dB | 0.21 / 0.14 / 0.24 / 0.26 / 0.68 | model |
| the model's code-7 -3 dB bandwidth against the transistor channel's (model) | <= 10 % | 0.11 / 0.16 / 0.11 / 0.17 / 0.11 | model, against the extracted core and array |
| the model's HD3 at 0.5 Vppd against the channel transient's, worst code (model) | <= 3 dB | 0.63 / 0.30 (ss_cold / ss_hot) | model, against the extracted core and array |
| the constant-gm loop's current 3 us after release from its off rails (startup) | >= 20 uA | 49.5 / 33.0 / 41.5 / 64.7 / 52.0 | schematic bias, extracted core and array |
| current in power-down from VDD and VCMREF, the IREF source apart, code 7 (pd) | <= 1 uA at tt | 0.015 at tt; printed (stretch row): 0.0005 / 0.003 / 0.45 / 12.2 at ss_cold / ff_cold / ss_hot / ff_lowv | schematic bias, zload, outbuf; extracted core and array |
| both outputs in power-down (pd) | <= 10 mV | 0.0003 / 0.00001 / 0.00001 / 0.03 / 0.49 | as above |
| wake: PD falling to the output common mode within 10 mV of VCMREF and the 2 MHz gain within 0.1 dB of the powered-up gain, codes 0 and 7 (wake) | <= 2 us | 0.93 / 1.05 / 0.93 / 0.90 / 0.85 | as above |
| I/Q pair: sigma of the gain difference I - Q at 2 MHz, 30 samples, codes 0 / 2 / 7 (iq_match) | <= 0.15 dB | tt 0.099 / 0.106 / 0.098; ss_cold 0.115 / 0.122 / 0.114; ss_hot 0.069 / 0.076 / 0.068 | extracted cores and arrays |
| I/Q pair: sigma of the phase difference I - Q at 2 MHz, 30 samples, codes 0 / 2 / 7 (iq_match) | <= 0.25 deg | tt 0.034 / 0.038 / 0.082; ss_cold 0.071 / 0.070 / 0.149; ss_hot 0.038 / 0.041 / 0.096 | extracted cores and arrays |

The drawn cells' own configurations (same run): `signoff/ccii.toml` (r_x on the extracted core
at the five corners: 0.33 / 0.33 / 0.34 / 0.47 / 0.91 ohm) and `signoff/rx_array.toml` (Rz/R_k
error on the extracted array: 0.24 % at every corner), each with zero DRC errors (the kit's
KLayout deck and Magic's full rules) and an LVS match (netgen); the planted layout fault (a
mistyped centroid row in the input pair) is caught by LVS in `signoff/ccii.toml`.

Margins aimed at beyond the limits, and where they stand (locked corners from the run above;
crossings from `make crossings` on the cells of d7f8653, docs/crossings.md: those cells are the
present ones without the power-down switches, which are off while the channel is up and move
the locked corners' figures in the third digit; the crossings were not rerun):
- both loops at least 60 deg at every corner and crossing: the common-mode loop met (63.1 deg
  at ss_hot, at least 63.6 at the crossings); the follower loop met at the locked corners (62.5
  at ss_hot) and missed by 0.2 deg at one crossing (59.8 at ss_ll_cold: ss, -40 C, 1.62 V, low
  resistors and low capacitors, where a constant-gm crossover is highest, review R22);
- code-7 bandwidth at least 45 MHz at every corner and crossing: missed at ss_hot (42.6 MHz)
  and at three crossings (ss_hh_hot 42.8, sf_cold_lowv 44.1, ss_rl_cold 44.7); the 60 MHz
  stretch row is missed at ss_cold (57.4) and ss_hot, and at four crossings. With gm held over
  temperature, ss_hot sets the follower loop's least margin, and the capacitor Ca that holds
  that margin is what holds the bandwidth there (docs/design-notes.md, "Loops held over
  temperature");
- HD3 at code 7 at most -55 dBc at both slow corners: met (-59.9 at ss_cold, -57.4 at ss_hot);
- power at most 8.5 mW at tt: met (7.53).

Output stages: each conveyor's X stage and its Z replica run at 0.5 mA (15 units of 33 uA), the
specification's "near 0.5 mA". 0.7 mA was tried for the code-7 bandwidth hot (schematic, before
the constant-gm bias) and gave the same code-7 crossover at ss_hot with less margin: the X
stage's current raises its gm, but the gates of M5 and M6 load the first stage's output, which
sets the loop (cells/ccii.spice).

Gain at each code at typical (dB; nominal 3k), from the same run (gain bench, tt):

| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| AC at 1 MHz (gain, tt, extracted) | 0.03 | 2.95 | 5.93 | 8.87 | 11.84 | 14.82 | 17.80 | 20.79 |

The run ends `SIGNOFF PASS` on all three configurations: `signoff/redfern_vga.toml` (every row
met; planted faults 6 of 6 caught: the follower loop's pair gates swapped (review R1, made in
schematic and layout alike; row phase_margin), the constant-gm loop's start-up left out (review
R23; row startup, and the same patch against row wake), one power-down switch left out (the
reference divider's foot; row pd_current), Rz on the kit's narrower poly device (the model's own
gain, model_gain_nominal), the decoder's view reading its pins in reverse order (logic bench)),
`signoff/ccii.toml` (the layout fault, 1 of 1) and `signoff/rx_array.toml`. `signoff/pending`
still lists what lies outside the locked corners and the locked benches: the one binding miss of
the crossings, the Rx array's wire resistance (each with its figure, its cause and three recorded
attempts or the reason it is not mended), and the peaking just after a change into codes 0 to 3
while the new code's zcap centres are still at the Z level (the datasheet, section 3).

## Power-down and the I/Q pair

**Power-down.** PD = 1 (a static CMOS level, like G0..G2) powers the channel down. The bias cell
shunts IREF's 50 uA to VSS at its pin (the source outside stays on), pulls VBN and VCN to VSS
and VBG to VDD, stops the constant-gm loop and holds its start-up armed; zload pulls CMC and both
Z nodes to VSS and opens the feet of its two dividers, so the reference divider draws nothing
from VCMREF (5.75 uA while up); each buffer pulls its source's gate to VDD and its output to
VSS. The decoder is static and keeps its code. The drawn conveyor core needs no device of its
own: each of its gates is a diode of a branch fed from VBN, VCN or VBG. From the CI run above
(benches pd and wake; bias, zload and outbuf schematic, core and array extracted):
- current from VDD and VCMREF together in power-down, the IREF source apart: 0.015 uA at tt (row
  pd_current, at most 1 uA at tt); 0.0005 / 0.003 / 0.45 / 12.2 uA at ss_cold / ff_cold / ss_hot
  / ff_lowv (the stretch row that prints it). Hot and fast it is the leakage of the lvt devices
  on VBG, copied into the tails, and of the buffers' 2000 um sources (docs/design-notes.md,
  "Power-down"); at ff, 125 C, 1.98 V, an end of the range no locked corner has, it reads
  19.3 uA (`signoff sim signoff/redfern_vga.toml pd --corner ff_cold --at vdd=1.98 --at
  temp=125`, commit 71ed942);
- both outputs at 0.5 mV or less (row pd_outputs);
- the wake, from PD falling, at codes 0 and 7: the output common mode within 10 mV of VCMREF
  after 0.53 / 0.65 / 0.55 / 0.47 / 0.40 us and the 2 MHz gain within 0.1 dB of the powered-up
  gain after 0.93 / 1.05 / 0.93 / 0.90 / 0.85 us (row wake, at most 2 us; the gain's time is the
  end of the last one-cycle window out of the band, so it reads up to 0.5 us late). The bench
  starts from the powered-down operating point and holds nothing: the zcap centres, the loop
  and its start-up come back as the wake leaves them; 5 us after the wake the gain is within
  0.0022 dB of the powered-up gain at every corner (ff_lowv, code 0, the largest). With the supply at 1.98 V the wake reads 1.03
  us at ss_cold and 0.90 us at ss_hot (`signoff sim ... wake --corner C --at vdd=1.98`, commit
  71ed942). After a supply ramp with PD held high (a variant of the wake bench, not committed:
  VDD and IREF ramped over 5 us, PD falling at 7 us; commit 1460c57) it read 1.05 us at ss_cold
  and 0.85 us at ff_lowv.

**The I/Q pair.** `cells/vga_iq.spice` wires two channels, I and Q, with shared G0..G2, PD and
VCMREF and an IREF each; `benches/iq_match.sp` drives both as the channel benches drive one, the
same input on I and Q, and prints each channel's gain and the difference of gain and phase
between them at 2 MHz (the IF) at codes 0, 2 and 7. From the CI run above, 30 mismatch samples at
tt, ss_cold and ss_hot (fixed seeds; cores and arrays extracted):

| corner | gain sigma per channel, I / Q, codes 0 / 2 / 7 (dB) | gain difference sigma, codes 0 / 2 / 7 (dB; row <= 0.15) | phase difference sigma, codes 0 / 2 / 7 (deg; row <= 0.25) | image rejection at 3 sigma, worst code |
|---|---|---|---|---|
| tt | 0.073 / 0.077 / 0.071, 0.078 / 0.076 / 0.077 | 0.099 / 0.106 / 0.098 | 0.034 / 0.038 / 0.082 | 34.6 dB (code 2) |
| ss_cold | 0.084 / 0.088 / 0.082, 0.090 / 0.089 / 0.091 | 0.115 / 0.122 / 0.114 | 0.071 / 0.070 / 0.149 | 33.3 dB (code 2) |
| ss_hot | 0.052 / 0.056 / 0.050, 0.054 / 0.052 / 0.054 | 0.069 / 0.076 / 0.068 | 0.038 / 0.041 / 0.096 | 37.5 dB (code 2) |

Each channel's gain spreads by 0.05 to 0.09 dB at every code alike (the M5/M6 copy, review R24),
and I minus Q is about sqrt 2 of it. The image rejection is 10 log10(4 / (eps^2 + theta^2)) with
eps = 10^(3 sigma_dG / 20) - 1 and theta = 3 sigma_dphi in radians: at least 33.3 dB (the aim is
30 dB); the gain term sets it. The mean differences are within 0.03 dB and 0.01 deg (the samples'
own spread). At ss_cold the gain difference's sigma, 0.122 dB from 30 samples, has a 95% upper
bound of about 0.16 dB, over the row's 0.15. Power is stated per channel: the row (7.53 mW at tt)
is one channel's; the pair draws twice that, and its power is not simulated as such.

## Layout

The conveyor core (`layout/ccii.tcl`, 88 x 117 um, one cell that the channel places twice) and
the Rx array (`layout/rx_array.tcl`, 420 x 142 um) are Magic Tcl scripts on the kit's device
generators; `make layout` draws them into `build/layout/` (nothing drawn is committed), `make
extract` extracts and merges them, `make png` renders these pictures.

![conveyor core](docs/img/layout_ccii.png)

Conveyor core, top to bottom: the NMOS unit sinks (X and Z units interleaved X Z Z X Z X X Z Z
X, cascoded stacks mirrored about shared drains); Mc5/Mc6 interdigitated (ABBA about the pcb
replica's diode); the PMOS unit array, M5/M6 alternating with M3/M4 and the pcb replica units
placed symmetrically, dummies at the row ends; Mc3/Mc4 about their diode, and the gm units
that feed ncb and the tail from VBG (two fingers of 20 um at L = 1 each); the resistor row
with dummies; the cascodes Mc1/Mc2; the input pair as a common-centroid array of two rows (ABBA
over BAAB, 15 um pieces) with dummy islands at the ends; the tail array; the MIMs (Cm, Ca, the
cascode-gate bypasses) in the right column and under the tail. X and Z run on mirrored
metal3 trunks of equal length.

![Rx array](docs/img/layout_rx_array.png)

Rx array: the 63 unit resistors and two dummies in one row, every unit the same way round; above
it the XP side, below it the XN side as its mirror image. Each leg has a slice: its leg-end
tracks, its NMOS force and sense gates in an isolated p-well (one deep n-well a side, n-well
strips between the p-wells), its PMOS gates in an n-well of their own, the off-state switches,
and its gate lines S_k/SB_k on metal4 crossing to the mirror slice; the keeper is at the right.

## The model

`model/vga_model.sv` is the channel's real-number model (Icarus, `iverilog -g2012`): gain per
code G_k = alpha beta_k 2 R_z A_buf / (R_k + 2 r_x), one pole, an input offset, a cubic term per
code, a clip and a power-down input, written as its equations. Its parameters come from the
block benches at the same corner: the command bench `model` (`model/model_bench.py`) runs
benches/ccii.sp, rx_array.sp, zload.sp and outbuf.sp, then benches/ccii_pole.sp (the two
conveyors at code 7 with the drawn array and the real Z side, the channel's signal path without
its decoder and pins: the model's pole, review R25) and benches/ccii_hd3.sp at every code (the
same at full output and 1 MHz, read at Z: the cubic per code), on the run's netlist; it derives
the parameters, runs the model at every code, runs the transistor channel's gain bench (and at
the slow corners its channel transient), and prints the largest gain difference (row model,
0.2 dB), the model's code-7 -3 dB bandwidth against the channel's (own row model_bandwidth,
10%), the model's HD3 per code at 0.5 Vppd against the channel transient's (own row model_hd3,
3 dB, ss_cold and ss_hot), every parameter and the error budget's terms (docs/datasheet.md,
section 1). With PD = 1 the model's outputs sit at 0 V, as the channel's do; after PD falls its
common mode and gain come back with a time constant of its own, 350 ns (the model's number,
slower than the transistors: within 10 mV and 0.1 dB at 1.65 and 1.57 us, against the wake row's
0.40 to 0.65 and 0.85 to 1.05 us). Its self-checking bench `model/tb_vga_model.sv` (`make
model-test`, run by `make test`) holds gain per code, the pole, the clip, the HD3 of the cubic
and power-down to answers worked by hand. docs/model.md says
where each parameter comes from; `make model-records MODEL_PARAMS=...` writes the records too
long for CI (docs/model-records.md: linearity at every code, a long spectrum), failures and the
model's limits included.

## Logic: the decoder's view, its benches and its stock flow

`rtl/decoder.sv` is the gain decoder's synthesisable SystemVerilog view, with the ports of
`cells/decoder.spice` (no supplies). Three command benches hold it (`signoff/redfern_vga.toml`):

- `decoder_view` (every corner): the view's truth table in Icarus against the transistor
  decoder in ngspice, codes 0..7 and back to 0 through 100 ohm with 1 ns edges, each output
  loaded by kit gates of the array's widths, read 19 ns into each code. `view_mismatches`: 0 of
  144 at every corner (CI run above, schematic decoder).
- `logic` (no corners): `logic/logic_tb.sv`, the self-checking bench of the view driving the
  model (every code, every change of code, a floating pin, gain at 1 MHz within 0.1 dB of 3k dB;
  at every code the outputs at 0 V with PD high, and the common mode and gain 2 us after PD
  falls): 0 failures of 1472 checks; and `logic/reset_tb.sv`, the reset test from unknown pins,
  PD among them: 0 unknown outputs of 162 (CI run above; `make logic` by hand).
- `flow` (no corners): `flow/run_flow.sh` takes the view through the kit's stock
  OpenROAD-flow-scripts (sky130hd; `flow/config.mk`, `flow/constraint.sdc`: the decoder is
  combinational, so it is constrained from pins to outputs by a virtual clock of 10 ns with 2 ns
  input and output delays; corners slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V), 5%
  derate on cells and nets), then reads its figures (`flow/flow_figures.py`; slack from
  `flow/slack.tcl`, an OpenROAD session on 6_final.odb a corner with OpenRCX parasitics). In the
  CI run: slack_slow_ns 4.26 (setup), slack_fast_ns 4.28 (hold), violations 0 (routing 0,
  antenna 0). `make flow` runs it into build/flow. The stock-flow decoder is a check of the
  view, not part of the IP: the channel uses the transistor decoder.

The planted logic fault `tests/faults/logic_pin_order_reversed.patch` (pins read in the reverse
bit order) is caught by the logic bench in CI; on a patched copy of commit 73dddd5 it also gave
decoder_view.view_mismatches = 16 at tt and at the earlier lock's ss (-40 C, 1.62 V).

## Commands

    make channel    # the whole channel at typical: supply ramp, codes 0..7 on the pins, gain at each code
    make test       # build, the project's own tests, then signoff run on every configuration in signoff/

`make layout` draws the conveyor core and the Rx array into `build/layout/` with Magic; `make
extract` extracts them (`signoff extract layout/extract.toml CELL`) and merges their parallel
fingers into `build/merged/`, the netlists every bench simulates; `make png` renders the
layout pictures. `make bench B=NAME C=CORNER` runs one bench at one corner; `make stack` writes `docs/stack.md`;
`make crossings` (outside CI, about 17 minutes with `JOBS=7`) runs each block's bench once at the crossings of
`crossings/crossings.toml` and writes `docs/crossings.md`; `make rx-rc` (outside CI) extracts the
Rx array with wire resistance and reads Rz/R_k at its sense ports. `make model-test` runs the
model's self-checking bench, `make model-records MODEL_PARAMS=FILE` its long records; `make
logic` and `make flow` run the decoder's logic benches and its stock flow by hand; `make curves`
draws the datasheet's curves from the files of signoff runs (matplotlib, installed by pip into a
venv under build/; not run by CI).
CI (`.ci/run`) runs `make test`, prints `signoff/pending` and ends with one summary line.

## Tools

- `signoff` (the project's sign-off command; `signoff help`), which runs the benches at every
  corner and holds each figure to its row. It is installed on the machine, not by the project.
- ngspice 45 (batch mode) and the SKY130 kit under `$PDK_ROOT` (`sky130A`).
- Magic 8.3 (the layout scripts and the extraction) and netgen (signoff's LVS); KLayout's
  Python module (`$PYTHON_EXE`, `make png` alone).
- Icarus Verilog 13 (`iverilog -g2012`), and OpenROAD-flow-scripts at `$FLOW_HOME` with its
  yosys and OpenROAD (the decoder's view and its flow).
- GNU make and python3 (the measurement scripts need nothing beyond the standard library);
  matplotlib and numpy from PyPI for `make curves` alone.

## What the last line means

`signoff run` ends with one verdict line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is on the pending list, `signoff/pending` (each row with its
best figure and its reason, and every part not built yet): the design is not signed off.
`SIGNOFF FAIL` is a failure that is not listed, and fails CI.
