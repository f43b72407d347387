# redfern-vga

redfern-vga is transistor-level IP on SKY130: one I channel of a programmable-gain baseband
amplifier for the receive path of a low-IF 2.4 GHz radio, 0 to 21 dB of differential gain in
3 dB steps from three static pins, 1.62 to 1.98 V, -40 to 125 C. The gain is a resistor ratio,
2Rz/Rx, carried by two CCII+ current conveyors in Liu's long-tail-pair form ("Long Tail Pair
Based Positive CMOS Current Conveyors: A Review", section 2). Two things set the design apart.
Each conveyor uses Liu's offset cancellation: the mirror device M3 and the X and Z output
devices M5 and M6 are the same PMOS unit at the same current density and, through a shared
cascode gate, the same VSD, so the pair's drains sit equal at zero X current. And every Rx leg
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

RESULTS_TABLE

## Commands

    make channel    # the whole channel at typical: supply ramp, codes 0..7 on the pins, gain at each code
    make test       # build, the project's own tests, then signoff run on every configuration in signoff/

`make bench B=NAME C=CORNER` runs one bench at one corner; `make stack` writes `docs/stack.md`.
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
