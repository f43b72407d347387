"""Tests of scripts/crossings.py: reading signoff's printed lines and the runs' logs, judging a
row both ways, and inputs that must fail (a garbled line, a missing figure, a failed or silent
run). Run: python3 -m unittest discover -s tests -v"""
import contextlib
import io
import os
import shutil
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import crossings as x  # noqa: E402

CASES = os.path.join(HERE, "cases")
RX_ROWS = [  # as the rows of signoff/redfern_vga.toml read (limits typed for the test only)
    {"name": "rz_rk_ratio", "figure": "rx_array.rzrk_err_pct", "max": 1.0},
    {"name": "force_gate_headroom", "figure": "rx_array.xhead_mv", "min": 0},
]


def case(name):
    with open(os.path.join(CASES, name)) as fh:
        return fh.read()


class KnownRun(unittest.TestCase):
    """A recorded run: its run.log (tests/cases/NAME.log) copied into a run folder of its own,
    and what signoff printed for it (NAME.out)."""
    NAME = None

    def setUp(self):
        self.d = tempfile.mkdtemp()
        shutil.copy(os.path.join(CASES, self.NAME + ".log"), os.path.join(self.d, "run.log"))
        self.out = case(self.NAME + ".out")

    def tearDown(self):
        shutil.rmtree(self.d)


class RxArrayRun(KnownRun):
    """A known run: rx_array at tt, its printed lines and its run.log."""
    NAME = "crossings_rx_array_tt"

    def test_known_line(self):
        kind, figs, more = x.parse_summary(self.out.splitlines()[0], "rx_array", "tt")
        self.assertEqual(kind, "figures")
        self.assertEqual(len(figs), 30)
        self.assertEqual(more, 9)
        self.assertEqual(figs["cx_off_pf"], (1.6687, 1.6687))
        self.assertEqual(figs["r2_ohm"], (998.86, 998.86))
        self.assertEqual(figs["drop3_mv"], (2.4515, 2.4515))

    def test_known_run(self):
        r = x.read_run("rx_array", "tt", 0, self.out, "", self.d)
        self.assertEqual(r.failures, [])
        self.assertEqual(len(r.figures), 39)
        self.assertEqual(r.figures["xhead_mv"], [271.184])
        self.assertEqual(r.figures["kelvin_err_pct"], [1.90169e-07])
        self.assertEqual(r.signoff_rows["force_gate_headroom"], (True, 271.184))
        v = {row["name"]: (app, value, met, dis) for row, app, value, met, _, dis
             in x.verdicts(r, RX_ROWS)}
        self.assertEqual(v["rz_rk_ratio"], (True, [0.23741], True, ""))
        self.assertEqual(v["force_gate_headroom"], (True, [271.184], True, ""))

    def test_row_line(self):
        name, met, value, kind, limit, corner = x.parse_row_line(
            "row force_gate_headroom, met on the schematic: 271.184 mV (at least 0) at tt")
        self.assertEqual((name, met, value, kind, limit, corner),
                         ("force_gate_headroom", True, 271.184, "at least", 0.0, "tt"))
        name, met, value, kind, limit, corner = x.parse_row_line(
            "row garb_row, missed: 2.5 (at most 1) at sf_typ")
        self.assertEqual((met, value, limit, corner), (False, 2.5, 1.0, "sf_typ"))
        name, met, value, kind, limit, corner = x.parse_row_line(
            "row gain, missed on the schematic: 2.24241 dB (at most 1) at ff_lowv; "
            "3 values from 0.43506 to 2.2424, 1 outside")
        self.assertEqual((name, met, value, corner), ("gain", False, 2.24241, "ff_lowv"))
        line = ("row r_x, not measured: 1 of 1 runs gave no value: at ss_rh_hot, ngspice: exit "
                "code -9; see build/crossings/ss_rh_hot/ccii/spec/ccii/ss_rh_hot/run.log")
        self.assertEqual(x.parse_row_line(line), ("r_x", False, None, None, None, "ss_rh_hot"))

    def test_garbled_line_fails(self):
        bad = self.out.replace("r2_ohm=998.86", "r2_ohm=998.8x6", 1)
        with self.assertRaises(x.ParseError):
            x.parse_summary(bad.splitlines()[0], "rx_array", "tt")
        r = x.read_run("rx_array", "tt", 0, bad, "", self.d)
        self.assertFalse(r.ok)
        for row, app, value, met, reason, dis in x.verdicts(r, RX_ROWS):
            self.assertFalse(met)
        with self.assertRaises(x.ParseError):
            x.parse_row_line("row force_gate_headroom, met: 271.184 mV (at leastish 0) at tt")

    def test_unread_line_fails(self):
        r = x.read_run("rx_array", "tt", 0, self.out + "something else entirely\n", "", self.d)
        self.assertFalse(r.ok)

    def test_missing_figure_fails(self):
        with open(os.path.join(self.d, "run.log")) as fh:
            text = fh.read()
        with open(os.path.join(self.d, "run.log"), "w") as fh:
            fh.write(text.replace("xhead_mv = 271.184\n", ""))
        r = x.read_run("rx_array", "tt", 0, self.out, "", self.d)
        self.assertFalse(r.ok)   # signoff counted 39 figures, the log has 38
        r.failures = []          # even when the run is taken as read, the row misses
        v = {row["name"]: (value, met, reason) for row, _, value, met, reason, _
             in x.verdicts(r, RX_ROWS)}
        self.assertEqual(v["force_gate_headroom"], (None, False, "xhead_mv not printed"))
        self.assertTrue(v["rz_rk_ratio"][1])

    def test_log_disagrees_with_line(self):
        with open(os.path.join(self.d, "run.log")) as fh:
            text = fh.read()
        with open(os.path.join(self.d, "run.log"), "w") as fh:
            fh.write(text.replace("r2_ohm = 998.856", "r2_ohm = 989.856"))
        self.assertFalse(x.read_run("rx_array", "tt", 0, self.out, "", self.d).ok)

    def test_no_log_fails(self):
        os.remove(os.path.join(self.d, "run.log"))
        self.assertFalse(x.read_run("rx_array", "tt", 0, self.out, "", self.d).ok)

    def test_signoff_disagreement_fails(self):
        out = self.out.replace("row force_gate_headroom, met", "row force_gate_headroom, missed")
        r = x.read_run("rx_array", "tt", 0, out, "", self.d)
        dis = {row["name"]: d for row, _, _, _, _, d in x.verdicts(r, RX_ROWS)}
        self.assertEqual(dis["force_gate_headroom"], "signoff says missed")
        self.assertEqual(dis["rz_rk_ratio"], "")

    def test_crash_and_stderr_fail(self):
        self.assertFalse(x.read_run("rx_array", "tt", 2, self.out, "", self.d).ok)
        self.assertFalse(x.read_run("rx_array", "tt", 0, self.out, "Traceback ...", self.d).ok)


