# redfern-vga: the datasheet's curves and noise estimate (draft section)

Draft text and figures for the datasheet (docs/datasheet.md): the input-referred noise estimate,
and one paragraph for each curve. Every figure here comes from ngspice on transistors: the two
drawn cells (the conveyor cores `ccii` and the Rx array `rx_array`) are Magic's extraction,
capacitance only, with parallel fingers merged (`make extract`); bias, decoder, zload, zcap and
outbuf are their schematics with estimated wire capacitance. None comes from the model. Each
caption names the command, corner and commit of the run; the pictures are drawn from that run's
files by `make curves` (scripts/curves.py), and each names its bench, corner and view in its
lower right corner.

The runs below were made on the cells of commit 9bc3bb4 and the benches of commit 02d3fb6 (the
cells are the same in both). `-j` and `--out` only set the cores and the run folder.

## Input-referred noise (estimate from .noise)

Bench: benches/noise.sp, the whole channel at code 7 (21 dB) with its bench surroundings (100 ohm
a side at the input, 1 pF a side at the output). The figures are an estimate from ngspice's
small-signal `.noise` at the operating point: the channel is not clocked, and ngspice has no
periodic noise analysis. The input is one differential source split into +vid/2 and -vid/2, so
the noise is referred to the differential input, source resistors included. The band is
**10 kHz to 30 MHz**: the specification asks the noise at 1 MHz and 21 dB "integrated over the
band", and 30 MHz is the least -3 dB bandwidth it allows at 21 dB. The channel's own -3 dB
bandwidth at code 7 is 72.6 MHz at tt (gain bench below), so noise above 30 MHz that reaches the
output is not in these figures.

Run: `signoff sim signoff/redfern_vga.toml noise --corner tt,ss -j 2` (commit 02d3fb6).

| figure | tt (1.8 V, 27 C) | ss (1.62 V, -40 C) |
|---|---|---|
| gain at 1 MHz, from .noise (dB) | 20.80 | 20.91 |
| input-referred density at 1 MHz (nV/rtHz) | **10.45** | **9.54** |
| integrated input-referred noise, 10 kHz to 30 MHz (uV rms) | **55.3** | **49.7** |

Contributions by group, input-referred, from ngspice's per-device noise (`pts_per_summary`):
the density at 1 MHz, and the share of the integrated noise power over the band.
benches/measure.py places each device in its group from the run's netlist (its connections, so
the same rule holds on the schematic and on the extraction) and fails unless the groups add up to
the totals within 1%.

| group | devices | tt, 1 MHz (nV/rtHz) | tt, share of band power | ss, 1 MHz (nV/rtHz) | ss, share |
|---|---|---|---|---|---|
| input pairs | M1, M2 of both conveyors | 6.97 | 46.4% | 5.54 | 36.5% |
| first-stage mirrors | M3, M4 (PMOS, gate D1) | 4.94 | 19.6% | 4.31 | 18.1% |
| output stages, 0.5 mA sources | M5, M6 and their cascodes Mc5, Mc6 | 2.03 | 3.4% | 1.68 | 2.8% |
| output stages, 0.5 mA sinks | X and Z sinks (VCN cascodes, VBN and CMC units) | 4.45 | 9.8% | 3.76 | 7.9% |
| Rz loads | the two 1 kohm res_high_po units | 0.51 | 0.3% | 0.40 | 0.2% |
| selected leg R_7 | its res_high_po units | 1.71 | 2.9% | 1.38 | 2.3% |
| Rx array switches | mostly the selected leg's sense gates | 1.96 | 3.6% | 4.31 | 21.8% |
| 100 ohm sources | the bench's RSP, RSN | 1.82 | 3.2% | 1.60 | 3.1% |
| output buffers | both source followers | 1.32 | 0.4% | 1.25 | 0.4% |
| rest of the conveyors | first-stage cascodes, tail, cascode bias | 0.45 | 10.3% | 0.35 | 7.0% |
| common-mode loop, bias, decoder, zcap, bench | | < 0.01 | < 0.01% | < 0.01 | < 0.01% |

Reading the table:
- The resistors contribute. The selected leg R_7 (about 178 ohm) sits in series with the input
  between the two X nodes and gives its full thermal noise: 1.71 nV/rtHz at tt against
  sqrt(4kT R_7) = 1.72 nV/rtHz for the nominal 178 ohm (1.38 against 1.51 at ss, where the
  resistors are at their low corner). So the kit's res_high_po makes thermal noise in `.noise`;
  the bench checks this on every run (it fails if the leg gives under half of 4kT R_7, or if the
  100 ohm sources do not give 4kT x 200 ohm within 5%). The Rz loads give 0.51 nV/rtHz: each
  unit's 4.07 nV/rtHz at its Z node, divided by the gain.
