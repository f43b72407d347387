#!/usr/bin/env python3
"""redfern-vga: each block's shortest bench once at every crossing, outside CI.

The crossings are the [[corner]] entries of crossings/crossings.toml itself (the corners that
the specification's ranges allow beyond the five locked ones, which it includes). For each
crossing and each bench of BENCHES this script runs

    signoff sim crossings/crossings.toml BENCH --corner CROSSING --samples 0 -j 1 --out build/crossings/...

two at a time at most, reads what each run printed, and holds every figure that a row reads to
that row's limit, read from the configuration's files (signoff/redfern_vga.limits.toml and the
own rows of signoff/redfern_vga.toml, through the include chain). It writes docs/crossings.md.

What a run printed is read from two places, which must agree: signoff's summary line
("BENCH CORNER: name=value, ... and N more", five significant digits, cut after 30 figures)
and the run's own logs (run.log, and post.log for a bench with a post script: lines
"name = value"). A run that fails, prints nothing, prints a line that can't be read, or whose
logs disagree with its summary is a failure; a row whose figure is missing or not a number is
missed. Each verdict is also compared with signoff's own "row ..." line for that corner, and a
disagreement is a failure. Exit status 1 if any run failed or any binding row was missed.

A crossing with the same process, supply, temperature, resistors and capacitors as a locked
corner or as another crossing is refused (it would run twice under two names, as the crossings
ss_rh_cold and ff_cold_hiv would have once the locked corners became ss_cold and ff_cold).

Usage: python3 scripts/crossings.py [--corners a,b] [--benches x,y] [--doc docs/crossings.md] [--jobs N]
       python3 scripts/crossings.py --list    (the crossings and benches that would run; runs nothing)
Plain python3 (3.11, tomllib); nothing beyond the standard library.
"""
import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
import tomllib

CONFIG = "crossings/crossings.toml"
DOC = "docs/crossings.md"
OUT = "build/crossings"
# the shortest bench of each block, and the row benches (signoff/redfern_vga.toml)
BENCHES = ["bias", "ccii", "rx_array", "zload", "outbuf", "decoder",
           "gain", "follower_loop", "cmfb_loop", "channel", "startup"]
PARALLEL = 2            # ngspice runs at once by default (each signoff sim with -j 1); --jobs N
TIMEOUT_S = 45 * 60     # one run; signoff's own limit for a deck is 30 minutes

NAME = r"[A-Za-z_][A-Za-z0-9_]*"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# ngspice's echo ("name = value") and meas ("name     =  value", with "from= .. to= .." or
# "targ= .. trig= .." after it for some forms); a name printed again adds a value
LOG_FIGURE = re.compile(rf"^\s*({NAME})\s*=\s*(\S+)(?:\s+[a-z]+=\s*\S+)*\s*$")
ROW_LINE = re.compile(
    rf"^row ({NAME}), (met|missed)(?: on the [a-z ]+?)?: (\S+)(?: [^()]*?)? "
    rf"\((at least|at most) ({NUMBER})\) at ({NAME})(?:;.*)?$")
ROW_NOT_MEASURED = re.compile(rf"^row ({NAME}), not measured: .*?\bat ({NAME})[,;]")


class ParseError(Exception):
    """A line printed by signoff or a run that this script can't read."""


# ---------------------------------------------------------------- configuration

def load_config(path, seen=None):
    """Read a configuration and everything it includes, in include order.

    Returns (corners, specs, benches, own_corners): corners and specs of every file, the bench
    names, and the corners defined in `path` itself."""
    seen = set() if seen is None else seen
    if path in seen:
        raise ParseError(f"{path}: included twice")
    seen.add(path)
    if not os.path.isfile(path):
        raise ParseError(f"missing configuration file {path}")
    with open(path, "rb") as fh:
        data = tomllib.load(fh)
    corners, specs, benches = [], [], []
    inc = data.get("include", [])
    for p in [inc] if isinstance(inc, str) else inc:
        c, s, b, _ = load_config(p, seen)
        corners += c
        specs += s
        benches += b
    own = data.get("corner", [])
    corners += own
    specs += data.get("spec", [])
    benches += [b["name"] for b in data.get("bench", [])]
    return corners, specs, benches, [c["name"] for c in own]


def settings(c):
    """What a corner simulates: (process, vdd, temp, res, cap); no res or cap is typical."""
    return (c["process"], float(c["vdd"]), float(c["temp"]), c.get("res", "typical"),
            c.get("cap", "typical"))


