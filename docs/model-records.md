# The model's records

Long records of the real-number model (model/vga_model.sv), too long for CI: `make model-records
MODEL_PARAMS=RUN/model_params.txt` (scripts/model_records.py) with the parameters of one run of
the model's command bench. Every figure here and in the two generated pages is **from the model**,
not from transistors; each page names the run its parameters come from.

- [docs/model-records-tt.md](model-records-tt.md): parameters from `signoff sim
  signoff/redfern_vga.toml model --corner tt`, commit 5dc1ca6 (run folder copied to
  build/model_runs/tt-5dc1ca6); record made at commit 05b4804.
- [docs/model-records-ss.md](model-records-ss.md): `... model --corner ss`, commit 5dc1ca6
  (build/model_runs/ss-5dc1ca6); record made at commit 05b4804.

Each page has HD3 at 0.5 Vppd out at every code, the 1 dB compression point at every code (from
a sweep of the input, 2 mV to 1.68 V peak differential, 1.5 dB apart), HD3 at code 7 against
output level, and a spectrum of 20 cycles at code 7, 0.5 Vppd, 1 MHz up to the tenth harmonic.

## What the model says (model, commit 5dc1ca6 parameters)

| figure | tt | ss |
|---|---|---|
| HD3 at 0.5 Vppd, code 7 (dBc) | -69.96 | -64.40 |
| HD3 at 0.5 Vppd, worst code (dBc) | -69.96 (code 7) | -64.40 (code 7) |
| HD3 at 0.5 Vppd, code 0 (dBc) | -77.35 | -72.04 |
| 1 dB compression, code 0: input (V peak diff) / output (Vppd) | 0.989 / 1.77 | 0.374 / 0.68 |
| 1 dB compression, code 7: input (V peak diff) / output (Vppd) | 0.287 / 5.61 | 0.186 / 3.68 |
| HD5 at 0.5 Vppd, code 7 (dBc) | -303 | -303 |
| numerical floor, largest bin between harmonics (dBc) | -265 | -266 |

## Failures and limits

- Against the specification: none in the model. HD3 at 0.5 Vppd is under -50 dBc (and under the
  stretch -60 dBc) at every code at tt and ss.
- The model is optimistic where the transistors are not cubic: at code 7, ss, it reads -58.5 and
  -52.3 dBc at 0.7 and 1.0 Vppd, the transistor channel -53.7 and -40.9 (hd3_sweep, commit
  02d3fb6, docs/datasheet.md); at 0.5 Vppd -64.4 against -62.9. It has no term above the
  cubic (HD5 sits at the numerical floor) and no output-side clip.
- At code 0 it misses the force gates' headroom at full swing: the model reads -72.0 dBc at
  0.5 Vppd at ss, the transistor channel -53.1 dBc there (channel bench, row full_swing_hd3, CI
  run on commit 56b4849, docs/datasheet.md). The model's only large-signal term on the input
  side is the leg ends' hard clip (vclip); the force gates' resistance rising as the leg end
  nears their headroom is not modelled. Records at the low codes near full swing are therefore
  optimistic.
- So its 1 dB compression point means little at the high codes: there it comes from the cubic
  alone, at outputs (3.7 to 6 Vppd) that the channel cannot reach (the output side, Z and the
  buffer, has no block-bench figure and is not modelled). At the low codes it comes from the
  leg-end clip (vclip, rx_array's headroom), which is modelled.
- The conveyor's cubic is fitted at 1 MHz; its quadrature part grows with frequency in the
  model, which is the X loop's law only well below the loop's crossover.
