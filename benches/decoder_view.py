#!/usr/bin/env python3
"""redfern-vga decoder_view: the decoder's logic view against the transistor cell at every code.

Run by signoff as a command bench (cell decoder), at every corner, from the project's root:

1. Icarus runs the view (rtl/decoder.sv) under benches/decoder_view_tb.sv, which prints its truth
   table, one line a code.
2. ngspice runs benches/decoder_view.sp in $SIGNOFF_DIR: the transistor decoder
   (cells/decoder.spice, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST), fed from {vdd}, its pins
   through 100 ohm with 1 ns edges, codes 0..7 and back to 0, each output loaded by kit gates of
   the array's widths on it.
3. Each output is read 19 ns into each code (settled: the cell settles in a few ns) and held
   against the rail that the view gives: a mismatch is an output not within 10% of VDD of it.

Prints `view_mismatches = N` (of 9 codes x 16 outputs) and `outputs_compared = 144`. A missing
tool, a compile or simulation error, a truth table with an unknown bit or a missing line, or a
missing or garbled data file exits non-zero: the bench then fails, it never reads 0.
"""
import os
import string
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
from measure import MeasureError, interp, read_real  # noqa: E402

VIEW = os.path.join(ROOT, "rtl", "decoder.sv")
VIEW_TB = os.path.join(HERE, "decoder_view_tb.sv")
DECK = os.path.join(HERE, "decoder_view.sp")

T_CODE = 20e-9          # one code lasts 20 ns in the deck
T_READ = 19e-9          # read each output 19 ns into its code
SEQUENCE = [0, 1, 2, 3, 4, 5, 6, 7, 0]   # the deck's codes in turn
TOLERANCE = 0.10        # share of VDD an output may be from its rail
OUTPUTS = [f"s{j}" for j in range(8)] + [f"sb{j}" for j in range(8)]


def parse_truth_table(text):
    """{code: {output name: 0 or 1}} from the view bench's lines `code K S b7..b0 SB b7..b0`.

    Every code 0..7 must appear once with only 0 and 1, and the bench must have printed `done`.
    """
    table = {}
    done = False
    for line in text.splitlines():
        f = line.split()
        if not f:
            continue
        if f == ["done"]:
            done = True
            continue
        if f[0] != "code":
            continue
        if len(f) != 6 or f[2] != "S" or f[4] != "SB":
            raise MeasureError(f"unparsed view line: {line!r}")
        try:
            k = int(f[1])
        except ValueError:
            raise MeasureError(f"unparsed view line: {line!r}") from None
        if k not in range(8) or k in table:
            raise MeasureError(f"code {k} out of range or repeated: {line!r}")
        s, sb = f[3], f[5]
        if len(s) != 8 or len(sb) != 8 or set(s + sb) - {"0", "1"}:
            raise MeasureError(f"code {k}: outputs not all 0 or 1: {line!r}")
        row = {}
        for j in range(8):          # printed MSB first: bit j is character 7 - j
            row[f"s{j}"] = int(s[7 - j])
            row[f"sb{j}"] = int(sb[7 - j])
        table[k] = row
    if not done:
        raise MeasureError("the view bench did not finish (no 'done' line)")
    if sorted(table) != list(range(8)):
        raise MeasureError(f"the view bench printed codes {sorted(table)}, not 0..7")
    return table


def count_mismatches(table, t, levels, vdd, sequence=SEQUENCE):
    """Outputs whose level, read T_READ into each code of SEQUENCE, is not within TOLERANCE * vdd
    of the rail the view gives. Returns (mismatches, compared, list of (code, output, volts))."""
    if vdd <= 0:
        raise MeasureError(f"supply {vdd} V")
    bad = []
    compared = 0
    for i, code in enumerate(sequence):
        tr = i * T_CODE + T_READ
        for name in OUTPUTS:
            if name not in levels:
                raise MeasureError(f"no vector for {name} in the transistor run")
            v = interp(t, levels[name], tr)
            rail = vdd * table[code][name]
            compared += 1
            if abs(v - rail) > TOLERANCE * vdd:
                bad.append((code, name, v))
    return len(bad), compared, bad


def run(cmd, cwd, what):
    try:
        p = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        raise MeasureError(f"{what}: {cmd[0]} not found") from None
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{what}: timed out") from None
    if p.returncode != 0:
        raise MeasureError(f"{what}: exit {p.returncode}\n{p.stdout[-2000:]}\n{p.stderr[-2000:]}")
    return p.stdout + p.stderr


def view_table(d):
    vvp = os.path.join(d, "decoder_view.vvp")
    run(["iverilog", "-g2012", "-Wall", "-o", vvp, VIEW, VIEW_TB], d, "iverilog")
    out = run(["vvp", "-n", vvp], d, "vvp")
    with open(os.path.join(d, "decoder_view_icarus.log"), "w") as fh:
        fh.write(out)
    return parse_truth_table(out)


def transistor_levels(d):
    env = {k: os.environ.get(k) for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")}
    for k, v in env.items():
        if not v or not os.path.isfile(v):
            raise MeasureError(f"${k} is not a file")
    env["SIGNOFF_DIR"] = d
    with open(DECK) as fh:
        deck = string.Template(fh.read()).substitute(env)
    path = os.path.join(d, "decoder_view.sp")
    with open(path, "w") as fh:
        fh.write(deck)
    data = os.path.join(d, "decoder_view.txt")
    if os.path.exists(data):
        os.remove(data)
    out = run(["ngspice", "-b", path], d, "ngspice")
    with open(os.path.join(d, "decoder_view_ngspice.log"), "w") as fh:
        fh.write(out)
    low = out.lower()
    for sign in ("error", "timestep too small", "singular matrix"):
        if sign in low:
            raise MeasureError(f"ngspice: '{sign}' in its output (decoder_view_ngspice.log)")
    if "decoder_view_done" not in out:
        raise MeasureError("ngspice did not reach the end of the deck")
    t, vecs = read_real(data)
    levels = {}
    for name, col in vecs.items():
        key = name.lower()
        if key.startswith("v(") and key.endswith(")"):
            key = key[2:-1]
        levels[key] = col
    return t, levels


def main():
    d = os.environ.get("SIGNOFF_DIR")
    try:
        if not d or not os.path.isdir(d):
            raise MeasureError("SIGNOFF_DIR is not a folder")
        vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
        if not vdd > 0:
            raise MeasureError("SIGNOFF_VDD is not set")
        table = view_table(d)
        t, levels = transistor_levels(d)
        n, compared, bad = count_mismatches(table, t, levels, vdd)
    except MeasureError as e:
        print(f"decoder_view.py: {e}", file=sys.stderr)
        return 1
    for code, name, v in bad:
        print(f"mismatch: code {code} {name.upper()} at {v:.3f} V, view {table[code][name]}")
    print(f"outputs_compared = {compared}")
    print(f"view_mismatches = {n}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