class FailedRuns(unittest.TestCase):
    def test_failed_run(self):
        r = x.read_run("broken", "sf_typ", 1, case("crossings_broken.out"), "")
        self.assertFalse(r.ok)
        self.assertIn("unknown subckt", r.failures[0])
        v = x.verdicts(r, [{"name": "b", "figure": "broken.foo", "max": 2}])
        self.assertEqual([(met, reason) for _, _, _, met, reason, _ in v],
                         [(False, "run failed")])

    def test_silent_run(self):
        r = x.read_run("silent", "sf_typ", 0, case("crossings_silent.out"), "")
        self.assertFalse(r.ok)

    def test_nothing_printed(self):
        self.assertFalse(x.read_run("gain", "sf_typ", 0, "", "").ok)

    def test_none_value_misses(self):
        kind, figs, more = x.parse_summary("garb sf_typ: foo=none, bar=2.5", "garb", "sf_typ")
        self.assertEqual((figs, more), ({"foo": (None, None), "bar": (2.5, 2.5)}, 0))
        self.assertEqual(x.judge({"max": 1}, [None]), (False, "no value"))
        self.assertEqual(x.judge({"max": 1}, [0.5, None]), (False, "no value"))
        self.assertEqual(x.judge({"max": 1}, []), (False, "no value"))


