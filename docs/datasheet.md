# redfern-vga: datasheet of one I channel

A programmable-gain baseband amplifier on SKY130 for the I/Q receive path of a low-IF 2.4 GHz
radio: 0 to 21 dB of differential gain in 3 dB steps from three static pins (code k = 4 G2 +
2 G1 + G0, gain 3k dB), 1.62 to 1.98 V, -40 to 125 C. The gain is a resistor ratio, 2Rz/R_k,
carried by two CCII+ current conveyors (README.md has the block diagram).

**Views and runs.** Every figure says what made it:
- *extracted core and array*: ngspice on transistors, the conveyor core `ccii` and the Rx array
  `rx_array` as Magic extracts them (capacitance only, parallel fingers merged), the bias, zload,
  zcap, outbuf and decoder cells as schematics with estimated wire loads;
- *model*: the real-number SystemVerilog model (model/vga_model.sv) in Icarus, its parameters
  from the block benches at the same corner;
- *logic view* and *flow*: the decoder's SystemVerilog (rtl/decoder.sv) in Icarus, and its
  stock OpenROAD flow.

The runs, named below by their tags:
- **[CI]**: `.ci/run` on a clean clone of commit 56b4849 (`signoff run` on every configuration
  in signoff/, empty HOME). Its figures are in `build/signoff/redfern_vga/spec/values.csv` and
  each bench's run folder (the CI runs on 3b9d5a2 and 29260a0, after the logic benches'
  harness and the record-window helper were shared, printed the same figures); the model bench's block runs are under
  `build/signoff/redfern_vga/spec/model/CORNER/` (ccii, rx_array, zload, outbuf, ccii_hd3, gain).
