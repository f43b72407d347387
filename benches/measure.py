#!/usr/bin/env python3
"""redfern-vga: the figures of the benches (the rows' and the datasheet's), from what their decks
write.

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


def last_cycles(t, f0, cycles):
    """(t0, t1): the last `cycles` whole cycles of f0 that end within the record's time t."""
    t1 = math.floor(t[-1] * f0 + 1e-6) / f0
    return t1 - cycles / f0, t1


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


def gain_records(d):
    """benches/gain.sp's records in folder d: per code, the gain at 1 MHz (dB) and the peaking
    (rise in dB, Hz); and the code-7 -3 dB frequency (Hz). Also read by the model's bench."""
    gains, peaks = [], []
    bw = None
    for k in CODES:
        path = os.path.join(d, f"gain_c{k}.txt")
        f, tab = read_complex(path)
        h = one_vector(tab, path)
        gains.append(gain_db_at(f, h, 1e6))
        peaks.append(peaking_db(f, h, 1e6))
        if k == 7:
            bw = bandwidth_3db(f, h)
    return gains, peaks, bw


def bench_gain(d):
    gains, peaks, bw = gain_records(d)
    err, smin, smax = code_gain_figures(gains)
    for k, g in enumerate(gains):
        emit(f"g{k}_db", g)
    emit("gain_err_db", err)
    emit("step_min_db", smin)
    emit("step_max_db", smax)
    emit("bw_mhz", bw / 1e6)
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


def hd3_record(path, f0=1e6):
    """Output level and harmonics of a 1 MHz record (vod): the last five whole cycles.

    Returns (vod_ppd, hd3_dbc, hd2_dbc).
    """
    t, tab = read_real(path)
    try:
        vod = tab["vod"]
    except KeyError:
        raise MeasureError(f"{path} lacks vod") from None
    t0, t1 = last_cycles(t, f0, 5)
    a1 = abs(tone(t, vod, f0, t0, t1))
    return 2 * a1, harmonic_dbc(t, vod, f0, 3, t0, t1, a1), harmonic_dbc(t, vod, f0, 2, t0, t1, a1)


def bench_hd3(d):
    vpp, hd3, hd2 = hd3_record(os.path.join(d, "hd3.txt"))
    emit("vod_ppd", vpp)
    emit("hd3_dbc", hd3)
    emit("hd2_dbc", hd2)


# The output levels of benches/hd3_sweep.sp, mVppd differential (its foreach list).
HD3_LEVELS = (100, 200, 300, 500, 700, 1000)


def bench_hd3_sweep(d):
    """HD3 against output level: one record hd3_sweep_<mV>.txt a level, exactly HD3_LEVELS.

    Each level's output must come within 10% of its target (the deck sets the input from the
    AC gain), or the curve would be drawn against the wrong level.
    """
    names = sorted(x for x in os.listdir(d) if x.startswith("hd3_sweep_") and x.endswith(".txt"))
    got = {x[len("hd3_sweep_"):-4] for x in names}
    want = {str(v) for v in HD3_LEVELS}
    if got != want:
        raise MeasureError(f"hd3_sweep levels: missing {sorted(want - got)}, not expected {sorted(got - want)}")
    worst_hd3 = None
    for lev in HD3_LEVELS:
        vpp, hd3, hd2 = hd3_record(os.path.join(d, f"hd3_sweep_{lev}.txt"))
        if abs(vpp / (lev * 1e-3) - 1) > 0.1:
            raise MeasureError(f"level {lev} mVppd reached {vpp * 1e3:.1f} mVppd")
        emit(f"vod_{lev}_ppd", vpp)
        emit(f"hd3_{lev}_dbc", hd3)
        emit(f"hd2_{lev}_dbc", hd2)
        worst_hd3 = hd3 if worst_hd3 is None else max(worst_hd3, hd3)
    emit("hd3_worst_dbc", worst_hd3)


def channel_windows(t_start, t_code, t_settle, f0):
    """Analysis window of each code: the whole cycles after its settling time."""
    wins = []
    for k in CODES:
        a = t_start + k * t_code + t_settle
        b = t_start + (k + 1) * t_code
        cycles = math.floor((b - a) * f0 + 1e-9)
        wins.append((b - cycles / f0, b))
    return wins


