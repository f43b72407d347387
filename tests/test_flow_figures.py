"""Tests of flow/flow_figures.py: the figures of the decoder's stock-flow run from its route log
and its two slack sessions. Cases: tests/cases/flow_* (captured from a run of flow/run_flow.sh),
and variants made from them here. Run: python3 -m unittest discover -s tests -v"""
import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "flow"))
import flow_figures as ff  # noqa: E402

CASES = os.path.join(HERE, "cases")
SLOW_LIB = "sky130_fd_sc_hd__ss_100C_1v60.lib"
FAST_LIB = "sky130_fd_sc_hd__ff_n40C_1v95.lib"


def case(name):
    with open(os.path.join(CASES, name)) as fh:
        return fh.read()


ROUTE = case("flow_route.log")
SLOW = case("flow_slack_slow.log")
FAST = case("flow_slack_fast.log")
DRT0 = "[INFO DRT-0199]   Number of violations = 0."


class RouteLog(unittest.TestCase):
    def test_known_counts(self):
        self.assertEqual(ff.route_violations(ROUTE), 0)
        self.assertEqual(ff.antenna_violations(ROUTE), 0)

    def test_last_drt_line_counts_in_both_orders(self):
        # earlier iterations with violations, the last clean: 0
        text = ROUTE.replace(DRT0, "[INFO DRT-0199]   Number of violations = 12.\n" + DRT0)
        self.assertEqual(ff.route_violations(text), 0)
        # earlier clean, the last with 3: 3 (the last, not the least or the first)
        text = ROUTE.replace(DRT0, DRT0 + "\n[INFO DRT-0199]   Number of violations = 3.")
        self.assertEqual(ff.route_violations(text), 3)

    def test_last_antenna_line_counts(self):
        ant0 = "[INFO ANT-0002] Found 0 net violations."
        i = ROUTE.rindex(ant0)
        text = ROUTE[:i] + "[INFO ANT-0002] Found 2 net violations." + ROUTE[i + len(ant0):]
        self.assertEqual(ff.antenna_violations(text), 2)
        self.assertEqual(ff.route_violations(text), 0)

    def test_missing_lines_fail(self):
        no_drt = "\n".join(ln for ln in ROUTE.splitlines() if "DRT-0199" not in ln)
        with self.assertRaises(ff.FlowError):
            ff.route_violations(no_drt)
        no_ant = "\n".join(ln for ln in ROUTE.splitlines() if "ANT-0002" not in ln)
        with self.assertRaises(ff.FlowError):
            ff.antenna_violations(no_ant)
        with self.assertRaises(ff.FlowError):
            ff.route_violations("")

    def test_garbled_line_fails(self):
        text = ROUTE.replace(DRT0, "[INFO DRT-0199]   Number of violations = many.")
        with self.assertRaises(ff.FlowError):
            ff.route_violations(text)


class SlackReport(unittest.TestCase):
    def test_known_slacks(self):
        s = ff.read_slack_report(SLOW, SLOW_LIB)
        self.assertAlmostEqual(s["setup"], 4.2628, places=4)
        self.assertAlmostEqual(s["hold"], 4.7848, places=4)
        f = ff.read_slack_report(FAST, FAST_LIB)
        self.assertAlmostEqual(f["setup"], 5.4848, places=4)
        self.assertAlmostEqual(f["hold"], 4.2835, places=4)

    def test_worse_of_setup_and_hold_in_both_orders(self):
        # slow: setup is the worse; fast: hold is the worse
        out = dict(ff.figures(ROUTE, (SLOW, SLOW_LIB), (FAST, FAST_LIB)))
        self.assertAlmostEqual(out["slack_slow_ns"], 4.2628, places=4)
        self.assertAlmostEqual(out["slack_fast_ns"], 4.2835, places=4)
        self.assertEqual(out["violations"], 0)

    def test_negative_slack_is_a_figure(self):
        text = (SLOW.replace("worst slack max 4.2628", "worst slack max -0.3372")
                .replace("4.2628 (MET)", "-0.3372 (VIOLATED)"))
        s = ff.read_slack_report(text, SLOW_LIB)
        self.assertAlmostEqual(s["setup"], -0.3372, places=4)

    def test_swapped_corner_fails(self):
        with self.assertRaises(ff.FlowError):
            ff.read_slack_report(FAST, SLOW_LIB)
        with self.assertRaises(ff.FlowError):
            ff.figures(ROUTE, (FAST, SLOW_LIB), (SLOW, FAST_LIB))

    def test_unfinished_session_fails(self):
        with self.assertRaises(ff.FlowError):
            ff.read_slack_report(SLOW.replace("slack.tcl done", ""), SLOW_LIB)

    def test_missing_worst_line_fails(self):
        with self.assertRaises(ff.FlowError):
            ff.read_slack_report(SLOW.replace("worst slack min 4.7848\n", ""), SLOW_LIB)

    def test_unconstrained_output_fails(self):
        lines = [ln for ln in SLOW.splitlines() if not ln.startswith("S7 (output)")]
        with self.assertRaises(ff.FlowError):
            ff.read_slack_report("\n".join(lines), SLOW_LIB)

    def test_worst_not_least_endpoint_fails(self):
        with self.assertRaises(ff.FlowError):
            ff.read_slack_report(SLOW.replace("worst slack max 4.2628", "worst slack max 8.5256"), SLOW_LIB)

    def test_garbled_numbers_fail(self):
        with self.assertRaises(ff.FlowError):
            ff.read_slack_report(SLOW.replace("worst slack max 4.2628", "worst slack max INF"), SLOW_LIB)
        with self.assertRaises(ff.FlowError):
            ff.read_slack_report(SLOW.replace("4.8705 (MET)", "4.87x5 (MET)"), SLOW_LIB)

    def test_verdict_against_sign_fails(self):
        with self.assertRaises(ff.FlowError):
            ff.read_slack_report(SLOW.replace("4.8705 (MET)", "4.8705 (VIOLATED)"), SLOW_LIB)


class Command(unittest.TestCase):
    def run_main(self, route, slow, fast):
        with tempfile.TemporaryDirectory() as d:
            paths = []
            for name, text in (("route.log", route), ("slow.log", slow), ("fast.log", fast)):
                p = os.path.join(d, name)
                if text is not None:
                    with open(p, "w") as fh:
                        fh.write(text)
                paths.append(p)
            out, err = io.StringIO(), io.StringIO()
            with redirect_stdout(out), redirect_stderr(err):
                rc = ff.main(["--route-log", paths[0], "--slow", paths[1], "--slow-lib", SLOW_LIB,
                              "--fast", paths[2], "--fast-lib", FAST_LIB])
            return rc, out.getvalue()

    def test_prints_the_figures(self):
        rc, out = self.run_main(ROUTE, SLOW, FAST)
        self.assertEqual(rc, 0)
        self.assertIn("slack_slow_ns = 4.2628", out)
        self.assertIn("slack_fast_ns = 4.2835", out)
        self.assertIn("violations = 0", out.splitlines())

    def test_missing_file_fails_and_prints_nothing(self):
        rc, out = self.run_main(ROUTE, SLOW, None)
        self.assertEqual(rc, 1)
        self.assertEqual(out, "")


if __name__ == "__main__":
    unittest.main()
