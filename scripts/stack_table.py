#!/usr/bin/env python3
"""The stack table: runs build/stack.sp (typed out from cells/*.spice by scripts/gen_stack_deck.py)
through `signoff sim` at the locked corners ss_cold, ff_cold, ss_hot and ff_lowv, prints the
device entries within 100 mV of their edge as docs/stack.md (markdown) on stdout and writes every
entry to build/stack_full.md. Each corner's words (process, temperature, supply, resistors,
capacitors) are read from signoff/corners.toml. Every entry gets a flag:

    UNDER Vdsat   a current-carrying device with |VDS| < |Vdsat| (the review asks for none at
                  ss_hot and ff_lowv)
    low           a current-carrying device with |VDS| - |Vdsat| under 50 mV
    off           a device under 1 uA (a switch or a spare): no current, so no edge

and each corner ends with the list of current-carrying devices under their Vdsat.
Run: make stack (which types out the deck first). Plain python3 (3.11, tomllib).
"""
import os
import subprocess
import sys
import tomllib

CONFIG = "signoff/redfern_vga.toml"
LOCKED = "signoff/corners.toml"
DECK = "build/stack.sp"
CORNERS = ["ss_cold", "ff_cold", "ss_hot", "ff_lowv"]
NEAR = 0.1  # V: the committed table lists a device entry only under this margin; build/ has all
FULL = "build/stack_full.md"
MARGIN = 0.05  # V: a stacked device wants |VDS| >= |Vdsat| + 50 mV
CARRYING = 1e-6  # A: under this |Id| a device is off (a switch, a spare) and has no edge to keep


class StackError(Exception):
    """A run or a log that can't make the table."""


def corner_words(name, path=LOCKED):
    """'ss, -40 C, 1.62 V, high resistors, low capacitors' for a locked corner."""
    with open(path, "rb") as fh:
        corners = {c["name"]: c for c in tomllib.load(fh).get("corner", [])}
    if name not in corners:
        raise StackError(f"{name} is not a corner of {path} ({', '.join(corners)})")
    c = corners[name]
    s = f"{c['process']}, {c['temp']:g} C, {c['vdd']:g} V"
    if "res" in c or "cap" in c:
        s += f", {c.get('res', 'typical')} resistors, {c.get('cap', 'typical')} capacitors"
    return s


def number(text, line):
    try:
        return float(text)
    except ValueError:
        raise StackError(f"not a number {text!r} in: {line}") from None


def parse_log(text):
    """The deck's lines from a run log: ([(point, device, model, id, vgs, vds, vdsat)],
    {(point, node): volts}). A stack or node line that can't be read fails, as does a log with
    none, or with a device or node at one point and not the other."""
    devs, nodes = [], {}
    for line in text.splitlines():
        f = line.strip().split("|")
        if f[0] == "stack":
            if len(f) != 8:
                raise StackError(f"unreadable stack line: {line.strip()}")
            devs.append((f[1], f[2], f[3], *(number(v, line.strip()) for v in f[4:])))
        elif f[0] == "node":
            if len(f) != 4:
                raise StackError(f"unreadable node line: {line.strip()}")
            nodes[(f[1], f[2])] = number(f[3], line.strip())
    if not devs or not nodes:
        raise StackError("the log holds no stack lines")
    listed = {}   # point -> (its devices, its nodes)
    for d in devs:
        listed.setdefault(d[0], (set(), set()))[0].add(d[1])
    for pt, n in nodes:
        listed.setdefault(pt, (set(), set()))[1].add(n)
    first, *rest = sorted(listed)
    for p in rest:
        if listed[p] != listed[first]:
            raise StackError(f"points {first} and {p} list different devices or nodes")
    return devs, nodes


def flag(i, vds, vdsat):
    """(margin in V, flag) of one entry: 'UNDER Vdsat', 'low', 'off' or ''."""
    margin = abs(vds) - abs(vdsat)
    if margin >= MARGIN:
        return margin, ""
    if abs(i) < CARRYING:
        return margin, "off"
    return margin, ("UNDER Vdsat" if margin < 0 else "low")


