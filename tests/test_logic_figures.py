"""Tests of logic/logic_figures.py: the figures of an Icarus bench's output, which must fail
rather than print 0 when the bench did not run through. Run: python3 -m unittest discover -s tests -v"""
import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "logic"))
import logic_figures as lf  # noqa: E402

GOOD = """gain_c0_db = -0.0011
FAIL at 8369000 ns: code 1: gain 11.9945 dB, expected 3 +/- 0.1 dB
gain_c1_db = 11.9945
checks = 1440
failures = 1
logic_tb done
logic_tb.sv:176: $finish called at 64369000 (1ps)
"""
REQ = [("checks", 1440), ("failures", None)]


class Figures(unittest.TestCase):
    def test_known_figures_in_order(self):
        out = lf.read_figures(GOOD, "logic_tb done", REQ)
        self.assertEqual(out, [("gain_c0_db", "-0.0011"), ("gain_c1_db", "11.9945"),
                               ("checks", "1440"), ("failures", "1")])

    def test_unfinished_bench_fails(self):
        with self.assertRaises(lf.LogicError):
            lf.read_figures(GOOD.replace("logic_tb done\n", ""), "logic_tb done", REQ)

    def test_missing_figure_fails(self):
        with self.assertRaises(lf.LogicError):
            lf.read_figures(GOOD.replace("failures = 1\n", ""), "logic_tb done", REQ)

    def test_repeated_figure_fails(self):
        with self.assertRaises(lf.LogicError):
            lf.read_figures(GOOD.replace("failures = 1\n", "failures = 1\nfailures = 0\n"),
                            "logic_tb done", REQ)

    def test_too_few_checks_fail(self):
        with self.assertRaises(lf.LogicError):
            lf.read_figures(GOOD.replace("checks = 1440", "checks = 720"), "logic_tb done", REQ)

    def test_garbled_values_fail(self):
        for bad in ("failures = x", "failures = 1.5", "failures = nan", "gain_c1_db = 1e999"):
            with self.assertRaises(lf.LogicError, msg=bad):
                text = GOOD.replace("failures = 1", bad) if bad.startswith("failures") \
                    else GOOD.replace("gain_c1_db = 11.9945", bad)
                lf.read_figures(text, "logic_tb done", REQ)

    def test_unparsed_figure_line_fails(self):
        with self.assertRaises(lf.LogicError):
            lf.read_figures(GOOD.replace("gain_c1_db", "gain c1 db"), "logic_tb done", REQ)

    def test_bad_arguments_fail(self):
        with self.assertRaises(lf.LogicError):
            lf.parse_required([])
        with self.assertRaises(lf.LogicError):
            lf.parse_required(["checks=many"])
        self.assertEqual(lf.parse_required(["checks=162", "unknown_outputs"]),
                         [("checks", 162), ("unknown_outputs", None)])

    def test_command_missing_log_fails_and_prints_nothing(self):
        with tempfile.TemporaryDirectory() as d:
            out, err = io.StringIO(), io.StringIO()
            with redirect_stdout(out), redirect_stderr(err):
                rc = lf.main([os.path.join(d, "none.log"), "logic_tb done", "failures"])
            self.assertEqual(rc, 1)
            self.assertEqual(out.getvalue(), "")


if __name__ == "__main__":
    unittest.main()
