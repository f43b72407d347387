# Design review table

The architecture plan's review found eleven faults (R1 to R11); a second review of the plan added
a case of its own (S1); the review of the channel as first built found seven more (R12 to R18),
the review of the channel with its core drawn five more (R19 to R23), and the review before
power-down and the I/Q pair two more (R24, R25) with smaller items, which the power-down work
added to (P1, P2). Each row names the run that shows the fault mended, with its figure, or what
is still open.

Unless a row names another run, the figures are from the CI run on a clean clone of commit
fcf39bf (`.ci/run`: `signoff run` on every configuration, SIGNOFF PASS on all three; each bench's
printout is in its run folder under build/signoff/redfern_vga/spec/): the conveyor core and the Rx
array as Magic extracts them (capacitance only, parallel fingers merged), the bias, zload, zcap,
outbuf and decoder cells as schematics. `signoff sim signoff/redfern_vga.toml BENCH --corner C`
repeats one bench at one corner. Corners, as locked in `signoff/corners.toml`, and the order of
the figures: tt (27 C, 1.8 V), ss_cold (ss, -40 C, 1.62 V, high resistors, low capacitors),
ff_cold (ff, -40 C, 1.98 V, high resistors, low capacitors), ss_hot (ss, 125 C, 1.62 V, low
resistors, high capacitors), ff_lowv (ff, 125 C, 1.62 V, high resistors, low capacitors). Rows
that cite an older run say so; before the corners were re-chosen (R19), ss was -40 C, 1.62 V with
low resistors and high capacitors and ff was 125 C, 1.98 V with high resistors and low capacitors
(both are crossings now: ss_rl_cold and ff_hot_hiv in crossings/crossings.toml). **[X]** is
`make crossings` on the cells of commit d7f8653, which 0cd175e keeps (docs/crossings.md, 14
crossings, extracted core and array).

## The plan and the channel as first built (R1 to R18, S1)

