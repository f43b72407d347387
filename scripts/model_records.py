#!/usr/bin/env python3
"""redfern-vga: the model's long records (make model-records), outside CI.

From the real-number model (model/vga_model.sv) in Icarus, with the parameters of one run of
the model's command bench (`signoff sim signoff/redfern_vga.toml model --corner C` writes
model_params.txt in its run folder):
  - linearity at every code: a 1 MHz tone at input levels from LEVEL_LO to LEVEL_HI volts peak
    differential, LEVEL_STEP_DB apart; output level, gain and HD3 at each (model/tb_model_tone.sv,
    one settling cycle and one analysed); the 1 dB compression point per code (the input where
    the gain has fallen 1 dB below its value at the lowest level, interpolated in dB);
  - HD3 at 0.5 Vppd out at every code (the input set from the code's small-signal gain), against
    the specification's -50 dBc and the stretch -60 dBc;
  - HD3 at code 7 at the output levels of benches/hd3_sweep.sp;
  - a long spectrum at code 7, 0.5 Vppd, 1 MHz: SPECTRUM_CYCLES whole cycles, its DFT at every
    bin up to the tenth harmonic: HD2..HD9 and the floor (the largest bin that is no harmonic).
Writes a Markdown record that says it is generated, names the run the parameters come from (the
parameter file's own origin line: corner and commit) and the commit the record was made at, and
that every figure is the model's. A failed simulation, a missing figure, a parameter file with
no origin line or a record that cannot be computed ends it with exit status 1.

Usage: model_records.py --params RUN/model_params.txt --out FILE [--jobs N]
Plain Python (no numpy).
"""
import argparse
import cmath
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
from model_bench import git_commit  # noqa: E402  (the commit a record names)

F0 = 1e6
LEVEL_LO = 0.002        # V peak differential in
LEVEL_HI = 1.5
LEVEL_STEP_DB = 1.5
OUT_PPD = 0.5           # the specification's level, Vppd differential out
SPEC_HD3 = -50.0        # dBc at 0.5 Vppd (row hd3 at code 7; row full_swing_hd3 at every code)
STRETCH_HD3 = -60.0
SWEEP_LEVELS = (0.1, 0.2, 0.3, 0.5, 0.7, 1.0)   # Vppd out, benches/hd3_sweep.sp
SPECTRUM_CYCLES = 20
SPECTRUM_DECIM = 20     # every 20th model step: 1 ns, 1000 points a cycle
SPECTRUM_HARMONICS = 10


class RecordError(Exception):
    """A simulation that failed, or a figure that cannot be computed."""


# ---------------------------------------------------------------- inputs

ORIGIN = re.compile(r"^#\s*corner\s+(\S+):.*?(?:;\s*commit\s+(\S+))?\s*$")


def params_origin(path):
    """(corner, commit) from the parameter file's origin line (model/model_bench.py writes it).

    A file that is missing, has no origin line, or a line that is neither a comment nor
    "name value" fails.
    """
    if not os.path.isfile(path):
        raise RecordError(f"missing parameter file {path}")
    corner = commit = None
    n = 0
    with open(path) as fh:
        for ln in fh:
            s = ln.strip()
            if not s:
                continue
            if s.startswith("#"):
                m = ORIGIN.match(s)
                if m:
                    corner, commit = m.group(1), m.group(2) or "not recorded"
                continue
            f = s.split()
            if len(f) != 2:
                raise RecordError(f"{path}: not a \"name value\" line: {s!r}")
            try:
                float(f[1])
            except ValueError:
                raise RecordError(f"{path}: {f[0]} = {f[1]!r} is not a number") from None
            n += 1
    if corner is None:
        raise RecordError(f"{path}: no origin line (\"# corner C: ...\")")
    if n == 0:
        raise RecordError(f"{path}: no parameters")
    return corner, commit


def levels(lo=LEVEL_LO, hi=LEVEL_HI, step_db=LEVEL_STEP_DB):
    """Input levels from lo up, step_db apart, the last at or just past hi."""
    if not 0 < lo < hi or step_db <= 0:
        raise RecordError("bad level range")
    n = math.ceil(20 * math.log10(hi / lo) / step_db)
    return [lo * 10 ** (i * step_db / 20) for i in range(n + 1)]


# ---------------------------------------------------------------- figures

def compression_1db(amps, gains_db):
    """The input level (and the index below it) where the gain first falls 1 dB below its
    value at the lowest level; interpolated in dB of input. None if it never does."""
    if len(amps) != len(gains_db) or len(amps) < 2:
        raise RecordError("compression: levels and gains differ in number")
    ref = gains_db[0] - 1.0
    for i in range(1, len(amps)):
        if gains_db[i] <= ref < gains_db[i - 1]:
            a = (gains_db[i - 1] - ref) / (gains_db[i - 1] - gains_db[i])
            x = math.log10(amps[i - 1]) + a * (math.log10(amps[i]) - math.log10(amps[i - 1]))
            return 10 ** x, i - 1
    return None


