#!/usr/bin/env python3
"""redfern-vga: the datasheet's curves, small PNGs drawn from the files of signoff sim runs.

    curves.py --gain DIR --hd3 DIR --step DIR --noise DIR --offset DIR --out docs/img

Each DIR is a run folder that `signoff sim` leaves (spec/BENCH/CORNER, or for the sampled
offset run the folder given to --out, holding spec/offset/CORNER_sample_K). It draws:
  gain_codes.png    |H(f)| at every code, from the gain bench's gain_c0..7.txt
  hd3_level.png     HD3 and HD2 against differential output level, from hd3_sweep_<mV>.txt
  step.png          the step response at codes 7 and 0, from step_c7.txt, step_c0.txt
  noise_density.png the input-referred noise density, 10 kHz to 30 MHz, from noise_spectrum.txt
  offset_hist.png   the input-referred offset of each mismatch sample, from each sample's post.log
Each picture names its corner and its view (from the netlists signoff wrote for the run). A
missing or garbled file is an error: the script exits 1 and writes nothing for that picture.

The files are read with benches/measure.py's readers, in plain Python; matplotlib is imported
only to draw (make curves puts it in a venv under build/).
"""
import argparse
import math
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import measure as m  # noqa: E402

WIDTH_IN, HEIGHT_IN, DPI = 6.4, 4.0, 100  # 640 x 400 px


class CurveError(Exception):
    """A run folder that cannot give its curve."""


def need_dir(d):
    if not d or not os.path.isdir(d):
        raise CurveError(f"no run folder {d}")
    return d


def view_of(run):
    """The view the run simulated, from the netlists signoff sim wrote beside it
    (OUT/netlists/: CELL.schematic.spice for a schematic, CELL.spice for an extraction)."""
    nets = os.path.join(run, "..", "..", "..", "netlists")
    if not os.path.isdir(nets):
        raise CurveError(f"no netlists folder beside the run {run}")
    names = os.listdir(nets)
    drawn = sorted(n[:-len(".spice")] for n in names
                   if n.endswith(".spice") and not n.endswith(".schematic.spice"))
    if not names:
        raise CurveError(f"empty {nets}")
    if not drawn:
        return "schematic"
    return "extracted " + " and ".join(drawn) + " (C only), other cells schematic"


def corner_of(run):
    return os.path.basename(os.path.normpath(run))


def gain_curves(run):
    """[(code, freq, |H| in dB)] for codes 0..7."""
    need_dir(run)
    out = []
    for k in range(8):
        path = os.path.join(run, f"gain_c{k}.txt")
        f, tab = m.read_complex(path)
        h = m.one_vector(tab, path)
        out.append((k, f, [m.db(x) for x in h]))
    return out


def hd3_curve(run):
    """[(level in Vppd, HD3 dBc, HD2 dBc)] over measure.HD3_LEVELS."""
    need_dir(run)
    out = []
    for lev in m.HD3_LEVELS:
        vpp, hd3, hd2 = m.hd3_record(os.path.join(run, f"hd3_sweep_{lev}.txt"))
        out.append((vpp, hd3, hd2))
    return out


def step_curves(run):
    """{code: (t in ns from the edge, vod - v0 in mV)} and the edge's start time."""
    need_dir(run)
    _, par = m.read_real(os.path.join(run, "step_par.txt"))
    try:
        t_step = par["tstep"][0]
    except KeyError:
        raise CurveError("step_par.txt lacks tstep") from None
    out = {}
    for k in m.STEP_CODES:
        path = os.path.join(run, f"step_c{k}.txt")
        t, tab = m.read_real(path)
        if "vod" not in tab:
            raise CurveError(f"{path} lacks vod")
        v0 = m.average(t, tab["vod"], t[0], t_step)
        out[k] = ([(x - t_step) * 1e9 for x in t], [(v - v0) * 1e3 for v in tab["vod"]])
    return out


