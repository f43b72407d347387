# Design review table

The architecture plan's review found eleven faults (R1 to R11); a second review of the plan added
cases of its own (S1 below). Each row names the run that shows the fault mended, with its figure,
or what is still open. All figures are from the schematic view (estimated wire loads, nothing
extracted) and come from `signoff run signoff/redfern_vga.toml` on the cells of commit 7c980ad, the run that CI makes
(each bench's printout is in its run folder under build/signoff/redfern_vga/spec/), unless the row names another
run; `signoff sim signoff/redfern_vga.toml BENCH --corner C` repeats one bench at one corner.
Corners: tt (27 C, 1.8 V), ss (-40 C, 1.62 V), ff (125 C, 1.98 V), as locked in
`signoff/corners.toml`.

| finding | what was done | run (bench, corner) | figure | status |
|---|---|---|---|---|
| R1 follower loop closed with the wrong sign | XS on M1 (the diode side), Y on M2; follower_loop credits no margin unless the loop is negative feedback above 1 at low frequency; planted fault `tests/faults/r1_swap_pair_gates.patch` swaps the gates | faults check of the signoff run (row phase_margin at every corner, patched copy) | faults: 1 of 1 caught (the patched copy's phase_margin prints -180 at every corner; 59.3 deg worst without it) | mended; the fault is caught |
| R2 common-mode OTA without headroom | sense through a 0.5 divider (same divider on VCMREF), pfet_01v8_lvt pair, OTA in the stack table | cmfb_loop, ss | DC loop gain 53.1 dB, output common mode +1.5 mV from VCMREF at ss (51.2 dB tt, 43.9 dB ff; limit 40 dB) | mended |
| R3 series switch collapses at the slow corner | Kelvin legs: force gates inside the loop, sense gates to XS; force gates with bodies at the leg end | rx_array ss (gate resistance per code); gain ss | force gate 187 ohm (code 0) to 30 ohm (code 7) at ss, 25 to 4.3 ohm at tt; gain error 0.19 dB at ss (gain), 0.20 dB from the channel transient at ss | mended |
| R4 off legs' gate capacitance loads X | Miller Cc (2.4 pF, 250 ohm) sized for the common-mode and no-leg cases, with the X stage at 0.7 mA so that code 7 crosses at 0.29 of the common-mode crossover; follower_loop at every code, both modes and no leg, with M1's gate replicated on the array side of the break | follower_loop tt/ss/ff; gain bw_mhz | worst margin 65.7 / 62.0 / 59.3 deg at tt / ss / ff (common mode, code 0; no leg 71.0 / 67.7 / 64.6); bw_mhz 46.6 / 40.2 / 45.8 | mended |
| R5 current-transfer error | M5/M6 cascoded, Mc5/Mc6 on one gate; Z sink of cascoded units | ccii, tt/ss/ff (i_z/i_x at codes 0 and 7) | i_z/i_x 1.008 / 1.010 / 1.007 at code 7 (0.09 dB worst), 1.034 / 1.037 / 1.035 at code 0 (0.32 dB) | mended at code 7 (plan 0.15 dB); the code-0 term, 0.32 dB at ss, is over the plan's share, though the gain row holds (0.52 dB worst, ff) |
| R6 r_x near 5 ohm | cascoded first stage with tracking cascode gates (ncb on the tail, pcb1 from a diode of the mirror's density) | ccii, tt/ss/ff (own row r_x <= 1.5 ohm) | r_x 0.29 / 0.31 / 0.63 ohm at tt / ss / ff | mended |
| R7 unit counts no unit divides | one 50 uA unit: IREF 1; per conveyor X sink 14, Z sink 12 + 2 on CMC, the tail 5 (its own low-Vdsat NMOS unit, mirrored from a diode fed by one PMOS unit), one unit each for the cascode gates; OTA tail 2; buffer source 10 (single devices) | power, tt; stack table (docs/stack.md) | power 8.85 mW at tt (limit 10) | mended |
| R8 buffer term under-budgeted | PMOS follower with a bootstrapped drain (its VSD held fixed, no DIBL loss), 0.5 mA | outbuf, tt/ss/ff (own row buffer_gain >= 0.985) | gain 0.991 / 0.989 / 0.991 at tt / ss / ff | mended |
| R9 common-mode loop poles | C_cm at ZC the low-frequency pole, five-transistor OTA with a lag-lead at CMC; cmfb_loop with replica M9b gates on the zload side of its break | cmfb_loop, tt/ss/ff | margin 68.7 / 71.8 / 62.5 deg at tt / ss / ff | mended |
| R10 resistor heads spoil Rz/Rx | Rz and every leg from counts of one unit resistor (scripts/gen_rx_array.py) | rx_array, tt/ss/ff, at -40 C and 125 C (own row rz_rk_ratio <= 1%) | largest Rz/R_k error 0.24% (0.24% at -40 C, 0.59% at 125 C, ss) | mended |
| R11 mirror area swells D2 | the mirror's offset share held by gm3/gm1, M3..M6 sized by the loop | offset, tt, 30 mismatch samples | offset sigma 3.21 mV (limit 4) | mended |
| S1 low-gain codes can't pass full output at ss/-40 C/1.62 V | force gates (lvt NMOS and PMOS, bodies at the leg end) sized at the slow corner: at most R_k/3 at the code's ss peak and R_k/6 at 0.9 V, so 125 uA passes at a leg end of 1.025 V within X's headroom; the channel bench drives 0.5 Vppd output at every code | rx_array ss (own row force_gate_headroom); channel ss (own row full_swing_hd3) | headroom 24 mV at ss (leg end 1.025 V, 125 uA); HD3 at 0.5 Vppd, worst code: -57.0 dBc ss, -73.1 tt, -61.3 ff | mended |

S1, the second review's case, in brief: at code 0 each leg end swings 0.9 +/- 0.125 V and the
leg carries 125 uA; a force gate of nfet_01v8_lvt alone, sized by the 5% rule, has VGS = 0.595 V
at the positive peak at ss/-40 C/1.62 V and passes only microamps, so X would climb into the
headroom that M5 and Mc5 need and the output would clip, while every row that drives small
signals or code 7 alone still passes. The own rows `force_gate_headroom` (rx_array) and
`full_swing_hd3` (the channel transient, 0.5 Vppd output at every code) hold it.
