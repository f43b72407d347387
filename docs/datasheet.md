# redfern-vga: datasheet of one channel and the I/Q pair

A programmable-gain baseband amplifier on SKY130 for the I/Q receive path of a low-IF 2.4 GHz
radio: 0 to 21 dB of differential gain in 3 dB steps from three static pins (code k = 4 G2 +
2 G1 + G0, gain 3k dB), 1.62 to 1.98 V, -40 to 125 C. The gain is a resistor ratio, 2Rz/R_k,
carried by two CCII+ current conveyors (README.md has the block diagram). The conveyors' input
pairs and the common-mode OTA run on a constant-gm current from the bias cell (gm = ln 4 / R_S),
so the loops' crossovers follow a resistor and a capacitor, not the temperature.

**Views and runs.** Every figure says what made it:
- *extracted core and array*: ngspice on transistors, the conveyor core `ccii` and the Rx array
  `rx_array` as Magic extracts them (capacitance only, parallel fingers merged), the bias, zload,
  zcap, outbuf and decoder cells (and with them every power-down device) as schematics with
  estimated wire loads;
- *model*: the real-number SystemVerilog model (model/vga_model.sv) in Icarus, its parameters
  from the block benches at the same corner;
- *logic view* and *flow*: the decoder's SystemVerilog (rtl/decoder.sv) in Icarus, and its
  stock OpenROAD flow.

The runs, named below by their tags:
- **[CI]**: `.ci/run` on a clean clone of commit 63907ee (`signoff run` on every configuration
  in signoff/, empty HOME; SIGNOFF PASS on all three). Its figures are in
  `build/signoff/redfern_vga/spec/values.csv` and each bench's run folder; the model bench's
  block runs are under `build/signoff/redfern_vga/spec/model/CORNER/` (ccii, rx_array, zload,
  outbuf, ccii_pole, ccii_hd3_cK, gain, and channel at the slow corners).
- **[SIM]**: `signoff sim signoff/redfern_vga.toml BENCH --corner C` on commit 0cd175e, the cells
  before the power-down switches (off while the channel is up; the locked rows moved in the third
  digit between the two): noise at tt and ss_cold, gain, step and model at tt, hd3_sweep and model
  at ss_cold, and offset at tt with `--samples 30 -j 2`. Noise at tt on commit 71ed942 (with the
  switches) read the same: 10.61 nV/rtHz at 1 MHz, 56.9 uV over the band.
- **[PD]**: `signoff sim signoff/redfern_vga.toml BENCH --corner C [--at ...]` on commit 71ed942
  (the cells of [CI]) and 1460c57 (the same cells): the ends of the ranges no locked corner has,
  and a wake after a supply ramp held in power-down (a variant of benches/wake.sp, not committed).
- **[MM]**: `signoff sim signoff/redfern_vga.toml rx_array --corner tt --samples 10 -j 2` on
  commit c9f8e5c (the Rx array and its bench as in [CI]: only comments changed since).
- **[X]**: `make crossings` on the cells of commit d7f8653 (docs/crossings.md), the present cells without the power-down switches (not rerun):
  each block's shortest bench once at each of 14 crossings beyond the locked corners.

Corners (signoff/corners.toml): tt 27 C 1.8 V; ss_cold ss -40 C 1.62 V (high resistors, low
capacitors); ff_cold ff -40 C 1.98 V (high resistors, low capacitors); ss_hot ss 125 C 1.62 V
(low resistors, high capacitors); ff_lowv ff 125 C 1.62 V (high resistors, low capacitors).
Figures are given in that order unless a corner is named.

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
| pole | the model's pole at 1 MHz | ccii_pole, bw_c7_mhz (the two conveyors at code 7 with the drawn array and the real Z side; review R25) |