class RepeatedFigures(KnownRun):
    """The decoder bench prints meas results under one name per code: signoff shows lo..hi."""
    NAME = "crossings_decoder_sf_typ"

    def test_known_run(self):
        kind, figs, more = x.parse_summary(self.out.splitlines()[0], "decoder", "sf_typ")
        self.assertEqual(figs["ms"], (-2.9935e-06, 1.8008))
        self.assertEqual(figs["dec_errors"], (0.0, 0.0))
        r = x.read_run("decoder", "sf_typ", 0, self.out, "", self.d)
        self.assertEqual(r.failures, [])
        self.assertEqual(len(r.figures["ms"]), 64)
        self.assertEqual(len(r.figures["ia"]), 8)      # meas lines with from= .. to= ..
        self.assertEqual(r.figures["dec_errors"], [0.0])
        v = x.verdicts(r, [{"name": "decoder_errors", "figure": "decoder.dec_errors", "max": 0}])
        self.assertEqual([(met, dis) for _, _, _, met, _, dis in v], [(True, "")])

    def test_range_disagrees(self):
        with open(os.path.join(self.d, "run.log"), "a") as fh:
            fh.write("ms                  =  2.500000e+00\n")
        self.assertFalse(x.read_run("decoder", "sf_typ", 0, self.out, "", self.d).ok)

    def test_every_value_is_judged(self):
        self.assertTrue(x.judge({"min": 0}, [3.0, 0.5, 1.0])[0])
        self.assertFalse(x.judge({"min": 0}, [3.0, -0.5, 1.0])[0])
        self.assertFalse(x.judge({"min": 0}, [-0.5, 3.0])[0])
        self.assertFalse(x.judge({"max": 1}, [0.5, 1.5])[0])
        self.assertFalse(x.judge({"max": 1}, [1.5, 0.5])[0])


class Judging(unittest.TestCase):
    def test_min_and_max_both_ways(self):
        self.assertTrue(x.judge({"min": 2.7}, [2.71])[0])
        self.assertFalse(x.judge({"min": 2.7}, [2.69])[0])
        self.assertTrue(x.judge({"max": 3.3}, [3.29])[0])
        self.assertFalse(x.judge({"max": 3.3}, [3.31])[0])
        self.assertTrue(x.judge({"max": -50}, [-52.3])[0])
        self.assertFalse(x.judge({"max": -50}, [-47.3])[0])
        self.assertFalse(x.judge({"max": 1.0}, [-0.5])[0])   # a lone max met only by a sign
        self.assertTrue(x.judge({"min": 0, "max": 0}, [0])[0])
        self.assertFalse(x.judge({"min": 0, "max": 0}, [1])[0])

    def test_corner_list(self):
        row = {"corners": ["tt"]}
        self.assertTrue(x.applies(row, "tt"))
        self.assertFalse(x.applies(row, "sf_typ"))
        self.assertTrue(x.applies({}, "sf_typ"))

    def test_rows_from_the_files(self):
        """The limits come from the configuration's files, through the include chain."""
        cwd = os.getcwd()
        os.chdir(ROOT)
        try:
            corners, specs, benches, own = x.load_config(x.CONFIG)
        finally:
            os.chdir(cwd)
        names = [c["name"] for c in corners]
        for locked in ("tt", "ss_cold", "ff_cold", "ss_hot", "ff_lowv"):
            self.assertIn(locked, names)
            self.assertNotIn(locked, own)
        for gone in ("ss", "ff", "ss_rh_cold", "ff_cold_hiv"):   # renamed or locked now
            self.assertNotIn(gone, names)
        for crossing in ("ss_rl_cold", "ff_hot_hiv", "ss_ll_cold", "ff_ll_cold", "ss_hh_hot"):
            self.assertIn(crossing, own)
        self.assertGreater(len(own), 0)
        self.assertEqual(len(set(names)), len(names))
        self.assertEqual(x.repeated(corners, own), [])
        for b in x.BENCHES:
            self.assertIn(b, benches)
        rows = {r["name"] for r in x.rows_of(specs, "gain")}
        self.assertEqual(rows, {"gain", "step_min", "step_max", "bandwidth", "bandwidth_stretch", "peaking",
                                "step_min_mismatch"})
        self.assertEqual({r["name"] for r in x.rows_of(specs, "rx_array")},
                         {"rz_rk_ratio", "force_gate_headroom"})
        self.assertEqual(x.rows_of(specs, "bias"), [])