def repeated(corners, own):
    """A message for each crossing that repeats the settings of a locked corner or of an
    earlier crossing: the same point under two names."""
    seen, out = {}, []
    for c in corners:
        k = settings(c)
        if k in seen and c["name"] in own:
            what = "crossing" if seen[k] in own else "locked corner"
            out.append(f"crossing {c['name']} is the {what} {seen[k]}")
        seen.setdefault(k, c["name"])
    return out


def rows_of(specs, bench):
    """The rows that read a figure of this bench, in file order."""
    out = []
    for s in specs:
        b, _, fig = s["figure"].partition(".")
        if b == bench:
            if not fig:
                raise ParseError(f"row {s['name']}: figure {s['figure']!r} is not BENCH.NAME")
            out.append(s)
    return out


# ---------------------------------------------------------------- reading what was printed

def to_number(text):
    """A printed value as a float, None for 'none', nan or inf (a figure with no value)."""
    if text == "none":
        return None
    if not re.fullmatch(NUMBER, text):
        raise ParseError(f"not a number: {text!r}")
    v = float(text)
    return None if math.isnan(v) or math.isinf(v) else v


def parse_shown(text):
    """A value in signoff's line: one value, or 'lo..hi' for a name printed more than once."""
    lo, sep, hi = text.partition("..")
    if sep:
        return to_number(lo), to_number(hi)
    v = to_number(text)
    return v, v


def parse_summary(line, bench, corner):
    """signoff sim's line for one run.

    Returns ("figures", {name: (lo, hi)}, n_more) or ("failed", message, 0); lo == hi for a
    name printed once. A line for another run returns None. A figure list that can't be read
    raises ParseError."""
    head = f"{bench} {corner}: "
    if not line.startswith(head):
        return None
    body = line[len(head):].rstrip()
    if not re.match(rf"{NAME}=", body):
        return "failed", body, 0
    more = 0
    m = re.search(r" and (\d+) more$", body)
    if m:
        more = int(m.group(1))
        body = body[:m.start()]
    figures = {}
    for item in body.split(", "):
        m = re.fullmatch(rf"({NAME})=(\S+)", item)
        if not m:
            raise ParseError(f"unreadable figure {item!r} in: {line.strip()}")
        if m.group(1) in figures:
            raise ParseError(f"figure {m.group(1)} printed twice in: {line.strip()}")
        figures[m.group(1)] = parse_shown(m.group(2))
    return "figures", figures, more


def parse_row_line(line):
    """signoff's verdict line for a row: (row, met, value, 'at least'|'at most', limit, corner).

    A row that signoff could not measure ("row NAME, not measured: ... at CORNER, reason")
    gives (row, False, None, None, None, corner)."""
    m = ROW_NOT_MEASURED.match(line.rstrip())
    if m:
        return m.group(1), False, None, None, None, m.group(2)
    m = ROW_LINE.match(line.rstrip())
    if not m:
        raise ParseError(f"unreadable row line: {line.strip()}")
    return (m.group(1), m.group(2) == "met", to_number(m.group(3)), m.group(4),
            float(m.group(5)), m.group(6))


def read_log_figures(paths):
    """Figures printed in the run's logs: {name: [value, ...]} in the order printed.

    Lines 'name = value' (echo, print) and 'name    =  value ...' (meas); other lines are
    ngspice's. A name printed again adds a value; a value that is not a number is None."""
    figures = {}
    for p in paths:
        if not os.path.isfile(p):
            continue
        with open(p, errors="replace") as fh:
            for line in fh:
                m = LOG_FIGURE.match(line)
                if not m:
                    continue
                try:
                    v = to_number(m.group(2))
                except ParseError:
                    v = None
                figures.setdefault(m.group(1), []).append(v)
    return figures


def same_printed(shown, logged):
    """A value in the summary (five significant digits) against the log's."""
    if shown is None or logged is None:
        return shown is None and logged is None
    return abs(shown - logged) <= 1e-4 * max(abs(logged), abs(shown)) + 1e-30


def span(values):
    """(lo, hi) of a figure's values; (None, None) if any has no value."""
    if any(v is None for v in values):
        return None, None
    return min(values), max(values)


def check_against_log(shown, more, logged):
    """Problems between signoff's summary and the run's logs (an empty list if they agree)."""
    problems = []
    for k, (lo, hi) in shown.items():
        if k not in logged:
            problems.append(f"{k} is in signoff's line but not in the run's log")
            continue
        llo, lhi = span(logged[k])
        if not (same_printed(lo, llo) and same_printed(hi, lhi)):
            problems.append(f"{k}: {fmt_span(lo, hi)} in signoff's line, "
                            f"{fmt_span(llo, lhi)} in the run's log")
    if len(shown) + more != len(logged):
        problems.append(f"signoff counts {len(shown) + more} figures, the log has {len(logged)}")
    return problems


