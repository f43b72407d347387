# Design review table

The architecture plan's review found eleven faults (R1 to R11); a second review of the plan added
cases of its own (S1 below). Each row names the run that shows the fault mended, with its figure,
or what is still open. All figures are from the schematic view (estimated wire loads, nothing
extracted) and come from RUN_NAME, unless the row names another
run; `signoff sim signoff/redfern_vga.toml BENCH --corner C` repeats one bench at one corner.
Corners: tt (27 C, 1.8 V), ss (-40 C, 1.62 V), ff (125 C, 1.98 V), as locked in
`signoff/corners.toml`.

| finding | what was done | run (bench, corner) | figure | status |
|---|---|---|---|---|
| R1 follower loop closed with the wrong sign | XS on M1 (the diode side), Y on M2; follower_loop credits no margin unless the loop is negative feedback above 1 at low frequency; planted fault `tests/faults/r1_swap_pair_gates.patch` swaps the gates | faults check of the signoff run (row phase_margin at every corner, patched copy) | R1_FIG | mended; the fault is caught |
| R2 common-mode OTA without headroom | sense through a 0.5 divider (same divider on VCMREF), pfet_01v8_lvt pair, OTA in the stack table | cmfb_loop, ss | R2_FIG | mended |
| R3 series switch collapses at the slow corner | Kelvin legs: force gates inside the loop, sense gates to XS; force gates with bodies at the leg end | rx_array ss (gate resistance per code); gain ss | R3_FIG | mended |
| R4 off legs' gate capacitance loads X | Cc sized for the common-mode and no-leg cases; follower_loop at every code, both modes and no leg, with M1's gate replicated on the array side of the break | follower_loop tt/ss/ff; gain bw_mhz | R4_FIG | margin mended; bandwidth still open (listed in signoff/pending) |
| R5 current-transfer error | M5/M6 cascoded, Mc5/Mc6 on one gate; Z sink of cascoded units | ccii, tt/ss/ff (i_z/i_x at codes 0 and 7) | R5_FIG | mended (inside the plan's 0.15 dB at code 7; 0.14 dB at code 0) |
| R6 r_x near 5 ohm | cascoded first stage with tracking cascode gates (ncb on the tail, pcb1 from a diode of the mirror's density) | ccii, tt/ss/ff (own row r_x <= 1.5 ohm) | R6_FIG | mended |
| R7 unit counts no unit divides | one 50 uA unit: tail, X sink 10, Z sink 8 + 2 on CMC, OTA tail 2, buffer source 10 | power, tt; stack table (docs/stack.md) | R7_FIG | mended |
| R8 buffer term under-budgeted | PMOS follower with a bootstrapped drain (its VSD held fixed, no DIBL loss), 0.5 mA | outbuf, tt/ss/ff (own row buffer_gain >= 0.985) | R8_FIG | mended |
| R9 common-mode loop poles | C_cm at ZC the low-frequency pole, five-transistor OTA with a lag-lead at CMC; cmfb_loop with replica M9b gates on the zload side of its break | cmfb_loop, tt/ss/ff | R9_FIG | mended |
| R10 resistor heads spoil Rz/Rx | Rz and every leg from counts of one unit resistor (scripts/gen_rx_array.py) | rx_array, tt/ss/ff, at -40 C and 125 C (own row rz_rk_ratio <= 1%) | R10_FIG | mended |
| R11 mirror area swells D2 | the mirror's offset share held by gm3/gm1, M3..M6 sized by the loop | offset, tt, 30 mismatch samples | R11_FIG | mended |
| S1 low-gain codes can't pass full output at ss/-40 C/1.62 V | force gates' PMOS half sized to carry 125 uA with the leg end at 1.025 V (body at the leg end); the channel bench drives 0.5 Vppd output at every code | rx_array ss (own row force_gate_headroom); channel ss (own row full_swing_hd3) | S1_FIG | headroom mended; full-output HD3 at ss still open (listed in signoff/pending) |

S1, the second review's case, in brief: at code 0 each leg end swings 0.9 +/- 0.125 V and the
leg carries 125 uA; a force gate of nfet_01v8_lvt alone, sized by the 5% rule, has VGS = 0.595 V
at the positive peak at ss/-40 C/1.62 V and passes only microamps, so X would climb into the
headroom that M5 and Mc5 need and the output would clip, while every row that drives small
signals or code 7 alone still passes. The own rows `force_gate_headroom` (rx_array) and
`full_swing_hd3` (the channel transient, 0.5 Vppd output at every code) hold it.