| finding | what was done | run (bench, corner) | figure | status |
|---|---|---|---|---|
| R1 follower loop closed with the wrong sign | XS on M1 (the diode side), Y on M2; follower_loop credits no margin unless the loop is negative feedback above 1 at low frequency; planted fault `tests/faults/r1_swap_pair_gates.patch` swaps the gates in the schematic and the layout script alike | faults check of signoff/redfern_vga.toml (row phase_margin at every corner, patched copy) | caught: faults 6 of 6 | mended; the fault is caught |
| R2 common-mode OTA without headroom | sense through a 0.5 divider (same divider on VCMREF), pfet_01v8_lvt pair, OTA in the stack table; its tail on the constant-gm unit (R19) | cmfb_loop, every corner | DC loop gain 55.1 / 59.4 / 54.6 / 51.2 / 42.4 dB (limit 40 dB); output common mode within 5.0 mV of VCMREF (ss_cold) | mended |
| R3 series switch collapses at the slow corner | Kelvin legs: force gates inside the loop, sense gates to XS; force gates with bodies at the leg end | rx_array (force-gate resistance per code); gain | force gate 187 ohm (code 0) to 30 ohm (code 7) at ss_cold; gain error 0.21 / 0.15 / 0.24 / 0.24 / 0.67 dB | mended |
| R4 off legs' gate capacitance loads X | compensation for the common-mode and no-leg cases (Ca and Cm, see R13); follower_loop at every code, both modes, no leg and the held cases | follower_loop | worst margin 71.0 / 66.3 / 75.7 / 62.5 / 66.4 deg | mended |
| R5 current-transfer error | M5/M6 cascoded, Mc5/Mc6 on one gate from a replica of the stack; Z sink of cascoded units | ccii (i_z/i_x at codes 0 and 7); the model bench's budget terms (docs/datasheet.md, section 1) | i_z/i_x at code 7 1.011 / 1.013 / 1.011 / 1.020 / 1.021, at code 0 1.035 / 1.035 / 1.045 / 1.045 / 1.058; current-transfer term at code 7 +0.107 / +0.174 / +0.172 / +0.097 / -0.021 dB | open against the plan's share (0.15 dB at code 7): +0.17 dB at ss_cold and ff_cold; the Z side pulls the other way (-0.19 and -0.32 dB there) and the gain row holds (0.67 dB worst, ff_lowv) |
| R6 r_x near 5 ohm | cascoded first stage with tracking cascode gates (ncb on the tail through a density step, pcb1 from a diode of the mirror's density) | ccii (own row r_x <= 1.5 ohm) | r_x 0.33 / 0.33 / 0.34 / 0.47 / 0.91 ohm | mended |
| R7 unit counts no unit divides | one 50 uA unit (IREF) for the output stages, the sinks and the buffers: per conveyor X sink 10, Z sink 7 + 3 on CMC, one unit each for the cascode gates; the conveyors' tails, their ncb feeds and the OTA's tail from the constant-gm loop's gm unit (R19); buffer source 20 devices on their own gate | power, tt; stack table (docs/stack.md) | power 7.53 mW at tt (limit 10; aim 8.5) | mended |
| R8 buffer term under-budgeted | PMOS follower with a bootstrapped drain, 0.5 mA; its source on a gate of half the unit's density | outbuf (own row buffer_gain >= 0.985) | gain 0.991 / 0.991 / 0.992 / 0.989 / 0.989 | mended |
| R9 common-mode loop poles | C_cm at ZC the low-frequency pole, five-transistor OTA with a lag-lead at CMC (C_l of five squares, 9.5 pF); cmfb_loop with replica M9b gates on the zload side of its break | cmfb_loop | margin 73.2 / 74.5 / 71.6 / 63.1 / 66.1 deg | mended |
| R10 resistor heads spoil Rz/Rx | Rz and every leg from counts of one unit resistor (scripts/gen_rx_array.py), res_high_po_5p73 l = 16.35 (R17) | rx_array, also at -40 C and 125 C (own row rz_rk_ratio <= 1%) | largest Rz/R_k error 0.237 / 0.237 / 0.237 / 0.238 / 0.242 % | mended |
| R11 mirror area swells D2 | the mirror's offset share held by gm3/gm1; M3 three units (see R17) | offset, 30 mismatch samples at every corner | offset sigma 3.01 / 3.37 / 3.18 / 2.88 / 2.81 mV (limit 4) | mended; at ss_cold the 95% upper bound of a 30-sample sigma (1.34 times, 4.5 mV) passes the limit |
| S1 low-gain codes can't pass full output at the slow, cold corner | force gates sized at the slow corner; the channel bench drives 0.5 Vppd output at every code | rx_array (own row force_gate_headroom); channel (own row full_swing_hd3) | headroom 271 / 24 / 453 / 83 / 89 mV; HD3 at 0.5 Vppd, worst code: -70.9 / -51.6 / -74.9 / -57.7 / -55.1 dBc | mended at the locked corners; one crossing misses (sf_cold_lowv, -47.85 dBc, [X]; signoff/pending) |
| R12 Z replica out of headroom fast, hot, at low supply | pcb from a replica of the X/Z stack (M5 units at a quarter density under an Mc unit), Mc5/Mc6 as ten wide lvt units, VCMREF 1.1 V, output stages at 0.5 mA; stack table at ss_hot and ff_lowv | gain, function, cmfb_loop, outbuf at ff_lowv; stack (make stack, schematic) | gain error 0.67 dB and channel 0.71 dB at ff_lowv (2.24 and 2.28 before); common-mode loop 66.2 deg there; Mc6 33 mV over its edge at ff_lowv's peak (docs/stack.md) | mended |
| R13 code-7 bandwidth falls hot | compensation re-founded: Ca from X to m2 (Mc2's source) with a Miller Cm to D2 through one unit resistor; D2's capacitance cut (M3 three units); XNB at twice Mc1's density; then the pair's gm held over temperature (R19) | gain (bandwidth) | 68.7 / 57.4 / 93.0 / 42.6 / 69.7 MHz (limit 30; aim 45: missed at ss_hot) | mended (row); aim missed at ss_hot |
| R14 follower loop collapses at the slow corner's full-output peak | sense PMOS per leg (96 / 48 / 24 / 8 um on legs 0 to 3); pair bodies at VSS; follower_loop holds code 0 at the peak and trough of each conveyor | follower_loop (held cases in the row) | held cases' least margin 71.0 / 66.3 / 75.7 / 65.1 / 67.3 deg (ss_cold's held peak, 66.3, is that corner's worst case) | mended |
| R15 low codes peak far above the band | cells/zcap.spice: a switched differential capacitor per code at Z, C_Z,k = C_X / G_k; own row peaking, read with the selected code's zcap centres where its pull-downs hold them, the other codes' at their Z level (R21) | gain (own row peaking <= 1 dB) | largest rise 0.005 / 0.078 / 0.004 / 0.006 / 0.189 dB (+15 to +16 dB before) | mended |
| R16 follower-loop bench single-ended, stand-in drivers | dm probed as the difference, cm as the sum; the legs' gates from the real decoder; no leg in both modes; the margin taken at every crossover of the loop gain | follower_loop; follower_loop at ss_hot with 10 mismatch samples (signoff sim --samples 10 -j 2, commit 0cd175e) | as R4; under mismatch at ss_hot the worst sample reads 61.96 deg (code 7, common mode; 62.45 nominal) | mended (limit 55; aim 60 held under these samples) |
| R17 matching margins thin | pair 60 um^2 (offset), unit resistor res_high_po_5p73 (steps); offset sampled at every corner; own row on the smallest step under 20 samples at ss_cold | offset; gain with samples (own row step_min_mismatch) | offset as R11; smallest step 2.872 dB at ss_cold (sample 14; limit 2.7). A second draw (--seed 1) was last run on the cells of 28a4efc (offset 2.60 to 2.85 mV, step 2.889 dB, schematic, earlier corners), not on these cells | mended |
| R18 well junctions missing | the pair sits in the substrate (no well of its own); the core's and the array's wells are now extracted; the buffer's n-wells estimated as the array's are (371 fF at OUT, 105 fF at D) | every bench (in the netlist) | - | mended for the drawn cells; estimated for the buffer |

S1, the second review's case, in short: at code 0 each leg end swings 0.9 +/- 0.125 V and the
leg carries 125 uA; a force gate of nfet_01v8_lvt alone, sized by the 5% rule, has VGS = 0.595 V
at the positive peak at ss, -40 C, 1.62 V and passes only microamps, so X would climb into the
headroom that M5 and Mc5 need and the output would clip, while every row that drives small
signals or code 7 alone still passes. The own rows `force_gate_headroom` (rx_array) and
`full_swing_hd3` (the channel transient, 0.5 Vppd output at every code) hold it.

## Drawn and extracted (L1 to L3)

Found when the conveyor core and the Rx array were first drawn (layout/ccii.tcl,
layout/rx_array.tcl). The runs named here are the CI run on b44fcd0 at the earlier lock's
corners (tt / ss / ff / ss_hot / ff_lowv); the current figures of the same rows are in the table
above.

| finding on the extracted cells | what was done | run (bench, corner) | figure | status |
|---|---|---|---|---|
| L1 the drawn array adds about 0.4 pF at each X (XP wiring 792 fF, mostly the force gates' finger metal): follower-loop margin 54.5 deg at the ss held peak, peaking 1.29 dB at code 0 ss (cells of e437527) | Ca from 784 to 1304 um^2 (raises the X stage's pole); zcap's C_Z,k from 4.4 to 5.3 pF / G_k | follower_loop, gain (CI run on b44fcd0) | margin 70.8 / 62.1 / 67.6 / 65.0 / 67.4 deg; peaking 0.00 / 0.52 / 0.11 / 0.01 / 0.29 dB | mended (now R4 and R15 above) |
| L2 matching drawn as the specification asks (common-centroid pair, interdigitated output, replica and cascode pairs, unit resistors with dummies) | layout scripts; LVS against the schematic in signoff/ccii.toml and signoff/rx_array.toml; offset sampled on the extracted core | offset (30 samples a corner), gain (20 samples) | now: offset sigma 2.81 to 3.37 mV; smallest step under mismatch 2.872 dB at ss_cold | met |
| L3 a slip in the drawn pair (one piece of the centroid on the wrong side) | planted fault tests/faults/layout_ccii_mistyped_centroid.patch in signoff/ccii.toml | faults check of signoff/ccii.toml (LVS on the redrawn core) | caught (1 of 1 in the CI run on 0cd175e) | caught |

## Model, logic and the first crossings of the drawn cells (M1 to M3, X1 to X5)

| finding | what was done | run (bench, corner) | figure | status |
|---|---|---|---|---|
| M1 the model read 0.1 to 0.18 dB off the transistors at the earlier ss, ff and ff_lowv (row 0.2 dB) | the zload bench drives Rz from the two real conveyors, and the ccii bench holds Z at the zload bench's Z level when the model runs it | model (row model) | 0.007 / 0.008 / 0.012 / 0.031 / 0.014 dB | mended |
| M2 the model's cubic from the buffer alone read HD3 10 dB under the channel's | benches/ccii_hd3.sp: the conveyor at code 7, full output, 1 MHz, gives a complex cubic the model adds per code | model bench at ss_cold and ss_hot (budget terms bud_hd3_c7_dbc) against the hd3 row | model -62.1 / -58.8 dBc against the channel's -59.9 / -57.4 at ss_cold / ss_hot | mended in part (2.2 and 1.4 dB under; no term above the cubic) |
| M3 the planted Rz fault made the model's bench stop instead of missing its row (CI run on 35044eb) | the ccii_hd3 bench's Z load is the run's own Rz device | faults check (row model_gain_nominal) | caught: 6 of 6 faults in signoff/redfern_vga.toml | mended |
| X1 peaking 1.84 dB at code 0 at ss, 1.62 V, -40 C, high resistors, low capacitors (then a crossing) | zcap: codes 0..3 at 6.2 pF / G_k (C_Z all MIM, C_X only part MIM); that crossing is now the locked ss_cold | gain (row peaking) | 0.078 dB at ss_cold (the selected code's centres where its pull-downs hold them) | mended |
| X2 Rz/R_k read 1.2% at fs, 1.98 V, 125 C | the rx_array bench takes R_k incrementally (hot leakage from XP is an offset current, not gain) | rx_array at fs_hot_hiv ([X]) | 0.245 % at fs_hot_hiv (docs/crossings.md) | mended (bench) |
| X3 common-mode loop cold with high resistors and low capacitors: 36.7 deg at ff, -40 C, 1.98 V | the OTA's tail on the constant-gm unit (R19); C_l of five squares | cmfb_loop at ff_cold (now locked) and [X] | 71.6 deg at ff_cold; at least 63.6 deg at every crossing | mended |
| X4 follower loop at the held peak, ss, -40 C, 1.62 V, high resistors, low capacitors: 52.6 deg | the pair on the constant-gm unit (R19) | follower_loop at ss_cold (now locked) and [X] | 66.3 deg at ss_cold; 59.8 deg at the crossing ss_ll_cold, the least | mended (row, limit 55); the 60 deg aim missed at ss_ll_cold by 0.2 deg |
| X5 wire resistance in the Rx array (not simulated before) | make rx-rc: the array extracted with resistance, Rz/R_k at the sense ports (outside CI) | rx_array_rc at tt (commit f1c5a6f) | 1.34 % against a schematic unit; 0.65 % against a unit carrying the array's own terminal path | open (signoff/pending): zload is not drawn |

## The loops held over temperature (R19 to R23)

| finding | what was done | run (bench, corner) | figure | status |
|---|---|---|---|---|
| R19 the loops' crossovers move with temperature (pair and OTA weakly inverted on IREF copies: gm 1.7 times as large cold as hot); at the re-chosen corners the cells of 11c2ab4 read phase_margin 52.69 deg at ss_cold, cmfb_phase_margin 36.76 deg at ff_cold, bandwidth 31.86 MHz at ss_hot | cells/bias.spice: a constant-gm loop (beta multiplier on the pair's device at the pair's density, K = 4, R_S one res_high_po_1p41 of l = 4.7: gm = ln 4 / R_S) whose gm unit (pfet_01v8_lvt W=40 L=1, on VBG) feeds each conveyor's tail mirror (XBQ into XTD: the pair carries four gm units, two a side, at every corner), its ncb branch (XBP) and pcb1's pull-down (XPD1S, 1.2 units on the tail's gate), and the OTA's tail (XTB1/XTB2); compensation balanced again (C_l five squares); the core redrawn (layout/ccii.tcl) | follower_loop, cmfb_loop, gain, hd3 at every locked corner; [X] | phase_margin 66.3 deg at ss_cold, cmfb_phase_margin 71.6 deg at ff_cold, bandwidth 42.6 MHz at ss_hot; HD3 at code 7 -59.9 / -57.4 dBc (ss_cold / ss_hot); [X]: 0 runs failed, the loops at least 59.8 and 63.6 deg, one binding miss (full_swing_hd3 at sf_cold_lowv, see S1) | mended (every locked row met); aims: bandwidth 45 MHz missed at ss_hot and three crossings, the follower loop's 60 deg at ss_ll_cold (59.8) |
| R20 the PMOS units that fed the tail and ncb left saturation hot (XBP1/XBP2 up to 308 mV under Vdsat at ff_lowv's peak); the ncb current moved with the signal (48.5 to 45.2 uA at ss_hot, 43.1 at ff_lowv) | each feed now one gm unit, W=40 L=1 with no cascode (Vdsat 0.26 V at ss_hot), on VBG; pcb1's pull-down a copy of the tail's unit (XPD1S on tg), so M3's VSD follows the pair's current | stack table (make stack, schematic, commit 0cd175e), ss_hot and ff_lowv; hd3 at ss_hot | no current-carrying device under its Vdsat at ss_hot, ff_lowv or ff_cold; the ncb feed 50 mV over its Vdsat at ss_hot's peak, 51 at ff_lowv's; the ncb current 59.6 uA idle, 56.9 / 60.9 uA at the P peak / N trough at ss_hot (4.5%; 47.5 and 45.4 uA at ff_lowv); the tail's feed steady (63.9 uA); HD3 -57.4 dBc at ss_hot | mended; at ss_cold's peak Mc2 sits 30 mV under its Vdsat (below) |
| R21 zcap's switches lose their drive after power-up at fast, hot, low supply (+9.2 dB at code 0 with the centres held at Z, ff_lowv) | the NMOS switch with a weak pull-down on each centre (nfet_01v8 0.42/10 um, gate S_k): the selected centres go to VSS whatever the ramp left, within microseconds of a change of code; a transmission gate was tried and opened a gap cold (docs/design-notes.md); the gain bench ties each centre to its Z through 1 Mohm for the peaking row, which the selected code's pull-downs win over | gain (row peaking), every corner | 0.005 / 0.078 / 0.004 / 0.006 / 0.189 dB with the selected code's zcap centres where its pull-downs hold them, the other codes' at their Z level | mended |
| R22 a constant-gm bias moves the worst passives | crossings/crossings.toml gains ss_ll_cold, ff_ll_cold (-40 C, low R, low C) and ss_hh_hot (125 C, 1.62 V, high R, high C); the old ss and ff stay as ss_rl_cold and ff_hot_hiv; step_min_mismatch at ss_cold | [X] | follower loop 59.8 deg at ss_ll_cold (estimated 53 to 55 before the run); code-7 bandwidth 42.8 MHz at ss_hh_hot, 1.0 times ss_hot's (estimated 0.9); the common-mode loop at least 63.6 deg | mended (the record has these points) |
| R23 start-up of a self-biased loop against power-down and the operating point | a static start-up fed from IREF's mirror (the NMOS unit XSUC/XSUB pulls VBG down through the lvt switch XSUM while the sense sliver XSUS carries less than XSUD's 0.2 uA); benches/startup.sp holds VBG at VDD and the diode's gate at VSS with .ic, solves the operating point so, releases at t = 0 and reads the loop's current 3 us later (row startup >= 20 uA); planted fault tests/faults/startup_left_out.patch | startup, every corner; wake, every corner; faults check | 49.5 / 33.0 / 41.5 / 64.7 / 52.0 uA; time to 10 uA 19 / 77 / 18 / 19 / 14 ns; fault caught by both rows (startup; wake: 5.5 us, the whole record, at tt on a patched copy of 71ed942); the wake from power-down 0.93 / 1.05 / 0.93 / 0.90 / 0.85 us (row wake, 2 us) | mended |

## Power-down, the I/Q pair and the model's pole (R24, R25; P1, P2, M4)

| finding | what was done | run (bench, corner) | figure | status |
|---|---|---|---|---|
| R24 the I/Q gain-match budget of 0.05 dB does not close (per channel about 0.08 dB at code 7 at the slow corner, the M5/M6 copy) | cells/vga_iq.spice wires two channels (shared G0..G2, PD, VCMREF; IREFI, IREFQ); benches/iq_match.sp drives both with the same input and prints each channel's gain and the I - Q gain and phase at 2 MHz, codes 0, 2 and 7; own rows on the difference's sigma (0.15 dB, 0.25 deg), 30 samples at tt, ss_cold and ss_hot; the image rejection at 3 sigma in the datasheet | iq_match, 30 samples at each of tt, ss_cold, ss_hot | per channel, I / Q at code 7: 0.071 / 0.077 (tt), 0.082 / 0.091 (ss_cold), 0.050 / 0.054 dB (ss_hot), alike at codes 0 and 2 (the copy, not the legs); I - Q 0.098 to 0.122 dB (ss_cold, code 2), about sqrt 2 of one channel's; phase 0.034 to 0.149 deg (ss_cold, code 7); image rejection at 3 sigma at least 33.3 dB | mended (rows met; aim 30 dB met); the 95% upper bound of ss_cold's 0.122 dB (30 samples) is about 0.16 dB, over the row's 0.15; the pair is not drawn (translated copies are the drawing's work) |
| R25 the model's pole came from a bench that is not the channel's pole (the ccii bench's code-7 figure 0 to 42% under the channel's) | benches/ccii_pole.sp: the two conveyors at code 7 with the drawn array and the real Z side (vga_core with ideal select lines: zload, zcap, the buffers and their loads; no decoder, no pins), fp from its -3 dB frequency; own row model_bandwidth (10%, every corner). The cubic per code from benches/ccii_hd3.sp at every code (the same core, full output, 1 MHz, read at Z), own row model_hd3 (3 dB, ss_cold and ss_hot) | model, every corner | code-7 bandwidth, model against channel: 0.11 / 0.16 / 0.11 / 0.17 / 0.11 %; HD3 per code, worst difference 0.63 / 0.30 dB (ss_cold / ss_hot; the model's code 0 at ss_cold -72 dBc before against -51.7 on transistors) | mended. The block bench holds the channel's whole signal path bar its decoder and pins, so the agreement is close by construction: what the rows show is that one pole and one cubic a code carry the channel's response at 1 MHz and at the -3 dB point |
| smaller: the reference divider drew 5.75 uA from VCMREF in power-down | the divider's foot opened by a switch in power-down (and the sense divider's, its twin, so both ratios carry the same switch); planted fault tests/faults/pd_divider_switch_left_out.patch | pd (row pd_current); faults check | 0.015 uA at tt (limit 1 uA); under the fault 6.1 uA at tt (patched copy of 71ed942), caught in the faults check | mended |
| smaller: the pair's power | stated per channel (the power row is one channel's; the pair draws twice) | power, tt | 7.53 mW a channel | stated |
| P1 (found in the power-down work) a wake from floating Z nodes left the gain 0.3 dB low | Z held at VSS in power-down (zload XPDZP, XPDZN), so a wake lifts Z as a supply ramp does and the unselected zcap switches stay off (docs/design-notes.md, "Power-down") | wake at ss_cold (signoff sim on the first cut, uncommitted, before 71ed942; then CI) | t_gain 5.5 us (the whole record, gain 0.32 dB low at its end) before; 1.05 us after, the end gain within 0.0004 dB of the powered-up one | mended |
| P2 (found in the power-down work) leakage in power-down hot and fast | none: the row holds tt; a stretch row prints the other corners | pd, every corner; pd at ff, 125 C, 1.98 V (signoff sim --at, commit 71ed942) | 0.0005 / 0.003 / 0.45 / 12.2 uA at ss_cold / ff_cold / ss_hot / ff_lowv; 19.3 uA at ff, 125 C, 1.98 V: the lvt devices on VBG (about 0.2 uA each at ff_lowv, one copied fivefold into each tail) and the buffers' 2000 um sources (about 1.2 uA each) | left as found: the tail's diode gate is inside the drawn core, and a header over the buffer's source would take its 0.395 V of headroom |
| M4 (found in the model work) the model bench's own ngspice runs lacked signoff's start-up options (a .spiceinit of its own in each run folder) | the bench writes none under signoff, so ngspice reads signoff's (SPICE_USERINIT_DIR) | model at ss_hot (signoff sim, 63907ee) | the gain bench inside the model bench read the code-7 bandwidth 43.05 MHz at ss_hot against the gain row's 42.58 (CI run on fcf39bf); now 42.58 | mended |
| smaller: the peaking row misstated its centre level | the selected code's pull-downs beat the 1 Mohm holds; documents corrected. Just after a change into codes 0 to 3 the response peaks several dB | gain | none (state unread) | open (signoff/pending) |