# ---------------------------------------------------------------- judging

def applies(row, corner):
    """A row with a corner list holds only there (its reason says why); others everywhere."""
    return "corners" not in row or corner in row["corners"]


def judge(row, values):
    """(met, reason) of a figure's values against a row's min and max: every value must hold.
    A figure with no value, or a value that is not a number, is missed."""
    if not values or any(v is None for v in values):
        return False, "no value"
    lo, hi = row.get("min"), row.get("max")
    if lo is not None and min(values) < lo:
        return False, f"under {lo:g}"
    if hi is not None and max(values) > hi:
        return False, f"over {hi:g}"
    if lo is None and hi is not None and hi > 0 and min(values) < 0:
        return False, f"negative against a max of {hi:g}"
    return True, ""


def limit_text(row):
    parts = []
    if row.get("min") is not None:
        parts.append(f">= {row['min']:g}")
    if row.get("max") is not None:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


class Run:
    """One bench at one crossing: what was printed and what it means."""

    def __init__(self, bench, corner):
        self.bench, self.corner = bench, corner
        self.failures = []       # reasons the run counts as failed
        self.figures = {}        # from the run's logs: name -> [values]
        self.signoff_rows = {}   # row -> (met, value) as signoff printed it
        self.rc = None

    @property
    def ok(self):
        return not self.failures


def read_run(bench, corner, rc, stdout, stderr, run_dir=None):
    """Read one run's output; run_dir defaults to the folder that signoff names."""
    r = Run(bench, corner)
    r.rc = rc
    if rc not in (0, 1):
        r.failures.append(f"signoff sim exited with {rc}")
    if stderr.strip():
        r.failures.append("stderr: " + " / ".join(stderr.strip().splitlines()[:3]))
    summary = None
    for line in stdout.splitlines():
        if not line.strip():
            continue
        try:
            s = parse_summary(line, bench, corner)
            if s is not None:
                if summary is not None:
                    raise ParseError(f"two lines for {bench} {corner}")
                summary = s
            elif line.startswith("row "):
                name, met, value, _, _, c = parse_row_line(line)
                if c == corner:
                    r.signoff_rows[name] = (met, value)
            elif line.startswith("Not a sign-off."):
                m = re.search(r"runs in (\S+)$", line.strip())
                if m and run_dir is None:
                    run_dir = os.path.join(m.group(1), bench, corner)
            else:
                raise ParseError(f"unread line: {line.strip()}")
        except ParseError as e:
            r.failures.append(str(e))
    if summary is None:
        r.failures.append("signoff printed no line for this run")
        return r
    if summary[0] == "failed":
        r.failures.append("run failed: " + summary[1])
        return r
    if run_dir is None:
        r.failures.append("signoff named no run folder")
        return r
    logs = [os.path.join(run_dir, "run.log"), os.path.join(run_dir, "post.log")]
    if not any(os.path.isfile(p) for p in logs):
        r.failures.append(f"no log in {run_dir}")
        return r
    try:
        r.figures = read_log_figures(logs)
    except ParseError as e:
        r.failures.append(str(e))
        return r
    if not r.figures:
        r.failures.append("the run printed no figure")
    r.failures += check_against_log(summary[1], summary[2], r.figures)
    return r


def verdicts(run, rows):
    """Each row that reads this bench: (row, applies, value, met, reason, disagreement)."""
    out = []
    for row in rows:
        fig = row["figure"].split(".", 1)[1]
        if not applies(row, run.corner):
            out.append((row, False, run.figures.get(fig), None, "held at "
                        + "/".join(row["corners"]) + " only", ""))
            continue
        if not run.ok:
            out.append((row, True, None, False, "run failed", ""))
            continue
        if fig not in run.figures:
            out.append((row, True, None, False, f"{fig} not printed", ""))
            continue
        value = run.figures[fig]
        met, reason = judge(row, value)
        theirs = run.signoff_rows.get(row["name"])
        if theirs is None:
            dis = "signoff printed no verdict"
        elif theirs[0] != met:
            dis = f"signoff says {'met' if theirs[0] else 'missed'}"
        else:
            dis = ""
        out.append((row, True, value, met, reason, dis))
    return out


# ---------------------------------------------------------------- running

