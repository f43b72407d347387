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
        # the ccii_pole bench's -3 dB frequency (a value, not a log: pole_figures is tested below)
        return cc, rx, zl, ob, const, 72.6e6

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
        # vclip = 0.125 + 0.271184 V; alpha, r_x straight from the ccii bench, fp from the
        # ccii_pole bench (not the ccii bench's bw_c7_mhz, 49.9883 MHz)
        self.assertAlmostEqual(p["vclip_v"], 0.396184, delta=1e-9)
        self.assertEqual(p["alpha"], 1.00003)
        self.assertEqual(p["r_x_ohm"], 0.349295)
        self.assertEqual(p["fp_hz"], 72.6e6)
        self.assertEqual(p["rk7_ohm"], 177.878)
        self.assertEqual(p["vos_v"], 0.0)
        # beta_7 = 1.0086844 + 2.65356e-5 (177.878/2 + 4.32923) = 1.0111593
        self.assertAlmostEqual(mb.beta(p, 7), 1.0111593, delta=1e-6)

    def test_slope_sign(self):
        # a larger load gives a larger current transfer (g_x R_L): g_x > 0; swapped loads, < 0
        cc, rx, zl, ob, const, fp = self.tt()
        self.assertGreater(mb.derive_params(cc, rx, zl, ob, const, fp)["gx_s"], 0)
        const2 = dict(const, rl0=const["rl7"], rl7=const["rl0"])
        self.assertLess(mb.derive_params(cc, rx, zl, ob, const2, fp)["gx_s"], 0)

    def test_equal_loads_fail(self):
        cc, rx, zl, ob, const, fp = self.tt()
        with self.assertRaises(mb.BenchError):
            mb.derive_params(cc, rx, zl, ob, dict(const, rl7=const["rl0"]), fp)

    def test_no_pole_fails(self):
        cc, rx, zl, ob, const, _ = self.tt()
        with self.assertRaises(mb.BenchError):
            mb.derive_params(cc, rx, zl, ob, const, 0.0)

    def test_every_parameter_is_the_models(self):
        # the names that model/vga_model.sv reads are exactly those derived, with the cubic at Z
        # of every code from the ccii_hd3 bench
        with open(os.path.join(ROOT, "model", "vga_model.sv")) as fh:
            names = set(re.findall(r'^\s*"(\w+)":\s*begin idx', fh.read(), re.M))
        p = mb.derive_params(*self.tt())
        p.update(mb.conveyor_hd3_params({k: {"k3x_per_v2": -0.03, "k3xq_per_v2": -0.05,
                                             "vz_pk_v": 0.126} for k in mb.CODES}))
        self.assertEqual(names, set(p))
        self.assertEqual(len(names), 43)

    def test_hd3_drive(self):
        # code 7: beta_7 = 1.0111593, G_7 = 1.00003 x 1.0111593 x 2 x 978.868 x 0.991492 /
        # (177.878 + 2 x 0.349295) = 1962.831 / 178.57659 = 10.99157: vamp = 0.125 / G_7 =
        # 11.3723 mV a side; the Z excursion 0.125 / A_buf = 0.126073 V
        p = mb.derive_params(*self.tt())
        vamp, u = mb.hd3_drive(p, 7)
        self.assertAlmostEqual(vamp, 0.125 / mb.gain_lin(p, 7), delta=1e-12)
        self.assertAlmostEqual(vamp, 11.3723e-3, delta=0.002e-3)
        self.assertAlmostEqual(u, 0.125 / 0.991492, delta=1e-9)
        # code 0 drives about G_7 / G_0 (some 11) times harder
        vamp0, _ = mb.hd3_drive(p, 0)
        self.assertAlmostEqual(vamp0 / vamp, mb.gain_lin(p, 7) / mb.gain_lin(p, 0), delta=1e-9)
        self.assertGreater(vamp0 / vamp, 10.5)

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


