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
output buffer's gain. Then one pole, the buffer's cubic (v_out = A_buf (u + k3 u^3) a side)
and a clip of each leg end at +/- vclip about 0.9 V.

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
| fp | ccii, bw_c7_mhz | the conveyor's closed loop at code 7 (the channel's own response, shaped per code by zcap, is not modelled) |
| vclip | rx_array, 0.125 V + xhead_mv | the leg end's room at code 0 with 125 uA in the force gate |
| vos | 0 | the two cores' systematic offsets (ccii off_x0_mv, one core) are alike and cancel; the mismatch offset is the offset row's |
| vocm | zload, vocm_v | |

The cubic term: the buffer's, not the conveyor's. The conveyor's X-to-Y error at +/-125 uA
(ccii, off_p125_mv and off_m125_mv), odd part less r_x I, gives a cubic that the command bench
prints (cubic_x_v_per_a3) with the HD3 it alone would give at code 7 and 0.5 Vppd
(cubic_x_hd3_c7_dbc): -214 dBc at tt, -91 at ss, -89 at ff_lowv, always 16 dB or more below
the buffer's (model_hd3_c7_dbc: -78 dBc tt, -73 ss, -69 ff_lowv), and at tt it is 0.9 uV of a
44 uV odd part, within what a 10 kHz r_x against a DC error resolves. Neither reproduces the
channel's own HD3 (hd3 row, -63 dBc at ss), which the conveyor at the input peak sets; the
model's HD3 is the buffer's share only.