def noise_curve(run):
    """(freq, input-referred density in nV/rtHz)."""
    need_dir(run)
    f, tab = m.read_real(os.path.join(run, "noise_spectrum.txt"))
    if "inoise_spectrum" not in tab:
        raise CurveError("noise_spectrum.txt lacks inoise_spectrum")
    return f, [v * 1e9 for v in tab["inoise_spectrum"]]


SAMPLE_RE = re.compile(r"^(\w+)_sample_(\d+)$")
FIGURE_RE = re.compile(r"^offset_mv = (\S+)$", re.M)


def offset_samples(out_dir):
    """(corner, [offset in mV of samples 1..N]) from OUT/spec/offset/CORNER_sample_K/post.log.

    The samples must be numbered 1..N with no gap, all at one corner, and each post.log must
    print offset_mv exactly once.
    """
    base = os.path.join(need_dir(out_dir), "spec", "offset")
    if not os.path.isdir(base):
        raise CurveError(f"no {base}: not a sampled offset run")
    found = {}
    for name in os.listdir(base):
        mt = SAMPLE_RE.match(name)
        if mt:
            found[(mt.group(1), int(mt.group(2)))] = os.path.join(base, name)
    if not found:
        raise CurveError(f"no sample folders in {base}")
    corners = {c for c, _ in found}
    if len(corners) != 1:
        raise CurveError(f"samples at several corners: {sorted(corners)}")
    corner = corners.pop()
    n = max(k for _, k in found)
    if sorted(k for _, k in found) != list(range(1, n + 1)):
        raise CurveError(f"samples not numbered 1..{n}")
    values = []
    for k in range(1, n + 1):
        log = os.path.join(found[(corner, k)], "post.log")
        if not os.path.isfile(log):
            raise CurveError(f"missing {log}")
        with open(log) as fh:
            hits = FIGURE_RE.findall(fh.read())
        if len(hits) != 1:
            raise CurveError(f"{log}: offset_mv printed {len(hits)} times")
        try:
            values.append(float(hits[0]))
        except ValueError:
            raise CurveError(f"{log}: offset_mv is not a number: {hits[0]!r}") from None
    if n < 2:
        raise CurveError("one sample has no spread")
    return corner, values


def sigma(values):
    mu = sum(values) / len(values)
    return math.sqrt(sum((v - mu) ** 2 for v in values) / (len(values) - 1))


# ---------------------------------------------------------------- drawing

def figure(plt, title, note):
    fig, ax = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
    ax.set_title(title, fontsize=11)
    fig.text(0.99, 0.01, note, ha="right", va="bottom", fontsize=7, color="0.35")
    ax.grid(True, which="both", lw=0.4, color="0.85")
    return fig, ax


def save(plt, fig, path):
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    print(f"curves: {path}")