## Reading the loops over temperature

Read from the loop-gain files of the CI run on 0cd175e (follower_loop: loop_*.txt per case,
cmfb_loop: cmloop_main.txt; build/signoff/redfern_vga/spec/BENCH/CORNER/), log-interpolated
between the bench's points, not only the printed margins:

- **Follower loop.** The common-mode and held cases cross over at 56 MHz (ss_cold), 61 (ss_hot),
  64 (ff_lowv), 65 (tt) and 72 MHz (ff_cold): a 1.3 to 1 spread across the corners, where the
  pair on IREF copies moved 1.7 to 1 with temperature alone. Cold and hot now sit close (ss_cold
  56, ss_hot 61 MHz); what is left follows R_S C, the pairing R22 names. Code 7's differential
  loop crosses at 25 to 42 MHz, below the common-mode case at every corner, with 75 to 79 deg.
  Each case crosses unity once (no recrossing), and the phase reaches -180 deg between 280 and
  470 MHz.
- **Gain margin is what is thin at the fast, cold end.** Where the phase reaches -180 deg the loop
  gain is 2.1 dB under unity in the no-leg case at ff_cold (3.8 dB at tt), 3.1 dB in the held
  peak and 3.5 to 4.2 dB in the common-mode cases there; at least 6.0 dB at ss_cold and 7.2 dB at ss_hot. A
  phase margin of 77 deg with 2 to 4 dB of gain margin means the loop's phase falls steeply past
  the crossover (the notch that all codes show near 300 MHz in the gain curves). The cells of
  11c2ab4 read 1.6 dB at the same corner (then the crossing ff_cold_hiv); no row holds the gain margin, and it is
  not mended here (datasheet, "what is not met").
