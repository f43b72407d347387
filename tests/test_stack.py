"""Tests of the stack table's two scripts: scripts/gen_stack_deck.py (the deck typed out from the
cells: continuation lines, subcircuits inside a block, new bias outputs, a MOS it can't read) and
scripts/stack_table.py (reading a run's log, the flags, the corners' words from the locked file).
Run: python3 -m unittest discover -s tests -v"""
import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import gen_stack_deck as g  # noqa: E402
import stack_table as t  # noqa: E402

# a core of the same shape as cells/vga_channel.spice, with a bias cell that has two more
# outputs (VBG, VCG) and a device written over two lines, and a conveyor with a subcircuit
CELLS = """
.subckt bias IREF VBN VCN VBP VCP VBG VCG VDD VSS
XMN1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1
XMPG VBG VBG VDD VDD
+ sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 $ the constant-gm unit's gate
XMPC VCG VCG VBG VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1
XR1 VCN VBN VSS sky130_fd_pr__res_high_po_1p41 l=3.14
.ends bias
.subckt unit D G S VSS
XM1 D G S VSS sky130_fd_pr__nfet_01v8 W=4 L=1
.ends unit
.subckt ccii Y X Z VBN VDD VSS
XU1 X VBN VSS VSS unit
XM2 Z Y VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5
XC1 X Z sky130_fd_pr__cap_mim_m3_1 W=10 L=10
.ends ccii
.subckt zload ZP VDD VSS
XN1 ZP ZP VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1
.ends zload
.subckt outbuf Z OUT VDD VSS
XQ1 OUT Z VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1
.ends outbuf
.subckt zcap ZP ZN S0 VSS
XS0 p0 S0 n0 VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15
.ends zcap
.subckt vga_core INP OUTP IREF VDD VSS
Xbias IREF VBN VCN VBP VCP VBG VCG VDD VSS bias
XcP INP XP ZP VBN VDD VSS ccii
Xzl ZP VDD VSS zload
Xzc ZP ZN S0 VSS zcap
XbP ZP OUTP VDD VSS outbuf
.ends vga_core
"""


class Deck(unittest.TestCase):
    def setUp(self):
        self.subs = g.parse_subckts([CELLS])

    def test_devices_through_subcircuits_and_continuations(self):
        self.assertEqual(g.devices(self.subs, "bias", "xdut.xcore.xbias"),
                         [("xdut.xcore.xbias.xmn1", "sky130_fd_pr__nfet_01v8"),
                          ("xdut.xcore.xbias.xmpg", "sky130_fd_pr__pfet_01v8"),
                          ("xdut.xcore.xbias.xmpc", "sky130_fd_pr__pfet_01v8_lvt")])
        self.assertEqual(g.devices(self.subs, "ccii", "p"),
                         [("p.xu1.xm1", "sky130_fd_pr__nfet_01v8"),
                          ("p.xm2", "sky130_fd_pr__nfet_01v8_lvt")])

    def test_blocks_are_the_cores_instances(self):
        self.assertEqual(g.blocks(self.subs),
                         [("xdut.xcore.xbias", "bias"), ("xdut.xcore.xcp", "ccii"),
                          ("xdut.xcore.xzl", "zload"), ("xdut.xcore.xbp", "outbuf")])

    def test_new_bias_outputs_are_read(self):
        n = g.nodes(self.subs)
        for net in ("vbn", "vcn", "vbp", "vcp", "vbg", "vcg"):
            self.assertIn(f"xdut.xcore.{net}", n)
        self.assertNotIn("xdut.xcore.iref", n)
        self.assertNotIn("xdut.xcore.vdd", n)
        self.assertEqual(len(n), len(set(n)))

    def test_deck_text(self):
        d = g.deck(self.subs)
        self.assertIn("let p_id = @m.xdut.xcore.xbias.xmpg.msky130_fd_pr__pfet_01v8[id]", d)
        self.assertIn('echo "node|peak|xdut.xcore.vcg|$&p_v"', d)
        self.assertNotIn("xzc", d)   # zcap is not a stacked block
        self.assertEqual(d.count("\nop\n"), 2)

    def test_unreadable_mos_fails(self):
        bad = CELLS.replace("XM2 Z Y VSS VSS", "XM2 Z Y VSS")
        with self.assertRaises(g.DeckError):
            g.devices(g.parse_subckts([bad]), "ccii", "p")
        bad = CELLS.replace("sky130_fd_pr__nfet_01v8_lvt W=20", "nfet_custom W=20")
        with self.assertRaises(g.DeckError):
            g.devices(g.parse_subckts([bad]), "ccii", "p")

    def test_missing_block_fails(self):
        with self.assertRaises(g.DeckError):
            g.blocks(g.parse_subckts([CELLS.replace("XbP ZP OUTP VDD VSS outbuf\n", "")]))
        bad = CELLS.replace("Xbias IREF VBN VCN VBP VCP VBG VCG VDD VSS bias",
                            "Xbias IREF VBN VCN VBP VCP VDD VSS bias")
        with self.assertRaises(g.DeckError):
            g.nodes(g.parse_subckts([bad]))

    def test_the_cells(self):
        """The committed cells give a deck with every bias output and no device twice."""
        cwd = os.getcwd()
        os.chdir(ROOT)
        try:
            subs = g.read_cells()
            d = g.deck(subs)
        finally:
            os.chdir(cwd)
        self.assertTrue(d.startswith("redfern-vga stack:"))
        lines = [l for l in d.splitlines() if l.startswith('echo "stack|idle|')]
        self.assertEqual(len(lines), len(set(lines)))
        self.assertGreater(len(lines), 100)
        for net in ("vbn", "vcn", "vbg"):
            self.assertIn(f'echo "node|idle|xdut.xcore.{net}|$&p_v"', d)