def draw_all(args):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    os.makedirs(args.out, exist_ok=True)
    jobs = []

    def gain():
        curves = gain_curves(args.gain)
        fig, ax = figure(plt, "Gain against frequency, every code",
                         f"gain bench, {corner_of(args.gain)}, {view_of(args.gain)}")
        for k, f, g in curves:
            pts = [(x, y) for x, y in zip(f, g) if x <= 1e9]
            ax.semilogx([p[0] for p in pts], [p[1] for p in pts], lw=1.2, label=f"code {k}")
        ax.set_xlabel("frequency (Hz)")
        ax.set_ylabel("|vod / vid| (dB)")
        ax.set_ylim(-20, 25)
        ax.legend(fontsize=7, ncol=4, loc="lower left")
        save(plt, fig, os.path.join(args.out, "gain_codes.png"))

    def hd3():
        pts = hd3_curve(args.hd3)
        fig, ax = figure(plt, "Harmonics against output level, code 7, 1 MHz",
                         f"hd3_sweep bench, {corner_of(args.hd3)}, {view_of(args.hd3)}")
        ax.plot([p[0] for p in pts], [p[1] for p in pts], "o-", label="HD3")
        ax.plot([p[0] for p in pts], [p[2] for p in pts], "s--", ms=4, label="HD2")
        ax.axhline(-50, color="r", lw=0.8, ls=":")
        ax.axvline(0.5, color="r", lw=0.8, ls=":")
        ax.text(0.51, -49, "limit -50 dBc at 0.5 Vppd", color="r", fontsize=7)
        ax.set_xlabel("differential output (Vppd)")
        ax.set_ylabel("level (dBc)")
        ax.legend(fontsize=8)
        save(plt, fig, os.path.join(args.out, "hd3_level.png"))

    def step():
        curves = step_curves(args.step)
        fig, ax = figure(plt, "Step response, 0.1 V differential output step",
                         f"step bench, {corner_of(args.step)}, {view_of(args.step)}")
        for k in m.STEP_CODES:
            t, v = curves[k]
            pts = [(x, y) for x, y in zip(t, v) if -5 <= x <= 100]
            ax.plot([p[0] for p in pts], [p[1] for p in pts], lw=1.2, label=f"code {k}")
        ax.set_xlabel("time from the input edge (ns)")
        ax.set_ylabel("vod - initial (mV)")
        ax.legend(fontsize=8)
        save(plt, fig, os.path.join(args.out, "step.png"))

    def noise():
        f, v = noise_curve(args.noise)
        fig, ax = figure(plt, "Input-referred noise density, code 7",
                         f"noise bench (.noise), {corner_of(args.noise)}, {view_of(args.noise)}")
        from matplotlib.ticker import NullFormatter, ScalarFormatter
        ax.loglog(f, v, lw=1.2)
        v1 = m.interp(f, v, 1e6)
        ax.plot([1e6], [v1], "o", color="C3")
        ax.annotate(f"{v1:.2f} nV/rtHz at 1 MHz", (1e6, v1), textcoords="offset points",
                    xytext=(8, 12), fontsize=8, color="C3")
        ax.yaxis.set_major_formatter(ScalarFormatter())
        ax.yaxis.set_minor_formatter(NullFormatter())
        ax.set_yticks([5, 10, 20, 50, 100])
        ax.set_ylim(min(v) * 0.8, max(v) * 1.25)
        ax.set_xlabel("frequency (Hz)")
        ax.set_ylabel("noise density (nV/rtHz)")
        save(plt, fig, os.path.join(args.out, "noise_density.png"))

    def offset():
        corner, vals = offset_samples(args.offset)
        sample_dir = os.path.join(args.offset, "spec", "offset", f"{corner}_sample_1")
        fig, ax = figure(plt, f"Input-referred offset, code 7, {len(vals)} mismatch samples",
                         f"offset bench, {corner}, {view_of(sample_dir)}")
        ax.hist(vals, bins=12, color="0.45", edgecolor="k")
        ax.set_xlabel("offset (mV)")
        ax.set_ylabel("samples")
        mu = sum(vals) / len(vals)
        ax.text(0.02, 0.95, f"mean {mu:.2f} mV, sigma {sigma(vals):.2f} mV", transform=ax.transAxes,
                va="top", fontsize=8)
        save(plt, fig, os.path.join(args.out, "offset_hist.png"))

    jobs = [gain, hd3, step, noise, offset]
    failed = 0
    for job in jobs:
        try:
            job()
        except (CurveError, m.MeasureError) as e:
            print(f"curves: {job.__name__}: {e}", file=sys.stderr)
            failed += 1
    return failed


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    for k in ("gain", "hd3", "step", "noise", "offset"):
        ap.add_argument(f"--{k}", required=True)
    ap.add_argument("--out", required=True)
    args = ap.parse_args(argv[1:])
    failed = draw_all(args)
    if failed:
        print(f"curves: {failed} picture(s) not drawn", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
