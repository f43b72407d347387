"""Tests of model/model_bench.py: the model's parameters from the block benches' figures.

Known answers are worked out by hand in the comments; the block benches' outputs at tt are in
tests/cases/model_*_tt.log (see tests/cases/README.md).
"""
import math
import os
import re
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))
import model_bench as mb  # noqa: E402

CASES = os.path.join(HERE, "cases")


def case(name):
    with open(os.path.join(CASES, name)) as fh:
        return fh.read()


def bench_text(name):
    with open(os.path.join(ROOT, "benches", f"{name}.sp")) as fh:
        return fh.read()


class ParseFigures(unittest.TestCase):
    def test_known(self):
        f = mb.parse_figures("Doing analysis\nrx_ohm = 0.349295\nizix_c0 = 1.03522\n",
                             ["rx_ohm", "izix_c0"])
        self.assertEqual(f, {"rx_ohm": 0.349295, "izix_c0": 1.03522})

    def test_from_the_ccii_bench(self):
        f = mb.parse_figures(case("model_ccii_tt.log"), mb.CCII)
        self.assertEqual(f["izix_c7"], 1.01105)
        self.assertEqual(f["off_p125_mv"], -0.0379156)

    def test_missing_fails(self):
        with self.assertRaises(mb.BenchError):
            mb.parse_figures("rx_ohm = 0.3\n", ["rx_ohm", "izix_c0"])

    def test_garbled_fails(self):
        with self.assertRaises(mb.BenchError):
            mb.parse_figures(case("model_garbled.log"), ["vxvy_open"])

    def test_not_finite_fails(self):
        with self.assertRaises(mb.BenchError):
            mb.parse_figures("rx_ohm = nan\n", ["rx_ohm"])

    def test_two_values_fail(self):
        with self.assertRaises(mb.BenchError):
            mb.parse_figures("rx_ohm = 0.3\nrx_ohm = 0.4\n", ["rx_ohm"])


class Derive(unittest.TestCase):
    def tt(self):
        cc = mb.parse_figures(case("model_ccii_tt.log"), mb.CCII)
        rx = mb.parse_figures(case("model_rx_array_tt.log"), mb.RX)
        zl = mb.parse_figures(case("model_zload_tt.log"), mb.ZLOAD)
        ob = mb.parse_figures(case("model_outbuf_tt.log"), mb.OUTBUF)
        const = mb.bench_constants(bench_text("ccii"), bench_text("outbuf"))
        return cc, rx, zl, ob, const

    def test_bench_constants(self):
        c = mb.bench_constants(bench_text("ccii"), bench_text("outbuf"))
        self.assertEqual((c["rl0"], c["rl7"]), (1000.0, 89.15))
        self.assertAlmostEqual(c["ix"], 125e-6, places=12)
        self.assertAlmostEqual(c["out_hi"] - c["out_mid"], 0.125, places=12)

    def test_tt_known_answers(self):
        p = mb.derive_params(*self.tt())
        # g_x = (1.03522 - 1.01105) / (1000 - 89.15) = 0.02417 / 910.85 = 2.65356e-5 S
        self.assertAlmostEqual(p["gx_s"], 2.65356e-5, delta=1e-9)
        # b = 1.01105 - 2.65356e-5 x 89.15 = 1.0086844
        self.assertAlmostEqual(p["b0"], 1.0086844, delta=1e-6)
        # R_z = 1941.08 / (2 x 0.991492) = 978.868 ohm
        self.assertAlmostEqual(p["rz_ohm"], 978.868, delta=0.01)
        # k3 = 0.991492 (0.991954 + 0.988056 - 2 x 0.991492) / (6 x 0.125^2) = -0.0314528 /V^2
        self.assertAlmostEqual(p["k3_per_v2"], -0.0314528, delta=1e-6)
        # vclip = 0.125 + 0.271184 V; alpha, r_x, fp straight from the ccii bench
        self.assertAlmostEqual(p["vclip_v"], 0.396184, delta=1e-9)
        self.assertEqual(p["alpha"], 1.00003)
        self.assertEqual(p["r_x_ohm"], 0.349295)
        self.assertAlmostEqual(p["fp_hz"], 49.9883e6, delta=1)
        self.assertEqual(p["rk7_ohm"], 177.878)
        self.assertEqual(p["vos_v"], 0.0)
        # beta_7 = 1.0086844 + 2.65356e-5 (177.878/2 + 4.32923) = 1.0111593
        self.assertAlmostEqual(mb.beta(p, 7), 1.0111593, delta=1e-6)

    def test_slope_sign(self):
        # a larger load gives a larger current transfer (g_x R_L): g_x > 0; swapped loads, < 0
        cc, rx, zl, ob, const = self.tt()
        self.assertGreater(mb.derive_params(cc, rx, zl, ob, const)["gx_s"], 0)
        const2 = dict(const, rl0=const["rl7"], rl7=const["rl0"])
        self.assertLess(mb.derive_params(cc, rx, zl, ob, const2)["gx_s"], 0)

    def test_equal_loads_fail(self):
        cc, rx, zl, ob, const = self.tt()
        with self.assertRaises(mb.BenchError):
            mb.derive_params(cc, rx, zl, ob, dict(const, rl7=const["rl0"]))

    def test_every_parameter_is_the_models(self):
        # the names that model/vga_model.sv reads are exactly those derived
        with open(os.path.join(ROOT, "model", "vga_model.sv")) as fh:
            names = set(re.findall(r'^\s*"(\w+)":\s*begin idx', fh.read(), re.M))
        p = mb.derive_params(*self.tt())
        self.assertEqual(names, set(p))
        self.assertEqual(len(names), 27)

    def test_write_params(self):
        p = mb.derive_params(*self.tt())
        with tempfile.TemporaryDirectory() as d:
            path = os.path.join(d, "p.txt")
            mb.write_params(path, p, "test")
            with open(path) as fh:
                rows = [ln.split() for ln in fh if not ln.startswith("#")]
        got = {r[0]: float(r[1]) for r in rows}
        self.assertEqual(set(got), set(p))
        self.assertAlmostEqual(got["rz_ohm"], p["rz_ohm"], delta=1e-5)
        self.assertAlmostEqual(got["gx_s"], p["gx_s"], delta=1e-13)


