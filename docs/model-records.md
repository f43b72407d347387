# The model's records

Long records of the real-number model (model/vga_model.sv), too long for CI: `make model-records
MODEL_PARAMS=RUN/model_params.txt` (scripts/model_records.py) with the parameters of one run of
the model's command bench. Every figure here and in the two generated pages is **from the model**,
not from transistors; each page names the run its parameters come from.

- [docs/model-records-tt.md](model-records-tt.md): parameters from `signoff sim
  signoff/redfern_vga.toml model --corner tt`, commit 0cd175e (run folder copied to
  build/model_runs/tt-0cd175e); record made at commit 0cd175e.
- [docs/model-records-ss_cold.md](model-records-ss_cold.md): `... model --corner ss_cold`, commit
  0cd175e (build/model_runs/ss_cold-0cd175e); record made at commit 0cd175e.

Each page has HD3 at 0.5 Vppd out at every code, the 1 dB compression point at every code (from
a sweep of the input, 2 mV to 1.68 V peak differential, 1.5 dB apart), HD3 at code 7 against
output level, and a spectrum of 20 cycles at code 7, 0.5 Vppd, 1 MHz up to the tenth harmonic.

## What the model says (model, commit 0cd175e parameters)

| figure | tt | ss_cold |
|---|---|---|
| HD3 at 0.5 Vppd, code 7 (dBc) | -69.86 | -62.15 |
| HD3 at 0.5 Vppd, worst code (dBc) | -69.86 (code 7) | -62.15 (code 7) |
| HD3 at 0.5 Vppd, code 0 (dBc) | -76.03 | -70.28 |
| 1 dB compression, code 0: input (V peak diff) / output (Vppd) | 0.988 / 1.77 | 0.373 / 0.68 |
| 1 dB compression, code 7: input (V peak diff) / output (Vppd) | 0.275 / 5.38 | 0.153 / 3.03 |
| HD5 at 0.5 Vppd, code 7 (dBc) | -303 | -303 |
| numerical floor, largest bin between harmonics (dBc) | -265 | -265 |

## Failures and limits

- Against the specification: none in the model. HD3 at 0.5 Vppd is under -50 dBc (and under the
  stretch -60 dBc) at every code at tt and ss_cold.
- The model is optimistic where the transistors are not cubic: at code 7, ss_cold, it reads
  -56.3 and -50.0 dBc at 0.7 and 1.0 Vppd, the transistor channel -49.8 and -39.5 (hd3_sweep,
  signoff sim on commit 0cd175e, docs/datasheet.md); at 0.5 Vppd -62.2 against -59.9 (row hd3,
  CI run on 0cd175e). It has no term above the cubic (HD5 sits at the numerical floor) and no
  output-side clip.
- At code 0 it misses the first stage's and the force gates' headroom at full swing: the model
  reads -70.3 dBc at 0.5 Vppd at ss_cold, the transistor channel -51.6 dBc there (channel bench,
  row full_swing_hd3, CI run on 0cd175e, docs/datasheet.md). The model's only large-signal term
  on the input side is the leg ends' hard clip (vclip); the force gates' resistance rising as the
  leg end nears their headroom, and the conveyor's first stage leaving saturation at its peak
  (Mc2 at ss_cold, docs/stack.md), are not modelled. Records at the low codes near full swing
  are therefore optimistic.
- So its 1 dB compression point means little at the high codes: there it comes from the cubic
  alone, at outputs (3 to 6 Vppd) that the channel cannot reach (the output side, Z and the
  buffer, has no block-bench figure and is not modelled). At the low codes it comes from the
  leg-end clip (vclip, rx_array's headroom), which is modelled.
- The conveyor's cubic is fitted at 1 MHz; its quadrature part grows with frequency in the
  model, which is the X loop's law only well below the loop's crossover.
