"""Tests of benches/decoder_view.py: the view's truth table read from Icarus's output and the
transistor levels held against it. Cases: tests/cases/decoder_view_icarus.log (captured from a
run of the bench) and waveforms made here. Run: python3 -m unittest discover -s tests -v"""
import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import decoder_view as dv  # noqa: E402
from measure import MeasureError  # noqa: E402

with open(os.path.join(HERE, "cases", "decoder_view_icarus.log")) as fh:
    ICARUS = fh.read()

VDD = 1.62


def ideal_levels(table, sequence=dv.SEQUENCE, vdd=VDD):
    """Steps at the view's rails, two points a code (start and end), as ngspice would write."""
    t = []
    levels = {name: [] for name in dv.OUTPUTS}
    for i, code in enumerate(sequence):
        for x in (i * dv.T_CODE + 1e-12, (i + 1) * dv.T_CODE):
            t.append(x)
            for name in dv.OUTPUTS:
                levels[name].append(vdd * table[code][name])
    return t, levels


class TruthTable(unittest.TestCase):
    def test_known_table(self):
        table = dv.parse_truth_table(ICARUS)
        for k in range(8):
            for j in range(8):
                self.assertEqual(table[k][f"s{j}"], int(j == k))
                self.assertEqual(table[k][f"sb{j}"], int(j != k))

    def test_bit_order_is_msb_first(self):
        # S printed as S7..S0: code 1 has its 1 rightmost
        table = dv.parse_truth_table("code 0 S 00000010 SB 11111101\n" + ICARUS.split("\n", 1)[1])
        self.assertEqual(table[0]["s1"], 1)
        self.assertEqual(table[0]["s6"], 0)

    def test_unknown_bit_fails(self):
        with self.assertRaises(MeasureError):
            dv.parse_truth_table(ICARUS.replace("code 3 S 00001000", "code 3 S 0000x000"))
        with self.assertRaises(MeasureError):
            dv.parse_truth_table(ICARUS.replace("SB 11111011", "SB 1111z011"))

    def test_missing_code_or_end_fails(self):
        with self.assertRaises(MeasureError):
            dv.parse_truth_table("\n".join(ln for ln in ICARUS.splitlines() if not ln.startswith("code 5")))
        with self.assertRaises(MeasureError):
            dv.parse_truth_table(ICARUS.replace("done", ""))
        with self.assertRaises(MeasureError):
            dv.parse_truth_table("")

    def test_repeated_or_garbled_line_fails(self):
        with self.assertRaises(MeasureError):
            dv.parse_truth_table(ICARUS.replace("code 7 S", "code 6 S"))
        with self.assertRaises(MeasureError):
            dv.parse_truth_table(ICARUS.replace("code 2 S 00000100 SB 11111011", "code 2 S 00000100"))
        with self.assertRaises(MeasureError):
            dv.parse_truth_table(ICARUS.replace("code 4 S 00010000", "code 4 S 0001000"))


class Mismatches(unittest.TestCase):
    def setUp(self):
        self.table = dv.parse_truth_table(ICARUS)

    def test_ideal_levels_match(self):
        t, lv = ideal_levels(self.table)
        n, compared, bad = dv.count_mismatches(self.table, t, lv, VDD)
        self.assertEqual((n, compared), (0, 9 * 16))

    def test_two_codes_swapped(self):
        # the transistor cell with codes 1 and 4 trading outputs: 4 outputs wrong at each
        t, lv = ideal_levels({**self.table, 1: self.table[4], 4: self.table[1]})
        n, _, bad = dv.count_mismatches(self.table, t, lv, VDD)
        self.assertEqual(n, 8)
        self.assertIn((1, "s1"), [(c, o) for c, o, _ in bad])

    def test_band_is_ten_percent_of_vdd(self):
        t, lv = ideal_levels(self.table)
        # code 2 is the third step: its points are indices 4 and 5
        lv["sb2"][4] = lv["sb2"][5] = 0.09 * VDD        # low, within 10%: no mismatch
        lv["s5"][4] = lv["s5"][5] = 0.12 * VDD          # should be 0: 12% off
        lv["sb5"][4] = lv["sb5"][5] = 0.88 * VDD        # should be VDD: 12% off
        n, _, bad = dv.count_mismatches(self.table, t, lv, VDD)
        self.assertEqual(n, 2)
        self.assertEqual(sorted(o for _, o, _ in bad), ["s5", "sb5"])

    def test_read_after_settling_not_at_the_edge(self):
        # an output still at the old level 2 ns into code 3, settled by 19 ns: no mismatch
        t, lv = ideal_levels(self.table)
        t2, lv2 = [], {k: [] for k in lv}
        for i, x in enumerate(t):
            t2.append(x)
            for k in lv:
                lv2[k].append(lv[k][i])
            if i == 6:      # first point of code 3 (step 3)
                t2.append(3 * dv.T_CODE + 2e-9)
                for k in lv:
                    lv2[k].append(VDD * self.table[2][k])
        n, _, _ = dv.count_mismatches(self.table, t2, lv2, VDD)
        self.assertEqual(n, 0)

    def test_missing_vector_or_data_fails(self):
        t, lv = ideal_levels(self.table)
        del lv["sb7"]
        with self.assertRaises(MeasureError):
            dv.count_mismatches(self.table, t, lv, VDD)
        t, lv = ideal_levels(self.table, sequence=dv.SEQUENCE[:4])   # run cut short
        with self.assertRaises(MeasureError):
            dv.count_mismatches(self.table, t, lv, VDD)

    def test_bad_supply_fails(self):
        t, lv = ideal_levels(self.table)
        with self.assertRaises(MeasureError):
            dv.count_mismatches(self.table, t, lv, 0.0)


if __name__ == "__main__":
    unittest.main()
