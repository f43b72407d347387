# Design review table

The architecture plan's review found eleven faults (R1 to R11); a second review of the plan added
cases of its own (S1 below); the review of the channel as first built found seven more (R12 to
R18, with the corners ss_hot and ff_lowv added to the lock). Each row names the run that shows
the fault mended, with its figure, or what is still open. The table's figures are from the schematic view
(estimated wire loads, nothing extracted) and come from `signoff run signoff/redfern_vga.toml` on
the cells of commit b093554, the run that CI makes (the CI run on e9fabea, same cells, printed the
same figures) (each bench's printout is in its run folder under
build/signoff/redfern_vga/spec/), unless the row names another run; `signoff sim
signoff/redfern_vga.toml BENCH --corner C` repeats one bench at one corner. Corners: tt (27 C,
1.8 V), ss (-40 C, 1.62 V), ff (125 C, 1.98 V), ss_hot (ss, 125 C, 1.62 V), ff_lowv (ff, 125 C,
1.62 V), as locked in `signoff/corners.toml`; figures are given in that order.

| finding | what was done | run (bench, corner) | figure | status |
|---|---|---|---|---|
| R1 follower loop closed with the wrong sign | XS on M1 (the diode side), Y on M2; follower_loop credits no margin unless the loop is negative feedback above 1 at low frequency; planted fault `tests/faults/r1_swap_pair_gates.patch` swaps the gates | faults check of the signoff run (row phase_margin at every corner, patched copy) | faults: 1 of 1 caught (PASS faults in the run) | mended; the fault is caught |
| R2 common-mode OTA without headroom | sense through a 0.5 divider (same divider on VCMREF), pfet_01v8_lvt pair, OTA in the stack table | cmfb_loop, every corner (signoff sim) | DC loop gain 55.2 / 58.8 / 48.1 / 48.5 / 42.7 dB (limit 40 dB) on the cells of 875f074; output common mode within 1.9 mV of VCMREF | mended |
| R3 series switch collapses at the slow corner | Kelvin legs: force gates inside the loop, sense gates to XS; force gates with bodies at the leg end | rx_array ss (gate resistance per code); gain | force gate 187 ohm (code 0) to 30 ohm (code 7) at ss; gain error 0.20 / 0.15 / 0.47 / 0.25 / 0.65 dB | mended |
| R4 off legs' gate capacitance loads X | compensation for the common-mode and no-leg cases (now Ca and Cm, see R13); follower_loop at every code, both modes, no leg and the held cases | follower_loop | worst margin 67.3 / 57.3 / 62.9 / 59.9 / 62.4 deg | mended |
| R5 current-transfer error | M5/M6 cascoded, Mc5/Mc6 on one gate from a replica of the stack; Z sink of cascoded units | ccii (i_z/i_x at codes 0 and 7), signoff sim on the cells of 875f074 | i_z/i_x at code 7 1.012 / 1.014 / 1.010 / 1.047 / 1.023, at code 0 1.038 / 1.039 / 1.039 / 1.088 / 1.063 | open at ss_hot: the code-0 term reaches 0.73 dB there, over the plan's share, though the gain row holds (0.65 (ff_lowv)) |
| R6 r_x near 5 ohm | cascoded first stage with tracking cascode gates (ncb on the tail through a density step, pcb1 from a diode of the mirror's density) | ccii (own row r_x <= 1.5 ohm) | r_x 0.32 / 0.37 / 0.65 / 0.55 / 0.71 ohm | mended |
| R7 unit counts no unit divides | one 50 uA unit: IREF 1; per conveyor X sink 10, Z sink 7 + 3 on CMC, the tail 5, one unit each for the cascode gates; OTA tail 2; buffer source 20 devices on their own gate | power, tt; stack table (docs/stack.md) | power 7.69 mW at tt (limit 10) | mended |
| R8 buffer term under-budgeted | PMOS follower with a bootstrapped drain, 0.5 mA; its source on a gate of half the unit's density | outbuf (own row buffer_gain >= 0.985) | gain 0.991 / 0.991 / 0.991 / 0.990 / 0.989 | mended |
| R9 common-mode loop poles | C_cm at ZC the low-frequency pole, five-transistor OTA with a lag-lead at CMC (C_l of four squares); cmfb_loop with replica M9b gates on the zload side of its break | cmfb_loop | margin 71.7 / 77.0 / 64.4 / 58.6 / 63.5 deg | mended |
| R10 resistor heads spoil Rz/Rx | Rz and every leg from counts of one unit resistor (scripts/gen_rx_array.py), now res_high_po_5p73 l = 16.35 (R17) | rx_array, at -40 C and 125 C (own row rz_rk_ratio <= 1%) | largest Rz/R_k error 0.24 / 0.24 / 0.20 / 0.58 / 0.24 % | mended |
| R11 mirror area swells D2 | the mirror's offset share held by gm3/gm1; M3 three units (see R17) | offset, 30 mismatch samples at every corner | offset sigma 2.47 / 2.61 / 2.32 / 2.30 / 2.33 mV (limit 4) | mended |
| S1 low-gain codes can't pass full output at ss/-40 C/1.62 V | force gates sized at the slow corner; the channel bench drives 0.5 Vppd output at every code | rx_array (own row force_gate_headroom); channel (own row full_swing_hd3) | headroom 271 / 24 / 453 / 83 / 89 mV; HD3 at 0.5 Vppd, worst code: -71.9 / -54.0 / -71.9 / -59.0 / -56.2 dBc | mended |
| R12 Z replica out of headroom fast, hot, at low supply | pcb from a replica of the X/Z stack (M5 units at a quarter density under an Mc unit), Mc5/Mc6 as ten wide lvt units, VCMREF 1.1 V, output stages at 0.5 mA; stack table at ss_hot and ff_lowv | gain, function, cmfb_loop, outbuf at ff_lowv; stack (make stack) | gain error 0.65 dB and channel 0.69 dB at ff_lowv (2.24 and 2.28 before); common-mode loop margin 63.5 deg there; Mc6 36 mV over its edge at ff_lowv's peak (docs/stack.md) | mended |
| R13 code-7 bandwidth falls hot | compensation re-founded: Ca from X to m2 (Mc2's source: feeds back without loading D2) with a Miller Cm to D2 through one unit resistor; D2's capacitance cut (M3 three units); XNB at twice Mc1's density so M1's VDS grows hot | gain (bandwidth) | 93.7 / 67.6 / 92.0 / 36.6 / 84.6 MHz (21.1 at ss_hot before; aim 36 at the worst corner: 36.6 (ss_hot)) | mended |
| R14 follower loop collapses at the slow corner's full-output peak | sense PMOS per leg (96 / 48 / 24 / 8 um on legs 0 to 3): its resistance into M1's gate was the main cause; pair bodies at VSS (the tail 40 mV lower at the peak); follower_loop holds code 0 at the peak and trough of each conveyor | follower_loop (held cases in the row) | worst margin 67.3 / 57.3 / 62.9 / 59.9 / 62.4 deg, the ss held peak the worst case (38.9 deg before); aim 60 deg: missed there | mended (row); aim missed at ss |
| R15 low codes peak far above the band | cells/zcap.spice: a switched differential capacitor per code at Z, C_Z,k = C_X / G_k; own row peaking | gain (own row peaking <= 1 dB) | largest rise 0.02 / 0.33 / 0.20 / 0.02 / 0.32 dB (+15 to +16 dB before) | mended |
| R16 follower-loop bench single-ended, stand-in drivers | dm probed as the difference, cm as the sum; the legs' gates from the real decoder; no leg in both modes; the margin taken at every crossover of the loop gain | follower_loop; follower_loop at ss with 10 mismatch samples (signoff sim --samples 10, cells of 28a4efc) | as R4; under mismatch at ss the worst sample reads 55.7 deg (57.3 nominal) | mended; thin at ss under mismatch (limit 55) |
| R17 matching margins thin | pair 60 um^2 (offset), unit resistor res_high_po_5p73 (steps); offset sampled at every corner; own row on the smallest step under 20 samples at ss | offset; gain with samples (own row step_min_mismatch); second draw by signoff sim --seed 1 | offset sigma 2.47 / 2.61 / 2.32 / 2.30 / 2.33 mV (second draw 2.72 / 2.85 / 2.60 / 2.63 / 2.61 mV, signoff sim --seed 1 on the cells of 28a4efc); smallest step 2.848 dB (second draw 2.889) | mended |
| R18 well junctions missing | the pair now sits in the substrate (no well of its own); the buffer's n-wells estimated as the array's are (371 fF at OUT, 105 fF at D) | every bench (in the netlist) | - | mended until extraction |

S1, the second review's case, in short: at code 0 each leg end swings 0.9 +/- 0.125 V and the
leg carries 125 uA; a force gate of nfet_01v8_lvt alone, sized by the 5% rule, has VGS = 0.595 V
at the positive peak at ss/-40 C/1.62 V and passes only microamps, so X would climb into the
headroom that M5 and Mc5 need and the output would clip, while every row that drives small
signals or code 7 alone still passes. The own rows `force_gate_headroom` (rx_array) and
`full_swing_hd3` (the channel transient, 0.5 Vppd output at every code) hold it.

## Drawn and extracted

The conveyor core and the Rx array are now drawn (layout/ccii.tcl, layout/rx_array.tcl) and
every row simulates their extraction (capacitance only, parallel fingers merged); the other
blocks stay schematic. The table above keeps the schematic run (b093554) that showed each fault
mended; the rows it names were rerun on the extracted cells in the CI run on b44fcd0 (`signoff
run` on every configuration, clean clone; the CI runs on 0e63185 and 2e0b28f printed the same figures), all met (tt / ss / ff / ss_hot / ff_lowv):

| finding on the extracted cells | what was done | run (bench, corner) | figure | status |
|---|---|---|---|---|
| L1 the drawn array adds about 0.4 pF at each X (XP wiring 792 fF, mostly the force gates' finger metal): follower-loop margin 54.5 deg at the ss held peak, peaking 1.29 dB at code 0 ss (cells of e437527) | Ca from 784 to 1304 um^2 (raises the X stage's pole); zcap's C_Z,k from 4.4 to 5.3 pF / G_k | follower_loop, gain (CI run on b44fcd0) | margin 70.8 / 62.1 / 67.6 / 65.0 / 67.4 deg; peaking 0.00 / 0.52 / 0.11 / 0.01 / 0.29 dB; bandwidth 72.6 / 53.7 / 74.1 / 31.9 / 65.7 MHz | mended; the 36 MHz bandwidth aim missed at ss_hot (31.9) |
| L2 matching drawn as the specification asks (common-centroid pair, interdigitated output, replica and cascode pairs, unit resistors with dummies) | layout scripts; LVS against the schematic in signoff/ccii.toml and signoff/rx_array.toml; offset sampled on the extracted core | offset (30 samples a corner), gain (20 samples at ss), CI run on b44fcd0 | offset sigma 2.85 / 3.00 / 2.70 / 2.71 / 2.71 mV; smallest step under mismatch 2.873 dB at ss | met; the offset sigma rose from 2.3 to 2.6 mV (schematic) to 2.7 to 3.0 mV, within the limit of 4 |
| L3 a slip in the drawn pair (one piece of the centroid on the wrong side) | planted fault tests/faults/layout_ccii_mistyped_centroid.patch in signoff/ccii.toml | faults check of signoff/ccii.toml (LVS on the redrawn core) | caught (XM1 W=90 and XM2 W=150 against 120 each) | caught |
| R1 again, with the core drawn | tests/faults/r1_swap_pair_gates.patch makes the slip in the schematic and the layout script alike; the build redraws and extracts | faults check of signoff/redfern_vga.toml | caught (row phase_margin) | caught |


## Model, logic and the crossings of the drawn cells

Found while the model, the decoder's logic and the crossings on the extracted cells were built;
the run that shows each mended is the CI run on 56b4849 (`signoff run` on every configuration,
clean clone), unless the row names another (tt / ss / ff / ss_hot / ff_lowv):

| finding | what was done | run (bench, corner) | figure | status |
|---|---|---|---|---|
| M1 the model read 0.1 to 0.18 dB off the transistors at ss, ff and ff_lowv (row 0.2 dB) | the zload bench drives Rz from the two real conveyors (not a first-cut stand-in), and the ccii bench holds Z at the zload bench's Z level when the model runs it | model (row model) | 0.016 / 0.021 / 0.018 / 0.039 / 0.023 dB | mended |
| M2 the model's cubic from the buffer alone read HD3 10 dB under the channel's | benches/ccii_hd3.sp: the conveyor at code 7, full output, 1 MHz, gives a complex cubic the model adds per code | model bench at ss and ss_hot, commit 5dc1ca6 (docs/model.md) | model -64.4 / -58.3 dBc against the channel's -62.9 / -57.5 at ss / ss_hot | mended in part (1.5 and 0.8 dB under; no term above the cubic) |
| M3 the planted Rz fault made the model's bench stop instead of missing its row (faults check of the CI run on 35044eb) | the ccii_hd3 bench's Z load is the run's own Rz device | faults check (row model_gain_nominal) | caught: 3 of 3 faults in signoff/redfern_vga.toml | mended |
| X1 peaking 1.84 dB at code 0 at ss, 1.62 V, -40 C, high resistors, low capacitors (make crossings, ss_rh_cold) | zcap: codes 0..3 at 6.2 pF / G_k (C_Z all MIM, C_X only part MIM) | gain (row peaking); gain at ss_rh_cold (signoff sim crossings/crossings.toml, cells of a210cc7) | 0.005 / 0.005 / 0.105 / 0.008 / 0.113 dB; 0.67 dB at ss_rh_cold | mended |
| X2 Rz/R_k read 1.2% at fs, 1.98 V, 125 C (make crossings) | the rx_array bench takes R_k incrementally (hot leakage from XP is an offset current, not gain) | rx_array (row rz_rk_ratio); rx_array at fs_hot_hiv (signoff sim, commit c9f8e5c) | 0.24 % at every corner; 0.245 % at fs_hot_hiv | mended (bench) |
| X3 common-mode loop cold with high resistors and low capacitors: 36.7 deg at ff_cold_hiv, 48.4 at ss_rh_cold | three attempts on Rl, C_l and a capacitor at CMC (docs/design-notes.md, "Crossings") | cmfb_loop at the crossings and ss_hot | each attempt costs the locked ss_hot's 58.0 deg more than it gains cold | open (signoff/pending): needs a bias whose gm does not rise cold |
| X4 follower loop at the held peak, ss_rh_cold: 52.6 deg | three attempts on Ca and Rc (design notes) | follower_loop at ss_rh_cold, gain at ss_hot | 56.7 deg only with Ca 1616 um^2, which leaves 30.3 MHz at ss_hot (limit 30) | open (signoff/pending) |
| X5 wire resistance in the Rx array (not simulated before) | make rx-rc: the array extracted with resistance, Rz/R_k at the sense ports (outside CI) | rx_array_rc at tt (commit f1c5a6f) | 1.34 % against a schematic unit; 0.65 % against a unit carrying the array's own terminal path | open (signoff/pending): zload is not drawn |
