"""Tests of benches/measure.py: known answers, sign and edge errors, worst picks in both orders,
and inputs that must fail. Run: python3 -m unittest discover -s tests -v"""
import cmath
import io
import math
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stdout

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import measure as m  # noqa: E402

CASES = os.path.join(HERE, "cases")


def copy_case(name, dest):
    """Copy one of the project's own inputs (tests/cases/NAME) to DEST."""
    with open(os.path.join(CASES, name)) as src, open(dest, "w") as dst:
        dst.write(src.read())


def logspace(f1, f2, per_dec):
    n = int(round(math.log10(f2 / f1) * per_dec))
    return [f1 * 10 ** (i / per_dec) for i in range(n + 1)]


def one_pole(g, fp):
    return lambda f: g / (1 + 1j * f / fp)


def resonance(g, q, f0):
    """Second-order low-pass of DC gain g, quality factor q and natural frequency f0."""
    return lambda f: g / (1 - (f / f0) ** 2 + 1j * f / (q * f0))


def write_ac(path, freq, h, name="h"):
    with open(path, "w") as fh:
        fh.write(f" frequency {name} {name}\n")
        for f, x in zip(freq, h):
            fh.write(f" {f:.10e} {x.real:.10e} {x.imag:.10e}\n")


def write_real(path, x, cols):
    with open(path, "w") as fh:
        fh.write(" time " + " ".join(cols) + "\n")
        for i, t in enumerate(x):
            fh.write(f" {t:.12e} " + " ".join(f"{cols[c][i]:.12e}" for c in cols) + "\n")


def run_bench(name, d):
    out = io.StringIO()
    with redirect_stdout(out):
        m.BENCHES[name](d)
    figs = {}
    for line in out.getvalue().splitlines():
        if "=" in line and not line.startswith("#"):
            k, v = line.split("=")
            figs[k.strip()] = float(v)
    return figs


class Reading(unittest.TestCase):
    def test_rc_file(self):
        f, tab = m.read_complex(os.path.join(CASES, "rc_ac.txt"))
        h = tab["v(b)"]
        self.assertEqual(len(f), 3)
        # 1 kohm, 1 nF: |h| at 10 kHz = 1/sqrt(1 + (10k/159.15k)^2)
        self.assertAlmostEqual(abs(h[2]), 1 / math.sqrt(1 + (1e4 / 159154.9) ** 2), places=5)

    def test_bad_files_fail(self):
        for name in ("garbled_ac.txt", "header_only.txt", "short_row.txt", "unpaired_ac.txt"):
            with self.assertRaises(m.MeasureError, msg=name):
                m.read_complex(os.path.join(CASES, name))

    def test_missing_file_fails(self):
        with self.assertRaises(m.MeasureError):
            m.read_real(os.path.join(CASES, "no_such_file.txt"))


class FrequencyResponse(unittest.TestCase):
    def test_gain_at_1mhz(self):
        f = logspace(1e3, 1e9, 20)
        h = [one_pole(10.0, 50e6)(x) for x in f]
        self.assertAlmostEqual(m.gain_db_at(f, h, 1e6), 20.0, delta=0.01)

    def test_bandwidth_one_pole(self):
        f = logspace(1e3, 1e10, 20)
        for fp in (50e6, 25e6):  # a factor of 2 must show
            h = [one_pole(11.2, fp)(x) for x in f]
            self.assertAlmostEqual(m.bandwidth_3db(f, h) / fp, 1.0, delta=0.01)

    def test_bandwidth_never_falls_fails(self):
        f = logspace(1e3, 1e6, 10)
        with self.assertRaises(m.MeasureError):
            m.bandwidth_3db(f, [1 + 0j] * len(f))

    def test_code_figures(self):
        g = [3.0 * k for k in range(8)]
        self.assertEqual(m.code_gain_figures(g), (0.0, 3.0, 3.0))
        g[3] += 0.5
        err, smin, smax = m.code_gain_figures(g)
        self.assertAlmostEqual(err, 0.5)
        self.assertAlmostEqual(smin, 2.5)
        self.assertAlmostEqual(smax, 3.5)
        g = [3.0 * k for k in range(8)]
        g[5] -= 0.7  # the other sign
        err, smin, smax = m.code_gain_figures(g)
        self.assertAlmostEqual(err, 0.7)
        self.assertAlmostEqual(smin, 2.3)
        self.assertAlmostEqual(smax, 3.7)

    def test_gain_bench_known_answer(self):
        with tempfile.TemporaryDirectory() as d:
            f = logspace(1e4, 1e10, 20)
            for k in range(8):
                g = 10 ** (3 * k / 20) * (1.05 if k == 2 else 1.0)  # code 2 is 0.42 dB high
                write_ac(os.path.join(d, f"gain_c{k}.txt"), f, [one_pole(g, 40e6)(x) for x in f])
            figs = run_bench("gain", d)
        self.assertAlmostEqual(figs["g7_db"], 21.0, delta=0.01)
        self.assertAlmostEqual(figs["gain_err_db"], 20 * math.log10(1.05), delta=0.01)
        self.assertAlmostEqual(figs["step_max_db"], 3 + 20 * math.log10(1.05), delta=0.01)
        self.assertAlmostEqual(figs["step_min_db"], 3 - 20 * math.log10(1.05), delta=0.01)
        self.assertAlmostEqual(figs["bw_mhz"], 40.0, delta=0.5)

    def test_peaking_known_answer(self):
        # second-order low-pass: peak Q/sqrt(1 - 1/(4Q^2)) at f0 sqrt(1 - 1/(2Q^2)); doubling Q
        # must show, and so must a peak read against the wrong reference
        f = logspace(1e4, 1e10, 20)
        for q, f0 in ((1.0, 150e6), (2.0, 150e6), (1.0, 30e6)):
            h = [resonance(3.0, q, f0)(x) for x in f]
            rise, fp = m.peaking_db(f, h)
            self.assertAlmostEqual(rise, 20 * math.log10(q / math.sqrt(1 - 1 / (4 * q * q))), delta=0.05)
            self.assertAlmostEqual(fp / (f0 * math.sqrt(1 - 1 / (2 * q * q))), 1.0, delta=0.02)

    def test_peaking_none(self):
        f = logspace(1e4, 1e10, 20)
        # a falling response rises only towards the sweep's low end: 0.0027 dB at 10 kHz over
        # 1 MHz for a pole at 40 MHz; never negative
        pole = one_pole(11.2, 40e6)
        want = 20 * math.log10(abs(pole(1e4)) / abs(pole(1e6)))
        self.assertAlmostEqual(m.peaking_db(f, [pole(x) for x in f])[0], want, delta=1e-5)
        # one that has fallen below its 1 MHz value everywhere else reads exactly 0
        unit = one_pole(1.0, 40e6)
        self.assertEqual(m.peaking_db(f, [1.0 + 0j if x <= 1e6 else unit(x) for x in f])[0], 0.0)
        # a critically damped pair (Q = 0.5) has none either
        rise, _ = m.peaking_db(f, [resonance(1.0, 0.5, 100e6)(x) for x in f])
        self.assertAlmostEqual(rise, 0.0, delta=1e-3)

    def test_peaking_still_rising_fails(self):
        f = logspace(1e4, 1e9, 20)
        h = [resonance(1.0, 2.0, 5e9)(x) for x in f]  # the peak lies beyond the sweep
        with self.assertRaises(m.MeasureError):
            m.peaking_db(f, h)

    def test_gain_bench_peaking_worst_code(self):
        # code 0 peaks with Q = 2 (6.3 dB), code 5 with Q = 1 (1.25 dB), code 7 has the highest
        # absolute |H| but only Q = 0.8 (0.21 dB): the rise is against each code's own 1 MHz value.
        # Then codes 0 and 5 swap: the figure follows the code.
        f = logspace(1e4, 1e10, 20)
        q2, q1 = 20 * math.log10(2 / math.sqrt(1 - 1 / 16)), 20 * math.log10(1 / math.sqrt(0.75))
        for qs, code, want in (({0: 2.0, 5: 1.0}, 0, q2), ({0: 1.0, 5: 2.0}, 5, q2)):
            with tempfile.TemporaryDirectory() as d:
                for k in range(8):
                    g = 10 ** (3 * k / 20)
                    q = qs.get(k, 0.8 if k == 7 else 0.5)
                    write_ac(os.path.join(d, f"gain_c{k}.txt"), f, [resonance(g, q, 150e6)(x) for x in f])
                figs = run_bench("gain", d)
            self.assertAlmostEqual(figs["peak_db"], want, delta=0.05)
            self.assertEqual(figs["peak_code"], code)
            self.assertAlmostEqual(figs["peak_mhz"], 150 * math.sqrt(1 - 1 / 8), delta=3)
            other = 5 if code == 0 else 0
            self.assertAlmostEqual(figs[f"peak_c{other}_db"], q1, delta=0.05)
            self.assertAlmostEqual(figs["peak_c7_db"], 0.213, delta=0.02)
            self.assertAlmostEqual(figs["g7_db"], 21.0, delta=0.01)

    def test_gain_bench_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as d:
            f = logspace(1e4, 1e10, 20)
            for k in range(8):
                write_ac(os.path.join(d, f"gain_c{k}.txt"), f, [one_pole(1, 40e6)(x) for x in f])
            copy_case("garbled_ac.txt", os.path.join(d, "gain_c3.txt"))
            with self.assertRaises(m.MeasureError):
                run_bench("gain", d)

    def test_gain_bench_missing_code_fails(self):
        with tempfile.TemporaryDirectory() as d:
            f = logspace(1e4, 1e10, 20)
            for k in range(7):  # no code 7
                write_ac(os.path.join(d, f"gain_c{k}.txt"), f, [one_pole(1, 40e6)(x) for x in f])
            with self.assertRaises(m.MeasureError):
                run_bench("gain", d)