def cubic_record(path, k, kq=0.0, amp=0.125, phi=0.7, f0=1e6, dt=2e-9, t_end=5e-6,
                 header=("time", "vz", "vleg"), r_z=0.09):
    """A ccii_hd3 record with a known cubic: vz = u + k u^3 + kq / (3 w0) d(u^3)/dt,
    u = amp cos(w0 t + phi), and vleg = r_z vz (the leg voltage carries the same cubic);
    wrdata's format."""
    w = 2 * math.pi * f0
    with open(path, "w") as fh:
        fh.write(" ".join(header) + "\n")
        n = int(round(t_end / dt))
        for i in range(n + 1):
            t = i * dt
            u = amp * math.cos(w * t + phi)
            du3 = 3 * u * u * (-amp * w * math.sin(w * t + phi))
            vz = u + k * u ** 3 + kq / (3 * w) * du3
            fh.write(f"{t:.10e} {vz:.12e} {vz * r_z:.12e}\n")


class ConveyorHd3(unittest.TestCase):
    """The conveyor's cubic from benches/ccii_hd3.sp's record: k = 4 P3 / P1^3."""

    def figures(self, **kw):
        with tempfile.TemporaryDirectory() as d:
            path = os.path.join(d, "ccii_hd3.txt")
            cubic_record(path, **kw)
            return mb.ccii_hd3_figures(path)

    def test_known_cubic_both_signs(self):
        # P1 = A (1 + 3 k A^2/4): k read as k / (1 + 3 k A^2/4)^3, within 0.6% at k A^2 = 1.6e-3
        for k in (-0.1, 0.1):
            h = self.figures(k=k)
            self.assertAlmostEqual(h["k3x_per_v2"], k, delta=0.01 * abs(k))
            self.assertAlmostEqual(h["k3xq_per_v2"], 0.0, delta=1e-4)
            self.assertAlmostEqual(h["vz_pk_v"], 0.125, delta=0.001)
            # HD3 = |k| A^2 / 4 = 3.90625e-4: -68.16 dBc
            self.assertAlmostEqual(h["hd3_z_dbc"], 20 * math.log10(0.1 * 0.125 ** 2 / 4), delta=0.1)
            # the leg voltage carries the same cubic, per V^2 of the same excursion
            self.assertAlmostEqual(h["k3x_leg_per_v2"], k, delta=0.01 * abs(k))

    def test_factor_of_two(self):
        h = self.figures(k=-0.2)
        self.assertAlmostEqual(h["k3x_per_v2"], -0.2, delta=0.004)

    def test_quadrature_part(self):
        # a cubic of the derivative: j kq at the tone; its sign kept
        for kq in (-0.07, 0.07):
            h = self.figures(k=-0.08, kq=kq)
            self.assertAlmostEqual(h["k3x_per_v2"], -0.08, delta=0.002)
            self.assertAlmostEqual(h["k3xq_per_v2"], kq, delta=0.002)

    def test_window_not_whole_cycles_fails(self):
        w = 2 * math.pi * 1e6
        t = [i * 2e-9 for i in range(6001)]
        v = [0.1 * math.cos(w * x) for x in t]
        with self.assertRaises(mb.measure.MeasureError):
            mb.cubic_of(t, v, 1e6, 2e-6, 11.5e-6)

    def test_short_record_fails(self):
        # 4.5 us: the last four whole cycles start at 0, with none before them to settle
        with self.assertRaises(mb.BenchError):
            self.figures(k=-0.1, t_end=4.5e-6)

    def test_missing_file_fails(self):
        with self.assertRaises(mb.measure.MeasureError):
            mb.ccii_hd3_figures(os.path.join(CASES, "no_such_ccii_hd3.txt"))

    def test_garbled_file_fails(self):
        with self.assertRaises(mb.measure.MeasureError):
            mb.ccii_hd3_figures(os.path.join(CASES, "garbled_ac.txt"))

    def test_missing_column_fails(self):
        with self.assertRaises(mb.BenchError):
            self.figures(k=-0.1, header=("time", "vz", "ix"))

    def codes(self):
        # unequal cubics per code: code k has -0.01 (k + 1) in phase, +0.002 k in quadrature
        return {k: {"k3x_per_v2": -0.01 * (k + 1), "k3xq_per_v2": 0.002 * k, "vz_pk_v": 0.1269}
                for k in mb.CODES}

    def test_per_code(self):
        out = mb.conveyor_hd3_params(self.codes(), 0.12615)
        self.assertEqual(len(out), 16)
        self.assertEqual(out["k3x0_per_v2"], -0.01)
        self.assertEqual(out["k3x7_per_v2"], -0.08)
        self.assertEqual(out["k3xq0_per_v2"], 0.0)
        self.assertEqual(out["k3xq7_per_v2"], 0.014)

    def test_level_check(self):
        h = self.codes()
        h[3] = dict(h[3], vz_pk_v=0.1027)
        with self.assertRaises(mb.BenchError):
            mb.conveyor_hd3_params(h, 0.12615)

    def test_missing_code_fails(self):
        h = self.codes()
        del h[5]
        with self.assertRaises(mb.BenchError):
            mb.conveyor_hd3_params(h, 0.12615)


