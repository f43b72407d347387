#!/usr/bin/env python3
"""redfern-vga flow figures: the decoder's stock-flow run read into the flow bench's figures.

    python3 flow/flow_figures.py --route-log LOG --slow REPORT --slow-lib NAME
                                 --fast REPORT --fast-lib NAME

LOG is the flow's detailed-route log (5_2_route.log); each REPORT is what flow/slack.tcl printed
in an OpenROAD session on 6_final.odb with that corner's Liberty (NAME, the file's name, which
the report must name). Prints, as "name = value":
  drc_violations      the last `[INFO DRT-0199] Number of violations = N.` of the route log
  antenna_violations  the last `[INFO ANT-0002] Found N net violations.` of the route log
  violations          their sum
  setup_slow_ns, hold_slow_ns, setup_fast_ns, hold_fast_ns  worst slack of each check
  slack_slow_ns, slack_fast_ns  the worse of setup and hold at that corner
A missing file or line, a line that does not parse, a report of the wrong corner, an endpoint
missing from a check or a worst slack that is not the least of its endpoints' raises FlowError
(exit 1): the bench then fails, it never prints 0.
"""
import argparse
import math
import os
import re
import sys

OUTPUTS = [f"S{k}" for k in range(8)] + [f"SB{k}" for k in range(8)]

DRT_RE = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
ANT_RE = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$")
WORST_RE = re.compile(r"^worst slack (max|min) (\S+)\s*$")
ENDPOINT_RE = re.compile(r"^(\S+) \((output|input|internal pin)\)\s+(\S+)\s+(\S+)\s+(\S+) \((MET|VIOLATED)\)\s*$")


class FlowError(Exception):
    """A figure that cannot be read from the flow's logs and reports."""


def read_text(path):
    if not path or not os.path.isfile(path):
        raise FlowError(f"missing file {path}")
    with open(path, errors="replace") as fh:
        return fh.read()


def number(field, where):
    try:
        v = float(field)
    except ValueError:
        raise FlowError(f"{where}: not a number: {field!r}") from None
    if math.isnan(v) or math.isinf(v):
        raise FlowError(f"{where}: {field}")
    return v


def last_count(text, pattern, tag, where="route log"):
    """The count N of the last line carrying TAG; every line carrying TAG must match PATTERN."""
    found = None
    for n, line in enumerate(text.splitlines(), start=1):
        if tag not in line:
            continue
        m = pattern.match(line.strip())
        if not m:
            raise FlowError(f"{where}:{n}: unparsed {tag} line: {line.strip()!r}")
        found = int(m.group(1))
    if found is None:
        raise FlowError(f"{where}: no {tag} line")
    return found


def route_violations(text):
    """Routing violations: the last DRT-0199 line (the detailed router's final iteration)."""
    return last_count(text, DRT_RE, "DRT-0199")


def antenna_violations(text):
    """Antenna violations: nets reported by the last ANT-0002 line."""
    return last_count(text, ANT_RE, "ANT-0002")


def read_slack_report(text, lib_name, outputs=OUTPUTS, where="slack report"):
    """{'setup': ns, 'hold': ns} from one run of flow/slack.tcl at the corner of LIB_NAME.

    The report must name LIB_NAME, hold one worst slack for each check, list every one of
    OUTPUTS as an endpoint of each check, and its worst slack must be the least endpoint slack.
    """
    lines = [ln.rstrip() for ln in text.splitlines()]
    if "slack.tcl done" not in lines:
        raise FlowError(f"{where}: the session did not finish (no 'slack.tcl done')")
    libs = [ln.split(None, 1)[1] for ln in lines if ln.startswith("liberty ")]
    if libs != [lib_name]:
        raise FlowError(f"{where}: Liberty {libs}, expected [{lib_name!r}]")
    worst = {}
    for ln in lines:
        m = WORST_RE.match(ln)
        if ln.startswith("worst slack") and not m:
            raise FlowError(f"{where}: unparsed line {ln!r}")
        if m:
            if m.group(1) in worst:
                raise FlowError(f"{where}: two 'worst slack {m.group(1)}' lines")
            worst[m.group(1)] = number(m.group(2), where)
    for check in ("max", "min"):
        if check not in worst:
            raise FlowError(f"{where}: no 'worst slack {check}' line")
    endpoints = {"max": {}, "min": {}}
    section = None
    for ln in lines:
        if ln in ("endpoints max", "endpoints min"):
            section = ln.split()[1]
            continue
        if ln == "slack.tcl done":
            section = None
            continue
        if section is None:
            continue
        m = ENDPOINT_RE.match(ln.strip())
        if m:
            slack = number(m.group(5), where)
            if (slack < 0) != (m.group(6) == "VIOLATED"):
                raise FlowError(f"{where}: slack and verdict disagree: {ln!r}")
            endpoints[section][m.group(1)] = slack
        elif "(output)" in ln or "(MET)" in ln or "(VIOLATED)" in ln:
            raise FlowError(f"{where}: unparsed endpoint line {ln!r}")
    for check in ("max", "min"):
        missing = [o for o in outputs if o not in endpoints[check]]
        if missing:
            raise FlowError(f"{where}: outputs with no {check} path: {' '.join(missing)}")
        least = min(endpoints[check].values())
        if abs(least - worst[check]) > 1e-3:
            raise FlowError(f"{where}: worst slack {check} {worst[check]} is not the least "
                            f"endpoint slack {least}")
    return {"setup": worst["max"], "hold": worst["min"]}


def figures(route_log, slow, fast):
    """Figures in print order, from the texts of the route log and the two slack reports
    (each a (text, Liberty name) pair)."""
    drc = route_violations(route_log)
    ant = antenna_violations(route_log)
    s = read_slack_report(slow[0], slow[1], where="slow report")
    f = read_slack_report(fast[0], fast[1], where="fast report")
    return [
        ("setup_slow_ns", s["setup"]), ("hold_slow_ns", s["hold"]),
        ("setup_fast_ns", f["setup"]), ("hold_fast_ns", f["hold"]),
        ("slack_slow_ns", min(s["setup"], s["hold"])),
        ("slack_fast_ns", min(f["setup"], f["hold"])),
        ("drc_violations", drc), ("antenna_violations", ant),
        ("violations", drc + ant),
    ]


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--route-log", required=True)
    ap.add_argument("--slow", required=True)
    ap.add_argument("--slow-lib", required=True)
    ap.add_argument("--fast", required=True)
    ap.add_argument("--fast-lib", required=True)
    a = ap.parse_args(argv)
    try:
        out = figures(read_text(a.route_log), (read_text(a.slow), a.slow_lib),
                      (read_text(a.fast), a.fast_lib))
    except FlowError as e:
        print(f"flow_figures.py: {e}", file=sys.stderr)
        return 1
    for name, value in out:
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