- **[SIM]**: `signoff sim signoff/redfern_vga.toml BENCH --corner C` on commit 35044eb (the same
  cells as [CI]; the commits between change the model's bench and docs only): noise at tt and
  ss, step at tt, hd3_sweep at ss; and on 56b4849, offset at tt with `--samples 30 -j 2`.
- **[MM]**: `signoff sim signoff/redfern_vga.toml rx_array --corner tt --samples 10 -j 2` on
  commit c9f8e5c (the Rx array and its bench as in [CI]).

Corners (signoff/corners.toml): tt 27 C 1.8 V; ss -40 C 1.62 V (low resistors, high
capacitors); ff 125 C 1.98 V (high resistors, low capacitors); ss_hot ss at 125 C 1.62 V; ff_lowv
ff at 125 C 1.62 V. Figures are given in that order unless a corner is named.

## 1. Gain error budget

Per code k the gain is (model/vga_model.sv, docs/model.md)

    G_k = alpha beta_k 2 R_z A_buf / (R_k + 2 r_x),   beta_k = b + g_x (R_k/2 + R_f,k)

so in dB the gain error is a sum of terms, each from one block bench, which the model's command
bench runs at the corner ([CI], model bench) and prints per code (bud_TERM_cK_db):

| term | what it is | block bench, figure |
|---|---|---|
| voltage transfer | 20 log alpha: X follows Y | ccii, vxvy_open (X open, 1 MHz) |
| r_x against R_k | 20 log (R_k / (R_k + 2 r_x)) | ccii, rx_ohm; rx_array, rK_ohm |
| switch resistance | the force gates R_f,k sit inside the conveyor's loop and drop out, but for the current X's own conductance draws across them (g_x R_f,k in beta_k); the sense gates carry only gate current | rx_array, rfK_ohm and kelvin_err_pct; ccii, izix_c0 and izix_c7 (g_x) |
| current transfer | 20 log beta_k without the switch: M6 copies M5's current, which includes what X's own conductance draws as X swings by R_k i_x / 2 | ccii, izix_c0, izix_c7 (two loads on X) |
| resistor ratio | 20 log (2 R_unit / R_k / 10^(3k/20)): the legs' unit counts | rx_array, rK_ohm against one unit (r2_ohm) |
| Z side | 20 log (R_z / R_unit): Rz in parallel with the Z stage's own output resistance, the sense divider and the buffer's input | zload, rz_diff_ohm (the two real conveyors drive it) |
| buffer | 20 log A_buf | outbuf, gain_1mhz |
| pole | the model's pole at 1 MHz | ccii, bw_c7_mhz |

Terms in dB at codes 0 and 7, [CI], extracted core and array (the block benches) and model; the
three last lines are gains less 3k dB: the terms' sum, the model's, and the transistor channel's
own (the gain bench in the model's run):

| term | tt c0 / c7 | ss c0 / c7 | ff c0 / c7 | ss_hot c0 / c7 | ff_lowv c0 / c7 |
|---|---|---|---|---|---|
| voltage transfer | +0.000 / +0.000 | +0.000 / +0.000 | +0.000 / +0.000 | +0.000 / +0.000 | +0.001 / +0.001 |
| r_x against R_k | -0.003 / -0.034 | -0.004 / -0.040 | -0.005 / -0.052 | -0.006 / -0.068 | -0.005 / -0.056 |
| switch resistance | +0.006 / +0.001 | +0.041 / +0.007 | +0.004 / +0.001 | +0.011 / +0.004 | +0.009 / +0.003 |
| current transfer | +0.313 / +0.108 | +0.350 / +0.183 | +0.241 / -0.012 | +0.278 / +0.092 | +0.318 / -0.018 |
| resistor ratio | +0.000 / +0.008 | +0.000 / +0.008 | +0.000 / +0.008 | +0.000 / +0.008 | +0.000 / +0.008 |
| Z side | -0.217 / -0.217 | -0.165 / -0.165 | -0.307 / -0.307 | -0.215 / -0.215 | -0.441 / -0.441 |
| buffer | -0.074 / -0.074 | -0.079 / -0.079 | -0.077 / -0.077 | -0.090 / -0.090 | -0.098 / -0.098 |
| pole (1 MHz) | -0.002 / -0.002 | -0.002 / -0.002 | -0.003 / -0.003 | -0.005 / -0.005 | -0.003 / -0.003 |
| **sum of the terms** | +0.023 / -0.209 | +0.141 / -0.088 | -0.146 / -0.442 | -0.027 / -0.273 | -0.219 / -0.605 |
| **model** (simulated) | +0.023 / -0.210 | +0.141 / -0.091 | -0.146 / -0.443 | -0.027 / -0.279 | -0.219 / -0.611 |
| **transistors** | +0.040 / -0.204 | +0.162 / -0.084 | -0.129 / -0.438 | +0.012 / -0.255 | -0.196 / -0.601 |

("model" is the model's own gain at 1 MHz from its tone in Icarus; it differs from the sum of
the terms by at most 0.006 dB, at code 7 at ss_hot; that difference is not traced.)

Reading the budget:
- **Voltage transfer** is nil (alpha within 1e-4 of 1 at every corner): the pair's loop gain.
- **r_x against R_k** grows with code, as R_k falls: r_x is 0.35 ohm at tt and 0.74 at ff_lowv
  (row r_x, [CI]) against R_7 = 178 ohm (214 at high resistors), at most -0.07 dB (ss_hot, code
  7). The budget plan allowed 0.15 dB.
- **Switch resistance** is small because of the Kelvin connection: the force gate at code 0 is
  187 ohm at ss (rx_array rf0_ohm, [CI]), 9% of R_0, yet its term is +0.041 dB; the sense gates'
  share (kelvin_err_pct) is under 1e-4 %.
- **Current transfer and the Z side** are the two largest terms and pull opposite ways: both are
  the finite output conductances of the output stages. M6 copies the current X's own conductance
  draws (beta_k above 1, largest at code 0 where X swings most), and the Z stage's output
  resistance in parallel with Rz lowers R_z. Their sum, +0.10 dB at tt and -0.12 dB at ff_lowv
  at code 0, is most of the channel's gain error there.
- **Resistor ratio, systematic**: the legs' unit counts round 2 x 10^(-3k/20) to within 0.24%
  (code 2, a single unit: +0.021 dB; row rz_rk_ratio 0.24% at every corner, [CI]).
- **Resistor ratio, random (mismatch)**: over 10 fixed-seed mismatch samples at tt ([MM]), the
  largest Rz/R_k error over the legs reads 0.25 to 0.60% (sigma 0.12%), at most 0.05 dB; R_0
  and R_7 spread by sigma 0.19% and 0.10%. The gain steps under mismatch (20 samples at ss,
  [CI], row step_min_mismatch): the smallest step 2.873 dB (limit 2.7).
- **Buffer** -0.07 to -0.10 dB, the follower's gain 0.989 to 0.992 (row buffer_gain).
- **Model against transistors** ([CI], row model): 0.016 / 0.021 / 0.018 / 0.039 / 0.023 dB,
  the largest over the eight codes (limit 0.2 dB). No model parameter comes from the channel's
  simulation.
- Not in the budget: wire resistance. The rows extract capacitance only; with resistance
  (`make rx-rc`, outside CI, docs/design-notes.md) the Rx array's legs read 0.9 to 1.34% above
  a schematic unit at tt, 0.69 points of it each unit's terminal path, which an Rz drawn as the
  same unit would carry too (listed in signoff/pending).

## 2. Input-referred noise (an estimate from .noise)

Bench: benches/noise.sp, the whole channel at code 7 (21 dB) with its bench surroundings (100 ohm
a side at the input, 1 pF a side at the output). The figures are an **estimate** from ngspice's
small-signal `.noise` at the operating point: the channel is not clocked, and ngspice has no
periodic noise analysis. The input is one differential source split into +vid/2 and -vid/2, so
the noise is referred to the differential input, the 100 ohm sources included. The band is
**10 kHz to 30 MHz**: 30 MHz is the least -3 dB bandwidth the specification allows at 21 dB; the
channel's own is 72.6 MHz at tt, and the noise above 30 MHz is not in these figures.

[SIM], extracted core and array:

| figure | tt (1.8 V, 27 C) | ss (1.62 V, -40 C) |
|---|---|---|
| gain at 1 MHz, from .noise (dB) | 20.80 | 20.91 |
| input-referred density at 1 MHz (nV/rtHz) | **10.45** | **9.54** |
| integrated input-referred noise, 10 kHz to 30 MHz (uV rms) | **55.3** | **49.7** |

Contributions by group, input-referred, from ngspice's per-device noise (`pts_per_summary`): the
density at 1 MHz, and the share of the integrated noise power over the band. benches/measure.py
places each device in its group from the run's netlist (its connections, so the same rule holds
on the schematic and on the extraction) and fails unless the groups add up to the totals within
1%.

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

- **The resistors contribute.** The selected leg R_7 (about 178 ohm) sits in series with the
  input between the two X nodes and gives its full thermal noise: 1.71 nV/rtHz at tt against
  sqrt(4kT R_7) = 1.72 nV/rtHz (1.38 against 1.51 at ss, where the resistors are at their low
  corner). So the kit's res_high_po makes thermal noise in `.noise`; the bench checks it on
  every run (it fails if the leg gives under half of 4kT R_7, or if the 100 ohm sources do not
  give 4kT x 200 ohm within 5%). The Rz loads give 0.51 nV/rtHz: each unit's 4.07 nV/rtHz at its
  Z node, divided by the gain.
- **The sense gates** of the selected leg carry no current but sit between the leg's end and the
  conveyor's M1 gate: their channel resistance's thermal noise adds to the input. The NMOS half
  of each gives nearly all of it (1.37 nV/rtHz a side at tt, 3.02 at ss). At ss (cold, 1.62 V)
  their on-resistance is highest and the switches give a fifth of the band's noise power.
- **The input pairs and the first-stage mirrors** dominate at 1 MHz, as white noise. Below about
  300 kHz the density rises (40.7 nV/rtHz at 10 kHz at tt, 16.5 at 100 kHz) with flicker noise,
  most of it from the output stages' NMOS sinks and the first-stage mirrors.
- The architecture's plan was 8 nV/rtHz at 1 MHz; the estimate is 10.45 at tt (the specification
  sets no noise limit). Not run: ff, ss_hot and ff_lowv, and noise under mismatch.

