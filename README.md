# redfern-vga

redfern-vga is transistor-level IP on SKY130: one I channel of a programmable-gain baseband
amplifier for the receive path of a low-IF 2.4 GHz radio, 0 to 21 dB of differential gain in
3 dB steps from three static pins, 1.62 to 1.98 V, -40 to 125 C. The gain is a resistor ratio,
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
unit counts.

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
  G2..G0 --> decoder --> S7..S0, SB7..SB0 --> rx_array          IREF --> bias --> VBN VCN VBP VCP
```

Tf: force gate (nfet_01v8_lvt with pfet_01v8, bodies at the leg end while on); Ts: sense gate.
zcap (not drawn above): a switched capacitor per code across ZP and ZN, driven by S7..S0, which
cancels the zero the Z stages copy from X's capacitance (review R15).
The leaf cells are in `cells/` (`bias`, `ccii`, `rx_array`, `decoder`, `zload`, `outbuf`, `zcap`), one
hand-written SPICE subcircuit a file, each device with the reason for its size beside it;
`cells/rx_array.spice` is typed out by `scripts/gen_rx_array.py` and says so.
`cells/vga_channel.spice` only wires them. The stack table at ss, ff, ss_hot and ff_lowv is
`docs/stack.md` (the devices within 100 mV of their edge; `make stack` writes every entry to
build/stack_full.md); the crossings beyond the locked corners are in `docs/crossings.md`
(`make crossings`, outside CI); the review table is `docs/design-review.md`; the failures met and their fixes
are in `docs/design-notes.md`.

## Results

All figures are from the schematic view (hand-written cells with estimated wire loads; nothing
is drawn or extracted yet) and from one run: `signoff run signoff/redfern_vga.toml` on the cells
of commit b093554, the run that CI makes (`make test`, from a clean clone); the CI run on commit
e9fabea (same cells) printed the same figures. Corners (locked in
`signoff/corners.toml`): tt 27 C 1.8 V; ss -40 C 1.62 V (low resistors, high capacitors); ff
125 C 1.98 V (high resistors, low capacitors); ss_hot 125 C 1.62 V (ss, low resistors, high
capacitors); ff_lowv 125 C 1.62 V (ff, high resistors, low capacitors). The worst figure names
its corner. Figures are rounded.

| row (the specification, Acceptance) | limit | worst | tt / ss / ff / ss_hot / ff_lowv | status |
|---|---|---|---|---|
| gain error, every code (AC, 1 MHz) | <= 1 dB | 0.65 (ff_lowv) | 0.20 / 0.15 / 0.47 / 0.25 / 0.65 | met |
| step between codes, smallest | >= 2.7 dB | 2.87 (ff_lowv) | 2.92 / 2.93 / 2.90 / 2.93 / 2.87 | met |
| step between codes, largest | <= 3.3 dB | 2.99 (tt) | 2.99 / 2.99 / 2.98 / 2.98 / 2.97 | met |
| -3 dB bandwidth at 21 dB | >= 30 MHz | 36.6 (ss_hot) | 93.7 / 67.6 / 92.0 / 36.6 / 84.6 | met (stretch 60 MHz: missed) |
| HD3, 0.5 Vppd, 1 MHz, 21 dB, slow corner at 1.62 V | <= -50 dBc | -57.9 (ss_hot) | -63.4 / -57.9 (ss / ss_hot) | met (stretch -60: missed at ss_hot) |
| input offset sigma, 21 dB, 30 mismatch samples at each corner | <= 4 mV | 2.61 (ss) | 2.47 / 2.61 / 2.32 / 2.30 / 2.33 | met |
| follower-loop phase margin, every code, both modes, no leg, code 0 held at the full-output peak and trough | >= 55 deg | 57.3 (ss) | 67.3 / 57.3 / 62.9 / 59.9 / 62.4 | met |
| supply power | <= 10 mW | 7.69 (tt) | tt only | met |
| whole channel from a supply ramp, codes on the pins (transient) | <= 1 dB | 0.69 (ff_lowv) | 0.21 / 0.13 / 0.47 / 0.27 / 0.69 | met at tt (function_tt) and every corner |
| common-mode loop phase margin (DC gain >= 40 dB, on VCMREF) | >= 55 deg | 58.6 (ss_hot) | 71.7 / 77.0 / 64.4 / 58.6 / 63.5 | met |
| model against transistors | <= 0.2 dB | - | - | not built (signoff/pending) |
| decoder logic bench, reset test, flow slack and violations | 0 / 0 / >= 0 / 0 | - | - | not built (signoff/pending) |

The project's own rows (block budgets and review cases, same run):

| row | limit | tt / ss / ff / ss_hot / ff_lowv |
|---|---|---|
| r_x (ccii) | <= 1.5 ohm | 0.32 / 0.37 / 0.65 / 0.55 / 0.71 |
| Rz/R_k error (rx_array, also at -40 C and 125 C) | <= 1 % | 0.24 / 0.24 / 0.20 / 0.58 / 0.24 |
| force-gate headroom at code 0, full output (rx_array) | >= 0 mV | 271 / 24 / 453 / 83 / 89 |
| HD3 at 0.5 Vppd, every code (channel transient) | <= -50 dBc | -71.9 / -54.0 / -71.9 / -59.0 / -56.2 |
| output buffer gain, OUT at 1.1 V (outbuf) | >= 0.985 | 0.991 / 0.991 / 0.991 / 0.990 / 0.989 |
| decoder outputs wrong at mid-code (decoder) | 0 | 0 / 0 / 0 / 0 / 0 |
| largest rise of the gain above its 1 MHz value, every code (gain) | <= 1 dB | 0.02 / 0.33 / 0.20 / 0.02 / 0.32 |
| smallest step over 20 mismatch samples at ss (gain) | >= 2.7 dB | 2.848 (ss) |

Margins aimed at beyond the limits, and where they stand: bandwidth at least 36 MHz at the worst
corner (36.6 (ss_hot)); phase margin at least 60 deg in every case
(57.3 (ss): the slow corner's held peak, where the first stage's
NMOS side has the least room); offset and steps on a second draw (`--seed 1`, signoff sim at each
corner on the cells of commit 28a4efc): offset sigma 2.72 / 2.85 / 2.60 / 2.63 / 2.61 mV, smallest step
2.889 dB at ss.

Output stages: each conveyor's X stage and its Z replica run at 0.5 mA (15 units of 33 uA), the
specification's "near 0.5 mA". 0.7 mA was tried for the code-7 bandwidth hot and gave the same
code-7 crossover at ss_hot with less margin: the X stage's current raises its gm, but the gates of
M5 and M6 load the first stage's output, which sets the loop (cells/ccii.spice).

Gain at each code at typical (dB; nominal 3k), from the same run:

| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| channel transient (channel, tt) | 0.04 | 2.96 | 5.93 | 8.87 | 11.85 | 14.82 | 17.80 | 20.79 |
| AC at 1 MHz (gain, tt) | 0.04 | 2.97 | 5.94 | 8.88 | 11.85 | 14.83 | 17.81 | 20.80 |

The run ends `SIGNOFF OPEN`: every row that fails is a part not built yet, listed in
`signoff/pending`; the planted fault of review R1 is caught (faults: 1 of 1).

## Commands

    make channel    # the whole channel at typical: supply ramp, codes 0..7 on the pins, gain at each code
    make test       # build, the project's own tests, then signoff run on every configuration in signoff/

`make bench B=NAME C=CORNER` runs one bench at one corner; `make stack` writes `docs/stack.md`;
`make crossings` (outside CI, about 20 minutes) runs each block's bench once at the crossings of
`crossings/crossings.toml` and writes `docs/crossings.md`.
CI (`.ci/run`) runs `make test`, prints `signoff/pending` and ends with one summary line.

## Tools

- `signoff` (the project's sign-off command; `signoff help`), which runs the benches at every
  corner and holds each figure to its row. It is installed on the machine, not by the project.
- ngspice 45 (batch mode) and the SKY130 kit under `$PDK_ROOT` (`sky130A`).
- GNU make and python3 (the measurement script `benches/measure.py` needs nothing beyond the
  standard library).

## What the last line means

`signoff run` ends with one verdict line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is on the pending list, `signoff/pending` (each row with its
best figure and its reason, and every part not built yet): the design is not signed off.
`SIGNOFF FAIL` is a failure that is not listed, and fails CI.
