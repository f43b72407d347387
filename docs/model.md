# The real-number model

`model/vga_model.sv` (Icarus, `iverilog -g2012`) models one channel: gain per code, one pole,
an input-referred offset, a cubic term per code, clipping and power-down. Its header gives the equations; in short,
per code k

    G_k = alpha beta_k 2 R_z A_buf / (R_k + 2 r_x),   beta_k = b + g_x (R_k/2 + R_f,k)

with alpha, r_x the conveyor's voltage transfer and X resistance, R_k the resistance between
the sensed leg ends (the Kelvin-sensed leg the conveyors' loops hold), beta_k the current that
the Z stage copies per unit of leg current (M6 copies M5's, which includes what X's own
conductance g_x draws as X swings by R_k i_x / 2 plus the force gate's R_f,k i_x), R_z the Z
load per side as the zload bench sees it (Rz with the Z side's output resistance), A_buf the
output buffer's gain. Then one pole, the cubic a side (u the Z excursion, w0 = 2 pi 1 MHz)

    v_out = A_buf (u + (k3 + k3x_k) u^3 + k3xq_k / (3 w0) d(u^3)/dt)

(k3 the buffer's, k3x_k + j k3xq_k the cubic at Z at code k and 1 MHz, one complex figure a code;
with several legs, not a state of the decoder, the lowest-resistance leg m's scaled by
(R_m + 2 r_x) / (R_eq + 2 r_x), R_eq the parallel resistance of the selected legs), a clip of each
leg end at +/- vclip about 0.9 V, and power-down: with pd high both outputs at 0 V; after pd
falls v_outp,n = w (vocm +/- v_out) with dw/dt = (1 - w) / TWAKE.

## Where each parameter comes from (model/model_bench.py, derive_params)

All from block benches at the same corner, run by the command bench on the run's header and
netlist (the conveyor core and the Rx array as extracted); none from the channel.

| parameter | bench, figure | why |
|---|---|---|
| alpha | ccii, vxvy_open | X/Y at 1 MHz, X open |
| r_x | ccii, rx_ohm | X resistance (10 kHz) |
| b, g_x | ccii, izix_c0 and izix_c7 (loads 1000 and 89.15 ohm on X) | izix = b + g_x R_L: the slope is X's own conductance, which M6 copies |
| R_k, R_f,k | rx_array, rK_ohm, rfK_ohm | sensed leg, force gate |
| R_z | zload, rz_diff_ohm / (2 gain_1mhz) | the Z load per side as the bench sees it |
| A_buf | outbuf, gain_1mhz | |
| k3 | outbuf, gain_lo, gain_1mhz, gain_hi (OUT at 0.975, 1.1, 1.225 V) | the slope A_buf (1 + 3 k3 u^2): k3 = A_buf (g_hi + g_lo - 2 g_mid) / (6 h^2) |
| k3xK, k3xqK | ccii_hd3 at code K: 4 P3 / P1^3 of the Z excursion a side, real and imaginary parts | the two conveyors with the drawn array at code K and the real Z side (vga_core, ideal selects), 1 MHz, the input for 0.5 Vppd out (0.125 V / G_K from the figures above); the last four of five cycles |
| fp | ccii_pole, its -3 dB frequency (as measure.py reads the gain bench's bw_mhz) | the two conveyors at code 7 with the drawn array and the real Z side (vga_core, ideal selects): the follower loops on the array's capacitance, the copy of X's capacitive current into Z and zcap's pole on it, the buffers and their loads (review R25; the ccii bench's bw_c7_mhz read 0 to 42% under the channel). Every code shares it |
| TWAKE | none: the model's own, 350 ns | the wake after pd falls; the architecture's bound (10 mV and 0.1 dB at 2 us) with margin: 3.6 mV and 0.029 dB at 2 us; slower than the channel's wake bench at every corner (see Power-down) |
| vclip | rx_array, 0.125 V + xhead_mv | the leg end's room at code 0 with 125 uA in the force gate |
| vos | 0 | the two cores' systematic offsets (ccii off_x0_mv, one core) are alike and cancel; the mismatch offset is the offset row's |
| vocm | zload, vocm_v | |

The cubic per code (design notes, "The cubic per code"). Up to commit 5d10644 the model took the
conveyor's cubic at code 7 from a one-conveyor bench and scaled it to the other codes by the X
loop's law; at ss_cold that read 19 dB under the channel at code 0 and 4 to 6 dB off at codes 1
to 5. At full output the low codes' cubic at Z is mostly the force gates': their drop is
strongly nonlinear in the leg-end level (the PMOS carries the top of the swing, the NMOS the
bottom), so X swings with a third harmonic (-34 dBc at ss_cold, code 0), which M6 copies into Z
through X's capacitance and conductance (-53 dBc). Over the codes that share and the Z side's
nearly cancel near code 3. So benches/ccii_hd3.sp now holds the two conveyors, the drawn array
at code K and the real Z side (zload's common-mode loop sets how each side's even harmonics turn
into the third), read at Z before the buffers, at every code, and the model takes each code's
complex cubic. The history below (to "At other levels") is the single-figure model's.

The cubic term. The buffer's alone (k3, outbuf) gives HD3 at code 7, 0.5 Vppd out, 1 MHz some
10 dB under the transistor channel's at the slow corners (table below). The conveyor's DC
figures are far too small to explain it (cubic_x_hd3_c7_dbc, from the X-to-Y error at +/-125
uA: -94.4 / -99.5 / -97.9 / -86.2 / -84.2 dBc at tt / ss_cold / ff_cold / ss_hot / ff_lowv). At
1 MHz its X loop has much less gain than at DC, so M5's large-signal error is held down less,
and with a lag: benches/ccii_hd3.sp runs one core at the channel's code-7 operating point (X on
R_7/2, the leg current of 0.5 Vppd out, Z swinging through Rz from the zload bench's Z level) and
reads the cubic of the Z excursion, k = 4 P3 / P1^3 (model_bench.py). k is complex, at most
corners as much in quadrature as in phase, so the model takes both parts: k3x as a static cubic,
k3xq through d(u^3)/dt (j k3xq at 1 MHz, growing with frequency as the loop's gain falls; fitted
at 1 MHz only). At ss_cold the quadrature part nearly vanishes (k3xq +0.003 against k3x -0.131):
the cubic there is in phase. The X current's own cubic (ccii_hd3_k3x_ix_per_v2, ..._k3xq_...) is
nearly all quadrature; the in-phase part comes from the Z side (the copy M6 makes with Z
swinging). Both are scaled per code by s_k, which is the X loop's law; the Z side's share may
not scale so (not measured at other codes).

The single-figure model's history: from the model bench of the CI run on a clean clone of commit 0cd175e (`signoff run`; the run
folders build/signoff/redfern_vga/spec/model/CORNER/), code 7, 0.5 Vppd out, 1 MHz; the
transistors' figure is the hd3 row of the same run (slow corners only):

| corner | k3 (buffer) | k3x | k3xq | HD3 buffer alone | conveyor alone | model (Icarus) | transistors (row hd3) |
|---|---|---|---|---|---|---|---|
| tt | -0.0372 | -0.0250 | -0.0515 | -76.60 | -72.86 | -69.86 | not run |
| ss_cold | -0.0652 | -0.1307 | 0.0029 | -71.72 | -65.67 | -62.14 | -59.9 |
| ff_cold | -0.0220 | -0.0168 | -0.0278 | -81.19 | -77.78 | -74.44 | not run |
| ss_hot | -0.1083 | -0.1559 | -0.1103 | -67.27 | -62.34 | -58.80 | -57.4 |
| ff_lowv | -0.0897 | -0.2815 | -0.0512 | -68.91 | -58.81 | -56.44 | not run |

(1/V^2 and dBc; the shares alone from the model's equations, bud_hd3_buf_c7_dbc and
bud_hd3_ccii_c7_dbc; the model's own from a tone through it, model_hd3_c7_dbc.) The model reads
2.2 dB under the transistors at ss_cold and 1.4 dB at ss_hot. At other levels (code 7, ss_cold,
docs/model-records-ss_cold.md against docs/datasheet.md) it reads -90.1 / -78.1 / -71.0 /
-62.2 / -56.3 / -50.0 dBc at 0.1 / 0.2 / 0.3 / 0.5 / 0.7 / 1.0 Vppd against the transistors'
-93.1 / -80.0 / -72.0 / -59.9 / -49.8 / -39.5: a cubic grows 2 dB a dB, the channel faster above
0.3 Vppd (higher orders, which the model does not have), so the model is optimistic above 0.3
Vppd. The ccii_hd3 bench's own accuracy was checked on commit 5dc1ca6 at the earlier lock's ss:
its cubic moved by 0.2% (in phase) and 0.003% (quadrature) with the step halved to 1 ns, and not
at all with a 22 us record (not repeated on these cells).

The clipping level: the input side (the leg ends, so X, run out of room under VDD - 0.5 V),
which limits the low codes at full output (vclip 0.396 / 0.149 / 0.578 / 0.208 / 0.214 V a side
over the corners, from rx_array's headroom). The output side (Z and the buffer's source) has no
block-bench figure and is not modelled: at high codes the model does not clip where the channel
would.

## Model against transistors

The model bench of the CI run on a clean clone of commit 63907ee (`signoff run`; row model,
locked: at most 0.2 dB), conveyor core and Rx array extracted, the other cells schematic. Gain at 1 MHz in dB: the model from a 10 mV sine in
Icarus, the transistors from benches/gain.sp's AC run.

| corner | | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|---|
| tt | model | 0.022 | 2.950 | 5.926 | 8.868 | 11.842 | 14.822 | 17.800 | 20.790 |
| tt | transistors | 0.029 | 2.954 | 5.926 | 8.867 | 11.839 | 14.819 | 17.796 | 20.786 |
| tt | difference | -0.007 | -0.004 | -0.001 | +0.001 | +0.003 | +0.004 | +0.004 | +0.004 |
| ss_cold | model | 0.143 | 3.064 | 6.031 | 8.969 | 11.938 | 14.916 | 17.893 | 20.880 |
| ss_cold | transistors | 0.151 | 3.067 | 6.031 | 8.967 | 11.935 | 14.913 | 17.889 | 20.878 |
| ss_cold | difference | -0.008 | -0.003 | +0.000 | +0.002 | +0.003 | +0.004 | +0.004 | +0.002 |
| ff_cold | model | 0.105 | 2.997 | 5.947 | 8.872 | 11.832 | 14.804 | 17.776 | 20.762 |
| ff_cold | transistors | 0.117 | 3.003 | 5.949 | 8.870 | 11.829 | 14.799 | 17.770 | 20.756 |
| ff_cold | difference | -0.012 | -0.006 | -0.002 | +0.001 | +0.003 | +0.005 | +0.006 | +0.006 |
| ss_hot | model | -0.022 | 2.914 | 5.894 | 8.837 | 11.809 | 14.787 | 17.761 | 20.742 |
| ss_hot | transistors | 0.009 | 2.938 | 5.913 | 8.853 | 11.822 | 14.799 | 17.772 | 20.755 |
| ss_hot | difference | -0.031 | -0.024 | -0.019 | -0.015 | -0.013 | -0.011 | -0.011 | -0.013 |
| ff_lowv | model | -0.236 | 2.641 | 5.577 | 8.489 | 11.437 | 14.396 | 17.354 | 20.320 |
| ff_lowv | transistors | -0.222 | 2.649 | 5.581 | 8.490 | 11.437 | 14.396 | 17.355 | 20.325 |
| ff_lowv | difference | -0.014 | -0.008 | -0.004 | -0.001 | +0.000 | +0.000 | -0.001 | -0.005 |

gain_err_db: 0.007 / 0.008 / 0.012 / 0.031 / 0.014 dB at tt / ss_cold / ff_cold / ss_hot /
ff_lowv (met). gain_nom_err_db (the model's own against 3k dB): 0.21 / 0.14 / 0.24 / 0.26 / 0.68
dB.

The error budget (model, dB, codes 0 and 7, same runs; the bench prints every code as
bud_TERM_cK_db, and the HD3 budget as bud_hd3_buf_cK_dbc, bud_hd3_ccii_cK_dbc, bud_hd3_cK_dbc):

| corner | code | voltage transfer | r_x against R_k | switch resistance | current transfer | resistor ratio | Z side | buffer | pole (1 MHz) | sum |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | +0.000 | -0.003 | +0.006 | +0.312 | +0.000 | -0.217 | -0.075 | -0.001 | +0.022 |
| tt | 7 | +0.000 | -0.032 | +0.001 | +0.107 | +0.008 | -0.217 | -0.075 | -0.001 | -0.209 |
| ss_cold | 0 | -0.001 | -0.003 | +0.038 | +0.382 | -0.000 | -0.191 | -0.081 | -0.001 | +0.143 |
| ss_cold | 7 | -0.001 | -0.029 | +0.006 | +0.174 | +0.008 | -0.191 | -0.081 | -0.001 | -0.115 |
| ff_cold | 0 | +0.000 | -0.003 | +0.004 | +0.492 | -0.000 | -0.320 | -0.068 | -0.000 | +0.105 |
| ff_cold | 7 | +0.000 | -0.030 | +0.001 | +0.172 | +0.008 | -0.320 | -0.068 | -0.000 | -0.237 |
| ss_hot | 0 | +0.001 | -0.005 | +0.011 | +0.282 | +0.000 | -0.215 | -0.094 | -0.002 | -0.022 |
| ss_hot | 7 | +0.001 | -0.051 | +0.004 | +0.097 | +0.008 | -0.215 | -0.094 | -0.002 | -0.251 |
| ff_lowv | 0 | +0.000 | -0.007 | +0.010 | +0.349 | +0.000 | -0.490 | -0.097 | -0.001 | -0.236 |
| ff_lowv | 7 | +0.000 | -0.074 | +0.003 | -0.021 | +0.008 | -0.490 | -0.097 | -0.001 | -0.671 |


The Kelvin sense itself (rx_array kelvin_err_pct, the sensed against the leg's resistance) is
under 2e-4 % at every corner and is not a term.

## The pole and the cubic per code against the channel (rows model_bandwidth, model_hd3)

The model bench of the CI run on 63907ee, conveyor core and Rx array extracted, the other cells
schematic (before 63907ee the bench's own runs lacked signoff's start-up options and read up to
1.1% off the rows' own runs: design notes, review M4).
Model figures from the model in Icarus; transistor figures from the gain bench's AC run (code-7
-3 dB bandwidth, as measure.py's bw_mhz) and the channel transient (HD3, as measure.py's
hd3_cK_dbc), both run by the model's bench.

Code-7 -3 dB bandwidth, MHz (row model_bandwidth: within 10%, every corner). The model's own is
read from 41 small tones about fp and a 100 kHz reference, not from fp; ccii_pole is the block
bench it takes fp from; ccii is the ccii bench's closed-loop figure that fp was before (R25):

| corner | ccii (old fp) | ccii_pole (fp) | model | transistors | model error |
|---|---|---|---|---|---|
| tt | 53.20 | 68.79 | 68.62 | 68.70 | -0.11% |
| ss_cold | 50.40 | 57.49 | 57.35 | 57.45 | -0.16% |
| ff_cold | 66.33 | 93.35 | 93.13 | 93.02 | +0.11% |
| ss_hot | 41.03 | 42.61 | 42.51 | 42.58 | -0.17% |
| ff_lowv | 42.64 | 69.76 | 69.59 | 69.67 | -0.11% |

The model's -3 dB sits 0.23 to 0.25% under its fp (its step's hold and the reading between tones).

HD3 at 0.5 Vppd out, 1 MHz, dBc (row model_hd3: within 3 dB at every code, ss_cold and ss_hot):

| corner | | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | model | -51.74 | -60.88 | -63.42 | -66.39 | -60.97 | -59.94 | -59.68 | -59.64 |
| ss_cold | transistors | -51.62 | -60.68 | -63.30 | -66.91 | -61.42 | -60.45 | -60.27 | -60.27 |
| ss_cold | difference | -0.12 | -0.20 | -0.12 | +0.52 | +0.45 | +0.51 | +0.59 | +0.63 |
| ss_hot | model | -67.92 | -75.37 | -66.75 | -62.40 | -60.39 | -59.29 | -58.47 | -57.73 |
| ss_hot | transistors | -67.62 | -75.15 | -66.59 | -62.37 | -60.37 | -59.23 | -58.39 | -57.66 |
| ss_hot | difference | -0.30 | -0.22 | -0.17 | -0.04 | -0.03 | -0.06 | -0.07 | -0.08 |

hd3_err_db 0.63 (ss_cold, code 7) and 0.30 dB (ss_hot, code 0). The model at tt (no channel
transient there): -81.7 / -76.7 / -74.6 / -73.6 / -72.9 / -72.4 / -71.6 / -70.6 dBc. Before the
cubic per code (commit 5d10644, ss_cold) the model read -70.3 / -69.8 / -69.1 / -68.2 / -67.0 /
-65.7 / -64.0 / -62.1. The figures hold at 0.5 Vppd only: each code's cubic is taken at that
level, and the force gates' share is no cubic (it grows faster with level), so away from 0.5
Vppd the model is a fit, not a law (see "At other levels" below, for code 7).

Run time of the model's bench (wall clock, four ngspice runs at a time, the Rx array's bench
and then two rounds of the cubic the longest chain): 129 s at ss_cold with the channel transient
(signoff sim model --corner ss_cold, tree of the commit after fcf39bf, the machine otherwise
idle); with two at a time it read 130 s at tt, 151 s at ss_cold, 136 s at ss_hot, 155 s at
ff_cold, 137 s at ff_lowv, against about 110 s before the pole's and the cubic's benches (one at
a time, ss_cold 109 s on 5d10644). A planted fault that reaches the model runs the bench at the
five corners one after another (the faults check), so its time counts five times in CI. The channel transient runs at the slow corners alone (the
corners of the row model_hd3, read from signoff/redfern_vga.toml), beside the block benches.

The two block benches hold vga_core, the channel's signal path without the decoder and the pins,
with ideal select lines: what sets the channel's code-7 pole and its cubic at Z is nearly all of
it (benches/ccii_pole.sp and benches/ccii_hd3.sp, their headers). They stand apart from the
channel benches in their select lines, their single code, their operating point and what they
read (Z before the buffers for the cubic); the model's structure (gain per code from the
conveyor, array, Z load and buffer benches; the buffer's cubic from outbuf) is unchanged.

## Power-down

pd high: both outputs at 0 V (the channel pulls OUTP and OUTN to VSS), the pole's state cleared.
After pd falls both the output common mode and the gain return as w = 1 - e^(-t / TWAKE),
TWAKE = 350 ns (a module parameter): 3.6 mV under vocm and -0.029 dB at 2 us. The number is the
model's own, not a block bench's: a wake is the whole channel's (the bias cell's loop, the
common-mode loop's capacitors, zcap's centres), which no block bench holds. It is slower than the
transistors, so a system model built on it is not optimistic: the model is within 10 mV at 1.65
us and within 0.1 dB at 1.57 us, where the channel's wake bench (CI run on 63907ee, every corner,
codes 0 and 7) reads the common mode within 10 mV after 0.40 to 0.65 us and the gain within
0.1 dB after 0.85 to 1.05 us (the end of a one-cycle window, up to 0.5 us late).

## Planted fault (tests/faults/zload_rz_narrow_unit.patch)

Rz typed on res_high_po_2p85 at the unit's length (a slip of one device name in zload). On a
scratch copy with the patch applied, `signoff sim signoff/redfern_vga.toml model --corner tt`:
gain_nom_err_db 5.93 dB (row model_gain_nominal, at most 1 dB: missed), against 0.18 dB
without it; the model still follows the transistors (gain_err_db 0.067 dB), since both see the
doubled Rz. The faults check of the CI run on 63907ee catches it (row model_gain_nominal).
With the pole and the cubic from the vga_core benches (a scratch copy of 0786009 with the patch,
the same command): gain_nom_err_db 5.86 dB (missed), gain_err_db 0.023 dB, bw_err_pct 0.02%;
those benches hold the run's own zload, so the slip reaches them as it reaches the channel.

## Self-checking bench

`make model-test` (run by `make unit`): model/tb_vga_model.sv with the nominal parameters (51
checks: gain per code, the pole at 70 MHz, the clip at code 0 with code 0's cubic, HD3 -70.34 dBc
at code 7 and 0.5 Vppd with its phase, no leg, two legs, an unknown select, an unknown pd, and
power-down at every code) and with tests/cases/model_params_check.txt (53 checks with every term
unequal: gain per code, the pole, the offset, the clip both ways, HD3 -46.27 dBc at code 7, -49.02
dBc at code 0 and -43.77 dBc at code 3 with their phases (code 3's cubic at Z is its own, which no
law from code 7 gives: that law would read -53.22), two legs, the output common mode, and
power-down at every code), each against an answer worked out by hand in the bench's comments.
Power-down at each code: both outputs exactly 0 V with 0.1 V in; 2 us after pd falls the common
mode vocm (1 - e^(-2 us / 350 ns)), 1.0963716 V nominal, to 10 uV; then the gain over one period
against the code's own less the mean wake (-0.009457 dB from 2 us, nominal; from 4 us in the case
run, where the offset's DC output would leak into the fundamental), to 0.003 dB. A model with
TWAKE doubled, one that does not clear in power-down, and one that takes code 7's cubic at every
code each fail checks (tried on the model). The logic bench (logic/logic_tb.sv, `make logic`)
drives PD: at every code, set while down, both outputs 0 V, and 2 us after PD falls the common
mode within 10 mV of 1.1 V and the gain within 0.1 dB of 3k dB (32 of its 1472 checks).

## Records

`make model-records MODEL_PARAMS=RUN/model_params.txt` (outside CI): docs/model-records.md.
