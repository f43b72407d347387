# The real-number model

`model/vga_model.sv` (Icarus, `iverilog -g2012`) models one channel: gain per code, one pole,
an input-referred offset, a cubic term and clipping. Its header gives the equations; in short,
per code k

    G_k = alpha beta_k 2 R_z A_buf / (R_k + 2 r_x),   beta_k = b + g_x (R_k/2 + R_f,k)

with alpha, r_x the conveyor's voltage transfer and X resistance, R_k the resistance between
the sensed leg ends (the Kelvin-sensed leg the conveyors' loops hold), beta_k the current that
the Z stage copies per unit of leg current (M6 copies M5's, which includes what X's own
conductance g_x draws as X swings by R_k i_x / 2 plus the force gate's R_f,k i_x), R_z the Z
load per side as the zload bench sees it (Rz with the Z side's output resistance), A_buf the
output buffer's gain. Then one pole, the cubic a side (u the Z excursion, w0 = 2 pi 1 MHz)

    v_out = A_buf (u + (k3 + s_k k3x) u^3 + s_k k3xq / (3 w0) d(u^3)/dt),
    s_k = (R_7 + 2 r_x) / (R_eq + 2 r_x)

(k3 the buffer's, k3x + j k3xq the conveyor's at code 7 and 1 MHz, R_eq the parallel resistance of
the selected legs), and a clip of each leg end at +/- vclip about 0.9 V.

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
| k3x, k3xq | ccii_hd3: 4 P3 / P1^3 of the Z excursion, real and imaginary parts | one conveyor at code 7, 1 MHz, X loaded by R_7/2 (rx_array), driven for the leg current of 0.5 Vppd out (R_z, A_buf, beta_7), Z through one unit resistor to the zload bench's Z level; the last ten of twelve cycles |
| fp | ccii, bw_c7_mhz | the conveyor's closed loop at code 7 (the channel's own response, shaped per code by zcap, is not modelled) |
| vclip | rx_array, 0.125 V + xhead_mv | the leg end's room at code 0 with 125 uA in the force gate |
| vos | 0 | the two cores' systematic offsets (ccii off_x0_mv, one core) are alike and cancel; the mismatch offset is the offset row's |
| vocm | zload, vocm_v | |

The cubic term. The buffer's alone (k3, outbuf) gave HD3 at code 7, 0.5 Vppd out, 1 MHz of
-78.1 dBc at tt and -73.1 at ss, where the transistor channel reads -62.9 dBc at ss and -57.5 at
ss_hot (hd3 and hd3_sweep benches, commit 02d3fb6, docs/datasheet.md). The conveyor's DC
figures are far too small to explain it (cubic_x_hd3_c7_dbc, from the X-to-Y error at +/-125
uA: -93.8 / -90.9 / -84.5 dBc at tt / ss / ss_hot). At 1 MHz its X loop has much less gain than
at DC, so M5's large-signal error is held down less, and with a lag: benches/ccii_hd3.sp runs
one core at the channel's code-7 operating point (X on R_7/2, the leg current of 0.5 Vppd out,
Z swinging through Rz from the zload bench's Z level) and reads the cubic of the Z excursion,
k = 4 P3 / P1^3 (model_bench.py). k is complex, as much in quadrature as in phase, so the model
takes both parts: k3x as a static cubic, k3xq through d(u^3)/dt (j k3xq at 1 MHz, growing with
frequency as the loop's gain falls; fitted at 1 MHz only). The X current's own cubic
(ccii_hd3_k3x_ix_per_v2, ..._k3xq_...) is nearly all quadrature; the in-phase part comes from
the Z side (the copy M6 makes with Z swinging). Both are scaled per code by s_k, which is the X
loop's law; the Z side's share may not scale so (not measured at other codes).

`signoff sim signoff/redfern_vga.toml model --corner C`, commit 5dc1ca6 (run folders copied to
build/model_runs/C-5dc1ca6), code 7, 0.5 Vppd out, 1 MHz:

| corner | k3 (buffer) | k3x | k3xq | HD3 buffer alone | conveyor alone | model (Icarus) | transistors |
|---|---|---|---|---|---|---|---|
| tt | -0.0315 | -0.0260 | -0.0555 | -78.06 | -72.27 | -69.96 | not run |
| ss | -0.0556 | -0.0767 | -0.0731 | -73.10 | -67.49 | -64.40 | -62.9 |
| ss_hot | -0.0915 | -0.1699 | -0.1559 | -68.74 | -60.71 | -58.28 | -57.5 |

(1/V^2 and dBc; the shares alone from the model's equations, bud_hd3_buf_c7_dbc and
bud_hd3_ccii_c7_dbc; the model's own from a tone through it, model_hd3_c7_dbc.) The model now
reads 1.5 dB under the transistors at ss and 0.8 dB at ss_hot. At other levels (code 7, ss,
docs/model-records-ss.md against docs/datasheet.md) it reads -92.4 / -80.3 / -73.3 /
-64.4 / -58.5 / -52.3 dBc at 0.1 / 0.2 / 0.3 / 0.5 / 0.7 / 1.0 Vppd against the transistors'
-94.3 / -81.2 / -73.5 / -62.9 / -53.7 / -40.9: a cubic grows 2 dB a dB, the channel faster above
0.3 Vppd (higher orders, which the model does not have), so the model is optimistic above 0.5
Vppd. The ccii_hd3 bench's own accuracy: at ss its cubic moved by 0.2% (in phase) and 0.003%
(quadrature) with the step halved to 1 ns, and not at all with a 22 us record.

The clipping level: the input side (the leg ends, so X, run out of room under VDD - 0.5 V),
which limits the low codes at full output (0.149 V a side at ss). The output side (Z and the
buffer's source) has no block-bench figure and is not modelled: at high codes the model does
not clip where the channel would.

## Model against transistors

`signoff sim signoff/redfern_vga.toml model --corner C` (row model, locked: at most 0.2 dB),
commit 5dc1ca6, conveyor core and Rx array extracted, the other cells schematic. Gain at 1 MHz
in dB: the model from a 10 mV sine in Icarus, the transistors from benches/gain.sp's AC run.
ff and ff_lowv were not rerun on this commit (the cubic does not move the 10 mV gain: at most
0.003 dB at code 7); on a53adce they read 0.053 and 0.052 dB.

| corner | | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|---|
| tt | model | 0.023 | 2.951 | 5.927 | 8.870 | 11.843 | 14.823 | 17.800 | 20.790 |
| tt | transistors | 0.042 | 2.965 | 5.938 | 8.878 | 11.850 | 14.829 | 17.806 | 20.796 |
| tt | difference | -0.018 | -0.014 | -0.011 | -0.009 | -0.007 | -0.006 | -0.006 | -0.006 |
| ss | model | 0.141 | 3.074 | 6.050 | 8.993 | 11.966 | 14.946 | 17.923 | 20.909 |
| ss | transistors | 0.164 | 3.091 | 6.063 | 9.004 | 11.975 | 14.954 | 17.930 | 20.916 |
| ss | difference | -0.023 | -0.017 | -0.013 | -0.010 | -0.008 | -0.007 | -0.006 | -0.007 |
| ss_hot | model | -0.009 | 2.921 | 5.896 | 8.835 | 11.803 | 14.778 | 17.747 | 20.723 |
| ss_hot | transistors | 0.014 | 2.941 | 5.915 | 8.853 | 11.821 | 14.796 | 17.766 | 20.745 |
| ss_hot | difference | -0.023 | -0.021 | -0.019 | -0.018 | -0.018 | -0.018 | -0.019 | -0.022 |

gain_err_db: 0.018 / 0.023 / 0.023 dB at tt / ss / ss_hot (met). gain_nom_err_db (the model's
own against 3k dB): 0.21 / 0.14 / 0.28 dB.

The error budget (model, dB, codes 0 and 7, same runs; the bench prints every code as
bud_TERM_cK_db, and the HD3 budget as bud_hd3_buf_cK_dbc, bud_hd3_ccii_cK_dbc, bud_hd3_cK_dbc):

| corner | code | voltage transfer | r_x against R_k | switch (force gate) | current transfer | resistor ratio | Z load | buffer | pole | sum |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | +0.000 | -0.003 | +0.006 | +0.313 | +0.000 | -0.217 | -0.074 | -0.002 | +0.023 |
| tt | 7 | +0.000 | -0.034 | +0.001 | +0.108 | +0.008 | -0.217 | -0.074 | -0.002 | -0.209 |
| ss | 0 | +0.000 | -0.004 | +0.041 | +0.350 | +0.000 | -0.165 | -0.079 | -0.002 | +0.141 |
| ss | 7 | +0.000 | -0.040 | +0.007 | +0.183 | +0.008 | -0.165 | -0.079 | -0.002 | -0.088 |
| ss_hot | 0 | +0.000 | -0.006 | +0.011 | +0.278 | +0.009 | -0.206 | -0.090 | -0.005 | -0.009 |
| ss_hot | 7 | +0.000 | -0.068 | +0.004 | +0.092 | +0.000 | -0.206 | -0.090 | -0.005 | -0.272 |

The Kelvin sense itself (rx_array kelvin_err_pct, the sensed against the leg's resistance) is
under 1e-6 % at every corner and is not a term.

## Planted fault (tests/faults/zload_rz_narrow_unit.patch)

Rz typed on res_high_po_2p85 at the unit's length (a slip of one device name in zload). On a
scratch copy with the patch applied, `signoff sim signoff/redfern_vga.toml model --corner tt`:
gain_nom_err_db 5.93 dB (row model_gain_nominal, at most 1 dB: missed), against 0.18 dB
without it; the model still follows the transistors (gain_err_db 0.067 dB), since both see the
doubled Rz.

## Self-checking bench

`make model-test` (run by `make unit`): model/tb_vga_model.sv with the nominal parameters (18
checks: gain per code, the pole at 70 MHz, the clip at code 0 with the conveyor's cubic scaled to
code 0, HD3 -70.34 dBc at code 7 and 0.5 Vppd with its phase, no leg, two legs, an unknown
select) and with tests/cases/model_params_check.txt (19 checks with every term unequal: gain per
code, the pole, the offset, the clip both ways, HD3 -46.27 dBc at code 7 and -49.02 dBc at code
0 with their phases, two legs, the output common mode), each against an answer worked out by
hand in the bench's comments. The conveyor's term taken unscaled, scaled twice, with either sign
turned, or with the derivative's 3 w0 halved each fails at least one check (tried on the model).

## Records

`make model-records MODEL_PARAMS=RUN/model_params.txt` (outside CI): docs/model-records.md.