def run(corner):
    if not os.path.isfile(DECK):
        raise StackError(f"no {DECK}: make stack types it out (scripts/gen_stack_deck.py)")
    r = subprocess.run(["signoff", "sim", CONFIG, "stack", "--corner", corner, "--schematic"],
                       capture_output=True, text=True)
    log = f"build/signoff/redfern_vga.sim.stack/spec/stack/{corner}/run.log"
    if r.returncode != 0:  # a log left by an earlier run must not stand in for this one
        raise StackError(f"signoff sim failed at {corner} (exit {r.returncode}):\n{r.stdout}\n{r.stderr}")
    try:
        with open(log) as fh:
            text = fh.read()
    except OSError:
        raise StackError(f"no run log at {log}:\n{r.stdout}\n{r.stderr}") from None
    try:
        return parse_log(text)
    except StackError as e:
        raise StackError(f"{log}: {e}") from None


def section(corner, words, devs, nodes):
    """(lines of the near-edge table, lines of the full table) of one corner."""
    part = [f"## {corner}: {words}", "", "Nodes (V):", "", "| node | idle | peak |", "|---|---|---|"]
    for n in sorted({n for (_, n) in nodes}):
        part.append(f"| {n} | {nodes.get(('idle', n), float('nan')):.3f} | "
                    f"{nodes.get(('peak', n), float('nan')):.3f} |")
    part += ["", "| point | device | model | Id (uA) | VGS | VDS | Vdsat | margin (mV) | flag |",
             "|---|---|---|---|---|---|---|---|---|"]
    rows_full, rows_near, under, low, off = [], [], [], 0, 0
    for pt, dev, model, i, vgs, vds, vdsat in devs:
        margin, f = flag(i, vds, vdsat)
        shown = {"UNDER Vdsat": "**UNDER Vdsat**", "low": "**low**"}.get(f, f)
        if f == "UNDER Vdsat":
            under.append(f"{dev} ({pt}, {margin * 1e3:.0f} mV)")
        low += f == "low"
        off += f == "off"
        row = (f"| {pt} | {dev} | {model.replace('sky130_fd_pr__', '')} | {abs(i) * 1e6:.1f} | "
               f"{abs(vgs):.3f} | {abs(vds):.3f} | {abs(vdsat):.3f} | {margin * 1e3:.0f} | {shown} |")
        rows_full.append(row)
        if margin < NEAR:
            rows_near.append(row)
    verdict = (f"Current-carrying device entries under their Vdsat at {corner}: "
               + (f"{len(under)}: " + "; ".join(under) if under else "none") + ".")
    counts = (f"{len(under)} under Vdsat, {low} low (under {MARGIN * 1e3:.0f} mV), {off} off "
              f"(under {CARRYING * 1e6:g} uA), of {len(devs)} device entries at {corner}")
    full = part + rows_full + ["", counts + ".", "", verdict, ""]
    near = part + rows_near + ["", f"{len(rows_near)} of {len(devs)} device entries within "
                               f"{NEAR * 1e3:.0f} mV of their edge; {counts}.", "", verdict, ""]
    return near, full


def main():
    head = ["# Stack table (schematic view)", "",
            "Generated by `make stack` (scripts/stack_table.py) from `signoff sim signoff/redfern_vga.toml "
            "stack --corner CORNER --schematic`, build/stack.sp (typed out from cells/*.spice by "
            "scripts/gen_stack_deck.py): the whole channel at code 0 from its "
            "operating point, idle (inputs at 0.9 V) and at the positive peak of a 0.5 Vppd output (DC "
            "inputs 1.025 V / 0.775 V: conveyor P at its peak, conveyor N at its trough). Schematic view "
            "with estimated wire loads, not extracted.",
            f"Flags: **UNDER Vdsat** where a device carrying at least {CARRYING * 1e6:g} uA has "
            f"|VDS| < |Vdsat|; **low** where its |VDS| - |Vdsat| < {MARGIN * 1e3:.0f} mV; off where it "
            f"carries under {CARRYING * 1e6:g} uA (no edge to keep). Diodes and the bias cell's "
            "level-shift devices are listed with the rest."]
    short = head + [f"This table lists only the device entries within {NEAR * 1e3:.0f} mV of their edge; "
                    f"`make stack` writes every entry to `{FULL}`.", ""]
    full = head + [""]
    try:
        for corner in CORNERS:
            words = corner_words(corner)
            near, every = section(corner, words, *run(corner))
            short += near
            full += every
    except (StackError, OSError) as e:
        sys.exit(f"stack_table: {e}")
    os.makedirs(os.path.dirname(FULL), exist_ok=True)
    with open(FULL, "w") as fh:
        fh.write("\n".join(full) + "\n")
    print("\n".join(short))


if __name__ == "__main__":
    main()