- The sense gates of the selected leg carry no current but sit between the leg's end and the
  conveyor's M1 gate: their channel resistance's thermal noise adds to the input. The NMOS half
  of each gives nearly all of it (1.37 nV/rtHz a side at tt, 3.02 at ss, against 0.20 and 0.36
  for the PMOS half). At ss (cold, 1.62 V) their on-resistance is highest and the switches give
  a fifth of the band's noise power.
- The input pairs and the first-stage mirrors dominate at 1 MHz, as white noise. Below about
  300 kHz the density rises (40.7 nV/rtHz at 10 kHz at tt, 16.5 at 100 kHz) with flicker noise,
  most of it from the output stages' NMOS sinks and the first-stage mirrors (their 1/f parts
  integrate to 10.4 and 6.8 uV over the band at tt); the large input pairs (60 um^2 each) add
  2.3 uV of it. The rest of the conveyors gives little at 1 MHz, but its noise rises towards
  30 MHz (10% of the band's power at tt).
- Not run: the other three corners (ff, ss_hot, ff_lowv), and noise under mismatch.

![Input-referred noise density at code 7](img/noise_density.png)

*Input-referred noise density at code 7 (21 dB), 10 kHz to 30 MHz, from .noise (an estimate).
Run: `signoff sim signoff/redfern_vga.toml noise --corner tt,ss -j 2`, corner tt, commit
02d3fb6; view: extracted ccii and rx_array (C only), other cells schematic.*

## Gain against frequency

The gain at every code, differential output over differential input, with 1 pF a side. At tt
the gain at 1 MHz reads 0.04, 2.97, 5.94, 8.88, 11.85, 14.83, 17.81 and 20.80 dB at codes 0 to 7
(largest error against 3k dB: 0.20 dB; steps 2.92 to 2.99 dB), the -3 dB bandwidth at code 7 is
72.6 MHz and no code rises more than 0.003 dB above its 1 MHz value. Above about 200 MHz all codes
fall together, to a notch near 300 MHz; the plot stops at 1 GHz. Not run here at the other
corners.

![Gain against frequency at every code](img/gain_codes.png)

*Gain against frequency, codes 0 to 7, from the gain bench's gain_c0..7.txt. Run:
`signoff sim signoff/redfern_vga.toml gain --corner tt` (commit 9bc3bb4; the run also drew the
20 mismatch samples of the step_min_mismatch row, not plotted), corner tt; view: extracted ccii
and rx_array (C only), other cells schematic.*

## HD3 against output level

Code 7, a 1 MHz tone, the input amplitude set from the AC gain so that the differential output is
0.1, 0.2, 0.3, 0.5, 0.7 and 1.0 Vppd; each level's harmonics from the last five whole cycles of a
10 us transient (benches/hd3_sweep.sp, the method of benches/hd3.sp). ss is the corner the HD3
row names (slow, 1.62 V, -40 C); ss_hot (slow, 1.62 V, 125 C), the row's other corner, is given
beside it.

| output (Vppd) | HD3 at ss (dBc) | HD3 at ss_hot (dBc) |
|---|---|---|
| 0.10 | -94.3 | -87.7 |
| 0.20 | -81.2 | -75.1 |
| 0.30 | -73.5 | -67.5 |
| 0.50 | **-62.9** | **-57.5** |
| 0.70 | -53.7 | -50.2 |
| 0.98 | -40.9 | -42.0 |

At 0.5 Vppd the sweep agrees with the HD3 row's own bench to the last digit at ss (`signoff sim
signoff/redfern_vga.toml hd3 --corner ss`, commit 02d3fb6: -62.896 dBc). At low levels HD3 grows
close to the 12 dB a doubling of a cubic term (13.1 dB from 0.1 to 0.2 Vppd at ss), and faster
above 0.3 Vppd (22.0 dB from 0.5 to 1 Vppd at ss). HD3 stays under -50 dBc (the row's limit, held at
0.5 Vppd) up to 0.7 Vppd at both corners (-50.2 dBc at ss_hot there) and reaches -40.9 and
-42.0 dBc at 1 Vppd. HD2 stays under -97 dBc: the
channel is symmetric and these runs have no mismatch. The 1 Vppd point reaches 0.98 Vppd: the
gain is 0.15 dB lower there than at small levels.

![HD3 against output level](img/hd3_level.png)

*HD3 and HD2 against differential output level, code 7, 1 MHz. Run: `signoff sim
signoff/redfern_vga.toml hd3_sweep --corner ss -j 1 --out
build/signoff/redfern_vga.sim.hd3_sweep_ss` (commit 02d3fb6), corner ss; view: extracted ccii
and rx_array (C only), other cells schematic. The ss_hot column of the table: the same command
with `--corner ss_hot --out build/signoff/redfern_vga.sim.hd3_sweep_ss_hot`.*

## Step response

A differential step through the 100 ohm sources, a linear 1 ns input edge, outputs into 1 pF a
side, sized for a 0.1 V differential output step at the nominal gain (small against the swing).
Times are from the middle of the input edge; settling is to within 1% and 0.1% of the step of the
final level (the mean of the last 40 ns of a 400 ns record).

| code | output step (mV) | gain (dB) | rise 10-90% (ns) | overshoot | settling to 1% (ns) | to 0.1% (ns) |
|---|---|---|---|---|---|---|
| 7 (21 dB) | 97.7 | 20.80 | 4.88 | none | 14.6 | 23.5 |
| 0 (0 dB) | 100.5 | 0.04 | 2.54 | none | 15.7 | 29.7 |

Code 7's rise agrees with its 72.6 MHz bandwidth (0.35 / 72.6 MHz = 4.8 ns). Code 0 rises faster
but reaches its final level through a small dip near 6 ns and a slow creep (it never passes the
final level), so its settling is no faster than code 7's. Not run at the other corners.

![Step response at codes 7 and 0](img/step.png)

*Step response at codes 7 and 0, output minus its initial level. Run: `signoff sim
signoff/redfern_vga.toml step --corner tt -j 1 --out build/signoff/redfern_vga.sim.step_tt`
(commit 02d3fb6), corner tt; view: extracted ccii and rx_array (C only), other cells
schematic.*

## Offset

The input-referred offset at code 7 (inputs at 0.9 V through 100 ohm each, output offset over
the 1 kHz gain: benches/offset.sp) in each of 30 fixed-seed mismatch samples at tt: sigma
2.85 mV (the row's limit is 4 mV), mean -0.07 mV, from -6.72 to 5.57 mV. A sigma from 30 samples
has a 95% upper bound near 1.34 times the estimate (3.8 mV). Not run here at the other corners
(the offset_sigma row draws at every corner in CI).

![Offset histogram](img/offset_hist.png)

*Input-referred offset of 30 mismatch samples, code 7, from each sample's offset_mv. Run:
`signoff sim signoff/redfern_vga.toml offset --corner tt --samples 30 -j 2` (commit 02d3fb6),
corner tt, signoff's fixed seed; view: extracted ccii and rx_array (C only), other cells
schematic.*

## Layout

The drawn cells, from the GDS that `signoff extract` writes of each (`make png`; these pictures
were not redrawn here).

![Conveyor core layout](img/layout_ccii.png)

*The conveyor core `ccii` (layout/ccii.tcl), drawn by `make png`.*

![Rx array layout](img/layout_rx_array.png)

*The Rx array `rx_array` (layout/rx_array.tcl), drawn by `make png`.*

## Remaking the pictures

    signoff sim signoff/redfern_vga.toml gain --corner tt
    signoff sim signoff/redfern_vga.toml hd3_sweep --corner ss
    signoff sim signoff/redfern_vga.toml step --corner tt
    signoff sim signoff/redfern_vga.toml noise --corner tt
    signoff sim signoff/redfern_vga.toml offset --corner tt --samples 30
    make curves

`make curves` reads each run from the folder that `signoff sim` leaves under build/signoff/
(variables CURVE_GAIN, CURVE_HD3, CURVE_STEP, CURVE_NOISE, CURVE_OFFSET name others, as for the
pictures above: `make curves
CURVE_HD3=build/signoff/redfern_vga.sim.hd3_sweep_ss/spec/hd3_sweep/ss
CURVE_STEP=build/signoff/redfern_vga.sim.step_tt/spec/step/tt`), fails when a file is missing,
and requires the layout pictures of `make png`. It installs matplotlib into a venv under build/
with pip. CI does not run it.