def two_pole_loop(a0, p1, p2, sign=1.0):
    """Return ratio of a two-pole loop; sign=-1 is the same loop with its feedback reversed."""
    return lambda f: sign * a0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2))


def analytic_pm(a0, p1, p2):
    # crossover of a0/((1+jx/p1)(1+jx/p2)) by bisection, then 180 - both phase lags
    lo, hi = p1, 1e12
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        mag = a0 / abs((1 + 1j * mid / p1) * (1 + 1j * mid / p2))
        lo, hi = (mid, hi) if mag > 1 else (lo, mid)
    fc = lo
    return 180 - math.degrees(math.atan(fc / p1)) - math.degrees(math.atan(fc / p2)), fc


class PhaseMargin(unittest.TestCase):
    def test_two_pole_known_margin(self):
        f = logspace(1e2, 1e11, 40)
        for p2 in (100e6, 50e6):  # moving the second pole by 2 must move the margin
            loop = two_pole_loop(1000, 100e3, p2)
            pm, fc = m.phase_margin(f, [loop(x) for x in f])
            pm_a, fc_a = analytic_pm(1000, 100e3, p2)
            self.assertAlmostEqual(pm, pm_a, delta=0.5)
            self.assertAlmostEqual(fc / fc_a, 1.0, delta=0.02)

    def test_positive_feedback_fails(self):
        f = logspace(1e2, 1e11, 40)
        loop = two_pole_loop(1000, 100e3, 100e6, sign=-1.0)
        pm, _ = m.phase_margin(f, [loop(x) for x in f])
        self.assertEqual(pm, -180.0)

    def test_loop_under_one_fails(self):
        f = logspace(1e2, 1e11, 40)
        loop = two_pole_loop(0.8, 100e3, 100e6)
        self.assertEqual(m.phase_margin(f, [loop(x) for x in f])[0], -180.0)

    def test_undecided_loop_raises(self):
        f = logspace(1e2, 1e5, 10)
        loop = two_pole_loop(1000, 1e9, 2e9)
        with self.assertRaises(m.MeasureError):
            m.phase_margin(f, [loop(x) for x in f])

    def test_gain_back_above_one_is_judged(self):
        # the two-pole loop crosses once near 100 MHz with 84 deg; a resonance at 300 MHz
        # (pole pair Q 5 over zero pair Q 0.5, +20 dB) lifts |t| back above 1 and it falls
        # through 1 again near 380 MHz with far less margin: that crossing is the figure
        f = logspace(1e2, 1e11, 40)
        base = two_pole_loop(1000, 100e3, 1e9)

        def bump(x, w=300e6, qz=0.5, qp=5.0):
            s = 1j * x / w
            return (1 + s / qz + s * s) / (1 + s / qp + s * s)

        pm0, fc0 = m.phase_margin(f, [base(x) for x in f])
        self.assertAlmostEqual(pm0, 84.4, delta=0.5)
        self.assertAlmostEqual(fc0 / 99.5e6, 1.0, delta=0.02)
        pm, fc = m.phase_margin(f, [base(x) * bump(x) for x in f])
        self.assertAlmostEqual(pm, 15.7, delta=1.0)
        self.assertAlmostEqual(fc / 378e6, 1.0, delta=0.03)

    def test_loop_ending_above_one_raises(self):
        f = logspace(1e2, 1e9, 40)
        base = two_pole_loop(1000, 100e3, 1e9)
        t = [base(x) * (1 + 1j * x / 3e7) for x in f]  # a zero lifts it back above 1
        with self.assertRaises(m.MeasureError):
            m.phase_margin(f, t)

    def test_worst_both_orders(self):
        self.assertEqual(m.worst({"a": 70.0, "b": 50.0}), ("b", 50.0))
        self.assertEqual(m.worst({"b": 50.0, "a": 70.0}), ("b", 50.0))
        self.assertEqual(m.worst({"a": 50.0, "b": 70.0}), ("a", 50.0))

    def test_follower_case_list(self):
        # every code in both modes, no leg in both modes, each conveyor held at peak and trough
        cases = m.FOLLOWER_CASES
        self.assertEqual(len(cases), len(set(cases)))
        self.assertEqual(set(cases), {f"{mo}{k}" for mo in ("dm", "cm") for k in range(8)}
                         | {"noleg_dm", "noleg_cm", "heldp_peak", "heldp_trough",
                            "heldn_peak", "heldn_trough"})

    def write_loops(self, d, f, narrow):
        """Every follower-loop case as a healthy loop, those in `narrow` with their own second pole."""
        for c in m.FOLLOWER_CASES:
            loop = two_pole_loop(1000, 100e3, narrow.get(c, 100e6))
            # the deck writes H = v(return)/v(injected) = -T
            write_ac(os.path.join(d, f"loop_{c}.txt"), f, [-loop(x) for x in f])

    def test_loop_bench_files(self):
        f = logspace(1e2, 1e11, 40)
        with tempfile.TemporaryDirectory() as d:
            self.write_loops(d, f, {"cm3": 20e6})
            figs = run_bench("follower_loop", d)
            self.assertAlmostEqual(figs["pm_deg"], analytic_pm(1000, 100e3, 20e6)[0], delta=0.5)
            self.assertAlmostEqual(figs["pm_cm3_deg"], figs["pm_deg"])
            self.assertIn("pm_heldn_trough_deg", figs)
            self.assertIn("fc_noleg_cm_mhz", figs)
            # the same files with one loop reversed must fail the row
            rev = two_pole_loop(1000, 100e3, 100e6, sign=-1)
            write_ac(os.path.join(d, "loop_dm0.txt"), f, [-rev(x) for x in f])
            self.assertEqual(run_bench("follower_loop", d)["pm_deg"], -180.0)
            os.remove(os.path.join(d, "loop_noleg_cm.txt"))
            with self.assertRaises(m.MeasureError):
                run_bench("follower_loop", d)

    def test_held_and_noleg_cases_enter_the_worst(self):
        # two narrowed cases with unequal margins, in both orders: the worse one is the figure
        f = logspace(1e2, 1e11, 40)
        worse, better = analytic_pm(1000, 100e3, 20e6)[0], analytic_pm(1000, 100e3, 40e6)[0]
        for narrow, expect in (({"heldp_peak": 20e6, "noleg_cm": 40e6}, ("heldp_peak", "noleg_cm")),
                               ({"heldp_peak": 40e6, "noleg_cm": 20e6}, ("noleg_cm", "heldp_peak")),
                               ({"heldn_trough": 20e6, "dm7": 40e6}, ("heldn_trough", "dm7"))):
            with tempfile.TemporaryDirectory() as d:
                self.write_loops(d, f, narrow)
                figs = run_bench("follower_loop", d)
            self.assertAlmostEqual(figs["pm_deg"], worse, delta=0.5, msg=narrow)
            self.assertAlmostEqual(figs[f"pm_{expect[0]}_deg"], worse, delta=0.5, msg=narrow)
            self.assertAlmostEqual(figs[f"pm_{expect[1]}_deg"], better, delta=0.5, msg=narrow)

    def test_held_loop_reversed_fails_the_row(self):
        f = logspace(1e2, 1e11, 40)
        with tempfile.TemporaryDirectory() as d:
            self.write_loops(d, f, {})
            rev = two_pole_loop(1000, 100e3, 100e6, sign=-1)
            write_ac(os.path.join(d, "loop_heldn_peak.txt"), f, [-rev(x) for x in f])
            figs = run_bench("follower_loop", d)
        self.assertEqual(figs["pm_heldn_peak_deg"], -180.0)
        self.assertEqual(figs["pm_deg"], -180.0)

    def test_loop_case_sets_must_match(self):
        f = logspace(1e2, 1e11, 40)
        with tempfile.TemporaryDirectory() as d:
            self.write_loops(d, f, {})
            # a file of the old case list (or any stale case) is not read silently
            write_ac(os.path.join(d, "loop_noleg.txt"), f, [-two_pole_loop(1000, 100e3, 1e6)(x) for x in f])
            with self.assertRaises(m.MeasureError):
                run_bench("follower_loop", d)
        for case in ("heldp_trough", "heldn_peak"):  # a missing held case fails
            with tempfile.TemporaryDirectory() as d:
                self.write_loops(d, f, {})
                os.remove(os.path.join(d, f"loop_{case}.txt"))
                with self.assertRaises(m.MeasureError, msg=case):
                    run_bench("follower_loop", d)

    def test_garbled_loop_file_fails(self):
        f = logspace(1e2, 1e11, 40)
        with tempfile.TemporaryDirectory() as d:
            self.write_loops(d, f, {})
            copy_case("garbled_ac.txt", os.path.join(d, "loop_heldp_peak.txt"))
            with self.assertRaises(m.MeasureError):
                run_bench("follower_loop", d)