class Repeated(unittest.TestCase):
    """A crossing that is a locked corner, or another crossing, under a second name is refused."""
    LOCKED = [{"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27},
              {"name": "ss_cold", "process": "ss", "vdd": 1.62, "temp": -40, "res": "high",
               "cap": "low"}]

    def test_same_as_locked(self):
        c = {"name": "ss_rh_cold", "process": "ss", "vdd": 1.62, "temp": -40, "res": "high",
             "cap": "low"}
        self.assertEqual(x.repeated(self.LOCKED + [c], ["ss_rh_cold"]),
                         ["crossing ss_rh_cold is the locked corner ss_cold"])

    def test_same_as_crossing_and_typical(self):
        a = {"name": "tt_hiv", "process": "tt", "vdd": 1.98, "temp": 27}
        b = {"name": "tt_hiv2", "process": "tt", "vdd": 1.98, "temp": 27.0, "res": "typical"}
        self.assertEqual(x.repeated(self.LOCKED + [a, b], ["tt_hiv", "tt_hiv2"]),
                         ["crossing tt_hiv2 is the crossing tt_hiv"])

    def test_other_passives_differ(self):
        c = {"name": "ss_rl_cold", "process": "ss", "vdd": 1.62, "temp": -40, "res": "low",
             "cap": "high"}
        self.assertEqual(x.repeated(self.LOCKED + [c], ["ss_rl_cold"]), [])


class Listing(unittest.TestCase):
    """--list prints the crossings and runs nothing."""

    def test_list(self):
        cwd = os.getcwd()
        os.chdir(ROOT)
        buf = io.StringIO()
        try:
            with contextlib.redirect_stdout(buf):
                rc = x.main(["--list"])
        finally:
            os.chdir(cwd)
        self.assertEqual(rc, 0)
        out = buf.getvalue()
        self.assertIn("locked corners (not run): tt, ss_cold, ff_cold, ss_hot, ff_lowv", out)
        self.assertIn("crossing ss_ll_cold: ss, 1.62 V, -40 C, low resistors, low capacitors", out)
        self.assertNotIn("crossing ss_cold:", out)


class Views(unittest.TestCase):
    """What the record says it simulated comes from the runs' netlists/ folders."""

    def folders(self, tmp, layout):
        out = []
        for i, names in enumerate(layout):
            d = os.path.join(tmp, f"run{i}")
            os.makedirs(os.path.join(d, "netlists"))
            for n in names:
                open(os.path.join(d, "netlists", n), "w").close()
            out.append(d)
        return out

    def test_extracted_and_schematic(self):
        with tempfile.TemporaryDirectory() as tmp:
            f = self.folders(tmp, [["ccii.spice", "bias.schematic.spice"],
                                   ["rx_array.spice", "ccii.spice", "zcap.schematic.spice"]])
            ex, sc = x.netlist_views(f)
        self.assertEqual(ex, ["ccii", "rx_array"])
        self.assertEqual(sc, ["bias", "zcap"])
        title, text = x.view_text(ex, sc)
        self.assertIn("extracted ccii and rx_array", title)
        self.assertIn("schematic of bias, zcap", text)

    def test_all_schematic(self):
        with tempfile.TemporaryDirectory() as tmp:
            f = self.folders(tmp, [["ccii.schematic.spice"]])
            ex, sc = x.netlist_views(f)
        self.assertEqual(x.view_text(ex, sc)[0], "schematic view")

    def test_a_cell_both_ways_fails(self):
        with tempfile.TemporaryDirectory() as tmp:
            f = self.folders(tmp, [["ccii.spice"], ["ccii.schematic.spice"]])
            with self.assertRaises(x.ParseError):
                x.netlist_views(f)

    def test_no_netlists_fails(self):
        with tempfile.TemporaryDirectory() as tmp:
            with self.assertRaises(x.ParseError):
                x.netlist_views([os.path.join(tmp, "none")])


if __name__ == "__main__":
    unittest.main()