def channel_code_tones(t, vod, t_start, t_code, t_settle, f0):
    """Per code of benches/channel.sp's record: (a, b, vo, hd3), the analysis window, the
    fundamental of vod over it (complex peak) and its third harmonic in dBc. Also read by the
    model's bench."""
    out = []
    for a, b in channel_windows(t_start, t_code, t_settle, f0):
        vo = tone(t, vod, f0, a, b)
        out.append((a, b, vo, harmonic_dbc(t, vod, f0, 3, a, b, abs(vo))))
    return out


def bench_channel(d):
    t, tab = read_real(os.path.join(d, "channel.txt"))
    _, par = read_real(os.path.join(d, "channel_par.txt"))
    try:
        vod, vid = tab["vod"], tab["vid"]
        t_start, t_code, t_settle, f0 = (par[n][0] for n in ("tstart", "tcode", "tsettle", "ftone"))
    except KeyError as e:
        raise MeasureError(f"channel data lacks {e}") from None
    gains, hd3 = [], []
    for k, (a, b, vo, h3) in enumerate(channel_code_tones(t, vod, t_start, t_code, t_settle, f0)):
        vi = tone(t, vid, f0, a, b)
        gains.append(db(vo / vi))
        hd3.append(h3)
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


# ---------------------------------------------------------------- step response

def step_figures(t, v, t_step, t_edge, tol=(0.01, 0.001)):
    """Figures of a step response v(t) whose input edge starts at t_step and lasts t_edge.

    Initial level: the mean over the record before t_step. Final level: the mean over the last
    10% of the record. Returns a dict: v0, v1, step (v1 - v0, signed), rise_ns (10% to 90% of the
    step), overshoot_pct (largest excursion past v1 against the step, 0 for none), and for each
    tolerance e in tol settle_<e>_ns: the time from the edge's middle after which v stays within
    e x |step| of v1. A step that never leaves its initial level, or a response still outside a
    band in the final window, raises.
    """
    if t_step <= t[0] or t_step >= t[-1]:
        raise MeasureError(f"step time {t_step} outside the record {t[0]}..{t[-1]}")
    t_end = t[-1]
    t_fin = t_end - 0.1 * (t_end - t_step)
    v0 = average(t, v, t[0], t_step)
    v1 = average(t, v, t_fin, t_end)
    step = v1 - v0
    spread = max(abs(x - v1) for x, y in zip(v, t) if y >= t_fin)
    if abs(step) <= 0 or spread > 0.1 * abs(step):
        raise MeasureError(f"no settled step: step {step:.4g}, final-window spread {spread:.4g}")
    sgn = 1.0 if step > 0 else -1.0
    # normalised response: 0 before, 1 when settled
    u = [(x - v0) / step for x in v]

    def first_cross(level):
        for i in range(1, len(t)):
            if t[i] > t_step and u[i - 1] < level <= u[i]:
                return t[i - 1] + (level - u[i - 1]) / (u[i] - u[i - 1]) * (t[i] - t[i - 1])
        raise MeasureError(f"the response never reaches {level:.0%} of the step")

    out = {"v0": v0, "v1": v1, "step": step}
    out["rise_ns"] = (first_cross(0.9) - first_cross(0.1)) * 1e9
    peak = max(x for x, y in zip(u, t) if y >= t_step)
    out["overshoot_pct"] = max(0.0, peak - 1.0) * 100
    t_mid = t_step + t_edge / 2
    for e in tol:
        last_out = None
        for i in range(len(t)):
            if t[i] >= t_step and abs(u[i] - 1.0) > e:
                last_out = i
        if last_out is None:
            out[f"settle_{e:g}_ns"] = 0.0
            continue
        if t[last_out] >= t_fin:
            raise MeasureError(f"still outside {e:g} of the step in the final window")
        i = last_out
        # where |u - 1| falls to e between the last point outside and the next one
        a, b = abs(u[i] - 1.0), abs(u[i + 1] - 1.0)
        tc = t[i] + (a - e) / (a - b) * (t[i + 1] - t[i]) if a != b else t[i + 1]
        out[f"settle_{e:g}_ns"] = (tc - t_mid) * 1e9
    out["sign"] = sgn
    return out


# The codes of benches/step.sp.
STEP_CODES = (7, 0)