Terms in dB at codes 0 and 7, [CI], extracted core and array (the block benches) and model; the
three last lines are gains less 3k dB: the terms' sum, the model's, and the transistor channel's
own (the gain bench in the model's run):

| term | tt c0 / c7 | ss_cold c0 / c7 | ff_cold c0 / c7 | ss_hot c0 / c7 | ff_lowv c0 / c7 |
|---|---|---|---|---|---|
| voltage transfer | +0.000 / +0.000 | -0.001 / -0.001 | +0.000 / +0.000 | +0.001 / +0.001 | +0.000 / +0.000 |
| r_x against R_k | -0.003 / -0.032 | -0.003 / -0.029 | -0.003 / -0.030 | -0.005 / -0.051 | -0.007 / -0.074 |
| switch resistance | +0.006 / +0.001 | +0.038 / +0.006 | +0.004 / +0.001 | +0.011 / +0.004 | +0.010 / +0.003 |
| current transfer | +0.312 / +0.107 | +0.382 / +0.174 | +0.492 / +0.172 | +0.282 / +0.097 | +0.349 / -0.021 |
| resistor ratio | +0.000 / +0.008 | -0.000 / +0.008 | -0.000 / +0.008 | +0.000 / +0.008 | +0.000 / +0.008 |
| Z side | -0.217 / -0.217 | -0.191 / -0.191 | -0.320 / -0.320 | -0.215 / -0.215 | -0.490 / -0.490 |
| buffer | -0.075 / -0.075 | -0.081 / -0.081 | -0.068 / -0.068 | -0.094 / -0.094 | -0.097 / -0.097 |
| pole (1 MHz) | -0.001 / -0.001 | -0.001 / -0.001 | -0.000 / -0.000 | -0.002 / -0.002 | -0.001 / -0.001 |
| **sum of the terms** | +0.022 / -0.209 | +0.143 / -0.115 | +0.105 / -0.237 | -0.022 / -0.251 | -0.236 / -0.671 |
| **model** (simulated) | +0.022 / -0.210 | +0.143 / -0.120 | +0.105 / -0.238 | -0.022 / -0.258 | -0.236 / -0.680 |
| **transistors** | +0.029 / -0.214 | +0.151 / -0.122 | +0.117 / -0.244 | +0.009 / -0.245 | -0.222 / -0.675 |

("model" is the model's own gain at 1 MHz from its tone in Icarus; it differs from the sum of
the terms by at most 0.009 dB, at code 7 at ff_lowv; that difference is not traced.)

Reading the budget:
- **Voltage transfer** is nil (alpha within 1e-4 of 1 at every corner): the pair's loop gain.
- **r_x against R_k** grows with code, as R_k falls: r_x is 0.33 ohm at tt and 0.91 at ff_lowv
  (row r_x, [CI]) against R_7 = 178 ohm at tt (160 to 214 ohm over the corners), at most -0.07
  dB (ff_lowv, code 7). The budget plan allowed 0.15 dB.
- **Switch resistance** is small because of the Kelvin connection: the force gate at code 0 is
  187 ohm at ss_cold (rx_array rf0_ohm, [CI]), 8.5% of R_0 there, yet its term is +0.038 dB; the
  sense gates' share (kelvin_err_pct) is under 2e-4 %.
- **Current transfer and the Z side** are the two largest terms and pull opposite ways: both are
  the finite output conductances of the output stages. M6 copies the current X's own conductance
  draws (beta_k above 1, largest at code 0 where X swings most: i_z/i_x 1.035 at tt to 1.058 at
  ff_lowv, ccii izix_c0), and the Z stage's output resistance in parallel with Rz lowers R_z.
  Their sum at code 0, +0.10 dB at tt, +0.19 at ss_cold and -0.14 dB at ff_lowv, is most of the
  channel's gain error there.
- **Resistor ratio, systematic**: the legs' unit counts round 2 x 10^(-3k/20) to within 0.24%
  (code 2, a single unit: +0.021 dB; row rz_rk_ratio 0.237 to 0.242% over the corners, [CI]).
- **Resistor ratio, random (mismatch)**: over 10 fixed-seed mismatch samples at tt ([MM]), the
  largest Rz/R_k error over the legs reads 0.25 to 0.60% (sigma 0.12%), at most 0.05 dB; R_0
  and R_7 spread by sigma 0.19% and 0.10%. The gain steps under mismatch (20 samples at
  ss_cold, [CI], row step_min_mismatch): the smallest step 2.872 dB (limit 2.7, sample 14).
- **Buffer** -0.07 to -0.10 dB, the follower's gain 0.989 to 0.992 (row buffer_gain).
- **Model against transistors** ([CI], row model): 0.007 / 0.008 / 0.012 / 0.031 / 0.014 dB,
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
channel's own is 68.7 MHz at tt ([CI]), and the noise above 30 MHz is not in these figures.

[SIM], extracted core and array:

| figure | tt (1.8 V, 27 C) | ss_cold (1.62 V, -40 C) |
|---|---|---|
| gain at 1 MHz, from .noise (dB) | 20.79 | 20.89 |
| input-referred density at 1 MHz (nV/rtHz) | **10.61** | **11.27** |
| input-referred density at 10 kHz / 100 kHz (nV/rtHz) | 41.5 / 16.8 | 45.9 / 18.5 |
| integrated input-referred noise, 10 kHz to 30 MHz (uV rms) | **56.9** | **58.7** |

Contributions by group, input-referred, from ngspice's per-device noise (`pts_per_summary`): the
density at 1 MHz, and the share of the integrated noise power over the band. benches/measure.py
places each device in its group from the run's netlist (its connections, so the same rule holds
on the schematic and on the extraction) and fails unless the groups add up to the totals within
1%.