def interp_db(amps, vals, x):
    """vals at input level x, linearly in dB of input (x inside amps, amps rising)."""
    for i in range(1, len(amps)):
        if amps[i - 1] <= x <= amps[i]:
            a = (math.log10(x) - math.log10(amps[i - 1])) / (math.log10(amps[i]) -
                                                              math.log10(amps[i - 1]))
            return vals[i - 1] + a * (vals[i] - vals[i - 1])
    raise RecordError(f"{x} outside the swept levels")


def read_dump(path):
    """(t, v) of a tb_model_tone +dump file: a "time vod" header and two numbers a line."""
    if not os.path.isfile(path):
        raise RecordError(f"missing record {path}")
    t, v = [], []
    with open(path) as fh:
        head = fh.readline().split()
        if head != ["time", "vod"]:
            raise RecordError(f"{path}: header {head}, not time vod")
        for n, ln in enumerate(fh, start=2):
            f = ln.split()
            if len(f) != 2:
                raise RecordError(f"{path}:{n}: {len(f)} fields")
            try:
                a, b = float(f[0]), float(f[1])
            except ValueError:
                raise RecordError(f"{path}:{n}: not a number") from None
            if not (math.isfinite(a) and math.isfinite(b)):
                raise RecordError(f"{path}:{n}: {ln.strip()}")
            t.append(a)
            v.append(b)
    if len(v) < 8:
        raise RecordError(f"{path}: {len(v)} samples")
    return t, v


def spectrum(t, v, f0, cycles, harmonics):
    """The DFT of uniform samples covering exactly `cycles` periods of f0, at bins 1 ..
    cycles * harmonics (bin m is m / cycles harmonics of f0). Returns {bin: peak amplitude}.

    The samples must be uniform and span cycles / f0 (to a part in 1e6 of a step), so that each
    harmonic sits on its own bin and nothing leaks between bins.
    """
    n = len(v)
    if n != len(t) or n < 2:
        raise RecordError("spectrum: no samples")
    dt = (t[-1] - t[0]) / (n - 1)
    if any(abs((t[i + 1] - t[i]) / dt - 1) > 1e-6 for i in range(n - 1)):
        raise RecordError("spectrum: samples are not uniform")
    if abs(n * dt * f0 - cycles) > 1e-6 * cycles:
        raise RecordError(f"spectrum: {n} samples of {dt} s are {n * dt * f0} cycles, "
                          f"not {cycles}")
    top = cycles * harmonics
    if top >= n // 2:
        raise RecordError("spectrum: too few samples for the bins asked")
    out = {}
    for m in range(1, top + 1):
        w = -2j * math.pi * m / n
        step = cmath.exp(w)
        z = 1 + 0j
        acc = 0j
        for x in v:
            acc += x * z
            z *= step
        out[m] = 2 * abs(acc) / n
    return out