![Input-referred noise density at code 7](img/noise_density.png)

*Input-referred noise density at code 7, 10 kHz to 30 MHz, from .noise (an estimate). [SIM]
noise, tt; extracted core and array.*

## 3. Results

The specification's rows (the specification, Acceptance), [CI], extracted core and array unless
the row says otherwise; the worst corner is named.

| row | limit | worst | tt / ss / ff / ss_hot / ff_lowv | status |
|---|---|---|---|---|
| gain error, every code (AC, 1 MHz) | <= 1 dB | 0.65 (ff_lowv) | 0.20 / 0.14 / 0.47 / 0.25 / 0.65 | met |
| step between codes, smallest | >= 2.7 dB | 2.87 (ff_lowv) | 2.92 / 2.93 / 2.90 / 2.93 / 2.87 | met |
| step between codes, largest | <= 3.3 dB | 2.99 (tt) | 2.99 / 2.99 / 2.98 / 2.98 / 2.97 | met |
| -3 dB bandwidth at 21 dB | >= 30 MHz | 31.9 (ss_hot) | 72.6 / 53.7 / 74.1 / 31.9 / 65.7 | met (stretch 60 MHz missed at ss and ss_hot) |
| HD3, 0.5 Vppd out, 1 MHz, 21 dB, slow corners at 1.62 V | <= -50 dBc | -57.5 (ss_hot) | -62.9 / -57.5 (ss / ss_hot) | met (stretch -60 missed at ss_hot) |
| input offset sigma, 21 dB, 30 mismatch samples a corner | <= 4 mV | 3.00 (ss) | 2.85 / 3.00 / 2.70 / 2.71 / 2.71 | met |
| follower-loop phase margin, every code, both modes, no leg, code 0 held at the full-output peak and trough | >= 55 deg | 62.1 (ss) | 70.8 / 62.1 / 67.6 / 65.0 / 67.4 | met |
| supply power | <= 10 mW | 7.69 (tt) | tt only | met |
| the whole channel from a supply ramp, codes on the pins (transient) | <= 1 dB | 0.69 (ff_lowv) | 0.21 / 0.13 / 0.47 / 0.27 / 0.69 | met |
| common-mode loop phase margin | >= 55 deg | 58.0 (ss_hot) | 71.2 / 76.8 / 63.7 / 58.0 / 62.6 | met |
| model against transistors, every code (model) | <= 0.2 dB | 0.039 (ss_hot) | 0.016 / 0.021 / 0.018 / 0.039 / 0.023 | met |
| logic bench around the model (logic view, model) | 0 failures | 0 of 1440 checks | tt only | met |
| reset test (logic view, model) | 0 unknown outputs | 0 of 162 | tt only | met |
| flow: worst slack, slow / fast corner (flow) | >= 0 ns | 4.26 (slow) | 4.26 / 4.28 | met |
| flow: routing and antenna violations (flow) | 0 | 0 | 0 | met |