| group | devices | tt, 1 MHz (nV/rtHz) | tt, share of band power | ss_cold, 1 MHz (nV/rtHz) | ss_cold, share |
|---|---|---|---|---|---|
| input pairs | M1, M2 of both conveyors | 7.07 | 45.2% | 6.46 | 35.4% |
| first-stage mirrors | M3, M4 (PMOS, gate D1) | 5.13 | 20.0% | 5.11 | 18.8% |
| output stages, 0.5 mA sources | M5, M6 and their cascodes Mc5, Mc6 | 2.03 | 3.3% | 2.23 | 3.5% |
| output stages, 0.5 mA sinks | X and Z sinks (VCN cascodes, VBN and CMC units) | 4.45 | 9.3% | 5.34 | 11.0% |
| Rz loads | the two 1 kohm res_high_po units | 0.51 | 0.26% | 0.47 | 0.21% |
| selected leg R_7 | its res_high_po units | 1.71 | 2.7% | 1.59 | 2.2% |
| Rx array switches | mostly the selected leg's sense gates | 1.96 | 3.4% | 4.30 | 15.4% |
| 100 ohm sources | the bench's RSP, RSN | 1.82 | 3.1% | 1.60 | 2.2% |
| output buffers | both source followers | 1.29 | 0.34% | 1.30 | 0.30% |
| rest of the conveyors | first-stage cascodes, tail and its gm-unit feed, cascode bias | 0.46 | 12.4% | 0.44 | 10.9% |
| common-mode loop, bias, decoder, zcap, bench | | < 0.01 | < 0.01% | < 0.01 | < 0.01% |

- **The resistors contribute.** The selected leg R_7 sits in series with the input between the
  two X nodes and gives its full thermal noise: 1.71 nV/rtHz at tt against sqrt(4kT R_7) = 1.72
  nV/rtHz with R_7 = 177.9 ohm ([CI], rx_array r7_ohm); 1.59 at ss_cold, where R_7 is 196.6 ohm
  (high resistors) at -40 C. So the kit's res_high_po makes thermal noise in `.noise`; the bench
  checks it on every run (it fails if the leg gives under half of 4kT R_7, or if the 100 ohm
  sources do not give 4kT x 200 ohm within 5%). The Rz loads give about 0.5 nV/rtHz: each
  unit's thermal noise at its Z node, divided by the gain.
- **The sense gates** of the selected leg carry no current but sit between the leg's end and the
  conveyor's M1 gate: their channel resistance's thermal noise adds to the input. At ss_cold
  (slow, cold, 1.62 V) their on-resistance is highest and the switches give 15% of the band's
  noise power.
- **The input pairs and the first-stage mirrors** dominate at 1 MHz, as white noise: the pairs'
  share of the density squared at 1 MHz (44% at tt) is their share of the band. The pair's gm
  is held by the constant-gm bias, so its density moves little between tt and ss_cold (7.07 and
  6.46 nV/rtHz).
- **Flicker noise** lifts the density below about 300 kHz. The rest of the conveyors give 0.46
  nV/rtHz at 1 MHz but 12.4% of the band power at tt, so nearly all of theirs lies at low
  frequency; the sinks' share of the band (9.3%) also exceeds their share at 1 MHz.
- The architecture's plan was 8 nV/rtHz at 1 MHz; the estimate is 10.61 at tt (the specification
  sets no noise limit). Not run: ff_cold, ss_hot and ff_lowv, and noise under mismatch.

![Input-referred noise density at code 7](img/noise_density.png)

*Input-referred noise density at code 7, 10 kHz to 30 MHz, from .noise (an estimate). [SIM]
noise, tt; extracted core and array.*

## 3. Results

The specification's rows (the specification, Acceptance), [CI], extracted core and array unless
the row says otherwise; the worst corner is named.