def sim(bench, corner, config, out):
    d = os.path.join(out, corner, bench)
    # --samples 0: the nominal circuit alone; a row sampled at a locked corner (step_min_mismatch)
    # would otherwise draw its samples at every crossing, which this record does not cover
    cmd = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", d]
    try:
        p = subprocess.run(cmd, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        r = Run(bench, corner)
        r.failures.append(f"timed out after {TIMEOUT_S} s")
        return r, cmd
    except OSError as e:
        r = Run(bench, corner)
        r.failures.append(f"could not start signoff: {e}")
        return r, cmd
    return read_run(bench, corner, p.returncode, p.stdout, p.stderr), cmd


def fmt(v):
    """A value, or a figure's values (one, or lo..hi and their count)."""
    if isinstance(v, list):
        if len(v) == 1:
            return fmt(v[0])
        lo, hi = span(v)
        return "none" if lo is None else f"{fmt_span(lo, hi)} ({len(v)} values)"
    return "none" if v is None else f"{v:.5g}"


def fmt_span(lo, hi):
    return fmt(lo) if lo == hi else f"{fmt(lo)}..{fmt(hi)}"


def commit_text():
    def git(*a):
        p = subprocess.run(["git", *a], capture_output=True, text=True)
        return p.stdout.strip() if p.returncode == 0 else None
    rev = git("rev-parse", "--short", "HEAD")
    if rev is None:
        return "an unknown commit (git failed)"
    dirty = git("status", "--porcelain", "--", "cells", "benches", "scripts", "signoff",
                "crossings")
    return f"commit {rev}" + (" with uncommitted changes to the cells, benches or configuration"
                              if dirty else "")


def netlist_views(folders):
    """The cells the runs simulated as extracted and as schematic, from their netlists/ folders.

    signoff sim leaves each cell of a run in netlists/ as CELL.spice when it simulates Magic's
    extraction and as CELL.schematic.spice when it simulates the schematic. A cell seen both
    ways, or no netlist at all, fails: the record could not say what it simulated.
    """
    extracted, schematic = set(), set()
    for folder in folders:
        nd = os.path.join(folder, "netlists")
        if not os.path.isdir(nd):
            continue
        for name in os.listdir(nd):
            if not name.endswith(".spice"):
                continue
            if name.endswith(".schematic.spice"):
                schematic.add(name[:-len(".schematic.spice")])
            else:
                extracted.add(name[:-len(".spice")])
    if not extracted and not schematic:
        raise ParseError("no run left a netlists/ folder: the record can't say what it simulated")
    both = extracted & schematic
    if both:
        raise ParseError(f"cells simulated both extracted and as schematic: {sorted(both)}")
    return sorted(extracted), sorted(schematic)


def view_text(extracted, schematic):
    if not extracted:
        return "schematic view", "the schematic of every cell (hand-written cells with estimated wire loads; nothing drawn or extracted)"
    return ("extracted " + " and ".join(extracted),
            "Magic's extraction of " + ", ".join(extracted) + " (capacitance only, parallel fingers merged) "
            "and the schematic of " + ", ".join(schematic) + " (estimated wire loads)")


def write_doc(path, corners, runs, rows_by_bench, benches, commit, views=None):
    extracted, schematic = views if views else ([], [])
    title, view = view_text(extracted, schematic)
    L = []
    w = L.append
    w(f"# Crossings ({title})")
    w("")
    w("Generated by `make crossings` (scripts/crossings.py): do not edit. Each block's shortest "
      "bench, run once with")
    w("`signoff sim crossings/crossings.toml BENCH --corner CROSSING -j 1` at each crossing of "
      "crossings/crossings.toml, the")
    w("corners that the specification's ranges allow beyond the five locked ones. Outside CI. "
      f"Cells at {commit}; simulated: {view}.")
    w("")
    w("Every figure is the run's own (its logs, checked against signoff's printed line). Each row "
      "that reads the bench")
    w("is held to its limit from signoff/redfern_vga.limits.toml and signoff/redfern_vga.toml; a "
      "row with a corner list")
    w("is shown as n/a away from its corners; a stretch row gates nothing. A run that failed or "
      "printed nothing is a")
    w("failure, and its rows are missed. Not run here: hd3, offset and power (rows held at the "
      "locked corners), and")
    w("mismatch samples.")
    w("")
    w("## Summary")
    w("")
    w("| crossing | process, supply, temperature, R, C | runs failed | rows missed (binding) "
      "| stretch rows missed |")
    w("|---|---|---|---|---|")
    total_fail = total_miss = 0
    for c in corners:
        cr = [runs[(c["name"], b)] for b in benches]
        failed = [r.bench for r in cr if not r.ok]
        missed, smissed = [], []
        for r in cr:
            for row, app, value, met, reason, dis in verdicts(r, rows_by_bench[r.bench]):
                if app and (not met or dis):
                    (smissed if row.get("stretch") and not dis else missed).append(
                        f"{row['name']} ({fmt(value)}{', ' + dis if dis else ''})")
        total_fail += len(failed)
        total_miss += len(missed)
        w(f"| {c['name']} | {corner_text(c)} | {', '.join(failed) or 'none'} | "
          f"{'; '.join(missed) or 'none'} | {'; '.join(smissed) or 'none'} |")
    w("")
    w(f"In all: {total_fail} runs failed, {total_miss} binding row verdicts missed, over "
      f"{len(corners)} crossings and {len(benches)} benches.")
    for c in corners:
        w("")
        w(f"## {c['name']}: {corner_text(c)}")
        w("")
        w("| bench | run | figures |")
        w("|---|---|---|")
        for b in benches:
            r = runs[(c["name"], b)]
            status = "ok" if r.ok else "FAILED: " + "; ".join(r.failures).replace("|", "/")
            figs = ", ".join(f"{k} {fmt(v)}" for k, v in r.figures.items()) or "-"
            w(f"| {b} | {status} | {figs} |")
        w("")
        w("| row | figure | limit | value | verdict |")
        w("|---|---|---|---|---|")
        for b in benches:
            for row, app, value, met, reason, dis in verdicts(runs[(c["name"], b)],
                                                              rows_by_bench[b]):
                if not app:
                    v = f"n/a ({reason})"
                else:
                    v = ("met" if met else "MISSED" + (f" ({reason})" if reason else ""))
                    if row.get("stretch"):
                        v = "stretch: " + v.lower()
                    if dis:
                        v += f"; FAILED: {dis}"
                w(f"| {row['name']} | {row['figure']} | {limit_text(row)} | {fmt(value)} | {v} |")
    with open(path, "w") as fh:
        fh.write("\n".join(L) + "\n")
    return total_fail, total_miss


def corner_text(c):
    s = f"{c['process']}, {c['vdd']:g} V, {c['temp']:g} C"
    if "res" in c or "cap" in c:
        s += f", {c.get('res', 'typical')} resistors, {c.get('cap', 'typical')} capacitors"
    return s


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corners", help="only these crossings, commas between")
    ap.add_argument("--benches", help="only these benches, commas between")
    ap.add_argument("--doc", default=DOC)
    ap.add_argument("--jobs", type=int, default=PARALLEL,
                    help=f"ngspice runs at once (default {PARALLEL}; one core each)")
    ap.add_argument("--list", action="store_true",
                    help="print the crossings and benches that would run, and run nothing")
    a = ap.parse_args(argv)
    corners_all, specs, bench_names, own = load_config(CONFIG)
    if not own:
        raise SystemExit(f"{CONFIG} defines no crossing")
    same = repeated(corners_all, own)
    if same:
        raise SystemExit(f"{CONFIG}: " + "; ".join(same))
    by_name = {c["name"]: c for c in corners_all}
    names = a.corners.split(",") if a.corners else own
    benches = a.benches.split(",") if a.benches else BENCHES
    for n in names:
        if n not in own:
            raise SystemExit(f"{n} is not a crossing of {CONFIG}")
    for b in benches:
        if b not in bench_names:
            raise SystemExit(f"{b} is not a bench of {CONFIG}")
    if a.list:
        locked = [c["name"] for c in corners_all if c["name"] not in own]
        print(f"locked corners (not run): {', '.join(locked)}")
        for n in names:
            print(f"crossing {n}: {corner_text(by_name[n])}")
        print(f"benches: {', '.join(benches)}")
        print(f"{len(names) * len(benches)} runs")
        return 0
    rows_by_bench = {b: rows_of(specs, b) for b in benches}
    commit = commit_text()
    jobs = [(n, b) for n in names for b in benches]
    runs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=a.jobs) as ex:
        futs = {ex.submit(sim, b, n, CONFIG, OUT): (n, b) for n, b in jobs}
        for f in concurrent.futures.as_completed(futs):
            n, b = futs[f]
            r, cmd = f.result()
            runs[(n, b)] = r
            print(f"{n} {b}: {'ok' if r.ok else 'FAILED: ' + '; '.join(r.failures)}", flush=True)
    views = netlist_views(os.path.join(OUT, n, b) for n, b in jobs)
    fails, misses = write_doc(a.doc, [by_name[n] for n in names], runs, rows_by_bench,
                              benches, commit, views)
    print(f"crossings: {fails} runs failed, {misses} binding row verdicts missed; "
          f"written to {a.doc}")
    return 1 if fails or misses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