Gain at each code at tt, AC at 1 MHz ([CI], gain bench): 0.04, 2.96, 5.94, 8.88, 11.85, 14.83,
17.81, 20.80 dB. Full-swing HD3 (0.5 Vppd, every code, channel transient, [CI]): worst -53.1 dBc,
at code 0 at ss (-58.4 to -71.2 dBc at the other codes there), -71.7 at tt, -56.3 at ff_lowv.
Peaking above the 1 MHz gain, every code: at most 0.11 dB (ff_lowv).

The project's own rows (block budgets and review cases), [CI]:

| row | limit | tt / ss / ff / ss_hot / ff_lowv | view |
|---|---|---|---|
| r_x (ccii) | <= 1.5 ohm | 0.35 / 0.36 / 0.68 / 0.63 / 0.74 | extracted core |
| Rz/R_k error (rx_array, also at -40 and 125 C) | <= 1 % | 0.24 / 0.24 / 0.24 / 0.24 / 0.24 | extracted array |
| force-gate headroom at code 0, full output | >= 0 mV | 271 / 24 / 453 / 83 / 89 | extracted array |
| HD3 at 0.5 Vppd, every code | <= -50 dBc | -71.7 / -53.1 / -71.7 / -58.6 / -56.3 | extracted core and array |
| output buffer gain | >= 0.985 | 0.991 / 0.991 / 0.991 / 0.990 / 0.989 | schematic |
| decoder outputs wrong at mid-code, real array | 0 | 0 at every corner | schematic decoder, extracted array |
| decoder against its logic view, every code | 0 | 0 of 144 at every corner | schematic decoder, logic view |
| largest rise of the gain above 1 MHz, every code | <= 1 dB | 0.005 / 0.005 / 0.105 / 0.008 / 0.113 | extracted core and array |
| smallest step over 20 mismatch samples at ss | >= 2.7 dB | 2.873 (ss) | extracted core and array |
| the model's own gain against 3k dB (model) | <= 1 dB | 0.21 / 0.14 / 0.44 / 0.28 / 0.61 | model |

