"""Tests of logic/run_logic.sh: a logic bench that can't run fails (non-zero exit, no figure),
never prints 0. Needs iverilog, as the bench does. Run: python3 -m unittest discover -s tests -v"""
import os
import subprocess
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "logic", "run_logic.sh")


def run(model_text):
    with tempfile.TemporaryDirectory() as d:
        env = dict(os.environ, SIGNOFF_DIR=d)
        model = os.path.join(d, "model.sv")
        if model_text is not None:
            with open(model, "w") as fh:
                fh.write(model_text)
        env["VGA_MODEL"] = model
        p = subprocess.run(["bash", SCRIPT], env=env, capture_output=True, text=True, timeout=300)
        return p.returncode, p.stdout


class RunLogic(unittest.TestCase):
    def test_missing_model_fails(self):
        rc, out = run(None)
        self.assertNotEqual(rc, 0)
        self.assertNotIn("failures", out)

    def test_model_that_does_not_compile_fails(self):
        rc, out = run("module vga_model (input real vinp\nendmodule\n")
        self.assertNotEqual(rc, 0)
        self.assertNotIn("failures", out)

    def test_model_with_another_interface_fails(self):
        # no voutn port: the benches do not elaborate
        rc, out = run("`timescale 1ns/1ps\nmodule vga_model (input real vinp, input real vinn,\n"
                      "  input logic [7:0] s, output real voutp);\nendmodule\n")
        self.assertNotEqual(rc, 0)
        self.assertNotIn("unknown_outputs", out)


if __name__ == "__main__":
    unittest.main()
