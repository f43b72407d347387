"""Tests of scripts/model_records.py: the model's long records (known answers by hand)."""
import math
import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import model_records as mr  # noqa: E402

CASES = os.path.join(HERE, "cases")


def samples(cycles, per_cycle, harmonics, f0=1e6, phase=0.3):
    """Uniform samples of sum a_h cos(h w t + h phase) over whole cycles: (t, v)."""
    n = cycles * per_cycle
    dt = 1 / f0 / per_cycle
    t = [2.5e-11 + i * dt for i in range(n)]
    v = [sum(a * math.cos(h * (2 * math.pi * f0 * x + phase)) for h, a in harmonics.items())
         for x in t]
    return t, v


class Spectrum(unittest.TestCase):
    def test_known_harmonics(self):
        # 0.25 V peak, HD3 -60 dBc (2.5e-4), HD5 -100 dBc (2.5e-6), nothing else
        t, v = samples(4, 200, {1: 0.25, 3: 2.5e-4, 5: 2.5e-6})
        bins = mr.spectrum(t, v, 1e6, 4, 10)
        a1, hd, top, top_f, median = mr.spectrum_figures(bins, 4, 10)
        self.assertAlmostEqual(a1, 0.25, delta=1e-9)
        self.assertAlmostEqual(hd[3], -60.0, delta=0.01)
        self.assertAlmostEqual(hd[5], -100.0, delta=0.01)
        self.assertLess(hd[2], -200)
        self.assertLess(top, -200)
        self.assertLess(median, -200)

    def test_factor_of_two(self):
        t, v = samples(4, 200, {1: 0.25, 3: 5e-4})
        a1, hd, *_ = mr.spectrum_figures(mr.spectrum(t, v, 1e6, 4, 10), 4, 10)
        self.assertAlmostEqual(hd[3], 20 * math.log10(2e-3), delta=0.01)   # -53.98 dBc

    def test_floor_between_harmonics(self):
        # a tone at 2.5 f0 (bin 10 of 4 cycles), -90 dBc: the floor's largest bin, at 2.5 f0
        t, v = samples(4, 200, {1: 0.25})
        w = 2 * math.pi * 2.5e6
        v = [a + 0.25 * 10 ** (-90 / 20) * math.cos(w * x) for a, x in zip(v, t)]
        a1, hd, top, top_f, median = mr.spectrum_figures(mr.spectrum(t, v, 1e6, 4, 10), 4, 10)
        self.assertAlmostEqual(top, -90.0, delta=0.01)
        self.assertAlmostEqual(top_f, 2.5, places=9)

    def test_not_whole_cycles_fails(self):
        t, v = samples(4, 200, {1: 0.25})
        with self.assertRaises(mr.RecordError):
            mr.spectrum(t[:-50], v[:-50], 1e6, 4, 10)

    def test_not_uniform_fails(self):
        t, v = samples(4, 200, {1: 0.25})
        t[100] += 1e-10
        with self.assertRaises(mr.RecordError):
            mr.spectrum(t, v, 1e6, 4, 10)


class Compression(unittest.TestCase):
    def test_known(self):
        # 1 dB under 20 dB is 19: between 19.5 at 0.4 V and 18.5 at 0.8 V, halfway in dB of
        # input: 0.4 sqrt(2) = 0.565685 V
        x, i = mr.compression_1db([0.1, 0.2, 0.4, 0.8], [20.0, 20.0, 19.5, 18.5])
        self.assertAlmostEqual(x, 0.4 * math.sqrt(2), delta=1e-9)
        self.assertEqual(i, 2)

    def test_expansion_first(self):
        # a gain that rises first is judged against its value at the lowest level (19 dB, not
        # 19.4): between 19.4 at 0.4 V and 18.0 at 0.8 V, 0.4 / 1.4 of the way: 0.4 x 2^0.285714
        # = 0.487605 V
        x, i = mr.compression_1db([0.1, 0.2, 0.4, 0.8], [20.0, 20.4, 19.4, 18.0])
        self.assertAlmostEqual(x, 0.487605, delta=1e-6)
        self.assertEqual(i, 2)

    def test_none(self):
        self.assertIsNone(mr.compression_1db([0.1, 0.2], [20.0, 19.5]))

    def test_mismatch_fails(self):
        with self.assertRaises(mr.RecordError):
            mr.compression_1db([0.1, 0.2], [20.0])

    def test_levels(self):
        a = mr.levels(0.002, 1.5, 1.5)
        self.assertAlmostEqual(a[0], 0.002)
        self.assertGreaterEqual(a[-1], 1.5)
        self.assertLess(a[-2], 1.5)
        self.assertAlmostEqual(20 * math.log10(a[1] / a[0]), 1.5, places=9)


class Levels(unittest.TestCase):
    def test_input_for(self):
        # 0.5 Vppd out at 21 dB (G = 11.2202): 2 G amp = 0.5, amp = 0.0222813 V peak differential
        self.assertAlmostEqual(mr.input_for(0.5, 21.0), 0.5 / 2 / 10 ** (21 / 20), places=12)
        self.assertAlmostEqual(mr.input_for(0.5, 21.0), 0.0222813, delta=1e-7)

    def test_reached(self):
        mr.reached({"vod_ppd": 0.499}, 0.5, "x")
        for bad in (0.9937, 0.25, 0.48):
            with self.assertRaises(mr.RecordError):
                mr.reached({"vod_ppd": bad}, 0.5, "x")


class Inputs(unittest.TestCase):
    def test_origin(self):
        with tempfile.TemporaryDirectory() as d:
            p = os.path.join(d, "model_params.txt")
            with open(p, "w") as fh:
                fh.write("# model/vga_model.sv parameters, GENERATED\n"
                         "# corner ss: benches/ccii.sp, benches/ccii_hd3.sp; commit 7c296d3\n"
                         "alpha 1.0\nk3_per_v2 -0.05\n")
            self.assertEqual(mr.params_origin(p), ("ss", "7c296d3"))

    def test_no_origin_fails(self):
        # the self-checking bench's hand-written file names no run
        with self.assertRaises(mr.RecordError):
            mr.params_origin(os.path.join(CASES, "model_params_check.txt"))

    def test_missing_fails(self):
        with self.assertRaises(mr.RecordError):
            mr.params_origin(os.path.join(CASES, "no_such_params.txt"))

    def test_garbled_fails(self):
        with tempfile.TemporaryDirectory() as d:
            p = os.path.join(d, "model_params.txt")
            with open(p, "w") as fh:
                fh.write("# corner tt: x; commit abc\nalpha one\n")
            with self.assertRaises(mr.RecordError):
                mr.params_origin(p)

    def test_dump_missing_or_garbled_fails(self):
        with self.assertRaises(mr.RecordError):
            mr.read_dump(os.path.join(CASES, "no_such_dump.txt"))
        with self.assertRaises(mr.RecordError):
            mr.read_dump(os.path.join(CASES, "garbled_ac.txt"))
        with tempfile.TemporaryDirectory() as d:
            p = os.path.join(d, "dump.txt")
            with open(p, "w") as fh:
                fh.write("time vod\n" + "".join(f"{i}e-9 0.1\n" for i in range(10)) + "1e-8 nan\n")
            with self.assertRaises(mr.RecordError):
                mr.read_dump(p)


if __name__ == "__main__":
    unittest.main()