Planted faults, all caught in [CI]: the follower loop's pair gates swapped (review R1, schematic
and layout; row phase_margin), a mistyped centroid row in the input pair's layout (LVS,
signoff/ccii.toml), Rz on the kit's narrower poly device (the model's own gain,
model_gain_nominal), and the decoder's view reading its pins in reverse order (logic bench).

## 4. Curves

### Gain against frequency

![Gain against frequency at every code](img/gain_codes.png)

*Gain against frequency, codes 0 to 7, differential output over differential input, 1 pF a
side, from the gain bench's files of [CI] (gain, tt); extracted core and array.* The -3 dB
bandwidth at code 7 is 72.6 MHz at tt; no code rises more than 0.005 dB above its 1 MHz value
at tt. Above about 200 MHz all codes fall together, to a notch near 300 MHz. The low codes are
flat to within 0.4 dB up to 30 MHz at ss and 1.1 dB at ss_hot (gain bench at those corners on
the cells of a210cc7, extracted core and array; docs/design-notes.md, "Crossings").

### HD3 against output level

Code 7, a 1 MHz tone, the input set from the AC gain so that the differential output is 0.1,
0.2, 0.3, 0.5, 0.7 and 1.0 Vppd (benches/hd3_sweep.sp, the method of benches/hd3.sp), [SIM],
corner ss, extracted core and array:

| output (Vppd) | 0.10 | 0.20 | 0.30 | 0.50 | 0.70 | 0.98 |
|---|---|---|---|---|---|---|
| HD3 at ss (dBc) | -94.3 | -81.2 | -73.5 | **-62.9** | -53.7 | -40.9 |

At 0.5 Vppd the sweep agrees with the HD3 row's bench ([CI], -62.896 dBc at ss). At low levels
HD3 grows close to the 12 dB a doubling of a cubic term (13.1 dB from 0.1 to 0.2 Vppd), faster
above 0.3 Vppd (22 dB from 0.5 to 1 Vppd). HD3 stays under -50 dBc up to 0.7 Vppd; the 1 Vppd
point reaches 0.98 Vppd. HD2 stays under -110 dBc: the channel is symmetric and these runs have
no mismatch.

![HD3 against output level](img/hd3_level.png)

*HD3 and HD2 against differential output level, code 7, 1 MHz. [SIM] hd3_sweep, ss; extracted
core and array.*

### Step response

A differential step through the 100 ohm sources, a linear 1 ns input edge, outputs into 1 pF a
side, sized for a 0.1 V differential output step; times from the middle of the input edge,
settling to 1% and 0.1% of the step ([SIM] step, tt, extracted core and array):