def bench_step(d):
    _, par = read_real(os.path.join(d, "step_par.txt"))
    try:
        t_step, t_edge = par["tstep"][0], par["tedge"][0]
    except KeyError as e:
        raise MeasureError(f"step_par.txt lacks {e}") from None
    for k in STEP_CODES:
        path = os.path.join(d, f"step_c{k}.txt")
        t, tab = read_real(path)
        try:
            vod, vid = tab["vod"], tab["vid"]
        except KeyError as e:
            raise MeasureError(f"{path} lacks {e}") from None
        f = step_figures(t, vod, t_step, t_edge)
        fi = step_figures(t, vid, t_step, t_edge)
        if f["sign"] != fi["sign"]:
            raise MeasureError(f"code {k}: the output steps against the input")
        emit(f"c{k}_step_mv", f["step"] * 1e3)
        emit(f"c{k}_gain_db", db(f["step"] / fi["step"]))
        emit(f"c{k}_rise_ns", f["rise_ns"])
        emit(f"c{k}_overshoot_pct", f["overshoot_pct"])
        emit(f"c{k}_settle1_ns", f["settle_0.01_ns"])
        emit(f"c{k}_settle01_ns", f["settle_0.001_ns"])


# ---------------------------------------------------------------- noise (.noise, code 7)

# Sub-sources that ngspice lists under each device (BSIM4 with ".", resistors with "_"); a
# name ending in one of these is a part of a device's total, not a device.
NOISE_PARTS = (".rd", ".rs", ".rg", ".rbps", ".rbpd", ".rbpb", ".rbsb", ".rbdb", ".id",
               ".1overf", ".igs", ".igd", ".igb", "_thermal", "_1overf")

BOLTZMANN = 1.380649e-23

# The groups, in the order they are printed.
NOISE_GROUPS = ("pair", "mirror", "out_src", "out_sink", "rz", "rk", "rx_sw", "src", "buf",
                "conveyor_rest", "cm_loop", "bias", "bench", "rest")


def noise_devices(table, prefix):
    """{device: value} of one noise file's per-device vectors named PREFIX.DEVICE or PREFIX_DEVICE.

    The parts of a device (NOISE_PARTS) are left out: each device counts once, by its total;
    so is the whole's PREFIX_spectrum.
    """
    out = {}
    for name, value in table.items():
        if not name.startswith(prefix) or name in (prefix, prefix + "_spectrum"):
            continue
        rest = name[len(prefix):]
        if rest[0] not in "._" or len(rest) < 2:
            continue
        dev = rest[1:]
        if dev.endswith(NOISE_PARTS):
            continue
        out[dev] = value
    if not out:
        raise MeasureError(f"no per-device {prefix} vectors")
    return out