class Gain(unittest.TestCase):
    def nominal(self):
        p = {"alpha": 1.0, "r_x_ohm": 0.0, "b0": 1.0, "gx_s": 0.0, "rz_ohm": 1000.0,
             "abuf": 1.0, "fp_hz": 1e12, "vos_v": 0.0, "k3_per_v2": 0.0, "vclip_v": 0.4,
             "vocm_v": 1.1}
        for k in mb.CODES:
            p[f"rk{k}_ohm"] = 2000 * 10 ** (-3 * k / 20)
            p[f"rf{k}_ohm"] = 0.0
        return p

    def test_nominal_is_3k_db(self):
        p = self.nominal()
        for k in mb.CODES:
            self.assertAlmostEqual(20 * math.log10(mb.gain_lin(p, k)), 3 * k, places=9)

    def test_known_terms(self):
        p = self.nominal()
        p.update({"r_x_ohm": 1.0, "alpha": 0.99, "abuf": 0.98, "b0": 1.01, "gx_s": 2e-5,
                  "rf7_ohm": 5.0})
        r7 = p["rk7_ohm"]  # 178.2502 ohm
        t = mb.budget(p, 7, 1000.0)
        # r_x against R_7: 20 log(178.2502 / 180.2502) = -0.09691 dB
        self.assertAlmostEqual(t["rx"], 20 * math.log10(r7 / (r7 + 2)), places=9)
        self.assertAlmostEqual(t["rx"], -0.09691, delta=1e-4)
        # beta without the gate: 1.01 + 2e-5 x 89.1251 = 1.0117825, +0.10175 dB
        self.assertAlmostEqual(t["beta"], 0.10175, delta=1e-4)
        # the force gate: 2e-5 x 5 = 1e-4 more, 20 log(1.0118825 / 1.0117825) = +0.000858 dB
        self.assertAlmostEqual(t["switch"], 0.000858, delta=2e-6)
        self.assertAlmostEqual(t["alpha"], 20 * math.log10(0.99), places=9)
        self.assertAlmostEqual(t["buf"], 20 * math.log10(0.98), places=9)
        # the terms add to the model's gain less 21 dB (pole at 1 THz: nothing at 1 MHz)
        self.assertAlmostEqual(t["sum"], 20 * math.log10(mb.gain_lin(p, 7)) - 21, places=9)

    def test_zload_and_ratio(self):
        p = self.nominal()
        p["rz_ohm"] = 980.0
        t = mb.budget(p, 3, 1000.0)
        self.assertAlmostEqual(t["ratio"], 0.0, places=9)
        self.assertAlmostEqual(t["zload"], 20 * math.log10(0.98), places=9)

    def test_worst_error_both_orders(self):
        e, k = mb.worst_error([0.3, 3.0, 6.0], [0.0, 3.1, 6.0])
        self.assertAlmostEqual(e, 0.3)
        self.assertEqual(k, 0)
        e, k = mb.worst_error([0.1, 3.0, 6.3], [0.0, 3.0, 6.0])
        self.assertAlmostEqual(e, 0.3)
        self.assertEqual(k, 2)
        # a model that reads low is as wrong as one that reads high
        e, k = mb.worst_error([0.0, 2.6, 6.0], [0.0, 3.0, 6.0])
        self.assertAlmostEqual(e, 0.4)
        self.assertEqual(k, 1)

    def test_worst_error_mismatched_fails(self):
        with self.assertRaises(mb.BenchError):
            mb.worst_error([0.0, 3.0], [0.0])
        with self.assertRaises(mb.BenchError):
            mb.worst_error([], [])

    def test_nominal_error(self):
        self.assertAlmostEqual(mb.nominal_error([0.1, 2.5, 6.2]), 0.5)
        self.assertAlmostEqual(mb.nominal_error([-0.7, 3.0, 6.2]), 0.7)
        with self.assertRaises(mb.BenchError):
            mb.nominal_error([])