| code | output step (mV) | gain (dB) | rise 10-90% (ns) | overshoot | settling to 1% (ns) | to 0.1% (ns) |
|---|---|---|---|---|---|---|
| 7 (21 dB) | 97.7 | 20.80 | 4.89 | none | 14.6 | 23.5 |
| 0 (0 dB) | 100.5 | 0.04 | 5.37 | none | 23.1 | 40.3 |

Code 7's rise agrees with its 72.6 MHz bandwidth (0.35 / 72.6 MHz = 4.8 ns). Code 0 rises to
about 88% in 4 ns, then creeps up over a shoulder near 6 ns: its Z capacitor (zcap, 6.25 pF)
puts a pole at Z a little below the zero that the Z stage copies from X's capacitance (sized so
that no corner peaks, section 3), and the pair leaves a slow tail. It settles more slowly than
code 7, with no overshoot.

![Step response at codes 7 and 0](img/step.png)

*Step response at codes 7 and 0, output less its initial level. [SIM] step, tt; extracted core
and array.*

### Offset

The input-referred offset at code 7 (inputs at 0.9 V through 100 ohm each; benches/offset.sp) in
30 fixed-seed mismatch samples at tt: sigma 2.85 mV (limit 4 mV), the same draw as the row's at
tt in [CI]. A sigma from 30 samples has a 95% upper bound near 1.34 times the estimate (3.8 mV).

![Offset histogram](img/offset_hist.png)

*Input-referred offset of 30 mismatch samples, code 7. [SIM] offset, tt, `--samples 30`;
extracted core and array.*

### Layout

![Conveyor core layout](img/layout_ccii.png)

*The conveyor core `ccii` (layout/ccii.tcl), 88 x 117 um, from the GDS that `signoff extract`
writes (`make png`).*

![Rx array layout](img/layout_rx_array.png)

*The Rx array `rx_array` (layout/rx_array.tcl), 420 x 142 um (`make png`).*

Remaking the pictures: run the [SIM] commands (and `signoff run signoff/redfern_vga.toml`, or
`signoff sim ... gain --corner tt`, for the gain files), then `make curves` with the folders as
variables (CURVE_GAIN, CURVE_HD3, CURVE_STEP, CURVE_NOISE, CURVE_OFFSET; the defaults are where
`signoff sim` leaves them). It fails when a file is missing and requires the layout pictures of
`make png`; it installs matplotlib into a venv under build/ with pip. CI does not run it.

## 5. The model's records

Records too long for CI come from the model: `make model-records MODEL_PARAMS=RUN/model_params.txt`
(docs/model-records.md, with pages at tt and ss). From the model, with the parameters of the
model bench at commit 5dc1ca6 (the same block benches and cells as [CI] but zcap, which the model
does not read): HD3 at 0.5 Vppd under -50 dBc at every code at tt and ss (worst code 7: -70.0
and -64.4 dBc; the transistors -71.7 and -63.1 in [CI]'s channel bench). Where the model is
wrong, recorded there: it has no term above the cubic, so above 0.5 Vppd it is optimistic
(-52.3 against -40.9 dBc at 1 Vppd, ss); and at code 0 at ss it misses the force gates'
headroom at full swing (the model -72 dBc, the channel -53.1 dBc in [CI]).

## 6. What is not met or not run

signoff/pending lists each with its figure and reason:
- the crossings beyond the five locked corners (make crossings, docs/crossings.md): the
  common-mode loop cold with high resistors and low capacitors, and the follower loop at the
  held peak at ss, 1.62 V, -40 C with high resistors and low capacitors, each with three recorded
  attempts (docs/design-notes.md, "Crossings");
- the Rx array's wire resistance (make rx-rc).
Stretch rows missed: bandwidth 60 MHz at ss (53.7) and ss_hot (31.9); HD3 -60 dBc at ss_hot
(-57.5). Not run: noise at ff, ss_hot and ff_lowv; step and HD3 sweeps at other corners.