def spectrum_figures(bins, cycles, harmonics):
    """HD2..HD(harmonics) in dBc and the floor: the largest and the median bin that is no
    harmonic, in dBc, with the largest one's frequency in units of f0."""
    a1 = bins.get(cycles)
    if not a1:
        raise RecordError("spectrum: no fundamental")
    db = lambda a: 20 * math.log10(max(a, 1e-300) / a1)
    hd = {h: db(bins[h * cycles]) for h in range(2, harmonics + 1)}
    rest = sorted((db(a), m) for m, a in bins.items() if m % cycles)
    if not rest:
        raise RecordError("spectrum: no bin between the harmonics")
    top, m = rest[-1]
    median = rest[len(rest) // 2][0]
    return a1, hd, top, m / cycles, median


# ---------------------------------------------------------------- the model

def build(workdir):
    os.makedirs(workdir, exist_ok=True)
    exe = os.path.join(workdir, "tb_model_tone")
    r = subprocess.run(["iverilog", "-g2012", "-o", exe, os.path.join(ROOT, "model/vga_model.sv"),
                        os.path.join(ROOT, "model/tb_model_tone.sv")], capture_output=True,
                       text=True)
    if r.returncode != 0:
        raise RecordError(f"iverilog: {r.stdout}{r.stderr}")
    return exe


FIG = re.compile(r"^(\w+) = (\S+)$", re.M)


def tone(exe, workdir, params, code, amp, settle=1, cycles=1, extra=()):
    """One tone through the model: {gain_db, phase_deg, vod_ppd, hd3_dbc}."""
    r = subprocess.run(["vvp", "-n", exe, f"+code={code}", f"+amp={amp:.9g}", f"+freq={F0:g}",
                        f"+settle={settle}", f"+cycles={cycles}", f"+model_params={params}",
                        *extra], cwd=workdir, capture_output=True, text=True)
    if r.returncode != 0 or "FATAL" in r.stdout or "FATAL" in r.stderr:
        raise RecordError(f"model at code {code}, {amp} V: {r.stdout}{r.stderr}")
    got = {}
    for k, v in FIG.findall(r.stdout):
        try:
            got[k] = float(v)
        except ValueError:
            raise RecordError(f"model at code {code}: {k} = {v!r}") from None
    for k in ("gain_db", "vod_ppd", "hd3_dbc"):
        if k not in got or not math.isfinite(got[k]):
            raise RecordError(f"model at code {code}, {amp} V: no {k}")
    return got


def input_for(out_ppd, gain_db):
    """The bench's +amp (differential input peak, V) for out_ppd Vppd differential out:
    out_ppd = 2 G amp."""
    return out_ppd / 2 / 10 ** (gain_db / 20)


def reached(r, target_ppd, what, tol=0.02):
    """A tone's result, failing when its output is not within tol of target_ppd."""
    if abs(r["vod_ppd"] / target_ppd - 1) > tol:
        raise RecordError(f"{what}: output {r['vod_ppd']:.4g} Vppd, not {target_ppd:g}")
    return r


# ---------------------------------------------------------------- the record

def f2(x):
    return f"{x:.2f}"


def record(params, out, jobs=2):
    corner, run_commit = params_origin(params)
    params = os.path.abspath(params)
    workdir = os.path.join(ROOT, "build", "model_records", corner)
    exe = build(workdir)
    amps = levels()
    codes = range(8)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futs = {(k, a): pool.submit(tone, exe, workdir, params, k, a) for k in codes
                for a in amps}
        sweep = {key: f.result() for key, f in futs.items()}
    small = {k: sweep[(k, amps[0])]["gain_db"] for k in codes}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        at05 = {k: pool.submit(tone, exe, workdir, params, k, input_for(OUT_PPD, small[k]),
                               2, 2) for k in codes}
        at05 = {k: f.result() for k, f in at05.items()}
        lv7 = {lv: pool.submit(tone, exe, workdir, params, 7, input_for(lv, small[7]), 2, 2)
               for lv in SWEEP_LEVELS}
        lv7 = {lv: f.result() for lv, f in lv7.items()}
    # the levels the model reached: within 2% of the target, or the HD3 figures name the wrong
    # level (a code that clips before 0.5 Vppd is a failure of its own, recorded below)
    clipped = [k for k in codes if abs(at05[k]["vod_ppd"] / OUT_PPD - 1) > 0.02]
    reached(at05[7], OUT_PPD, "code 7 at 0.5 Vppd")
    for lv in SWEEP_LEVELS:
        if lv <= OUT_PPD:
            reached(lv7[lv], lv, f"code 7 at {lv} Vppd")
    dump = os.path.join(workdir, "spectrum_c7.txt")
    sp_tone = reached(tone(exe, workdir, params, 7, input_for(OUT_PPD, small[7]), 2,
                           SPECTRUM_CYCLES, (f"+dump={dump}", f"+decim={SPECTRUM_DECIM}")),
                      OUT_PPD, "the spectrum at code 7")
    t, v = read_dump(dump)
    bins = spectrum(t, v, F0, SPECTRUM_CYCLES, SPECTRUM_HARMONICS)
    a1, hd, top, top_f, median = spectrum_figures(bins, SPECTRUM_CYCLES, SPECTRUM_HARMONICS)
    if abs(2 * a1 / sp_tone["vod_ppd"] - 1) > 1e-3:
        raise RecordError("the spectrum's fundamental disagrees with the bench's own")

    L = []
    w = L.append
    w("<!-- GENERATED by scripts/model_records.py (make model-records); do not edit. -->")
    w(f"# Model records, corner {corner}")
    w("")
    w("Every figure on this page is from the real-number model (model/vga_model.sv in Icarus), "
      "not from transistors.")
    w(f"Parameters: `{os.path.relpath(params, ROOT)}`, from `signoff sim "
      f"signoff/redfern_vga.toml model --corner {corner}` at commit {run_commit} (its block "
      f"benches, conveyor core and Rx array extracted). Record made at commit {git_commit()} by "
      f"`make model-records MODEL_PARAMS={os.path.relpath(params, ROOT)}`.")
    w("")
    w("## HD3 at 0.5 Vppd out, 1 MHz, every code")
    w("")
    w(f"The input set from each code's small-signal gain; two cycles to settle, two analysed. "
      f"Specification: HD3 at most {SPEC_HD3:g} dBc (row hd3 at code 7, row full_swing_hd3 at "
      f"every code); stretch {STRETCH_HD3:g} dBc.")
    w("")
    w("| code | gain (dB) | input (mV peak diff) | output (Vppd) | HD3 (dBc) | -50 dBc | -60 dBc |")
    w("|---|---|---|---|---|---|---|")
    misses = [f"code {k}: reaches {at05[k]['vod_ppd']:.3f} Vppd for 0.5 (clipped)"
              for k in clipped]
    for k in codes:
        r = at05[k]
        amp = input_for(OUT_PPD, small[k])
        ok50 = r["hd3_dbc"] <= SPEC_HD3
        ok60 = r["hd3_dbc"] <= STRETCH_HD3
        if not ok50:
            misses.append(f"code {k}: HD3 {r['hd3_dbc']:.1f} dBc at 0.5 Vppd (limit -50)")
        w(f"| {k} | {small[k]:.3f} | {amp * 1e3:.2f} | {r['vod_ppd']:.4f} | {f2(r['hd3_dbc'])} | "
          f"{'met' if ok50 else '**missed**'} | {'met' if ok60 else '**missed**'} |")
    w("")
    w("## 1 dB compression, every code")
    w("")
    w(f"Gain against its value at {amps[0] * 1e3:g} mV in; input levels {LEVEL_STEP_DB:g} dB "
      f"apart from {LEVEL_LO * 1e3:g} mV to {amps[-1]:.3g} V peak differential, one cycle "
      f"to settle and one analysed at each.")
    w("")
    w("| code | small-signal gain (dB) | input at 1 dB (V peak diff) | output there (Vppd) | "
      "HD3 there (dBc) |")
    w("|---|---|---|---|---|")
    for k in codes:
        g = [sweep[(k, a)]["gain_db"] for a in amps]
        c = compression_1db(amps, g)
        if c is None:
            misses.append(f"code {k}: no 1 dB compression up to {amps[-1]:.3g} V in")
            w(f"| {k} | {small[k]:.3f} | none up to {amps[-1]:.3g} | | |")
            continue
        x, _ = c
        vo = interp_db(amps, [sweep[(k, a)]["vod_ppd"] for a in amps], x)
        h3 = interp_db(amps, [sweep[(k, a)]["hd3_dbc"] for a in amps], x)
        w(f"| {k} | {small[k]:.3f} | {x:.4f} | {vo:.3f} | {f2(h3)} |")
    w("")
    w("## HD3 at code 7 against output level")
    w("")
    w("The levels of benches/hd3_sweep.sp (the transistor channel's curve, "
      "docs/datasheet.md).")
    w("")
    w("| output target (Vppd) | output reached (Vppd) | HD3 (dBc) |")
    w("|---|---|---|")
    for lv in SWEEP_LEVELS:
        w(f"| {lv:.2f} | {lv7[lv]['vod_ppd']:.4f} | {f2(lv7[lv]['hd3_dbc'])} |")
    w("")
    w("## Long spectrum, code 7, 0.5 Vppd, 1 MHz")
    w("")
    w(f"{SPECTRUM_CYCLES} whole cycles after two to settle, every {SPECTRUM_DECIM}th model step "
      f"({SPECTRUM_DECIM * 0.05:g} ns); DFT at every bin up to the {SPECTRUM_HARMONICS}th "
      f"harmonic ({SPECTRUM_CYCLES * SPECTRUM_HARMONICS} bins, {F0 / SPECTRUM_CYCLES / 1e3:g} kHz "
      f"apart). The window holds whole cycles of a periodic record, so no harmonic leaks into "
      f"another bin: the bins between the harmonics show the floor of the model's numerics.")
    w("")
    w(f"Output {2 * a1:.4f} Vppd.")
    w("")
    w("| harmonic | level (dBc) |")
    w("|---|---|")
    for h in range(2, SPECTRUM_HARMONICS + 1):
        w(f"| HD{h} | {f2(hd[h])} |")
    w(f"| floor, largest bin between harmonics (at {top_f:.2f} f0) | {f2(top)} |")
    w(f"| floor, median bin between harmonics | {f2(median)} |")
    w("")
    w("## Failures")
    w("")
    if misses:
        for m in misses:
            w(f"- {m} (model)")
    else:
        w("- none: every code meets HD3 -50 dBc at 0.5 Vppd in the model, and every code "
          "compresses by 1 dB within the sweep")
    w("")
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    with open(out, "w") as fh:
        fh.write("\n".join(L))
    print(f"model_records: {out} (corner {corner}; {len(misses)} failures recorded)")


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--params", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args(argv)
    try:
        record(a.params, a.out, max(1, min(a.jobs, 2)))
    except (RecordError, OSError) as e:
        print(f"model_records: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