class CodeScale(unittest.TestCase):
    P = {"r_x_ohm": 10.0, "rk0_ohm": 2000.0, "rk3_ohm": 700.0, "rk7_ohm": 180.0,
         "k3_per_v2": -0.5, "k3x0_per_v2": -0.1, "k3xq0_per_v2": 0.4, "k3x3_per_v2": -2.0,
         "k3xq3_per_v2": -0.5, "k3x7_per_v2": -1.2, "k3xq7_per_v2": 0.9}

    def test_known(self):
        # one leg: that leg's own cubic, s = 1; no leg: nothing
        self.assertEqual(mb.code_scale(self.P, [0]), (0, 1.0))
        self.assertEqual(mb.code_scale(self.P, [7]), (7, 1.0))
        self.assertEqual(mb.code_scale(self.P, []), (None, 0.0))
        # legs 0 and 7: the leg of least resistance is 7; R_eq = 1 / (1/2000 + 1/180) = 165.138,
        # s = 200 / 185.1376 = 1.080278, whichever order
        for legs in ([0, 7], [7, 0]):
            m, sc = mb.code_scale(self.P, legs)
            self.assertEqual(m, 7)
            self.assertAlmostEqual(sc, 1.080278, delta=1e-6)

    def test_hd3_eq(self):
        # the model's self-checking bench, case file: code 7, a = 0.0998752 (no offset here):
        # k = -1.7 + 0.9j, |k| a^2/4 = 4.79689e-3, fundamental |1 + (-5.1 + 0.9j) a^2/4| = 0.987284
        a = 0.0998752
        want = 20 * math.log10(4.79689e-3 / abs(1 + (-5.1 + 0.9j) * a * a / 4))
        self.assertAlmostEqual(mb.hd3_eq(self.P, [7], a), want, delta=1e-3)
        self.assertAlmostEqual(want, -46.27, delta=0.01)
        # the parts: the buffer's -58.05 dBc (k3 = -0.5), the cubic at Z alone |-1.2 + 0.9j| = 1.5
        self.assertAlmostEqual(mb.hd3_eq(self.P, [7], a, "buf"), -58.05, delta=0.01)
        self.assertAlmostEqual(mb.hd3_eq(self.P, [7], a, "ccii"),
                               20 * math.log10(1.5 * a * a / 4 / abs(1 + (-3.6 + 0.9j) * a * a / 4)),
                               delta=1e-6)

    def test_each_code_its_own(self):
        # code 3 takes its own -2.0 - 0.5j (k = -2.5 - 0.5j): at a = 0.0998752, HD3 = |k| a^2/4 /
        # |1 + (-7.5 - 0.5j) a^2/4| = 6.35799e-3 / 0.981301 = -43.77 dBc; code 7's law would
        # give -53.2
        a = 0.0998752
        k = -2.5 - 0.5j
        want = 20 * math.log10(abs(k) * a * a / 4 / abs(1 + (3 * k.real + 1j * k.imag) * a * a / 4))
        self.assertAlmostEqual(want, -43.77, delta=0.01)
        self.assertAlmostEqual(mb.hd3_eq(self.P, [3], a), want, delta=1e-9)
        # code 0: k = -0.6 + 0.4j
        k0 = -0.6 + 0.4j
        want0 = 20 * math.log10(abs(k0) * a * a / 4 / abs(1 + (3 * k0.real + 1j * k0.imag) * a * a / 4))
        self.assertAlmostEqual(mb.hd3_eq(self.P, [0], a), want0, delta=1e-9)
        # no leg: the buffer alone
        self.assertAlmostEqual(mb.hd3_eq(self.P, [], a), mb.hd3_eq(self.P, [7], a, "buf"),
                               delta=1e-12)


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

    def test_ccii_bench_keeps_its_fixture(self):
        # the half-circuit is a bench fixture, not a cell: kept, with its path made absolute
        netlist = ".subckt ccii a\n.ends\n"
        deck = mb.make_deck(bench_text("ccii"), "h", "n", ROOT, netlist)
        self.assertIn(os.path.join(ROOT, "benches/ccii_fixture.inc"), deck)

    def test_pole_and_hd3_benches_keep_the_core(self):
        # vga_core's wiring and the channel benches' surroundings are kept
        netlist = "".join(f".subckt {c} a\n.ends\n" for c in
                          ("bias", "ccii", "rx_array", "decoder", "zload", "outbuf", "zcap"))
        for name in ("ccii_pole", "ccii_hd3"):
            deck = mb.make_deck(bench_text(name), "h", "n", ROOT, netlist)
            self.assertIn(os.path.join(ROOT, "cells/vga_channel.spice"), deck)
            self.assertIn(os.path.join(ROOT, "benches/channel_env.inc"), deck)
            self.assertIn("vga_core", deck)

    def test_ccii_hd3_params_settable(self):
        deck = mb.make_deck(bench_text("ccii_hd3"), "h", "n", ROOT, "")
        for name, v in (("code", 3), ("vamp", 44.3e-3)):
            deck = mb.set_param(deck, name, v)
        self.assertIn(".param code = 3\n", deck)
        self.assertIn(".param vamp = 0.0443\n", deck)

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


