"""Tests of scripts/curves.py's readers (no drawing: matplotlib is not needed here): the offset
samples of a sampled run, the view of a run, and missing or garbled inputs, which must fail.
Run: python3 -m unittest discover -s tests -v"""
import math
import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import curves as c  # noqa: E402


def sampled_run(d, values, corner="tt", text=None):
    """A folder laid out as signoff sim --samples leaves it: OUT/spec/offset/CORNER_sample_K."""
    for k, v in enumerate(values, start=1):
        run = os.path.join(d, "spec", "offset", f"{corner}_sample_{k}")
        os.makedirs(run)
        with open(os.path.join(run, "post.log"), "w") as fh:
            fh.write(text if text is not None else f"vod_mv = {11.2 * v:.6g}\noffset_mv = {v:.6g}\n")


class OffsetSamples(unittest.TestCase):
    def test_known_values_in_order(self):
        vals = [1.5, -2.0, 0.25, 3.0, -0.75] + [k / 8 for k in range(7)]  # 12 samples: 10 after 1
        with tempfile.TemporaryDirectory() as d:
            sampled_run(d, vals)
            corner, got = c.offset_samples(d)
        self.assertEqual(corner, "tt")
        self.assertEqual(got, vals)  # sample 10 after sample 9, not after sample 1

    def test_sigma(self):
        self.assertAlmostEqual(c.sigma([1.0, -1.0, 1.0, -1.0]), math.sqrt(4 / 3))
        self.assertAlmostEqual(c.sigma([2.0, -2.0, 2.0, -2.0]), 2 * math.sqrt(4 / 3))
        self.assertAlmostEqual(c.sigma([5.0, 3.0, 5.0, 3.0]), math.sqrt(4 / 3))  # the mean is off

    def test_bad_runs_fail(self):
        with tempfile.TemporaryDirectory() as d:  # no samples at all
            with self.assertRaises(c.CurveError):
                c.offset_samples(d)
        with tempfile.TemporaryDirectory() as d:  # a gap: sample 2 missing
            sampled_run(d, [1.0, 2.0, 3.0])
            os.rename(os.path.join(d, "spec", "offset", "tt_sample_2"),
                      os.path.join(d, "spec", "offset", "tt_sample_4"))
            with self.assertRaises(c.CurveError):
                c.offset_samples(d)
        with tempfile.TemporaryDirectory() as d:  # a sample whose post printed nothing
            sampled_run(d, [1.0, 2.0], text="measure.py offset: missing data file\n")
            with self.assertRaises(c.CurveError):
                c.offset_samples(d)
        with tempfile.TemporaryDirectory() as d:  # a garbled figure
            sampled_run(d, [1.0, 2.0], text="offset_mv = 1.2.3\n")
            with self.assertRaises(c.CurveError):
                c.offset_samples(d)
        with tempfile.TemporaryDirectory() as d:  # two corners mixed
            sampled_run(d, [1.0, 2.0])
            sampled_run(d, [1.0, 2.0], corner="ss")
            with self.assertRaises(c.CurveError):
                c.offset_samples(d)
        with tempfile.TemporaryDirectory() as d:  # a missing post.log
            sampled_run(d, [1.0, 2.0])
            os.remove(os.path.join(d, "spec", "offset", "tt_sample_1", "post.log"))
            with self.assertRaises(c.CurveError):
                c.offset_samples(d)


class Runs(unittest.TestCase):
    def test_view(self):
        with tempfile.TemporaryDirectory() as d:
            run = os.path.join(d, "spec", "gain", "tt")
            os.makedirs(run)
            with self.assertRaises(c.CurveError):  # no netlists folder
                c.view_of(run)
            os.makedirs(os.path.join(d, "netlists"))
            for n in ("bias.schematic.spice", "zload.schematic.spice"):
                open(os.path.join(d, "netlists", n), "w").close()
            self.assertEqual(c.view_of(run), "schematic")
            for n in ("rx_array.spice", "ccii.spice"):
                open(os.path.join(d, "netlists", n), "w").close()
            self.assertTrue(c.view_of(run).startswith("extracted ccii and rx_array"))
            self.assertEqual(c.corner_of(run), "tt")

    def test_missing_files_fail(self):
        with tempfile.TemporaryDirectory() as d:
            for reader in (c.gain_curves, c.hd3_curve, c.step_curves, c.noise_curve):
                with self.assertRaises((c.CurveError, c.m.MeasureError), msg=reader.__name__):
                    reader(d)
            with self.assertRaises(c.CurveError):
                c.gain_curves(os.path.join(d, "no_such_run"))


if __name__ == "__main__":
    unittest.main()