- **Common-mode loop.** Margins 63 to 75 deg and gain margins 6.5 (ff_cold) to 13.1 dB (ss_hot),
  one crossing each; but its crossover still moves with temperature: 46 MHz at ss_cold against
  23 at ss_hot, 76 at ff_cold against 28 at ff_lowv, with the DC loop gain 59.4 against 51.2 dB
  at ss. The OTA's gm is held; the rest of its loop (the M9b units on IREF copies and the Z
  node's output resistance) is not, and its second pole moves with it, so the margin holds. Not
  traced by a probe.

## Left as found

- The power-down current hot and fast (P2 above): 12.2 uA at ff_lowv, 19.3 uA at ff, 125 C,
  1.98 V; the row holds tt (0.015 uA).
- The I/Q gain difference's sigma at ss_cold, 0.122 dB at code 2 from 30 samples: its 95% upper
  bound (about 0.16 dB) passes the row's 0.15 (R24).
- The first stage's NMOS side at ss_cold's full-output peak: Mc2 30 mV under its Vdsat (stack
  table); code 0 HD3 at full output -51.6 dBc there (limit -50); at the crossing sf_cold_lowv
  -47.85 dBc, the one binding miss of the crossings (signoff/pending, three recorded attempts in
  docs/design-notes.md).
- The gain margin of the follower loop at ff_cold (above).
- The code-7 bandwidth aim of 45 MHz at ss_hot (42.6 MHz): with gm held, ss_hot sets the follower
  loop's least margin, and Ca, which holds it, holds the bandwidth down there (design notes,
  "Loops held over temperature", the trial without XCA2).