def ac_record(path, fp, gain=11.2, header=None, f_lo=1e4, f_hi=1e10, per_decade=50):
    """An AC record of one pole, h = gain / (1 + j f / fp), in wrdata's format (re, im pairs)."""
    n = int(round(math.log10(f_hi / f_lo) * per_decade))
    with open(path, "w") as fh:
        fh.write(header or " frequency h h\n")
        for i in range(n + 1):
            f = f_lo * 10 ** (i / per_decade)
            h = gain / (1 + 1j * f / fp)
            fh.write(f" {f:.8e} {h.real:.10e} {h.imag:.10e}\n")


class Pole(unittest.TestCase):
    """benches/ccii_pole.sp's -3 dB frequency, as measure.py reads the gain bench's bw_mhz."""

    def read(self, **kw):
        with tempfile.TemporaryDirectory() as d:
            path = os.path.join(d, "ccii_pole.txt")
            ac_record(path, **kw)
            return mb.pole_figures(path)

    def test_known_pole(self):
        # one pole at 70 MHz: -3.0103 dB there (the -3 dB point is 0.2% lower: 69.86 MHz)
        bw, peak = self.read(fp=70e6)
        want = 70e6 * math.sqrt(10 ** 0.3 - 1)
        self.assertAlmostEqual(bw / want, 1, delta=0.002)
        # no rise above the 1 MHz value but the pole's own 10 log10(1 + (1/70)^2) = 0.000886 dB
        # at the sweep's start
        self.assertAlmostEqual(peak, 10 * math.log10(1 + (1 / 70) ** 2), delta=1e-6)
        # half the pole: half the bandwidth (a factor of 2 shows)
        bw2, _ = self.read(fp=35e6)
        self.assertAlmostEqual(bw2 / bw, 0.5, delta=0.002)

    def test_missing_file_fails(self):
        with self.assertRaises(mb.measure.MeasureError):
            mb.pole_figures(os.path.join(CASES, "no_such_ccii_pole.txt"))

    def test_garbled_file_fails(self):
        with self.assertRaises(mb.measure.MeasureError):
            mb.pole_figures(os.path.join(CASES, "garbled_ac.txt"))

    def test_two_vectors_fail(self):
        with self.assertRaises(mb.measure.MeasureError):
            self.read(fp=70e6, header=" frequency h h g g\n")

    def test_no_fall_fails(self):
        # the sweep ends before the response falls 3 dB: undecided
        with self.assertRaises(mb.measure.MeasureError):
            self.read(fp=70e6, f_hi=3e7)