| row | limit | worst | tt / ss_cold / ff_cold / ss_hot / ff_lowv | status |
|---|---|---|---|---|
| gain error, every code (AC, 1 MHz) | <= 1 dB | 0.67 (ff_lowv) | 0.21 / 0.15 / 0.24 / 0.24 / 0.67 | met |
| step between codes, smallest | >= 2.7 dB | 2.87 (ff_lowv) | 2.92 / 2.92 / 2.89 / 2.93 / 2.87 | met |
| step between codes, largest | <= 3.3 dB | 2.99 (tt) | 2.99 / 2.99 / 2.99 / 2.98 / 2.97 | met |
| -3 dB bandwidth at 21 dB | >= 30 MHz | 42.6 (ss_hot) | 68.7 / 57.4 / 93.0 / 42.6 / 69.7 | met (stretch 60 MHz missed at ss_cold and ss_hot) |
| HD3, 0.5 Vppd out, 1 MHz, 21 dB, slow corners at 1.62 V | <= -50 dBc | -57.4 (ss_hot) | -59.9 / -57.4 (ss_cold / ss_hot) | met (stretch -60 missed at both) |
| input offset sigma, 21 dB, 30 mismatch samples a corner | <= 4 mV | 3.37 (ss_cold) | 3.01 / 3.37 / 3.18 / 2.88 / 2.81 | met |
| follower-loop phase margin, every code, both modes, no leg, code 0 held at the full-output peak and trough | >= 55 deg | 62.5 (ss_hot) | 71.0 / 66.3 / 75.7 / 62.5 / 66.4 | met |
| supply power, one channel | <= 10 mW | 7.53 (tt) | tt only | met |
| the whole channel from a supply ramp, codes on the pins (transient) | <= 1 dB | 0.71 (ff_lowv) | 0.21 / 0.13 / 0.24 / 0.27 / 0.71 | met |
| common-mode loop phase margin | >= 55 deg | 63.1 (ss_hot) | 73.2 / 74.5 / 71.6 / 63.1 / 66.1 | met |
| model against transistors, every code (model) | <= 0.2 dB | 0.031 (ss_hot) | 0.007 / 0.008 / 0.012 / 0.031 / 0.014 | met |
| logic bench around the model, PD included (logic view, model) | 0 failures | 0 of 1472 checks | tt only | met |
| reset test (logic view, model) | 0 unknown outputs | 0 of 162 | tt only | met |
| flow: worst slack, slow / fast corner (flow) | >= 0 ns | 4.26 (slow) | 4.26 / 4.28 | met |
| flow: routing and antenna violations (flow) | 0 | 0 | 0 | met |

Gain at each code at tt, AC at 1 MHz ([CI], gain bench): 0.03, 2.95, 5.93, 8.87, 11.84, 14.82,
17.80, 20.79 dB. Full-swing HD3 (0.5 Vppd, every code, channel transient, [CI]): worst -51.6 dBc,
at code 0 at ss_cold, -70.9 at tt, -55.1 at ff_lowv. Peaking above the 1 MHz gain, every code,
with the selected code's zcap centres where its pull-downs hold them (gain bench): at most
0.19 dB (ff_lowv). Right after the pins change into one of codes 0 to 3, the new code's centres
still sit at the Z level, and until its pull-downs have taken them down the response peaks by
several dB near 130 MHz at the fast, hot, low-supply corners: over the 1 dB peaking row there,
for that time (not measured in CI; signoff/pending). The 1 MHz gain does not move.

The project's own rows (block budgets and review cases), [CI]:

| row | limit | tt / ss_cold / ff_cold / ss_hot / ff_lowv | view |
|---|---|---|---|
| r_x (ccii) | <= 1.5 ohm | 0.33 / 0.33 / 0.34 / 0.47 / 0.91 | extracted core |
| Rz/R_k error (rx_array, also at -40 and 125 C) | <= 1 % | 0.24 at every corner (0.237 to 0.242) | extracted array |
| force-gate headroom at code 0, full output | >= 0 mV | 271 / 24 / 453 / 83 / 89 | extracted array |
| HD3 at 0.5 Vppd, every code | <= -50 dBc | -70.9 / -51.6 / -74.9 / -57.7 / -55.1 | extracted core and array |
| output buffer gain | >= 0.985 | 0.991 / 0.991 / 0.992 / 0.989 / 0.989 | schematic |
| decoder outputs wrong at mid-code, real array | 0 | 0 at every corner | schematic decoder, extracted array |
| decoder against its logic view, every code | 0 | 0 of 144 at every corner | schematic decoder, logic view |
| largest rise of the gain above 1 MHz, every code, the selected code's zcap centres where its pull-downs hold them, the other codes' at their Z level | <= 1 dB | 0.005 / 0.078 / 0.004 / 0.006 / 0.189 | extracted core and array |
| smallest step over 20 mismatch samples at ss_cold | >= 2.7 dB | 2.872 (ss_cold) | extracted core and array |
| the model's own gain against 3k dB (model) | <= 1 dB | 0.21 / 0.14 / 0.24 / 0.26 / 0.68 | model |
| the model's code-7 -3 dB bandwidth against the channel's (model) | <= 10 % | 0.11 / 0.16 / 0.11 / 0.17 / 0.11 | model against extracted core and array |
| the model's HD3 per code at 0.5 Vppd against the channel transient's, worst code (model) | <= 3 dB | 0.63 / 0.30 (ss_cold / ss_hot) | model against extracted core and array |
| constant-gm loop current 3 us after release from its off rails (startup) | >= 20 uA | 49.5 / 33.0 / 41.5 / 64.7 / 52.0 | schematic bias, extracted core and array |
| current in power-down, VDD and VCMREF, the IREF source apart (pd) | <= 1 uA at tt | 0.015 at tt (row); 0.0005 / 0.003 / 0.45 / 12.2 at ss_cold / ff_cold / ss_hot / ff_lowv (stretch row: printed, missed at ff_lowv) | extracted core and array |
| both outputs in power-down (pd) | <= 10 mV | 0.0003 / 0.00001 / 0.00001 / 0.03 / 0.49 | extracted core and array |
| wake, codes 0 and 7 (wake) | <= 2 us | 0.93 / 1.05 / 0.93 / 0.90 / 0.85 | extracted core and array |
| I/Q gain difference sigma, 2 MHz, codes 0 / 2 / 7, 30 samples (iq_match) | <= 0.15 dB | worst 0.122 (ss_cold, code 2); section 5 | extracted cores and arrays |
| I/Q phase difference sigma, 2 MHz, codes 0 / 2 / 7, 30 samples (iq_match) | <= 0.25 deg | worst 0.149 (ss_cold, code 7); section 5 | extracted cores and arrays |

Planted faults, all caught in [CI]: the follower loop's pair gates swapped (review R1, schematic
and layout; row phase_margin), the constant-gm loop's start-up left out (review R23; rows
startup and wake, two entries of one patch), one power-down switch left out (the reference
divider's foot; row pd_current), a mistyped centroid row in the input pair's layout (LVS,
signoff/ccii.toml), Rz on the kit's narrower poly device (the model's own gain,
model_gain_nominal), and the decoder's view reading its pins in reverse order (logic bench).

Margins aimed at beyond the limits ([CI] at the locked corners, [X] at the crossings):
- both loops at least 60 deg: the common-mode loop met everywhere (63.1 deg at ss_hot; at least
  63.6 at the crossings); the follower loop met at the locked corners (62.5 at ss_hot) and
  missed at one crossing, 59.8 deg at ss_ll_cold (ss, -40 C, 1.62 V, low resistors and low
  capacitors: with gm = ln 4 / R_S, the crossover goes as 1 / (R C) and is highest there);
- code-7 bandwidth at least 45 MHz: missed at ss_hot (42.6 MHz) and at the crossings ss_hh_hot
  (42.8), sf_cold_lowv (44.1) and ss_rl_cold (44.7); the 60 MHz stretch row is missed at
  ss_cold (57.4) and ss_hot, and at four crossings;
- HD3 at code 7 at most -55 dBc at both slow corners: met (-59.9 / -57.4 dBc);
- power at most 8.5 mW at tt: met (7.53 mW).

## 4. Power-down and wake

