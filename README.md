# redfern-vga

redfern-vga is transistor-level IP on SKY130: one I channel of a programmable-gain baseband
amplifier for the receive path of a low-IF 2.4 GHz radio, 0 to 21 dB of differential gain in
3 dB steps from three static pins, 1.62 to 1.98 V, -40 to 125 C. The gain is a resistor ratio,
2Rz/Rx, carried by two CCII+ current conveyors in Liu's long-tail-pair form ("Long Tail Pair
Based Positive CMOS Current Conveyors: A Review", section 2). Two things set the design apart.
Each conveyor uses Liu's offset cancellation: the mirror device M3 and the X and Z output
devices M5 and M6 are built of one PMOS unit at one current density (4, 28 and 28 units), so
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
The leaf cells are in `cells/` (`bias`, `ccii`, `rx_array`, `decoder`, `zload`, `outbuf`), one
hand-written SPICE subcircuit a file, each device with the reason for its size beside it;
`cells/rx_array.spice` is typed out by `scripts/gen_rx_array.py` and says so.
`cells/vga_channel.spice` only wires them. The stack table at the slow and fast corners is
`docs/stack.md`; the review table is `docs/design-review.md`; the failures met and their fixes
are in `docs/design-notes.md`.

## Results

All figures are from the schematic view (hand-written cells with estimated wire loads; nothing
is drawn or extracted yet) and from one run: `signoff run signoff/redfern_vga.toml` on the cells
of commit 7c980ad, the run that CI makes (`make test`). Corners: tt 27 C 1.8 V; ss -40 C 1.62 V;
ff 125 C 1.98 V. The worst figure names its corner.

| row (the specification, Acceptance) | limit | worst | tt / ss / ff | status |
|---|---|---|---|---|
| gain error, every code (AC, 1 MHz) | <= 1 dB | 0.52 dB (ff) | 0.26 / 0.19 / 0.52 | met |
| step between codes, smallest | >= 2.7 dB | 2.90 dB (ff) | 2.92 / 2.92 / 2.90 | met |
| step between codes, largest | <= 3.3 dB | 2.99 dB (tt) | 2.99 / 2.99 / 2.98 | met |
| -3 dB bandwidth at 21 dB | >= 30 MHz | 40.2 MHz (ss) | 46.6 / 40.2 / 45.8 | met (stretch 60 MHz: missed) |
| HD3, 0.5 Vppd, 1 MHz, 21 dB | <= -50 dBc | -65.4 dBc (ss) | ss only | met (stretch -60: met) |
| input offset sigma, 21 dB, 30 mismatch samples | <= 4 mV | 3.21 mV (tt) | tt only | met |
| follower-loop phase margin, every code, both modes, no leg | >= 55 deg | 59.3 deg (ff) | 65.7 / 62.0 / 59.3 | met |
| supply power | <= 10 mW | 8.85 mW (tt) | tt only | met |
| whole channel from a supply ramp, codes on the pins (transient) | <= 1 dB | 0.54 dB (ff) | 0.26 / 0.20 / 0.54 | met at tt (function_tt) and every corner |
| common-mode loop phase margin (DC gain >= 40 dB, on VCMREF) | >= 55 deg | 62.5 deg (ff) | 68.7 / 71.8 / 62.5 | met |
| model against transistors | <= 0.2 dB | - | - | not built (signoff/pending) |
| decoder logic bench, reset test, flow slack and violations | 0 / 0 / >= 0 / 0 | - | - | not built (signoff/pending) |

The project's own rows (block budgets and review cases, same run):

| row | limit | tt / ss / ff |
|---|---|---|
| r_x (ccii) | <= 1.5 ohm | 0.29 / 0.31 / 0.63 |
| Rz/R_k error (rx_array, also at -40 C and 125 C) | <= 1 % | 0.24 / 0.24 / 0.23 |
| force-gate headroom at code 0, full output (rx_array) | >= 0 mV | 271 / 24 / 453 |
| HD3 at 0.5 Vppd, every code (channel transient) | <= -50 dBc | -73.1 / -57.0 / -61.3 |
| output buffer gain (outbuf) | >= 0.985 | 0.991 / 0.989 / 0.991 |
| decoder outputs wrong at mid-code (decoder) | 0 | 0 / 0 / 0 |

Gain at each code at typical (dB; nominal 3k), from the same run:

| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| channel transient (channel, tt) | -0.01 | 2.91 | 5.88 | 8.82 | 11.79 | 14.77 | 17.75 | 20.74 |
| AC at 1 MHz (gain, tt) | -0.01 | 2.91 | 5.88 | 8.82 | 11.80 | 14.77 | 17.75 | 20.74 |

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