The clipping level: the input side (the leg ends, so X, run out of room under VDD - 0.5 V),
which limits the low codes at full output (0.149 V a side at ss). The output side (Z and the
buffer's source) has no block-bench figure and is not modelled: at high codes the model does
not clip where the channel would.

## Model against transistors

`signoff sim signoff/redfern_vga.toml model --corner C` (row model, locked: at most 0.2 dB),
conveyor core and Rx array extracted, the other cells schematic; cells of 9bc3bb4, model files
of 6cf70b6. Gain at 1 MHz in dB: the model from a 10 mV sine in Icarus, the transistors from
benches/gain.sp's AC run.

| corner | | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|---|
| tt | model | 0.052 | 2.980 | 5.955 | 8.898 | 11.871 | 14.851 | 17.829 | 20.819 |
| tt | transistors | 0.042 | 2.965 | 5.938 | 8.878 | 11.850 | 14.829 | 17.806 | 20.796 |
| tt | difference | +0.010 | +0.014 | +0.018 | +0.020 | +0.021 | +0.022 | +0.023 | +0.023 |
| ss | model | 0.056 | 2.989 | 5.965 | 8.908 | 11.881 | 14.861 | 17.839 | 20.826 |
| ss | transistors | 0.164 | 3.091 | 6.063 | 9.004 | 11.975 | 14.954 | 17.930 | 20.916 |
| ss | difference | -0.108 | -0.102 | -0.098 | -0.095 | -0.094 | -0.093 | -0.091 | -0.090 |
| ff | model | 0.004 | 2.925 | 5.896 | 8.834 | 11.804 | 14.780 | 17.753 | 20.737 |
| ff | transistors | -0.126 | 2.781 | 5.742 | 8.673 | 11.637 | 14.610 | 17.580 | 20.562 |
| ff | difference | +0.130 | +0.144 | +0.154 | +0.161 | +0.167 | +0.170 | +0.173 | +0.175 |
| ss_hot | model | 0.005 | 2.935 | 5.911 | 8.850 | 11.818 | 14.793 | 17.763 | 20.741 |
| ss_hot | transistors | 0.014 | 2.941 | 5.915 | 8.853 | 11.821 | 14.796 | 17.766 | 20.745 |
| ss_hot | difference | -0.008 | -0.006 | -0.004 | -0.003 | -0.003 | -0.003 | -0.003 | -0.004 |
| ff_lowv | model | -0.352 | 2.542 | 5.492 | 8.415 | 11.373 | 14.340 | 17.307 | 20.284 |
| ff_lowv | transistors | -0.194 | 2.687 | 5.627 | 8.543 | 11.495 | 14.459 | 17.423 | 20.399 |
| ff_lowv | difference | -0.158 | -0.144 | -0.135 | -0.127 | -0.122 | -0.119 | -0.116 | -0.115 |

gain_err_db: 0.023 / 0.108 / 0.175 / 0.008 / 0.158 dB at tt / ss / ff / ss_hot / ff_lowv (met,
ff with 0.025 dB to spare). gain_nom_err_db (the model's own against 3k dB): 0.18 / 0.17 /
0.26 / 0.26 / 0.72 dB.

The error budget (model, dB, codes 0 and 7; the bench prints every code as bud_TERM_cK_db):

| corner | code | voltage transfer | r_x against R_k | switch (force gate) | current transfer | resistor ratio | Z load | buffer | pole | sum |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | +0.000 | -0.003 | +0.006 | +0.300 | +0.000 | -0.176 | -0.074 | -0.002 | +0.052 |
| ss | 0 | 0.000 | -0.004 | +0.041 | +0.283 | +0.000 | -0.183 | -0.079 | -0.002 | +0.056 |
| ss | 7 | 0.000 | -0.040 | +0.007 | +0.116 | +0.008 | -0.183 | -0.079 | -0.002 | -0.173 |
| ff | 0 | +0.000 | -0.005 | +0.004 | +0.329 | -0.016 | -0.229 | -0.077 | -0.003 | +0.004 |
| ff | 7 | +0.000 | -0.052 | +0.001 | +0.075 | +0.022 | -0.229 | -0.077 | -0.003 | -0.263 |
| ss_hot | 0 | +0.000 | -0.006 | +0.011 | +0.350 | +0.009 | -0.263 | -0.090 | -0.005 | +0.005 |
| ss_hot | 7 | +0.000 | -0.068 | +0.004 | +0.164 | +0.000 | -0.263 | -0.090 | -0.005 | -0.257 |
| ff_lowv | 0 | +0.001 | -0.005 | +0.009 | +0.511 | -0.013 | -0.754 | -0.098 | -0.003 | -0.352 |
| ff_lowv | 7 | +0.001 | -0.056 | +0.003 | +0.174 | +0.020 | -0.754 | -0.098 | -0.003 | -0.714 |

The Kelvin sense itself (rx_array kelvin_err_pct, the sensed against the leg's resistance) is
under 1e-6 % at every corner and is not a term.

What is left: the residual is nearly the same at every code of a corner (within 0.05 dB), so it
is a term common to the codes, and the Z load is the one the model takes from a stand-in: the
zload bench drives Rz from a stand-in of the conveyor's Z side (its header: the conveyor's first
cut, a 0.7 mA Z stage), whose output resistance sits in parallel with Rz (Z load term -0.18 dB at
tt, -0.75 dB at ff_lowv). Worked back from the transistors, the present Z stage's output
resistance would be about 46 kohm at tt, 95 kohm at ss and 17 kohm at ff_lowv, against the
stand-in's 49, 39 and 13 kohm. Taking it instead from the X side's conductance (g_x, the X stage
being the Z stage's replica) was tried on the same runs: ss unchanged (-0.11 dB), ff 0.12 dB,
ff_lowv +0.26 dB (over the row): not taken. A block bench figure for the present Z stage's
output resistance at the channel's Z level (the ccii bench holds Z at 0.4 VDD by a source and
prints none) would close it; none is run yet. At ff the residual also grows with code by
0.045 dB (not traced; the channel's code-dependent gain error at ff is also untraced, design
notes).

## Planted fault (tests/faults/zload_rz_narrow_unit.patch)

Rz typed on res_high_po_2p85 at the unit's length (a slip of one device name in zload). On a
scratch copy with the patch applied, `signoff sim signoff/redfern_vga.toml model --corner tt`:
gain_nom_err_db 5.93 dB (row model_gain_nominal, at most 1 dB: missed), against 0.18 dB
without it; the model still follows the transistors (gain_err_db 0.067 dB), since both see the
doubled Rz.

## Self-checking bench

`make model-test` (run by `make unit`): model/tb_vga_model.sv with the nominal parameters (18
checks: gain per code, the pole at 70 MHz, the clip at code 0, HD3 -78.62 dBc at code 7 and 0.5
Vppd with its phase, no leg, two legs, an unknown select) and with
tests/cases/model_params_check.txt (17 checks with every term unequal: gain per code, the pole,
the offset, the clip both ways, HD3 -58.05 dBc, two legs, the output common mode), each against
an answer worked out by hand in the bench's comments.

Not built: `make model-records` (the long linearity sweeps and spectrum from the model).