LOG = """Circuit: redfern-vga stack
stack|idle|xdut.xcore.xbias.xmp1|sky130_fd_pr__pfet_01v8_lvt|-5.05e-05|-0.938|-0.254|-0.227
stack|idle|xdut.xcore.xcp.xs0|sky130_fd_pr__nfet_01v8|1e-12|0.9|0.0|0.05
node|idle|xdut.xcore.vbn|0.737
stack|peak|xdut.xcore.xbias.xmp1|sky130_fd_pr__pfet_01v8_lvt|-5.05e-05|-0.938|-0.254|-0.227
stack|peak|xdut.xcore.xcp.xs0|sky130_fd_pr__nfet_01v8|1e-12|0.9|0.0|0.05
node|peak|xdut.xcore.vbn|0.738
"""


class Table(unittest.TestCase):
    def test_known_log(self):
        devs, nodes = t.parse_log(LOG)
        self.assertEqual(len(devs), 4)
        self.assertEqual(devs[0][3:], (-5.05e-05, -0.938, -0.254, -0.227))
        self.assertEqual(nodes[("peak", "xdut.xcore.vbn")], 0.738)

    def test_bad_logs_fail(self):
        for bad in ("", "ngspice said nothing useful\n",
                    LOG.replace("|-0.254|", "|-0.2x54|", 1),
                    LOG.replace("|-0.254|", "||", 1),
                    LOG.replace("|0.737", "|", 1),
                    LOG.replace("|-0.227\n", "\n", 1),
                    LOG.replace("stack|peak|xdut.xcore.xcp.xs0", "stack|peak|xdut.xcore.xcp.xs1")):
            with self.assertRaises(t.StackError, msg=bad):
                t.parse_log(bad)

    def test_flags(self):
        self.assertEqual(t.flag(50e-6, -0.221, -0.227)[1], "UNDER Vdsat")
        self.assertEqual(t.flag(50e-6, 0.26, 0.227)[1], "low")
        self.assertEqual(t.flag(50e-6, 0.30, 0.227)[1], "")
        self.assertEqual(t.flag(1e-12, 0.0, 0.05)[1], "off")
        self.assertAlmostEqual(t.flag(50e-6, -0.221, -0.227)[0], -0.006)

    def test_section_shows_under(self):
        devs, nodes = t.parse_log(LOG.replace("-0.254", "-0.221"))
        near, full = t.section("ss_hot", "words", devs, nodes)
        text = "\n".join(full)
        self.assertIn("| -6 | **UNDER Vdsat** |", text)
        self.assertIn("| off |", text)
        self.assertIn("under their Vdsat at ss_hot: 2: xdut.xcore.xbias.xmp1 (idle, -6 mV)", text)
        self.assertIn("**UNDER Vdsat**", "\n".join(near))
        near, full = t.section("ss_hot", "words", *t.parse_log(LOG.replace("-0.254", "-0.40")))
        self.assertIn("under their Vdsat at ss_hot: none.", "\n".join(near))

    def test_corners_are_the_locked_ones(self):
        cwd = os.getcwd()
        os.chdir(ROOT)
        try:
            words = {c: t.corner_words(c) for c in t.CORNERS}
            with self.assertRaises(t.StackError):
                t.corner_words("ss")
        finally:
            os.chdir(cwd)
        self.assertEqual(t.CORNERS, ["ss_cold", "ff_cold", "ss_hot", "ff_lowv"])
        self.assertEqual(words["ss_cold"], "ss, -40 C, 1.62 V, high resistors, low capacitors")
        self.assertEqual(words["ff_cold"], "ff, -40 C, 1.98 V, high resistors, low capacitors")
        self.assertEqual(words["ss_hot"], "ss, 125 C, 1.62 V, low resistors, high capacitors")
        self.assertEqual(words["ff_lowv"], "ff, 125 C, 1.62 V, high resistors, low capacitors")


if __name__ == "__main__":
    unittest.main()
