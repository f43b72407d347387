#!/usr/bin/env python3
"""redfern-vga logic figures: the figures of one Icarus bench's output, checked before printing.

    python3 logic/logic_figures.py LOG MARKER NAME[=COUNT] ...

LOG is what vvp printed for one bench (logic/logic_tb.sv or logic/reset_tb.sv); MARKER is the
bench's last line ("logic_tb done"). Each NAME must appear exactly once as "NAME = integer"
(NAME=COUNT: and equal COUNT, for a count of checks that a bench must have made); the other
"name = number" lines (gain_c3_db) pass through. Prints every figure line, required ones last.
A missing log or marker, a required figure missing, repeated or not an integer, a count that
differs, or an unparsed figure line raises LogicError (exit 1): the bench then fails, it never
prints 0.
"""
import math
import os
import re
import sys

FIGURE_RE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


class LogicError(Exception):
    """A figure that cannot be read from a bench's output."""


def parse_required(specs):
    """[(name, count or None)] from NAME or NAME=COUNT arguments."""
    out = []
    for s in specs:
        name, _, count = s.partition("=")
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
            raise LogicError(f"bad figure name {s!r}")
        if count:
            try:
                out.append((name, int(count)))
            except ValueError:
                raise LogicError(f"bad count in {s!r}") from None
        else:
            out.append((name, None))
    if not out:
        raise LogicError("no figure asked for")
    return out


def read_figures(text, marker, required):
    """[(name, value text)] in print order: the pass-through figures, then the required ones."""
    lines = [ln.strip() for ln in text.splitlines()]
    if marker not in lines:
        raise LogicError(f"the bench did not finish (no {marker!r} line)")
    found = {}
    extra = []
    names = {n for n, _ in required}
    for ln in lines:
        if " = " not in ln:
            continue
        m = FIGURE_RE.match(ln)
        if not m:
            raise LogicError(f"unparsed figure line {ln!r}")
        name, value = m.groups()
        try:
            v = float(value)
        except ValueError:
            raise LogicError(f"{name}: not a number: {value!r}") from None
        if math.isnan(v) or math.isinf(v):
            raise LogicError(f"{name} = {value}")
        if name in names:
            if name in found:
                raise LogicError(f"{name} printed twice")
            if not re.fullmatch(r"-?\d+", value):
                raise LogicError(f"{name}: not an integer: {value!r}")
            found[name] = int(value)
        else:
            extra.append((name, value))
    for name, count in required:
        if name not in found:
            raise LogicError(f"no {name} line")
        if count is not None and found[name] != count:
            raise LogicError(f"{name} = {found[name]}, the bench must make {count}")
    return extra + [(n, str(found[n])) for n, _ in required]


def main(argv):
    if len(argv) < 3:
        print("usage: logic_figures.py LOG MARKER NAME[=COUNT] ...", file=sys.stderr)
        return 2
    path, marker = argv[0], argv[1]
    try:
        if not os.path.isfile(path):
            raise LogicError(f"missing log {path}")
        with open(path, errors="replace") as fh:
            text = fh.read()
        figs = read_figures(text, marker, parse_required(argv[2:]))
    except LogicError as e:
        print(f"logic_figures.py: {path}: {e}", file=sys.stderr)
        return 1
    for name, value in figs:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