class Bandwidth(unittest.TestCase):
    def test_error_both_orders(self):
        # 77 against 70 MHz reads 10% high, 63 against 70 10% low: the same error, its sign kept
        err, d = mb.bw_err_pct(77e6, 70e6)
        self.assertAlmostEqual(err, 10.0, places=9)
        self.assertAlmostEqual(d, 10.0, places=9)
        err, d = mb.bw_err_pct(63e6, 70e6)
        self.assertAlmostEqual(err, 10.0, places=9)
        self.assertAlmostEqual(d, -10.0, places=9)
        # the channel's figure is the reference: swapped, 70 against 77 is 9.09%
        self.assertAlmostEqual(mb.bw_err_pct(70e6, 77e6)[0], 100 * 7 / 77, places=9)

    def test_error_not_positive_fails(self):
        with self.assertRaises(mb.BenchError):
            mb.bw_err_pct(0.0, 70e6)
        with self.assertRaises(mb.BenchError):
            mb.bw_err_pct(70e6, float("nan"))

    def test_from_tones(self):
        # the model's tones: a 100 kHz reference and 41 tones about a 58 MHz pole, gains of one
        # pole; the -3 dB point is 58 MHz sqrt(10^0.3 - 1) = 57.87 MHz, within 0.1%
        fp = 58e6
        freqs = mb.bw_freqs(fp)
        self.assertEqual(len(freqs), 42)
        gains = [20.9 - 10 * math.log10(1 + (f / fp) ** 2) for f in freqs]
        bw = mb.bw_from_gains(freqs, gains)
        self.assertAlmostEqual(bw / (fp * math.sqrt(10 ** 0.3 - 1)), 1, delta=0.001)
        # a pole at twice the frequency reads twice the bandwidth
        freqs2 = mb.bw_freqs(2 * fp)
        gains2 = [20.9 - 10 * math.log10(1 + (f / (2 * fp)) ** 2) for f in freqs2]
        self.assertAlmostEqual(mb.bw_from_gains(freqs2, gains2) / bw, 2, delta=0.004)
        # a pole beyond the tones never falls 3 dB among them: undecided, it fails
        gains3 = [20.9 - 10 * math.log10(1 + (f / (5 * fp)) ** 2) for f in freqs]
        with self.assertRaises(mb.measure.MeasureError):
            mb.bw_from_gains(freqs, gains3)

    def test_from_tones_bad_input_fails(self):
        with self.assertRaises(mb.BenchError):
            mb.bw_from_gains([1e5, 1e7, 5e6], [0.0, -1.0, -4.0])
        with self.assertRaises(mb.BenchError):
            mb.bw_from_gains([1e5, 1e7], [0.0, -4.0, -5.0])

    def test_whole_cycles(self):
        # 20 periods on the 0.05 ns grid: an integer number of steps, near the asked frequency
        for f in (18.3e6, 57.79e6, 182.7e6):
            g = mb.whole_cycle_freq(f, 20)
            steps = 20 / (g * 0.05e-9)
            self.assertAlmostEqual(steps, round(steps), delta=1e-6)
            self.assertAlmostEqual(g / f, 1, delta=0.002)
        with self.assertRaises(mb.BenchError):
            mb.whole_cycle_freq(0.0, 20)


