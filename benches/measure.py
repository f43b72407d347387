#!/usr/bin/env python3
"""redfern-vga: the figures of the row benches, computed from what their decks write.

Each deck writes its vectors with ngspice's wrdata (wr_singlescale, wr_vecnames) into the run
folder $SIGNOFF_DIR; signoff then runs `python3 benches/measure.py BENCH`, which prints the
figures as "name = value". Any missing file, unparsed line, empty window or undecided figure is an
error: the script prints the reason on stderr and exits 1, so the row fails instead of passing.

Plain Python (no numpy) so that CI needs nothing beyond python3.
"""
import cmath
import math
import os
import sys


class MeasureError(Exception):
    """A figure that cannot be computed from its input."""


# ---------------------------------------------------------------- reading wrdata files

def read_table(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns (names, columns): names from the header (a complex vector appears twice in a row,
    real then imaginary part), columns as lists of floats. Fails on a missing file, a header
    alone, a row of another width or a field that is not a number.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"missing data file {path}")
    with open(path) as fh:
        lines = [ln.split() for ln in fh if ln.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")
    names = lines[0]
    cols = [[] for _ in names]
    for n, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise MeasureError(f"{path}:{n}: {len(row)} fields, header has {len(names)}")
        for i, field in enumerate(row):
            try:
                v = float(field)
            except ValueError:
                raise MeasureError(f"{path}:{n}: not a number: {field!r}") from None
            if math.isnan(v) or math.isinf(v):
                raise MeasureError(f"{path}:{n}: {field}")
            cols[i].append(v)
    return names, cols


def read_real(path):
    """x and {name: values} for real vectors (a transient or an operating point)."""
    names, cols = read_table(path)
    return cols[0], {n: c for n, c in zip(names[1:], cols[1:])}


def read_complex(path):
    """frequency and {name: complex values} for an AC file (each vector is a re, im pair)."""
    names, cols = read_table(path)
    rest = names[1:]
    if len(rest) % 2 or any(rest[i] != rest[i + 1] for i in range(0, len(rest), 2)):
        raise MeasureError(f"{path}: expected re/im column pairs, got {rest}")
    out = {}
    for i in range(0, len(rest), 2):
        out[rest[i]] = [complex(a, b) for a, b in zip(cols[i + 1], cols[i + 2])]
    return cols[0], out


def one_vector(table, path):
    if len(table) != 1:
        raise MeasureError(f"{path}: expected one vector, got {sorted(table)}")
    return next(iter(table.values()))


# ---------------------------------------------------------------- frequency response

def db(x):
    if abs(x) <= 0:
        raise MeasureError("zero magnitude")
    return 20.0 * math.log10(abs(x))


def gain_db_at(freq, h, f0):
    """|h| in dB at f0, interpolated linearly in dB against log frequency."""
    if not freq or f0 < freq[0] or f0 > freq[-1]:
        raise MeasureError(f"{f0} Hz outside the swept range")
    for i in range(1, len(freq)):
        if freq[i] >= f0:
            f1, f2 = freq[i - 1], freq[i]
            g1, g2 = db(h[i - 1]), db(h[i])
            if f2 == f1:
                return g2
            a = (math.log(f0) - math.log(f1)) / (math.log(f2) - math.log(f1))
            return g1 + a * (g2 - g1)
    return db(h[-1])


def bandwidth_3db(freq, h):
    """First frequency where |h| falls 3 dB below its value at the lowest frequency."""
    ref = db(h[0]) - 3.0
    for i in range(1, len(freq)):
        g1, g2 = db(h[i - 1]), db(h[i])
        if g2 <= ref < g1:
            a = (ref - g1) / (g2 - g1)
            return math.exp(math.log(freq[i - 1]) + a * (math.log(freq[i]) - math.log(freq[i - 1])))
    raise MeasureError("the response never falls 3 dB inside the swept range")


def peaking_db(freq, h, f_ref=1e6):
    """Largest rise of |h| above its own value at f_ref over the whole sweep: (rise in dB, Hz).

    The rise at f_ref itself is 0, so the figure is never negative. A maximum between swept points
    is placed by a parabola through the highest point and its two neighbours (dB against log f).
    A response still rising at the sweep's last point has its peak outside the data: undecided,
    it raises.
    """
    ref = gain_db_at(freq, h, f_ref)
    g = [db(x) for x in h]
    i = max(range(len(g)), key=g.__getitem__)
    if i == len(g) - 1 and g[i] > ref:
        raise MeasureError("|h| still rising at the end of the sweep: its peak is outside the data")
    if g[i] <= ref:
        return 0.0, f_ref
    top, f_top = g[i], freq[i]
    if 0 < i < len(g) - 1:
        x = [math.log(freq[j]) for j in (i - 1, i, i + 1)]
        y = g[i - 1:i + 2]
        # parabola through three points: y = a (x - x1)^2 + b (x - x1) + y1
        d0, d2 = x[0] - x[1], x[2] - x[1]
        s0, s2 = (y[0] - y[1]) / d0, (y[2] - y[1]) / d2
        a = (s2 - s0) / (d2 - d0)
        b = s0 - a * d0
        if a < 0:
            xv = -b / (2 * a)
            top = y[1] + b * xv + a * xv * xv
            f_top = math.exp(x[1] + xv)
    return top - ref, f_top


def code_gain_figures(gains_db, step_db=3.0):
    """Largest |g_k - 3k|, and the smallest and largest step between adjacent codes."""
    if len(gains_db) < 2:
        raise MeasureError("need at least two codes")
    err = max(abs(g - step_db * k) for k, g in enumerate(gains_db))
    steps = [gains_db[k + 1] - gains_db[k] for k in range(len(gains_db) - 1)]
    return err, min(steps), max(steps)


def unwrap_deg(phases):
    out = [phases[0]]
    for p in phases[1:]:
        q = p
        while q - out[-1] > 180.0:
            q -= 360.0
        while q - out[-1] < -180.0:
            q += 360.0
        out.append(q)
    return out


def phase_margin(freq, t):
    """Phase margin (degrees) and crossover (Hz) of a return ratio t(f).

    t is the return ratio: for negative feedback it is real and positive at low frequency
    (the deck writes H = v(return)/v(injected) and passes t = -H). A loop whose low-frequency
    t is not positive real above 1 is not a negative-feedback amplifier: -180 is returned as
    its margin, with no crossover. Every downward crossing of |t| = 1 is a crossover: a loop
    whose gain comes back above 1 (a resonance above the first crossover) is judged at each,
    and the smallest margin is returned with its frequency. A loop that never falls to 1, or
    ends the sweep above 1, is undecided and raises.
    """
    if len(freq) < 3:
        raise MeasureError("too few frequency points")
    t0 = t[0]
    if abs(t0) <= 1.0 or t0.real <= 0 or abs(math.degrees(cmath.phase(t0))) > 90.0:
        return -180.0, float("nan")
    ph = unwrap_deg([math.degrees(cmath.phase(x)) for x in t])
    found = []
    for i in range(1, len(freq)):
        m1, m2 = abs(t[i - 1]), abs(t[i])
        if m1 >= 1.0 > m2:
            a = (0.0 - 20 * math.log10(m1)) / (20 * math.log10(m2) - 20 * math.log10(m1))
            fc = math.exp(math.log(freq[i - 1]) + a * (math.log(freq[i]) - math.log(freq[i - 1])))
            phc = ph[i - 1] + a * (ph[i] - ph[i - 1])
            found.append((180.0 + phc, fc))
    if not found:
        raise MeasureError("the loop gain never falls to 1 inside the swept range")
    if abs(t[-1]) >= 1.0:
        raise MeasureError("the loop gain ends the swept range above 1")
    return min(found)


def worst(values):
    """The smallest of named figures: (name, value). Order does not matter."""
    if not values:
        raise MeasureError("nothing to pick from")
    return min(values.items(), key=lambda kv: kv[1])


# ---------------------------------------------------------------- transient tones

def resample(t, v, t0, t1, n):
    """v on n uniform points over [t0, t1) by linear interpolation."""
    if t0 < t[0] or t1 > t[-1] or t1 <= t0:
        raise MeasureError(f"window {t0}..{t1} outside the data {t[0]}..{t[-1]}")
    return [interp(t, v, t0 + i * (t1 - t0) / n) for i in range(n)]


def tone(t, v, f, t0, t1, points_per_cycle=200):
    """Complex amplitude (peak, phase of a sine) of frequency f in v over [t0, t1).

    The window must hold a whole number of cycles, so that the other harmonics and DC fall
    out of the correlation.
    """
    cycles = (t1 - t0) * f
    whole = round(cycles)  # (13e-6 - 12e-6) * 1e6 is 0.9999999999999989: one whole cycle
    if whole < 1 or abs(cycles - whole) > 1e-6:
        raise MeasureError(f"window holds {cycles} cycles of {f} Hz, not a whole number")
    n = whole * points_per_cycle
    x = resample(t, v, t0, t1, n)
    acc = 0j
    for i, s in enumerate(x):
        acc += s * cmath.exp(-2j * math.pi * f * (i * (t1 - t0) / n))
    return 2.0 * acc / n


def harmonic_dbc(t, v, f0, k, t0, t1, a1=None):
    """Level of harmonic k against the fundamental, in dBc.

    a1 is the fundamental's peak amplitude over the same window, where the caller has it already.
    """
    if a1 is None:
        a1 = abs(tone(t, v, f0, t0, t1))
    ak = abs(tone(t, v, k * f0, t0, t1, points_per_cycle=max(40, 200 // k) * k))
    if a1 <= 0:
        raise MeasureError("no fundamental")
    return 20.0 * math.log10(max(ak, 1e-30) / a1)


def interp(t, v, x):
    """v at x by linear interpolation (x inside t)."""
    if x < t[0] or x > t[-1]:
        raise MeasureError(f"{x} outside the data {t[0]}..{t[-1]}")
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= x:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return v[hi]
    return v[lo] + (x - t[lo]) / (t[hi] - t[lo]) * (v[hi] - v[lo])


def average(t, v, t0, t1):
    """Time average of v over [t0, t1] by the trapezoid rule on the simulator's own points."""
    if t0 < t[0] or t1 > t[-1] or t1 <= t0:
        raise MeasureError(f"window {t0}..{t1} outside the data")
    pts = [(t0, interp(t, v, t0))] + [(x, y) for x, y in zip(t, v) if t0 < x < t1]
    pts.append((t1, interp(t, v, t1)))
    area = sum((pts[i + 1][0] - pts[i][0]) * (pts[i + 1][1] + pts[i][1]) / 2 for i in range(len(pts) - 1))
    return area / (t1 - t0)


# ---------------------------------------------------------------- the benches

CODES = range(8)


def emit(name, value):
    if isinstance(value, float) and (math.isnan(value) or math.isinf(value)):
        raise MeasureError(f"{name} is {value}")
    print(f"{name} = {value:.6g}")


def bench_gain(d):
    gains, peaks = [], []
    h7 = f7 = None
    for k in CODES:
        path = os.path.join(d, f"gain_c{k}.txt")
        f, tab = read_complex(path)
        h = one_vector(tab, path)
        gains.append(gain_db_at(f, h, 1e6))
        peaks.append(peaking_db(f, h, 1e6))
        if k == 7:
            f7, h7 = f, h
    err, smin, smax = code_gain_figures(gains)
    for k, g in enumerate(gains):
        emit(f"g{k}_db", g)
    emit("gain_err_db", err)
    emit("step_min_db", smin)
    emit("step_max_db", smax)
    emit("bw_mhz", bandwidth_3db(f7, h7) / 1e6)
    # peaking (review R15): the largest rise of |H| above its own 1 MHz value, any code, any
    # frequency of the sweep; the code and frequency where it occurs
    for k, (rise, fp) in enumerate(peaks):
        emit(f"peak_c{k}_db", rise)
    code = max(CODES, key=lambda k: peaks[k][0])
    emit("peak_db", peaks[code][0])
    emit("peak_code", code)
    emit("peak_mhz", peaks[code][1] / 1e6)


def loop_files(d, prefix):
    names = sorted(x for x in os.listdir(d) if x.startswith(prefix) and x.endswith(".txt"))
    if not names:
        raise MeasureError(f"no {prefix}*.txt in {d}")
    return names


def bench_loop(d, prefix, expected):
    """Every loop-gain file PREFIX*.txt holds H = v(return)/v(injected); the worst margin is the figure.

    The files must be exactly the expected cases: a missing case fails, and so does one that is
    not expected (a stale file or a renamed case would otherwise enter the worst unseen).
    Returns the worst margin and each case's H, as read.
    """
    names = loop_files(d, prefix)
    got = {n[len(prefix):-4] for n in names}
    missing = sorted(set(expected) - got)
    if missing:
        raise MeasureError(f"loop cases missing: {missing}")
    extra = sorted(got - set(expected))
    if extra:
        raise MeasureError(f"loop cases not expected: {extra}")
    pms, curves = {}, {}
    for n in names:
        path = os.path.join(d, n)
        f, tab = read_complex(path)
        h = one_vector(tab, path)
        pm, fc = phase_margin(f, [-x for x in h])
        case = n[len(prefix):-4]
        pms[case] = pm
        curves[case] = h
        emit(f"pm_{case}_deg", pm)
        if not math.isnan(fc):
            emit(f"fc_{case}_mhz", fc / 1e6)
        print(f"# {case}: |T| = {abs(h[0]):.4g} at {f[0]:.4g} Hz")
    case, pm = worst(pms)
    print(f"# worst case: {case}")
    return pm, curves


# The follower-loop cases (benches/follower_loop.sp): every code in differential and common mode,
# no leg on in both modes, and code 0 held at full output with one conveyor's loop broken at a
# time (P, then N), the broken conveyor's input at its peak and at its trough.
FOLLOWER_CASES = ([f"{m}{k}" for m in ("dm", "cm") for k in CODES]
                  + ["noleg_dm", "noleg_cm"]
                  + [f"held{c}_{s}" for c in ("p", "n") for s in ("peak", "trough")])


def bench_follower_loop(d):
    pm, _ = bench_loop(d, "loop_", FOLLOWER_CASES)
    emit("pm_deg", pm)


def bench_cmfb_loop(d):
    pm, curves = bench_loop(d, "cmloop_", ["main"])
    _, op = read_real(os.path.join(d, "cm_op.txt"))
    try:
        vocm = (op["v(outp)"][0] + op["v(outn)"][0]) / 2
        vref = op["v(vcmref)"][0]
    except KeyError as e:
        raise MeasureError(f"cm_op.txt lacks {e}") from None
    dc_db = db(curves["main"][0])
    err_mv = (vocm - vref) * 1e3
    emit("dc_gain_db", dc_db)
    emit("vocm_err_mv", err_mv)
    # the row's figure: a loop under 40 dB at DC or holding the output off VCMREF by more than
    # 30 mV does not do its job, whatever its margin
    if dc_db < 40.0 or abs(err_mv) > 30.0:
        print("# common-mode loop fails its DC conditions: margin not credited")
        pm = -180.0
    emit("pm_deg", pm)


def bench_power(d):
    t, tab = read_real(os.path.join(d, "power.txt"))
    try:
        i = tab["ivdd"]
        vdd = tab["vvdd"]
    except KeyError as e:
        raise MeasureError(f"power.txt lacks {e}") from None
    p = [a * b for a, b in zip(i, vdd)]
    t1 = t[-1]
    t0 = t1 / 2
    emit("power_mw", average(t, p, t0, t1) * 1e3)
    emit("i_vdd_ma", average(t, i, t0, t1) * 1e3)


def bench_hd3(d):
    t, tab = read_real(os.path.join(d, "hd3.txt"))
    try:
        vod = tab["vod"]
    except KeyError:
        raise MeasureError("hd3.txt lacks vod") from None
    f0 = 1e6
    t1 = math.floor(t[-1] * f0 + 1e-6) / f0
    t0 = t1 - 5 / f0
    a1 = abs(tone(t, vod, f0, t0, t1))
    emit("vod_ppd", 2 * a1)
    emit("hd3_dbc", harmonic_dbc(t, vod, f0, 3, t0, t1, a1))
    emit("hd2_dbc", harmonic_dbc(t, vod, f0, 2, t0, t1, a1))


def channel_windows(t_start, t_code, t_settle, f0):
    """Analysis window of each code: the whole cycles after its settling time."""
    wins = []
    for k in CODES:
        a = t_start + k * t_code + t_settle
        b = t_start + (k + 1) * t_code
        cycles = math.floor((b - a) * f0 + 1e-9)
        wins.append((b - cycles / f0, b))
    return wins


def bench_channel(d):
    t, tab = read_real(os.path.join(d, "channel.txt"))
    _, par = read_real(os.path.join(d, "channel_par.txt"))
    try:
        vod, vid = tab["vod"], tab["vid"]
        t_start, t_code, t_settle, f0 = (par[n][0] for n in ("tstart", "tcode", "tsettle", "ftone"))
    except KeyError as e:
        raise MeasureError(f"channel data lacks {e}") from None
    gains, hd3 = [], []
    for k, (a, b) in enumerate(channel_windows(t_start, t_code, t_settle, f0)):
        vo = tone(t, vod, f0, a, b)
        vi = tone(t, vid, f0, a, b)
        gains.append(db(vo / vi))
        hd3.append(harmonic_dbc(t, vod, f0, 3, a, b, abs(vo)))
        emit(f"g{k}_db", gains[-1])
        emit(f"vod{k}_ppd", 2 * abs(vo))
        emit(f"hd3_c{k}_dbc", hd3[-1])
    # full output at every code: the worst third harmonic shows a code that clips
    emit("hd3_worst_dbc", max(hd3))
    err, smin, smax = code_gain_figures(gains)
    emit("gain_err_db", err)
    emit("step_min_db", smin)
    emit("step_max_db", smax)


def bench_offset(d):
    _, op = read_real(os.path.join(d, "offset_op.txt"))
    f, tab = read_complex(os.path.join(d, "offset_ac.txt"))
    try:
        vod = op["vod"][0]
    except KeyError:
        raise MeasureError("offset_op.txt lacks vod") from None
    g = abs(one_vector(tab, "offset_ac.txt")[0])
    if g < 1.0:
        raise MeasureError(f"gain {g} at code 7 is not an amplifier's: offset not referred")
    emit("vod_mv", vod * 1e3)
    emit("offset_mv", vod / g * 1e3)


BENCHES = {
    "gain": bench_gain,
    "follower_loop": bench_follower_loop,
    "cmfb_loop": bench_cmfb_loop,
    "power": bench_power,
    "hd3": bench_hd3,
    "channel": bench_channel,
    "offset": bench_offset,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: measure.py {{{'|'.join(BENCHES)}}} (reads $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    d = os.environ.get("SIGNOFF_DIR")
    if not d or not os.path.isdir(d):
        print("measure.py: SIGNOFF_DIR is not a folder", file=sys.stderr)
        return 1
    try:
        BENCHES[argv[1]](d)
    except MeasureError as e:
        print(f"measure.py {argv[1]}: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