def read_netlist(path):
    """{subckt name: {instance: (nodes, model)}} of the X lines of a netlist (lower case)."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing netlist {path}")
    cells, cur = {}, None
    with open(path) as fh:
        lines = []
        for ln in fh:
            if ln.startswith("+") and lines:
                lines[-1] += " " + ln[1:].strip()
            else:
                lines.append(ln.strip())
    for ln in lines:
        tok = ln.lower().split()
        if not tok:
            continue
        if tok[0] == ".subckt":
            cur = cells.setdefault(tok[1], {})
        elif tok[0] == ".ends":
            cur = None
        elif cur is not None and tok[0].startswith("x"):
            pos = [x for x in tok[1:] if "=" not in x]
            if len(pos) < 2:
                raise MeasureError(f"{path}: unparsed instance {ln!r}")
            cur[tok[0]] = (pos[:-1], pos[-1])
    return cells


def leg_resistors(rx, leg):
    """The resistor instances of leg `leg` of rx_array: those reached from its ends a<leg>, b<leg>
    through resistor bodies alone."""
    res = {n: nodes[:2] for n, (nodes, model) in rx.items() if "res_" in model}
    reached, found = {f"a{leg}", f"b{leg}"}, set()
    grew = True
    while grew:
        grew = False
        for n, ends in res.items():
            if n not in found and (ends[0] in reached or ends[1] in reached):
                found.add(n)
                reached.update(ends)
                grew = True
    return found


def ccii_groups(ccii):
    """{instance: group} for the conveyor, from its connections (schematic or extracted names).

    pair: the NMOS with its gate on Y or XS. mirror: the PMOS with its gate on D1 (M3, M4, the
    first stage's load). out_src: the PMOS with its gate on D2 (M5, M6) and the PMOS cascodes on
    X or Z. out_sink: the NMOS cascodes on X or Z (gate VCN) and the devices under them.
    Everything else (cascodes of the first stage, tail, bias): conveyor_rest.
    """
    groups = {}
    sink_nodes = set()
    for n, (nodes, model) in ccii.items():
        if len(nodes) != 4:
            continue
        d, g, s_, _ = nodes
        if "nfet" in model and g in ("y", "xs"):
            groups[n] = "pair"
        elif "pfet" in model and g == "d1":
            groups[n] = "mirror"
        elif "pfet" in model and (g == "d2" or ({d, s_} & {"x", "z"})):
            groups[n] = "out_src"
        elif "nfet" in model and g == "vcn" and ({d, s_} & {"x", "z"}):
            groups[n] = "out_sink"
            sink_nodes.update({d, s_} - {"x", "z"})
    for n, (nodes, model) in ccii.items():
        if n in groups:
            continue
        if len(nodes) == 4 and "nfet" in model and ({nodes[0], nodes[2]} & sink_nodes):
            groups[n] = "out_sink"
        else:
            groups[n] = "conveyor_rest"
    return groups


def noise_group(dev, cells, leg):
    """The group of one ngspice noise device name (TYPE.xdut.xcore.BLOCK.INSTANCE... or a
    top-level element), from the netlist's subcircuits."""
    parts = dev.split(".")
    if len(parts) == 1:
        return "src" if dev in ("rsp", "rsn") else "bench"
    chain = parts[1:-1]
    if len(chain) < 2 or chain[0] != "xdut":
        raise MeasureError(f"noise device outside the channel: {dev}")
    if chain[1] == "xdec":
        return "rest"
    if chain[1] != "xcore" or len(chain) < 4:
        raise MeasureError(f"noise device not placed: {dev}")
    block, inst = chain[2], chain[3]
    if block in ("xcp", "xcn"):
        g = cells["ccii_groups"].get(inst)
        if g is None:
            raise MeasureError(f"{dev}: no instance {inst} in ccii")
        return g
    if block == "xrx":
        if inst not in cells["rx_array"]:
            raise MeasureError(f"{dev}: no instance {inst} in rx_array")
        if inst in cells["rk"]:
            return "rk"
        return "rx_sw" if "fet" in cells["rx_array"][inst][1] else "rest"
    if block == "xzl":
        return "rz" if inst in ("xrzp", "xrzn") else "cm_loop"
    if block in ("xbp", "xbn"):
        return "buf"
    if block == "xbias":
        return "bias"
    if block == "xzc":
        return "rest"
    raise MeasureError(f"noise device in an unknown block: {dev}")


def quad_sum(values):
    return math.sqrt(sum(v * v for v in values))


def noise_figures(d1, dband, cells, leg, temp_c):
    """The noise figures from the 1 MHz table d1, the band table dband ({name: value}) and the
    run's netlist. Returns a list of (name, value) in print order."""
    try:
        vin = d1["inoise_spectrum"]
        von = d1["onoise_spectrum"]
        vin_int = dband["inoise_total"]
    except KeyError as e:
        raise MeasureError(f"noise files lack {e}") from None
    if vin <= 0 or von <= 0 or vin_int <= 0:
        raise MeasureError("zero noise")
    gain = von / vin
    dens = noise_devices(d1, "onoise")
    integ = noise_devices(dband, "inoise_total")
    if set(dens) != set(integ):
        raise MeasureError("the 1 MHz and band runs list different devices")
    gd = {g: [] for g in NOISE_GROUPS}
    gi = {g: [] for g in NOISE_GROUPS}
    for dev in dens:
        g = noise_group(dev, cells, leg)
        gd[g].append(dens[dev] / gain)
        gi[g].append(integ[dev])
    # the groups must account for the totals (a device counted twice, or a part counted as a
    # device, shows here)
    for what, groups, total in (("1 MHz density", gd, vin), ("integrated", gi, vin_int)):
        s = quad_sum(v for g in groups.values() for v in g)
        if abs(s / total - 1) > 0.01:
            raise MeasureError(f"the devices' {what} noise adds up to {s:.4g}, the total is {total:.4g}")
    k_t = BOLTZMANN * (temp_c + 273.15)
    out = [("gain_1mhz_db", db(gain)), ("vn_1mhz_nv", vin * 1e9), ("vn_int_uv", vin_int * 1e6),
           ("band_lo_khz", 10.0), ("band_hi_mhz", 30.0)]
    for g in NOISE_GROUPS:
        out.append((f"{g}_1mhz_nv", quad_sum(gd[g]) * 1e9))
    for g in NOISE_GROUPS:
        out.append((f"{g}_int_uv", quad_sum(gi[g]) * 1e6))
    for g in NOISE_GROUPS:
        out.append((f"{g}_share_pct", 100 * quad_sum(gi[g]) ** 2 / vin_int ** 2))
    # the 100 ohm sources: 4kT x 200 ohm, referred to the input unchanged (they sit at it)
    src = quad_sum(gd["src"])
    want = math.sqrt(4 * k_t * 200)
    if abs(src / want - 1) > 0.05:
        raise MeasureError(f"the 100 ohm sources give {src * 1e9:.3f} nV/rtHz, 4kT x 200 ohm is {want * 1e9:.3f}")
    # the kit's poly resistors must make noise (kit trap): the selected leg, in series with the
    # input between the two X nodes, at least half of 4kT R_k with R_k its nominal value
    r_leg = 2000 * 10 ** (-3 * leg / 20)
    rk = quad_sum(gd["rk"])
    if rk < 0.5 * math.sqrt(4 * k_t * r_leg):
        raise MeasureError(f"the selected leg gives {rk * 1e9:.3f} nV/rtHz: under half of 4kT R_{leg}")
    if quad_sum(gd["rz"]) <= 0:
        raise MeasureError("the Rz loads make no noise")
    out.append(("rk_thermal_nv", math.sqrt(4 * k_t * r_leg) * 1e9))
    return out


def noise_table(path):
    names, cols = read_table(path)
    return {n: c[0] for n, c in zip(names, cols)}


def bench_noise(d, temp_c=None, leg=7):
    if temp_c is None:
        try:
            temp_c = float(os.environ["SIGNOFF_TEMP"])
        except (KeyError, ValueError):
            raise MeasureError("SIGNOFF_TEMP is not a temperature") from None
    net = read_netlist(os.path.join(d, "cells.spice"))
    for c in ("ccii", "rx_array"):
        if c not in net:
            raise MeasureError(f"cells.spice has no subckt {c}")
    cells = {"rx_array": net["rx_array"], "rk": leg_resistors(net["rx_array"], leg),
             "ccii_groups": ccii_groups(net["ccii"])}
    if not cells["rk"]:
        raise MeasureError(f"no resistor of leg {leg} found in rx_array")
    d1 = noise_table(os.path.join(d, "noise_1mhz.txt"))
    dband = noise_table(os.path.join(d, "noise_band.txt"))
    f, tab = read_real(os.path.join(d, "noise_spectrum.txt"))
    if "inoise_spectrum" not in tab or abs(f[0] / 1e4 - 1) > 1e-6 or abs(f[-1] / 3e7 - 1) > 1e-6:
        raise MeasureError("noise_spectrum.txt is not the 10 kHz to 30 MHz input-referred density")
    for name, value in noise_figures(d1, dband, cells, leg, temp_c):
        emit(name, value)


# ---------------------------------------------------------------- power-down and wake

def bench_pd(d):
    """The channel in power-down: its current from VDD and VCMREF (second half of the
    transient), and the levels it holds at the end (outputs in mV, unit gates in V)."""
    t, tab = read_real(os.path.join(d, "pd.txt"))
    _, nodes = read_real(os.path.join(d, "pd_nodes.txt"))
    try:
        ivdd, iref_pin = tab["ivdd"], tab["iref_pin"]
        outs = (nodes["vout"][-1], nodes["voutn"][-1])
    except KeyError as e:
        raise MeasureError(f"pd data lacks {e}") from None
    t1 = t[-1]
    t0 = t1 / 2
    i_vdd = average(t, ivdd, t0, t1)
    i_ref = average(t, iref_pin, t0, t1)
    emit("pd_current_ua", (i_vdd + i_ref) * 1e6)
    emit("pd_vdd_ua", i_vdd * 1e6)
    emit("pd_vcmref_ua", i_ref * 1e6)
    emit("pd_out_mv", max(abs(v) for v in outs) * 1e3)
    for name in ("vbn", "vcn", "vbg", "vcmc", "vzp", "vzn", "vxp", "vxn", "viref"):
        if name not in nodes:
            raise MeasureError(f"pd_nodes.txt lacks {name}")
        emit(f"pd_{name}", nodes[name][-1])


def last_outside(t, ok, t_from):
    """Time from t_from to the last point after it that is not ok (0 if none is).

    ok is a list of booleans on the times t. If the record's last point is not ok, the
    signal never settled within it: the time to the record's end is returned (a figure that
    exceeds any limit the record is sized for, never a time-out or a skip).
    """
    if len(t) != len(ok) or not t:
        raise MeasureError("no points to judge")
    if t_from < t[0] or t_from > t[-1]:
        raise MeasureError(f"{t_from} outside the record {t[0]}..{t[-1]}")
    last = None
    for x, good in zip(t, ok):
        if x >= t_from and not good:
            last = x
    if last is None:
        return 0.0
    return last - t_from


def window_gains_db(t, vod, vid, f0, t_from, steps_per_cycle=20):
    """(ends, gains): |Vod/Vid| in dB at f0 over one-cycle windows [e - 1/f0, e], their ends e
    stepped by 1/(steps_per_cycle f0) from t_from + 1/f0 to the record's end."""
    period = 1.0 / f0
    step = period / steps_per_cycle
    n = math.floor((t[-1] - t_from - period) / step + 1e-6) + 1
    if n < 1:
        raise MeasureError("record shorter than one cycle after the wake")
    ends, gains = [], []
    for i in range(n):
        # the last end may land a rounding error past the record's: it is the record's end
        e = min(t_from + period + i * step, t[-1])
        vo = tone(t, vod, f0, e - period, e, points_per_cycle=100)
        vi = tone(t, vid, f0, e - period, e, points_per_cycle=100)
        if vi == 0:
            raise MeasureError(f"no input at {f0} Hz in the window ending at {e}")
        ends.append(e)
        gains.append(db(vo / vi))
    return ends, gains


def wake_figures(ref, wake, t_fall, f0, cm_tol=0.010, gain_tol_db=0.1):
    """Settling after a wake: (t_cm, t_gain, g_ref_db, g_end_db).

    ref: (t, vod, vid) powered up throughout; its last two whole cycles give the settled gain.
    wake: (t, vod, vid, vocm, vref) with PD falling at t_fall. t_cm: to the last point where the
    output common mode is more than cm_tol from VCMREF; t_gain: to the end of the last one-cycle
    window whose gain is more than gain_tol_db from the reference's.
    """
    tr, vodr, vidr = ref
    a, b = last_cycles(tr, f0, 2)
    g_ref = db(tone(tr, vodr, f0, a, b) / tone(tr, vidr, f0, a, b))
    t, vod, vid, vocm, vref = wake
    t_cm = last_outside(t, [abs(c - r) <= cm_tol for c, r in zip(vocm, vref)], t_fall)
    ends, gains = window_gains_db(t, vod, vid, f0, t_fall)
    # the end of the last window out of the band; if none is, the first window's end (no
    # window closes sooner); if the last one is, the record's end (it never settled)
    bad = [e for e, g in zip(ends, gains) if abs(g - g_ref) > gain_tol_db]
    t_gain = (bad[-1] if bad else ends[0]) - t_fall
    return t_cm, t_gain, g_ref, gains[-1]


def bench_wake(d, codes=(0, 7)):
    _, par = read_real(os.path.join(d, "wake_par.txt"))
    try:
        t_fall, f0 = par["tfall"][0], par["ftone"][0]
    except KeyError as e:
        raise MeasureError(f"wake_par.txt lacks {e}") from None
    cm_worst = gain_worst = 0.0
    for k in codes:
        tr, ref = read_real(os.path.join(d, f"wake_ref_c{k}.txt"))
        tw, wk = read_real(os.path.join(d, f"wake_c{k}.txt"))
        try:
            r = (tr, ref["vod"], ref["vid"])
            w = (tw, wk["vod"], wk["vid"], wk["vocm"], wk["vref"])
        except KeyError as e:
            raise MeasureError(f"wake data of code {k} lacks {e}") from None
        t_cm, t_gain, g_ref, g_end = wake_figures(r, w, t_fall, f0)
        emit(f"t_cm_c{k}_us", t_cm * 1e6)
        emit(f"t_gain_c{k}_us", t_gain * 1e6)
        emit(f"g_ref_c{k}_db", g_ref)
        emit(f"g_end_c{k}_db", g_end)
        cm_worst = max(cm_worst, t_cm)
        gain_worst = max(gain_worst, t_gain)
    emit("wake_cm_us", cm_worst * 1e6)
    emit("wake_gain_us", gain_worst * 1e6)
    emit("wake_us", max(cm_worst, gain_worst) * 1e6)


BENCHES = {
    "gain": bench_gain,
    "follower_loop": bench_follower_loop,
    "cmfb_loop": bench_cmfb_loop,
    "power": bench_power,
    "hd3": bench_hd3,
    "channel": bench_channel,
    "offset": bench_offset,
    "noise": bench_noise,
    "step": bench_step,
    "hd3_sweep": bench_hd3_sweep,
    "pd": bench_pd,
    "wake": bench_wake,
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