class ConveyorCubic(unittest.TestCase):
    def test_known(self):
        # e(I) = -r_x I + k I^3 with r_x = 0.35 ohm, k = -2000 V/A^3, I = 125 uA:
        # e(+I) = -43.75 uV - 3.90625 uV, e(-I) = +43.75 uV + 3.90625 uV
        i, rx, k = 125e-6, 0.35, -2000.0
        ep = (-rx * i + k * i ** 3) * 1e3
        em = (rx * i - k * i ** 3) * 1e3
        cc = {"off_p125_mv": ep, "off_m125_mv": em, "rx_ohm": rx}
        self.assertAlmostEqual(mb.conveyor_cubic(cc, {"ix": i}), k, delta=1e-6)
        # swapped ends: the sign turns
        cc2 = {"off_p125_mv": em, "off_m125_mv": ep, "rx_ohm": -rx}
        self.assertAlmostEqual(mb.conveyor_cubic(cc2, {"ix": i}), -k, delta=1e-6)


class Decks(unittest.TestCase):
    def test_includes(self):
        netlist = ".subckt cellx a b\n.ends\n"
        text = (
            "title line\n"
            ".lib /opt/kit/libs.tech/combined/sky130.lib.spice tt\n"
            ".include tests/cases/model_deck_cell.spice\n"
            ".include tests/cases/model_deck_top.spice\n"
            "V1 a 0 1\n.end\n"
        )
        deck = mb.make_deck(text, "/h/header.spice", "/n/cells.spice", ROOT, netlist)
        lines = deck.splitlines()
        self.assertEqual(lines[:3], ["title line", ".include /h/header.spice",
                                     ".include /n/cells.spice"])
        self.assertNotIn(".lib", deck)
        self.assertNotIn("model_deck_cell", deck)
        self.assertIn(f".include {os.path.join(ROOT, 'tests/cases/model_deck_top.spice')}", deck)
        self.assertIn("V1 a 0 1", deck)

    def test_missing_include_fails(self):
        with self.assertRaises(mb.BenchError):
            mb.make_deck("t\n.include tests/cases/no_such_file.spice\n", "h", "n", ROOT, "")

    def test_gain_bench_keeps_its_wiring(self):
        netlist = "".join(f".subckt {c} a\n.ends\n" for c in
                          ("bias", "ccii", "rx_array", "decoder", "zload", "outbuf", "zcap"))
        deck = mb.make_deck(bench_text("gain"), "h", "n", ROOT, netlist)
        self.assertIn(os.path.join(ROOT, "cells/vga_channel.spice"), deck)
        self.assertIn(os.path.join(ROOT, "benches/channel_env.inc"), deck)

    def test_log_errors(self):
        mb.check_log("Doing analysis at TEMP = 27\nrx_ohm = 0.3\n")
        for bad in ("Error: no such vector v(x)\n", "Transient op started\n",
                    "doAnalyses: TRAN:  Timestep too small\n"):
            with self.assertRaises(mb.BenchError):
                mb.check_log(bad)

    def test_spice_number(self):
        self.assertAlmostEqual(mb.spice_number("125u"), 125e-6, places=15)
        self.assertAlmostEqual(mb.spice_number("1Meg"), 1e6)
        self.assertAlmostEqual(mb.spice_number("89.15"), 89.15)
        with self.assertRaises(mb.BenchError):
            mb.spice_number("12x3")


class SetParam(unittest.TestCase):
    """The model sets the ccii bench's Z level by replacing the bench's own .param line."""

    DECK = "title\n.param vzhold = {0.4*vdd}\nVZA za 0 {vzhold}\n.end\n"

    def test_sets_the_value(self):
        out = mb.set_param(self.DECK, "vzhold", 0.97526)
        self.assertIn(".param vzhold = 0.97526\n", out)
        self.assertNotIn("0.4*vdd", out)
        self.assertIn("VZA za 0 {vzhold}", out)

    def test_missing_line_fails(self):
        with self.assertRaises(mb.BenchError):
            mb.set_param(self.DECK.replace(".param vzhold", "* vzhold"), "vzhold", 1.0)

    def test_two_lines_fail(self):
        with self.assertRaises(mb.BenchError):
            mb.set_param(self.DECK + ".param vzhold = 1\n", "vzhold", 1.0)

    def test_another_name_is_not_taken(self):
        with self.assertRaises(mb.BenchError):
            mb.set_param(".param vzholdx = 1\n", "vzhold", 1.0)


if __name__ == "__main__":
    unittest.main()