def sine_record(f0, amp, a3=0.0, ph3=0.0, dc=0.0, t_end=10e-6, step=1e-9):
    n = int(round(t_end / step))
    t = [i * step for i in range(n + 1)]
    v = [dc + amp * math.sin(2 * math.pi * f0 * x) + a3 * math.sin(2 * math.pi * 3 * f0 * x + ph3) for x in t]
    return t, v


class Tones(unittest.TestCase):
    def test_amplitude_and_phase(self):
        t, v = sine_record(1e6, 0.25, dc=1.15)
        a = m.tone(t, v, 1e6, 2e-6, 7e-6)
        self.assertAlmostEqual(abs(a), 0.25, delta=1e-3)
        # a sine has phase -90 degrees against the cosine the correlation uses
        self.assertAlmostEqual(math.degrees(cmath.phase(a)), -90.0, delta=0.5)
        t, v = sine_record(1e6, -0.25)  # the swapped sign shows as a phase of +90
        self.assertAlmostEqual(math.degrees(cmath.phase(m.tone(t, v, 1e6, 2e-6, 7e-6))), 90.0, delta=0.5)

    def test_hd3_known(self):
        for a3 in (0.25e-3, 0.5e-3):  # -60 and -54 dBc
            t, v = sine_record(1e6, 0.25, a3=a3, ph3=0.7)
            hd3 = m.harmonic_dbc(t, v, 1e6, 3, 2e-6, 7e-6)
            self.assertAlmostEqual(hd3, 20 * math.log10(a3 / 0.25), delta=0.2)

    def test_one_cycle_window(self):
        # one whole cycle whose length in floating point is a hair under 1 (0.9999999999999989)
        t, v = sine_record(1e6, 0.25, a3=0.5e-3, dc=0.9, t_end=20e-6)
        self.assertLess((13e-6 - 12e-6) * 1e6, 1.0)
        self.assertAlmostEqual(abs(m.tone(t, v, 1e6, 12e-6, 13e-6)), 0.25, delta=1e-3)
        self.assertAlmostEqual(m.harmonic_dbc(t, v, 1e6, 3, 12e-6, 13e-6), -54.0, delta=0.2)
        t, v = sine_record(1e6, -0.25, t_end=20e-6)  # the swapped sign shows as +90 degrees
        self.assertAlmostEqual(math.degrees(cmath.phase(m.tone(t, v, 1e6, 12e-6, 13e-6))), 90.0, delta=0.5)
        for a, b in ((12e-6, 12.5e-6), (12e-6, 12e-6)):  # half a cycle and an empty window fail
            with self.assertRaises(m.MeasureError):
                m.tone(t, v, 1e6, a, b)

    def test_partial_cycle_window_fails(self):
        t, v = sine_record(1e6, 0.25)
        with self.assertRaises(m.MeasureError):
            m.tone(t, v, 1e6, 2e-6, 6.5e-6)
        with self.assertRaises(m.MeasureError):
            m.tone(t, v, 1e6, 8e-6, 13e-6)  # beyond the record

    def test_average(self):
        t = [0.0, 1.0, 2.0, 3.0, 4.0]
        v = [0.0, 2.0, 2.0, 4.0, 0.0]
        self.assertAlmostEqual(m.average(t, v, 1.0, 3.0), 2.5)
        self.assertAlmostEqual(m.average(t, v, 0.5, 1.5), 1.75)

    def test_channel_bench_known_answer(self):
        f0 = 1e6
        tstart, tcode, tsettle = 2e-6, 4e-6, 1e-6
        gains = [3.0 * k for k in range(8)]
        gains[6] += 0.8  # one code 0.8 dB high
        step = 2e-9
        n = int(round((tstart + 8 * tcode) / step))
        t, vid, vod = [], [], []
        for i in range(n + 1):
            x = i * step
            k = min(7, max(0, int((x - tstart) // tcode)))
            a_in = 0.125 * 10 ** (-3 * k / 20)
            s = math.sin(2 * math.pi * f0 * x)
            t.append(x)
            vid.append(2 * a_in * s)
            a_out = 2 * a_in * 10 ** (gains[k] / 20)
            # code 1 carries a third harmonic 40 dB down (a clipping code), the others 70 dB
            a3 = a_out * (1e-2 if k == 1 else 10 ** (-70 / 20))
            vod.append(a_out * s + a3 * math.sin(3 * 2 * math.pi * f0 * x) + 0.01)
        with tempfile.TemporaryDirectory() as d:
            write_real(os.path.join(d, "channel.txt"), t, {"vod": vod, "vid": vid})
            write_real(os.path.join(d, "channel_par.txt"), [0.0],
                       {"tstart": [tstart], "tcode": [tcode], "tsettle": [tsettle], "ftone": [f0]})
            figs = run_bench("channel", d)
            self.assertAlmostEqual(figs["gain_err_db"], 0.8, delta=0.02)
            self.assertAlmostEqual(figs["g0_db"], 0.0, delta=0.02)
            self.assertAlmostEqual(figs["vod3_ppd"], 0.5, delta=0.005)
            self.assertAlmostEqual(figs["hd3_worst_dbc"], -40.0, delta=0.3)
            self.assertAlmostEqual(figs["hd3_c4_dbc"], -70.0, delta=1.0)
            # an output of the wrong sign is still a gain magnitude; a missing vector fails
            write_real(os.path.join(d, "channel.txt"), t, {"vod": vod})
            with self.assertRaises(m.MeasureError):
                run_bench("channel", d)

    def test_power_bench(self):
        t = [i * 1e-8 for i in range(101)]
        with tempfile.TemporaryDirectory() as d:
            write_real(os.path.join(d, "power.txt"), t, {"ivdd": [3.5e-3] * 101, "vvdd": [1.8] * 101})
            self.assertAlmostEqual(run_bench("power", d)["power_mw"], 6.3, delta=1e-6)
            write_real(os.path.join(d, "power.txt"), t, {"ivdd": [3.5e-3] * 101})
            with self.assertRaises(m.MeasureError):
                run_bench("power", d)

    def test_cmfb_dc_conditions(self):
        f = logspace(1e2, 1e11, 40)
        with tempfile.TemporaryDirectory() as d:
            loop = two_pole_loop(1000, 100e3, 100e6)
            write_ac(os.path.join(d, "cmloop_main.txt"), f, [-loop(x) for x in f])
            write_real(os.path.join(d, "cm_op.txt"), [0.0],
                       {"v(outp)": [1.16], "v(outn)": [1.14], "v(vcmref)": [1.15]})
            self.assertGreater(run_bench("cmfb_loop", d)["pm_deg"], 45)
            write_real(os.path.join(d, "cm_op.txt"), [0.0],
                       {"v(outp)": [1.21], "v(outn)": [1.19], "v(vcmref)": [1.15]})
            self.assertEqual(run_bench("cmfb_loop", d)["pm_deg"], -180.0)
            write_real(os.path.join(d, "cm_op.txt"), [0.0],
                       {"v(outp)": [1.15], "v(outn)": [1.15], "v(vcmref)": [1.15]})
            weak = two_pole_loop(50, 100e3, 100e6)  # 34 dB: under 40 dB at DC
            write_ac(os.path.join(d, "cmloop_main.txt"), f, [-weak(x) for x in f])
            self.assertEqual(run_bench("cmfb_loop", d)["pm_deg"], -180.0)

    def test_offset_bench(self):
        with tempfile.TemporaryDirectory() as d:
            write_real(os.path.join(d, "offset_op.txt"), [0.0], {"vod": [-0.0224]})
            write_ac(os.path.join(d, "offset_ac.txt"), [1e3, 1e4], [11.2 + 0j, 11.2 + 0j])
            self.assertAlmostEqual(run_bench("offset", d)["offset_mv"], -2.0, delta=1e-6)
            write_ac(os.path.join(d, "offset_ac.txt"), [1e3, 1e4], [0.5 + 0j, 0.5 + 0j])
            with self.assertRaises(m.MeasureError):
                run_bench("offset", d)


def step_record(t_step, t_edge, v0, dv, tau, zeta=None, t_end=400e-9, dt=0.05e-9):
    """A step from v0 by dv at the edge's middle: first order with time constant tau, or, with
    zeta, second order of natural period 2 pi tau and damping zeta."""
    t, v = [], []
    t0 = t_step + t_edge / 2
    n = int(round(t_end / dt))
    for i in range(n + 1):
        x = i * dt
        s = (x - t0) / tau
        if x < t0:
            y = 0.0
        elif zeta is None:
            y = 1 - math.exp(-s)
        else:
            wd = math.sqrt(1 - zeta * zeta)
            y = 1 - math.exp(-zeta * s) * (math.cos(wd * s) + zeta / wd * math.sin(wd * s))
        t.append(x)
        v.append(v0 + dv * y)
    return t, v


class Step(unittest.TestCase):
    def test_first_order_known(self):
        for tau in (2e-9, 4e-9):  # a factor of 2 must show
            for dv in (0.1, -0.1):  # either sign
                t, v = step_record(20e-9, 1e-9, 1.15, dv, tau)
                f = m.step_figures(t, v, 20e-9, 1e-9)
                self.assertAlmostEqual(f["step"], dv, delta=1e-4)
                self.assertAlmostEqual(f["rise_ns"], tau * math.log(9) * 1e9, delta=0.05)
                self.assertAlmostEqual(f["settle_0.01_ns"], tau * math.log(100) * 1e9, delta=0.05)
                self.assertAlmostEqual(f["settle_0.001_ns"], tau * math.log(1000) * 1e9, delta=0.05)
                self.assertAlmostEqual(f["overshoot_pct"], 0.0, delta=1e-6)
                self.assertEqual(f["sign"], 1.0 if dv > 0 else -1.0)

    def test_overshoot_known(self):
        for zeta in (0.5, 0.7):
            t, v = step_record(20e-9, 1e-9, 0.0, 0.1, 1e-9, zeta=zeta)
            f = m.step_figures(t, v, 20e-9, 1e-9)
            want = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta * zeta))
            self.assertAlmostEqual(f["overshoot_pct"], want, delta=0.1)
            # the last time outside 1%: the envelope exp(-zeta s) bounds it from above
            self.assertLess(f["settle_0.01_ns"], math.log(100 / math.sqrt(1 - zeta * zeta)) / zeta + 0.1)

    def test_unsettled_fails(self):
        t = [i * 1e-9 for i in range(401)]
        ramp = [0.0 if x < 20e-9 else (x - 20e-9) * 1e6 for x in t]  # still moving at the end
        with self.assertRaises(m.MeasureError):
            m.step_figures(t, ramp, 20e-9, 1e-9)
        with self.assertRaises(m.MeasureError):  # no step at all
            m.step_figures(t, [0.5] * len(t), 20e-9, 1e-9)
        with self.assertRaises(m.MeasureError):  # the edge outside the record
            m.step_figures(t, ramp, 500e-9, 1e-9)

    def write_step(self, d, codes, sign=1.0, drop=None):
        write_real(os.path.join(d, "step_par.txt"), [0.0], {"tstep": [20e-9], "tedge": [1e-9]})
        for k, tau in codes.items():
            t, vid = step_record(20e-9, 1e-9, 0.0, 0.1 * 10 ** (-3 * k / 20), 0.1e-9)
            _, vod = step_record(20e-9, 1e-9, 0.003, sign * 0.1, tau)
            cols = {"vod": vod, "vid": vid}
            if drop:
                del cols[drop]
            write_real(os.path.join(d, f"step_c{k}.txt"), t, cols)

    def test_step_bench(self):
        with tempfile.TemporaryDirectory() as d:
            self.write_step(d, {7: 4e-9, 0: 2e-9})
            figs = run_bench("step", d)
            self.assertAlmostEqual(figs["c7_gain_db"], 21.0, delta=0.02)
            self.assertAlmostEqual(figs["c0_gain_db"], 0.0, delta=0.02)
            self.assertAlmostEqual(figs["c7_step_mv"], 100.0, delta=0.1)
            self.assertAlmostEqual(figs["c7_rise_ns"], 4 * math.log(9), delta=0.05)
            self.assertAlmostEqual(figs["c0_rise_ns"], 2 * math.log(9), delta=0.05)
            self.assertAlmostEqual(figs["c0_settle1_ns"], 2 * math.log(100), delta=0.05)

    def test_step_bench_fails(self):
        with tempfile.TemporaryDirectory() as d:
            self.write_step(d, {7: 4e-9, 0: 2e-9}, sign=-1.0)  # output against the input
            with self.assertRaises(m.MeasureError):
                run_bench("step", d)
        with tempfile.TemporaryDirectory() as d:
            self.write_step(d, {7: 4e-9})  # no code 0
            with self.assertRaises(m.MeasureError):
                run_bench("step", d)
        with tempfile.TemporaryDirectory() as d:
            self.write_step(d, {7: 4e-9, 0: 2e-9}, drop="vid")
            with self.assertRaises(m.MeasureError):
                run_bench("step", d)
        with tempfile.TemporaryDirectory() as d:
            self.write_step(d, {7: 4e-9, 0: 2e-9})
            copy_case("garbled_ac.txt", os.path.join(d, "step_c0.txt"))
            with self.assertRaises(m.MeasureError):
                run_bench("step", d)


class Hd3Sweep(unittest.TestCase):
    def write_levels(self, d, hd3, scale=None, levels=m.HD3_LEVELS):
        for lev in levels:
            amp = lev * 1e-3 / 2 * ((scale or {}).get(lev, 1.0))
            a3 = amp * 10 ** (hd3[lev] / 20)
            t, v = sine_record(1e6, amp, a3=a3, ph3=0.3, dc=0.002, step=2e-9)
            write_real(os.path.join(d, f"hd3_sweep_{lev}.txt"), t, {"vod": v})

    def test_known_levels(self):
        # HD3 rising with level; then the worst moved to the lowest level (both orders)
        rising = {lev: -80 + 30 * lev / 1000 for lev in m.HD3_LEVELS}
        falling = dict(rising)
        falling[100] = -45.0
        for hd3, worst in ((rising, -50.0), (falling, -45.0)):
            with tempfile.TemporaryDirectory() as d:
                self.write_levels(d, hd3)
                figs = run_bench("hd3_sweep", d)
            for lev in m.HD3_LEVELS:
                self.assertAlmostEqual(figs[f"hd3_{lev}_dbc"], hd3[lev], delta=0.2)
                self.assertAlmostEqual(figs[f"vod_{lev}_ppd"], lev * 1e-3, delta=lev * 1e-5)
            self.assertAlmostEqual(figs["hd3_worst_dbc"], worst, delta=0.2)

    def test_wrong_files_fail(self):
        hd3 = {lev: -60.0 for lev in m.HD3_LEVELS}
        with tempfile.TemporaryDirectory() as d:  # a level missing
            self.write_levels(d, hd3, levels=m.HD3_LEVELS[:-1])
            with self.assertRaises(m.MeasureError):
                run_bench("hd3_sweep", d)
        with tempfile.TemporaryDirectory() as d:  # a level not expected
            self.write_levels(d, hd3)
            self.write_levels(d, {400: -60.0}, levels=(400,))
            with self.assertRaises(m.MeasureError):
                run_bench("hd3_sweep", d)
        with tempfile.TemporaryDirectory() as d:  # a level at twice its target
            self.write_levels(d, hd3, scale={300: 2.0})
            with self.assertRaises(m.MeasureError):
                run_bench("hd3_sweep", d)
        with tempfile.TemporaryDirectory() as d:
            self.write_levels(d, hd3)
            copy_case("garbled_ac.txt", os.path.join(d, "hd3_sweep_500.txt"))
            with self.assertRaises(m.MeasureError):
                run_bench("hd3_sweep", d)


K_T27 = m.BOLTZMANN * 300.15

# Input-referred densities (V/rtHz) of the devices of tests/cases/noise_cells.spice, as ngspice
# names them, with each one's group.
NOISE_DEVS = {
    "m.xdut.xcore.xcp.x1.msky130_fd_pr__nfet_01v8_lvt": (3.0e-9, "pair"),
    "m.xdut.xcore.xcn.x27.msky130_fd_pr__nfet_01v8_lvt": (4.0e-9, "pair"),
    "m.xdut.xcore.xcp.x8.msky130_fd_pr__pfet_01v8": (2.5e-9, "mirror"),
    "m.xdut.xcore.xcn.x12.msky130_fd_pr__pfet_01v8": (1.0e-9, "out_src"),
    "m.xdut.xcore.xcn.x37.msky130_fd_pr__pfet_01v8_lvt": (0.2e-9, "out_src"),
    "m.xdut.xcore.xcp.x213.msky130_fd_pr__nfet_01v8": (0.7e-9, "out_sink"),
    "m.xdut.xcore.xcp.x52.msky130_fd_pr__nfet_01v8_lvt": (0.1e-9, "conveyor_rest"),
    "r.xdut.xcore.xcp.x53.x0.rbody": (0.3e-9, "conveyor_rest"),
    "r.xdut.xcore.xrx.x11.x0.rbody": (1.0e-9, "rk"),
    "r.xdut.xcore.xrx.x12.x0.rhead": (0.2e-9, "rk"),
    "r.xdut.xcore.xrx.x13.x0.rbody": (0.01e-9, "rest"),
    "m.xdut.xcore.xrx.x8.msky130_fd_pr__nfet_01v8_lvt": (1.3e-9, "rx_sw"),
    "r.xdut.xcore.xzl.xrzp.x0.rbody": (0.36e-9, "rz"),
    "r.xdut.xcore.xzl.xrsp1.x0.rbody": (0.01e-9, "cm_loop"),
    "m.xdut.xcore.xbp.xmf1.msky130_fd_pr__pfet_01v8_lvt": (0.9e-9, "buf"),
    "m.xdut.xcore.xbias.xmn1.msky130_fd_pr__nfet_01v8": (0.001e-9, "bias"),
    "m.xdut.xdec.xmon7.msky130_fd_pr__nfet_01v8": (0.0, "rest"),
    "rsp": (math.sqrt(4 * K_T27 * 100), "src"),
    "rsn": (math.sqrt(4 * K_T27 * 100), "src"),
    "rvref": (1e-14, "bench"),
}


def noise_tables(devs, gain=10.0, band=5477.0, double=None):
    """The 1 MHz and band tables ngspice would write for input-referred densities `devs`: each
    device's output density at 1 MHz (with its parts, which must not count again), and its
    integrated input noise over a white band of equivalent width `band`**2 Hz."""
    d1 = {"frequency": 1e6}
    dband = {}
    for dev, (v, _) in devs.items():
        sep = "." if dev.startswith("m.") else "_"
        d1[f"onoise{sep}{dev}"] = v * gain
        dband[f"inoise_total{sep}{dev}"] = v * band
        parts = (".id", ".1overf", ".rd") if sep == "." else ("_thermal", "_1overf")
        for p in parts:
            d1[f"onoise{sep}{dev}{p}"] = v * gain / math.sqrt(len(parts))
            dband[f"inoise_total{sep}{dev}{p}"] = v * band / math.sqrt(len(parts))
    total = math.sqrt(sum(v * v for v, _ in devs.values()))
    d1["inoise_spectrum"] = total * (double or 1.0)
    d1["onoise_spectrum"] = total * gain * (double or 1.0)
    dband["inoise_total"] = total * band
    dband["onoise_total"] = total * band * gain
    return d1, dband


class Noise(unittest.TestCase):
    def cells(self):
        net = m.read_netlist(os.path.join(CASES, "noise_cells.spice"))
        return {"rx_array": net["rx_array"], "rk": m.leg_resistors(net["rx_array"], 7),
                "ccii_groups": m.ccii_groups(net["ccii"])}

    def test_groups_known(self):
        d1, dband = noise_tables(NOISE_DEVS)
        figs = dict(m.noise_figures(d1, dband, self.cells(), 7, 27.0))
        self.assertAlmostEqual(figs["gain_1mhz_db"], 20.0, delta=1e-9)
        total = math.sqrt(sum(v * v for v, _ in NOISE_DEVS.values()))
        self.assertAlmostEqual(figs["vn_1mhz_nv"], total * 1e9, delta=1e-9)
        self.assertAlmostEqual(figs["vn_int_uv"], total * 5477 * 1e6, delta=1e-9)
        for g in m.NOISE_GROUPS:
            want = math.sqrt(sum(v * v for v, gg in NOISE_DEVS.values() if gg == g))
            self.assertAlmostEqual(figs[f"{g}_1mhz_nv"], want * 1e9, delta=1e-6, msg=g)
            self.assertAlmostEqual(figs[f"{g}_int_uv"], want * 5477 * 1e6, delta=1e-6, msg=g)
        self.assertAlmostEqual(sum(figs[f"{g}_share_pct"] for g in m.NOISE_GROUPS), 100.0, delta=1e-6)
        self.assertAlmostEqual(figs["pair_1mhz_nv"], 5.0, delta=1e-6)  # 3 and 4 in quadrature

    def test_grouping_follows_connections(self):
        # the pair device named in the mirror's place moves its noise to the mirror group
        devs = dict(NOISE_DEVS)
        v = devs.pop("m.xdut.xcore.xcp.x1.msky130_fd_pr__nfet_01v8_lvt")[0]
        devs["m.xdut.xcore.xcp.x8.msky130_fd_pr__pfet_01v8"] = (math.hypot(2.5e-9, v), "mirror")
        figs = dict(m.noise_figures(*noise_tables(devs), self.cells(), 7, 27.0))
        self.assertAlmostEqual(figs["pair_1mhz_nv"], 4.0, delta=1e-6)
        self.assertAlmostEqual(figs["mirror_1mhz_nv"], math.hypot(2.5, 3.0), delta=1e-6)

    def test_sources_and_resistors_checked(self):
        cells = self.cells()
        devs = dict(NOISE_DEVS)
        devs["rsp"] = (2 * devs["rsp"][0], "src")  # a source at four times 100 ohm: refused
        with self.assertRaises(m.MeasureError):
            m.noise_figures(*noise_tables(devs), cells, 7, 27.0)
        with self.assertRaises(m.MeasureError):  # the right sources at the wrong temperature
            m.noise_figures(*noise_tables(NOISE_DEVS), cells, 7, 125.0)
        devs = dict(NOISE_DEVS)
        for k in ("r.xdut.xcore.xrx.x11.x0.rbody", "r.xdut.xcore.xrx.x12.x0.rhead"):
            devs[k] = (0.0, "rk")  # silent poly resistors (the kit trap)
        with self.assertRaises(m.MeasureError):
            m.noise_figures(*noise_tables(devs), cells, 7, 27.0)
        # the selected leg must be the one asked for: leg 6 holds only the quiet X13
        with self.assertRaises(m.MeasureError):
            m.noise_figures(*noise_tables(NOISE_DEVS), {**cells, "rk": m.leg_resistors(cells["rx_array"], 6)}, 6, 27.0)

    def test_totals_must_add_up(self):
        d1, dband = noise_tables(NOISE_DEVS, double=2.0)  # a total the devices do not make
        with self.assertRaises(m.MeasureError):
            m.noise_figures(d1, dband, self.cells(), 7, 27.0)
        d1, dband = noise_tables(NOISE_DEVS)
        del dband["inoise_total_rsn"]  # a device missing from one run
        with self.assertRaises(m.MeasureError):
            m.noise_figures(d1, dband, self.cells(), 7, 27.0)
        d1, dband = noise_tables(NOISE_DEVS)
        d1["onoise.m.xdut.xcore.xq9.x1.msky130_fd_pr__nfet_01v8"] = 1e-12  # an unknown block
        dband["inoise_total.m.xdut.xcore.xq9.x1.msky130_fd_pr__nfet_01v8"] = 1e-12
        with self.assertRaises(m.MeasureError):
            m.noise_figures(d1, dband, self.cells(), 7, 27.0)
        d1, dband = noise_tables(NOISE_DEVS)
        d1["onoise.m.xdut.xcore.xcp.x99.msky130_fd_pr__nfet_01v8"] = 1e-12  # not in the netlist
        dband["inoise_total.m.xdut.xcore.xcp.x99.msky130_fd_pr__nfet_01v8"] = 1e-12
        with self.assertRaises(m.MeasureError):
            m.noise_figures(d1, dband, self.cells(), 7, 27.0)

    def write_run(self, d, tables):
        for name, tab in zip(("noise_1mhz.txt", "noise_band.txt"), tables):
            names = list(tab)
            with open(os.path.join(d, name), "w") as fh:
                fh.write(" " + " ".join(names) + "\n")
                fh.write(" " + " ".join(f"{tab[n]:.10e}" for n in names) + "\n")
        f = [1e4 + i * (3e7 - 1e4) / 2999 for i in range(3000)]
        write_real(os.path.join(d, "noise_spectrum.txt"), f,
                   {"inoise_spectrum": [1e-8] * 3000, "onoise_spectrum": [1e-7] * 3000})
        copy_case("noise_cells.spice", os.path.join(d, "cells.spice"))

    def test_bench_from_files(self):
        with tempfile.TemporaryDirectory() as d:
            self.write_run(d, noise_tables(NOISE_DEVS))
            out = io.StringIO()
            with redirect_stdout(out):
                m.bench_noise(d, temp_c=27.0)
            figs = dict((k.strip(), float(v)) for k, v in
                        (ln.split("=") for ln in out.getvalue().splitlines()))
            self.assertAlmostEqual(figs["pair_1mhz_nv"], 5.0, delta=1e-4)
            self.assertAlmostEqual(figs["src_1mhz_nv"], math.sqrt(4 * K_T27 * 200) * 1e9, delta=1e-4)
            os.remove(os.path.join(d, "cells.spice"))
            with self.assertRaises(m.MeasureError):
                m.bench_noise(d, temp_c=27.0)
        with tempfile.TemporaryDirectory() as d:
            self.write_run(d, noise_tables(NOISE_DEVS))
            copy_case("garbled_ac.txt", os.path.join(d, "noise_band.txt"))
            with self.assertRaises(m.MeasureError):
                m.bench_noise(d, temp_c=27.0)
        with tempfile.TemporaryDirectory() as d:
            self.write_run(d, noise_tables(NOISE_DEVS))
            write_real(os.path.join(d, "noise_spectrum.txt"), [1e6], {"inoise_spectrum": [1e-8]})
            with self.assertRaises(m.MeasureError):  # the 1 MHz plot written in the band's place
                m.bench_noise(d, temp_c=27.0)


# ---------------------------------------------------------------- power-down and wake

def wake_record(t_fall, f0, amp, g_final, tau_g, tau_cm, vref=1.1, t_end=6e-6, dt=2e-9,
                overshoot=False):
    """A synthetic wake: output zero until t_fall, then the gain and the common mode rising to
    their final values with time constants tau_g and tau_cm (or, with overshoot, the gain
    falling from 1.5 times its final value)."""
    t = [i * dt for i in range(int(round(t_end / dt)) + 1)]
    vid, vod, vocm, vr = [], [], [], []
    for x in t:
        s = amp * math.sin(2 * math.pi * f0 * x)
        if x < t_fall:
            g, c = 0.0, 0.0
        else:
            e = math.exp(-(x - t_fall) / tau_g)
            g = g_final * ((1 + 0.5 * e) if overshoot else (1 - e))
            c = vref * (1 - math.exp(-(x - t_fall) / tau_cm))
        vid.append(s)
        vod.append(g * s)
        vocm.append(c)
        vr.append(vref)
    return t, {"vod": vod, "vid": vid, "vocm": vocm, "vref": vr}


def write_wake_run(d, taus, g_final=(1.0, 11.2), f0=2e6, t_fall=0.5e-6, ref_gain=None):
    """wake_par.txt, and for codes 0 and 7 a reference and a wake record; taus[k] is
    (tau_g, tau_cm) of code k's wake."""
    write_real(os.path.join(d, "wake_par.txt"), [0.0], {"tfall": [t_fall], "ftone": [f0]})
    for k, g in zip((0, 7), g_final):
        tau_g, tau_cm = taus[k]
        tr = [i * 2e-9 for i in range(1001)]
        vid = [0.01 * math.sin(2 * math.pi * f0 * x) for x in tr]
        gr = g if ref_gain is None else ref_gain[k]
        write_real(os.path.join(d, f"wake_ref_c{k}.txt"), tr,
                   {"vod": [gr * v for v in vid], "vid": vid})
        t, cols = wake_record(t_fall, f0, 0.01, g, tau_g, tau_cm)
        cols["vpd"] = [1.8 if x < t_fall else 0.0 for x in t]
        write_real(os.path.join(d, f"wake_c{k}.txt"), t, cols)


class Wake(unittest.TestCase):
    def test_last_outside(self):
        t = [0, 1, 2, 3, 4, 5]
        self.assertEqual(m.last_outside(t, [False, True, False, True, True, True], 1), 1)
        self.assertEqual(m.last_outside(t, [False, True, True, True, True, True], 1), 0.0)
        # never back in: the time to the record's end
        self.assertEqual(m.last_outside(t, [True, True, True, True, True, False], 1), 4)
        with self.assertRaises(m.MeasureError):
            m.last_outside(t, [True] * 6, 7)
        with self.assertRaises(m.MeasureError):
            m.last_outside(t, [True] * 5, 1)

    def test_known_settling(self):
        f0, tf = 2e6, 0.5e-6
        t, c = wake_record(tf, f0, 0.01, 10.0, 0.2e-6, 0.1e-6)
        ref = (t, [10.0 * v for v in c["vid"]], c["vid"])
        t_cm, t_gain, g_ref, g_end = m.wake_figures(ref, (t, c["vod"], c["vid"], c["vocm"],
                                                          c["vref"]), tf, f0)
        # common mode: 1.1 V (1 - exp(-t/tau)) within 10 mV after tau ln(110)
        self.assertAlmostEqual(t_cm, 0.1e-6 * math.log(110), delta=5e-9)
        # gain within 0.1 dB after tau ln(1/(1 - 10^(-0.1/20))) = 4.47 tau; a one-cycle window's
        # end lies up to one cycle (0.5 us) later
        t_env = 0.2e-6 * math.log(1 / (1 - 10 ** (-0.1 / 20)))
        self.assertGreater(t_gain, t_env)
        self.assertLess(t_gain, t_env + 0.5e-6)
        self.assertAlmostEqual(g_ref, 20.0, delta=1e-3)
        self.assertAlmostEqual(g_end, 20.0, delta=1e-3)

    def test_windows_reach_the_record_end(self):
        # a fall at 7 us and a record to 13 us: the last window ends at the record's end, not a
        # rounding error past it
        f0 = 2e6
        t = [i * 2e-9 for i in range(6501)]
        vid = [math.sin(2 * math.pi * f0 * x) for x in t]
        ends, gains = m.window_gains_db(t, [3.0 * v for v in vid], vid, f0, 7e-6)
        self.assertEqual(len(ends), 12 * 20 - 19)
        self.assertAlmostEqual(ends[-1], 13e-6, delta=1e-15)
        self.assertAlmostEqual(gains[-1], 20 * math.log10(3.0), delta=1e-4)
        with self.assertRaises(m.MeasureError):
            m.window_gains_db(t, vid, vid, f0, 12.7e-6)

    def test_settling_from_above(self):
        f0, tf = 2e6, 0.5e-6
        t, c = wake_record(tf, f0, 0.01, 10.0, 0.2e-6, 0.1e-6, overshoot=True)
        ref = (t, [10.0 * v for v in c["vid"]], c["vid"])
        _, t_gain, _, _ = m.wake_figures(ref, (t, c["vod"], c["vid"], c["vocm"], c["vref"]), tf, f0)
        # 1 + 0.5 exp(-t/tau) within 0.1 dB after tau ln(0.5 / (10^(0.1/20) - 1))
        t_env = 0.2e-6 * math.log(0.5 / (10 ** (0.1 / 20) - 1))
        self.assertGreater(t_gain, t_env)
        self.assertLess(t_gain, t_env + 0.5e-6)

    def test_reference_not_record_end(self):
        # the wake settles to a gain 0.2 dB off the powered-up one: it never comes back
        with tempfile.TemporaryDirectory() as d:
            write_wake_run(d, {0: (0.1e-6, 0.1e-6), 7: (0.1e-6, 0.1e-6)},
                           ref_gain={0: 1.0 * 10 ** (0.2 / 20), 7: 11.2})
            figs = run_bench("wake", d)
            self.assertAlmostEqual(figs["t_gain_c0_us"], 6.0 - 0.5, delta=0.01)
            self.assertAlmostEqual(figs["wake_us"], 5.5, delta=0.01)

    def test_worst_code_both_orders(self):
        for slow in (0, 7):
            taus = {k: ((0.3e-6, 0.05e-6) if k == slow else (0.05e-6, 0.05e-6)) for k in (0, 7)}
            with tempfile.TemporaryDirectory() as d:
                write_wake_run(d, taus)
                figs = run_bench("wake", d)
                fast = 7 - slow
                self.assertGreater(figs[f"t_gain_c{slow}_us"], figs[f"t_gain_c{fast}_us"])
                self.assertEqual(figs["wake_us"], figs[f"t_gain_c{slow}_us"])
                self.assertEqual(figs["wake_gain_us"], figs[f"t_gain_c{slow}_us"])
        # the common mode the slower: it sets the row
        with tempfile.TemporaryDirectory() as d:
            write_wake_run(d, {0: (0.05e-6, 0.5e-6), 7: (0.05e-6, 0.05e-6)})
            figs = run_bench("wake", d)
            self.assertAlmostEqual(figs["wake_us"], 0.5 * math.log(110), delta=0.01)
            self.assertEqual(figs["wake_us"], figs["wake_cm_us"])

    def test_missing_or_garbled_fails(self):
        with tempfile.TemporaryDirectory() as d:
            write_wake_run(d, {0: (0.1e-6, 0.1e-6), 7: (0.1e-6, 0.1e-6)})
            os.remove(os.path.join(d, "wake_c7.txt"))
            with self.assertRaises(m.MeasureError):
                run_bench("wake", d)
        with tempfile.TemporaryDirectory() as d:
            write_wake_run(d, {0: (0.1e-6, 0.1e-6), 7: (0.1e-6, 0.1e-6)})
            copy_case("garbled_ac.txt", os.path.join(d, "wake_ref_c0.txt"))
            with self.assertRaises(m.MeasureError):
                run_bench("wake", d)
        with tempfile.TemporaryDirectory() as d:
            write_wake_run(d, {0: (0.1e-6, 0.1e-6), 7: (0.1e-6, 0.1e-6)}, t_fall=7e-6)
            with self.assertRaises(m.MeasureError):  # the fall after the record's end
                run_bench("wake", d)


class PowerDown(unittest.TestCase):
    NODES = ("vbn", "vcn", "vbg", "vcmc", "vzp", "vzn", "vxp", "vxn", "viref")

    def write_run(self, d, outs, ivdd=0.5e-6, iref=0.2e-6, nodes=None):
        t = [i * 5e-9 for i in range(201)]
        write_real(os.path.join(d, "pd.txt"), t,
                   {"ivdd": [ivdd] * len(t), "iref_pin": [iref] * len(t)})
        cols = {"vout": [outs[0]], "voutn": [outs[1]]}
        cols.update({n: [0.0] for n in (self.NODES if nodes is None else nodes)})
        write_real(os.path.join(d, "pd_nodes.txt"), [1e-6], cols)

    def test_known_current_and_levels(self):
        for outs in ((0.003, -0.001), (-0.001, 0.003)):
            with tempfile.TemporaryDirectory() as d:
                self.write_run(d, outs)
                figs = run_bench("pd", d)
                self.assertAlmostEqual(figs["pd_current_ua"], 0.7, delta=1e-6)
                self.assertAlmostEqual(figs["pd_vdd_ua"], 0.5, delta=1e-6)
                self.assertAlmostEqual(figs["pd_vcmref_ua"], 0.2, delta=1e-6)
                self.assertAlmostEqual(figs["pd_out_mv"], 3.0, delta=1e-6)

    def test_negative_output_counts(self):
        with tempfile.TemporaryDirectory() as d:
            self.write_run(d, (-0.02, 0.001))
            self.assertAlmostEqual(run_bench("pd", d)["pd_out_mv"], 20.0, delta=1e-6)

    def test_missing_fails(self):
        with tempfile.TemporaryDirectory() as d:
            self.write_run(d, (0.0, 0.0), nodes=self.NODES[:-1])
            with self.assertRaises(m.MeasureError):
                run_bench("pd", d)
        with tempfile.TemporaryDirectory() as d:
            self.write_run(d, (0.0, 0.0))
            os.remove(os.path.join(d, "pd.txt"))
            with self.assertRaises(m.MeasureError):
                run_bench("pd", d)


if __name__ == "__main__":
    unittest.main()