Pin PD (1 = down, a static CMOS level like G0..G2). In power-down the bias cell shunts IREF's
50 uA to VSS at its pin (the bench's source stays on), holds VBN and VCN at VSS and VBG at VDD,
stops the constant-gm loop and keeps its start-up armed; zload holds CMC and both Z nodes at VSS
and opens both dividers' feet (the reference divider draws nothing from VCMREF); each buffer
holds its source's gate at VDD and its output at VSS. The decoder keeps its code (static CMOS).
Benches pd and wake, [CI] unless named, extracted core and array with the power-down devices in
the schematic cells:

| figure | tt / ss_cold / ff_cold / ss_hot / ff_lowv |
|---|---|
| current in power-down from VDD and VCMREF together, IREF source apart (uA; row at tt: <= 1) | 0.015 / 0.0005 / 0.003 / 0.45 / 12.2 |
| of it from VCMREF (uA) | 1.6e-6 / 1.1e-6 / 1.1e-6 / 5.3e-5 / 2.9e-4 |
| outputs in power-down (mV; row <= 10) | 0.0003 / 0.00001 / 0.00001 / 0.03 / 0.49 |
| wake: output common mode within 10 mV of VCMREF, worst of codes 0 and 7 (us) | 0.53 / 0.65 / 0.55 / 0.47 / 0.40 |
| wake: 2 MHz gain within 0.1 dB of the powered-up gain, worst of codes 0 and 7 (us; row <= 2) | 0.93 / 1.05 / 0.93 / 0.90 / 0.85 |
| gain 5 us after the wake less the powered-up gain, code 0 / code 7 (dB) | +0.0005 / +0.0004 / +0.0004 / +0.0018 / +0.0022; code 7 within 0.0013 |

The wake bench starts from the powered-down operating point and holds nothing; PD falls with a
1 ns edge through 100 ohm, and a 2 MHz tone (0.1 Vppd out) runs throughout. The gain's settling
time is the end of the last one-cycle window whose gain is out of the band, so it reads up to one
cycle (0.5 us) late; the common mode's is point by point. At the ends of the ranges no locked
corner has ([PD]): the wake 1.03 us at ss_cold and 0.90 us at ss_hot with VDD at 1.98 V; after a
supply ramp held in power-down (VDD and IREF ramped over 5 us, PD falling at 7 us) 1.05 us at
ss_cold and 0.85 us at ff_lowv; the power-down current 19.3 uA at ff, 125 C, 1.98 V. Hot and
fast the current is the off-state leakage of the lvt devices on VBG (one of them copied fivefold
into each conveyor's tail) and of the buffers' 2000 um sources; the row holds it at tt. The
model's wake is its own (docs/model.md): 1.6 us to the same bands, slower than the channel at
every corner.

## 5. The I/Q pair

cells/vga_iq.spice: two channels, I and Q, sharing G0..G2, PD and VCMREF, each with its own IREF
(IREFI, IREFQ). benches/iq_match.sp drives both with the same input, as the channel benches drive
one, and reads each channel's gain and the I - Q gain and phase at 2 MHz at codes 0, 2 and 7;
[CI], 30 fixed-seed mismatch samples at each corner, cores and arrays extracted:

| corner | code | gain sigma, I / Q (dB) | gain difference sigma (dB; row <= 0.15) | phase difference sigma (deg; row <= 0.25) | image rejection at 3 sigma (dB) |
|---|---|---|---|---|---|
| tt | 0 | 0.073 / 0.078 | 0.099 | 0.034 | 35.2 |
| tt | 2 | 0.077 / 0.076 | 0.106 | 0.038 | 34.6 |
| tt | 7 | 0.071 / 0.077 | 0.098 | 0.082 | 35.2 |
| ss_cold | 0 | 0.084 / 0.090 | 0.115 | 0.071 | 33.8 |
| ss_cold | 2 | 0.088 / 0.089 | 0.122 | 0.070 | 33.3 |
| ss_cold | 7 | 0.082 / 0.091 | 0.114 | 0.149 | 33.8 |
| ss_hot | 0 | 0.052 / 0.054 | 0.069 | 0.038 | 38.3 |
| ss_hot | 2 | 0.056 / 0.052 | 0.076 | 0.041 | 37.5 |
| ss_hot | 7 | 0.050 / 0.054 | 0.068 | 0.096 | 38.3 |

Image rejection at 3 sigma: IRR = 10 log10(4 / (eps^2 + theta^2)), eps = 10^(3 sigma_dG / 20) - 1,
theta = 3 sigma_dphi in radians; at least 33.3 dB (ss_cold, code 2), against the aim of 30 dB.
The gain term sets it (the phase term is at most 4% of the sum, at code 7). Each channel's gain spreads alike
at every code (the M5/M6 copy, review R24), and I - Q is about sqrt 2 of it. The phase
difference grows at code 7 (the spread of each channel's pole: 2 MHz against 43 to 93 MHz).
The mean differences over the samples are within 0.03 dB and 0.01 deg. A sigma from 30 samples
has a 95% upper bound of about 1.34 times itself: 0.16 dB at ss_cold, code 2, over the row's
0.15 dB. Power is stated per channel (the row, 7.53 mW at tt, is one channel's); the pair draws
two channels' power and is not simulated as such. The pair is not drawn.

## 6. Curves

### Gain against frequency

![Gain against frequency at every code](img/gain_codes.png)

*Gain against frequency, codes 0 to 7, differential output over differential input, 1 pF a
side, from the gain bench's files of [SIM] (gain, tt; the same figures as [CI]'s gain bench at
tt); extracted core and array.* The -3 dB bandwidth at code 7 is 68.7 MHz at tt; no code rises
more than 0.005 dB above its 1 MHz value at tt. Above about 200 MHz all codes fall together, to
a notch near 300 MHz. Read from [CI]'s gain files at every corner: at 30 MHz the low codes sit
0.1 to 1.2 dB under their 1 MHz gain (code 0: -1.18 dB at tt, -0.10 at ss_cold, -1.10 at
ff_cold, -1.08 at ss_hot, -0.72 at ff_lowv): zcap's capacitor per code puts a pole at Z a little
under the zero the Z stage copies from X's capacitance, sized so that no corner peaks. Every
code's -3 dB frequency lies above code 7's at each corner (the bench's sweep, 10 points a
decade).

### HD3 against output level

Code 7, a 1 MHz tone, the input set from the AC gain so that the differential output is 0.1,
0.2, 0.3, 0.5, 0.7 and 1.0 Vppd (benches/hd3_sweep.sp, the method of benches/hd3.sp), [SIM],
corner ss_cold, extracted core and array:

| output (Vppd) | 0.10 | 0.20 | 0.30 | 0.50 | 0.70 | 0.98 |
|---|---|---|---|---|---|---|
| HD3 at ss_cold (dBc) | -93.1 | -80.0 | -72.0 | **-59.9** | -49.8 | -39.5 |

At 0.5 Vppd the sweep agrees with the HD3 row's bench ([CI], -59.91 dBc at ss_cold). At low
levels HD3 grows close to the 12 dB a doubling of a cubic term (13.1 dB from 0.1 to 0.2 Vppd),
faster above 0.3 Vppd (20.4 dB from 0.5 to 1 Vppd). HD3 reaches -50 dBc near 0.7 Vppd (-49.8 at
0.70); the 1 Vppd point reaches 0.98 Vppd. HD2 stays under -110 dBc: the channel is symmetric
and these runs have no mismatch.

![HD3 against output level](img/hd3_level.png)

*HD3 and HD2 against differential output level, code 7, 1 MHz. [SIM] hd3_sweep, ss_cold;
extracted core and array.*

### Step response

A differential step through the 100 ohm sources, a linear 1 ns input edge, outputs into 1 pF a
side, sized for a 0.1 V differential output step; times from the middle of the input edge,
settling to 1% and 0.1% of the step ([SIM] step, tt, extracted core and array):

| code | output step (mV) | gain (dB) | rise 10-90% (ns) | overshoot | settling to 1% (ns) | to 0.1% (ns) |
|---|---|---|---|---|---|---|
| 7 (21 dB) | 97.7 | 20.80 | 5.33 | none | 15.2 | 24.3 |
| 0 (0 dB) | 100.5 | 0.04 | 5.35 | none | 23.1 | 40.4 |

Code 7's rise agrees with its 68.7 MHz bandwidth (0.35 / 68.7 MHz = 5.1 ns). Code 0 rises to
about 88% in 4 ns, then creeps up over a shoulder near 6 ns: its Z capacitor (zcap, 6.25 pF)
puts a pole at Z a little below the zero that the Z stage copies from X's capacitance, and the
pair leaves a slow tail. It settles more slowly than code 7, with no overshoot.

![Step response at codes 7 and 0](img/step.png)

*Step response at codes 7 and 0, output less its initial level. [SIM] step, tt; extracted core
and array.*

### Offset

The input-referred offset at code 7 (inputs at 0.9 V through 100 ohm each; benches/offset.sp) in
30 fixed-seed mismatch samples at tt ([SIM], the cells before the power-down switches): sigma
2.91 mV (limit 4 mV); the samples range from -5.6 to +8.4 mV. [CI] draws the row's samples on
the present netlist, whose added devices change the draw: 3.01 mV at tt, 3.37 at ss_cold. A sigma
from 30 samples has a 95% upper bound near 1.34 times the estimate (4.0 mV at tt; 4.5 mV for
ss_cold's 3.37).

![Offset histogram](img/offset_hist.png)

*Input-referred offset of 30 mismatch samples, code 7. [SIM] offset, tt, `--samples 30`;
extracted core and array.*

### Layout

![Conveyor core layout](img/layout_ccii.png)

*The conveyor core `ccii` (layout/ccii.tcl), 88 x 117 um, from the GDS that `signoff extract`
writes (`make png`).*

![Rx array layout](img/layout_rx_array.png)

*The Rx array `rx_array` (layout/rx_array.tcl), 420 x 142 um (`make png`).*

Remaking the pictures: run the [SIM] commands (gain, hd3_sweep, step, noise, offset), then `make
curves` with the folders as variables (CURVE_GAIN, CURVE_HD3, CURVE_STEP, CURVE_NOISE,
CURVE_OFFSET; the defaults are where `signoff sim` leaves them). It fails when a file is missing
and requires the layout pictures of `make png`; it installs matplotlib into a venv under build/
with pip. CI does not run it.

## 7. The model's records

Records too long for CI come from the model: `make model-records MODEL_PARAMS=RUN/model_params.txt`
(docs/model-records.md, with pages at tt and ss_cold), with the parameters of `signoff sim
signoff/redfern_vga.toml model --corner C` in a clean clone of commit 63907ee (the cells and the
model of [CI]). From the model: HD3 at 0.5 Vppd under -50 dBc at every code at tt and ss_cold
(worst -70.6 dBc at tt, code 7; -51.7 at ss_cold, code 0, where the transistor channel reads
-51.6 in [CI]'s channel bench). Where the model is wrong, recorded there: its cubic per code is a
fit at 0.5 Vppd and it has no term above the cubic, so above 0.5 Vppd it is optimistic (-47.5
against -39.5 dBc at 1 Vppd at code 7, ss_cold; the transistors' curve from [SIM]); it has no
output-side clip; and its wake is its own time constant (section 4).

## 8. What is not met or not run

signoff/pending lists each with its figure and reason:
- the one binding miss of the crossings ([X], docs/crossings.md): full-output HD3 at code 0 at
  sf_cold_lowv (sf, 1.62 V, -40 C, low resistors, high capacitors), -47.85 dBc against -50, with
  three recorded attempts (docs/design-notes.md, "Loops held over temperature");
- the Rx array's wire resistance (make rx-rc);
- the peaking just after a change into codes 0 to 3 at the fast, hot, low-supply corners, while
  the new code's zcap centres are still at the Z level (section 3); no bench of the project
  reads that state, so the row gives no figure of its own run.

Aims (architecture budgets, not rows) missed: code-7 bandwidth 45 MHz at ss_hot (42.6) and at
the crossings ss_hh_hot (42.8), sf_cold_lowv (44.1) and ss_rl_cold (44.7); the follower loop's
60 deg at the crossing ss_ll_cold (59.8). Stretch rows missed: bandwidth 60 MHz at ss_cold (57.4)
and ss_hot (42.6); HD3 -60 dBc at ss_cold (-59.9) and ss_hot (-57.4); the power-down current at
most 1 uA at every corner, missed at ff_lowv (12.2 uA, leakage; the row holds tt, 0.015 uA).

Seen and not mended (docs/design-review.md): the follower loop's gain margin is 2.1 dB in its
no-leg case at ff_cold (3.1 dB at the held peak; no row holds it); at ss_cold's full-output peak
the conveyor's Mc2 sits 30 mV under its Vdsat (docs/stack.md), which the full-swing HD3 at code 0
shows (-51.6 dBc, limit -50); the common-mode loop's crossover still moves with temperature (46
against 23 MHz at ss_cold and ss_hot) with its margin held; the ncb feed's current moves 4.5%
with the signal at ss_hot; the offset sigma at ss_cold (3.37 mV from 30 samples) has a 95% upper
bound of 4.5 mV, over the limit of 4; the I/Q gain difference's sigma at ss_cold (0.122 dB at
code 2 from 30 samples) has one of about 0.16 dB, over the row's 0.15; the power-down current
hot and fast (section 4), whose leakage paths are the lvt devices on VBG and the buffers'
sources.

Not run: noise at ff_cold, ss_hot and ff_lowv, and noise under mismatch; step and HD3 sweeps at
other corners; offset, HD3 at code 7 and power at the crossings; the crossings on the cells with
the power-down switches; power-down and wake at the crossings; the I/Q pair at ff_cold and
ff_lowv, and a second mismatch draw of it; a second mismatch draw of the offset and steps on
these cells; the pair's power as such.