def channel_record(d, hd3_dbc, levels, f0=1e6, dt=5e-9, t_start=10e-6, t_code=6e-6,
                   t_settle=2e-6, with_par=True, vod_name="vod"):
    """benches/channel.sp's two files: code k from t_start + k t_code, vod = A_k (sin w t +
    10^(hd3_k/20) sin 3 w t), A_k = levels[k] / 2 (Vppd)."""
    w = 2 * math.pi * f0
    t_end = t_start + 8 * t_code
    with open(os.path.join(d, "channel.txt"), "w") as fh:
        fh.write(f" time {vod_name} vid\n")
        n = int(round(t_end / dt))
        for i in range(n + 1):
            t = i * dt
            k = min(max(int((t - t_start) // t_code), 0), 7)
            a = levels[k] / 2
            v = a * (math.sin(w * t) + 10 ** (hd3_dbc[k] / 20) * math.sin(3 * w * t))
            fh.write(f" {t:.10e} {v:.12e} {0.1 * math.sin(w * t):.12e}\n")
    if with_par:
        with open(os.path.join(d, "channel_par.txt"), "w") as fh:
            fh.write(" idx tstart tcode tsettle ftone\n")
            fh.write(f" 0 {t_start:e} {t_code:e} {t_settle:e} {f0:e}\n")


class ChannelHd3(unittest.TestCase):
    # unequal per code, the worst at code 0 (as at ss_cold) and a null at code 3
    HD3 = [-51.7, -61.1, -62.8, -67.3, -61.4, -60.4, -60.1, -60.1]
    LEV = [0.508, 0.504, 0.503, 0.498, 0.496, 0.494, 0.493, 0.492]

    def test_known(self):
        with tempfile.TemporaryDirectory() as d:
            channel_record(d, self.HD3, self.LEV)
            hd3, lev = mb.channel_hd3(d)
        for k in mb.CODES:
            self.assertAlmostEqual(hd3[k], self.HD3[k], delta=0.05)
            self.assertAlmostEqual(lev[k], self.LEV[k], delta=0.001)

    def test_worst_against_model_both_orders(self):
        model = [-51.9, -61.4, -63.0, -66.5, -60.9, -59.8, -59.6, -59.5]
        err, code = mb.worst_error(model, self.HD3)
        self.assertAlmostEqual(err, 0.8, places=9)
        self.assertEqual(code, 3)
        err, code = mb.worst_error(self.HD3, model)
        self.assertAlmostEqual(err, 0.8, places=9)
        self.assertEqual(code, 3)
        # a model 20 dB off at code 0 (the old cubic) is caught there
        err, code = mb.worst_error([-72.0] + model[1:], self.HD3)
        self.assertAlmostEqual(err, 20.3, places=9)
        self.assertEqual(code, 0)

    def test_missing_par_fails(self):
        with tempfile.TemporaryDirectory() as d:
            channel_record(d, self.HD3, self.LEV, with_par=False)
            with self.assertRaises(mb.measure.MeasureError):
                mb.channel_hd3(d)

    def test_missing_vod_fails(self):
        with tempfile.TemporaryDirectory() as d:
            channel_record(d, self.HD3, self.LEV, vod_name="vout")
            with self.assertRaises(mb.BenchError):
                mb.channel_hd3(d)


class Hd3RowCorners(unittest.TestCase):
    def write(self, text):
        d = tempfile.mkdtemp()
        self.addCleanup(lambda: __import__("shutil").rmtree(d))
        path = os.path.join(d, "c.toml")
        with open(path, "w") as fh:
            fh.write(text)
        return path

    def test_the_projects_row(self):
        self.assertEqual(mb.hd3_row_corners(), ["ss_cold", "ss_hot"])

    def test_every_corner(self):
        path = self.write('[[spec]]\nname = "m"\nfigure = "model.hd3_err_db"\nmax = 3\n')
        self.assertIsNone(mb.hd3_row_corners(path))

    def test_no_row_or_two_rows_fail(self):
        row = '[[spec]]\nname = "m"\nfigure = "model.hd3_err_db"\nmax = 3\n'
        for text in ('[[spec]]\nname = "g"\nfigure = "gain.bw_mhz"\n', row + row):
            with self.assertRaises(mb.BenchError):
                mb.hd3_row_corners(self.write(text))

    def test_garbled_fails(self):
        with self.assertRaises(mb.BenchError):
            mb.hd3_row_corners(self.write('[[spec]\nfigure = "model.hd3_err_db"\n'))
        with self.assertRaises(mb.BenchError):
            mb.hd3_row_corners(self.write(
                '[[spec]]\nfigure = "model.hd3_err_db"\ncorners = "ss_cold"\n'))
        with self.assertRaises(mb.BenchError):
            mb.hd3_row_corners(os.path.join(CASES, "no_such_config.toml"))


if __name__ == "__main__":
    unittest.main()
