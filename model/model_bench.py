#!/usr/bin/env python3
"""redfern-vga: the model's command bench (signoff bench `model`).

At one corner, in $SIGNOFF_DIR, one ngspice process at a time (one thread each):
  1. the block benches benches/zload.sp, benches/ccii.sp, benches/rx_array.sp and
     benches/outbuf.sp, as they are, with `.include $SIGNOFF_HEADER` (the corner's models and
     .params) and `.include $SIGNOFF_NETLIST` (the leaf cells, the drawn ones as extracted) in
     place of their own cell and model includes; then benches/ccii_hd3.sp, the conveyor at code
     7 and full output at 1 MHz, with its load, drive and Z level set from the first four;
  2. the model's parameters derived from the figures those benches print (derive_params and
     conveyor_hd3_params; no parameter comes from the channel), written to model_params.txt;
  3. the model (model/vga_model.sv) in Icarus at every code: a 10 mV differential sine at 1 MHz,
     its gain from the fundamental (model/tb_model_tone.sv); and at code 7 a sine that gives
     0.5 Vppd out, its HD3 (model_hd3_c7_dbc);
  4. the transistor channel's AC gain at every code (benches/gain.sp with the same header and
     netlist; the gain at 1 MHz as benches/measure.py computes it);
and prints, as "name = value": gain_err_db (the largest |model - transistor| over codes 0..7),
the gains per code, gain_nom_err_db (the model's own largest |gain - 3k dB|), the error budget
per code in dB, the HD3 budget at 0.5 Vppd out, and every derived parameter. Any failed
simulation, missing figure or garbled file ends it with a message on stderr and exit status 1.

`python3 model/model_bench.py ccii_hd3` (the post of signoff's bench ccii_hd3) prints the
conveyor's cubic from $SIGNOFF_DIR/ccii_hd3.txt alone.
"""
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402  (benches/measure.py: reading wrdata files, gain at 1 MHz)

CODES = range(8)


class BenchError(Exception):
    """A simulation that failed, or a figure that is missing or not a number."""


# ---------------------------------------------------------------- decks

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I | re.M)
INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+(\S+)(.*)$", re.I)


def subckt_names(text):
    return {m.group(1).lower() for m in SUBCKT.finditer(text)}


def make_deck(bench_text, header, netlist, root, netlist_text):
    """A block or channel bench with the run's header and netlist in place of its own includes.

    The title line stays first; `.include header` and `.include netlist` follow it. Of the bench's
    own includes, a model library (.lib, or a file of the kit) is dropped (the header has the
    corner's models), a file that defines a subcircuit the netlist defines is dropped (the netlist
    has the cell), and any other project file (the top-level wiring, the benches' shared
    surroundings) is kept with its path made absolute. A project include that does not exist
    fails.
    """
    lines = bench_text.splitlines()
    if not lines:
        raise BenchError("empty bench")
    cells = subckt_names(netlist_text)
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for ln in lines[1:]:
        m = INCLUDE.match(ln)
        if not m:
            out.append(ln)
            continue
        kind, path = m.group(1).lower(), m.group(2).strip("'\"")
        if kind == "lib" or "libs.tech" in path or "libs.ref" in path:
            continue
        full = path if os.path.isabs(path) else os.path.join(root, path)
        if not os.path.isfile(full):
            raise BenchError(f"the bench includes {path}, which does not exist")
        with open(full) as fh:
            inc = fh.read()
        defined = subckt_names(inc)
        if defined and defined <= cells:
            continue
        if defined & cells:
            raise BenchError(f"{path} defines some of the netlist's cells and more: "
                             f"{sorted(defined & cells)}")
        out.append(f".include {full}")
    return "\n".join(out) + "\n"


def set_param(deck, name, value):
    """The deck with its own `.param NAME = ...` line set to value; fails if it has none."""
    pat = re.compile(rf"^\.param\s+{re.escape(name)}\s*=.*$", re.M | re.I)
    if len(pat.findall(deck)) != 1:
        raise BenchError(f"the bench has no single .param {name} line to set")
    return pat.sub(f".param {name} = {value:.6g}", deck)


def rz_device(netlist_text):
    """The Z load of benches/ccii_hd3.sp: zload's Rz device (XRZP) as the run's netlist has it.

    Returns the device's model and parameters ("sky130_fd_pr__res_high_po_5p73 l=16.35"), so that
    the bench loads Z with the very resistor the channel's Z sees; fails unless the zload
    subcircuit holds exactly one XRZP line with three nodes, a model and parameters.
    """
    body = re.search(r"(?ims)^\.subckt\s+zload\b.*?^\.ends\b", netlist_text)
    if not body:
        raise BenchError("the netlist has no zload subcircuit")
    lines = [ln.split() for ln in body.group(0).splitlines() if re.match(r"(?i)^xrzp\s", ln)]
    if len(lines) != 1 or len(lines[0]) < 6:
        raise BenchError("zload has no single XRZP line of the form XRZP n1 n2 body model params")
    return " ".join(lines[0][4:])


def set_device(deck, name, device):
    """The deck with its instance NAME's model and parameters replaced (nodes kept); fails
    unless the deck has exactly one such instance with three nodes."""
    pat = re.compile(rf"(?im)^({re.escape(name)}\s+\S+\s+\S+\s+\S+)\s+.*$")
    if len(pat.findall(deck)) != 1:
        raise BenchError(f"the bench has no single {name} line with three nodes")
    return pat.sub(lambda mm: f"{mm.group(1)} {device}", deck)


ERROR_LINE = re.compile(r"(^|\s)(error|fatal)\b|could not find|unknown subckt|"
                        r"timestep too small|singular matrix|Transient op started", re.I)


def check_log(text):
    """Fail on any ngspice error line (a voided run), and on a transient operating point."""
    for ln in text.splitlines():
        if ERROR_LINE.search(ln) and "reltol" not in ln:
            raise BenchError(f"ngspice: {ln.strip()}")


def run_ngspice(name, deck, workdir):
    """Run one deck in its own folder; return its output. Fails on a non-zero exit or an error."""
    os.makedirs(workdir, exist_ok=True)
    with open(os.path.join(workdir, ".spiceinit"), "w") as fh:
        fh.write("set num_threads=1\n")
    path = os.path.join(workdir, f"{name}.sp")
    with open(path, "w") as fh:
        fh.write(deck)
    log = os.path.join(workdir, f"{name}.log")
    with open(log, "w") as fh:
        rc = subprocess.call(["ngspice", "-b", path], cwd=workdir, stdout=fh,
                             stderr=subprocess.STDOUT)
    with open(log) as fh:
        text = fh.read()
    if rc != 0:
        raise BenchError(f"{name}: ngspice exited {rc} ({log})")
    check_log(text)
    return text


# ---------------------------------------------------------------- figures

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def parse_figures(text, names):
    """The figures `names` from ngspice's output, "name = value" lines.

    Each must appear, be a finite number and, where it appears more than once, have one value.
    """
    found = {}
    for ln in text.splitlines():
        m = FIGURE.match(ln)
        if not m or m.group(1) not in names:
            continue
        key, field = m.group(1), m.group(2)
        try:
            v = float(field)
        except ValueError:
            raise BenchError(f"{key} = {field!r} is not a number") from None
        if not math.isfinite(v):
            raise BenchError(f"{key} = {field}")
        if key in found and found[key] != v:
            raise BenchError(f"{key} printed twice with different values")
        found[key] = v
    missing = [n for n in names if n not in found]
    if missing:
        raise BenchError(f"missing figures: {', '.join(missing)}")
    return found


CCII = ["vxvy_open", "rx_ohm", "izix_c0", "izix_c7", "off_x0_mv", "off_p125_mv",
        "off_m125_mv", "bw_c7_mhz"]
RX = [f"r{k}_ohm" for k in CODES] + [f"rf{k}_ohm" for k in CODES] + ["kelvin_err_pct",
                                                                     "xhead_mv"]
ZLOAD = ["rz_diff_ohm", "vocm_v", "vz_dc_v"]
OUTBUF = ["gain_1mhz", "gain_lo", "gain_hi"]


def bench_constants(ccii_text, outbuf_text):
    """The loads and levels that the block benches apply, read from the decks themselves.

    ccii.sp: RLC (the code-0 load on X, to 0.9 V) and RLD (the code-7 load), the current of IXE
    (forced out of X for off_p125_mv). outbuf.sp: the output levels of vin_lo and vin_hi about
    the bias point of vin_mid.
    """
    def value(pattern, text, what):
        m = re.search(pattern, text, re.M)
        if not m:
            raise BenchError(f"cannot find {what} in the bench")
        return spice_number(m.group(1))
    c = {
        "rl0": value(r"^RLC\s+\S+\s+\S+\s+(\S+)", ccii_text, "RLC"),
        "rl7": value(r"^RLD\s+\S+\s+\S+\s+(\S+)", ccii_text, "RLD"),
        "ix": value(r"^IXE\s+xe\s+0\s+(\S+)", ccii_text, "IXE"),
        "out_mid": value(r"vin_mid when v\(out\)=(\S+)", outbuf_text, "vin_mid"),
        "out_lo": value(r"vin_lo when v\(out\)=(\S+)", outbuf_text, "vin_lo"),
        "out_hi": value(r"vin_hi when v\(out\)=(\S+)", outbuf_text, "vin_hi"),
    }
    if abs((c["out_hi"] - c["out_mid"]) - (c["out_mid"] - c["out_lo"])) > 1e-9:
        raise BenchError("outbuf.sp's gain_lo and gain_hi levels are not symmetric")
    return c


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
          "g": 1e9}


def spice_number(field):
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", field.strip(), re.I)
    if not m:
        raise BenchError(f"not a SPICE number: {field!r}")
    return float(m.group(1)) * SUFFIX.get((m.group(2) or "").lower(), 1.0)


# ---------------------------------------------------------------- the conveyor's cubic

HD3_F0 = 1e6        # the tone of benches/ccii_hd3.sp
HD3_CYCLES = 10     # whole cycles analysed, the last of the record
OUT_PEAK = 0.125    # V a side: 0.5 Vppd differential out


def cubic_of(t, v, f0, t0, t1):
    """The cubic k of v over [t0, t1), a whole number of cycles of f0.

    For v = u + k u^3 with u = A cos(w t + phi), the fundamental is A e^{j phi} (plus 3 k A^3/4
    e^{j phi}) and the third harmonic k A^3/4 e^{j 3 phi}: k = 4 P3 / P1^3, complex (a cubic with
    memory turns the harmonic's phase; a static one leaves k real). Returns (k, |P1|, |P3|).
    benches/measure.py's tone() fails on a window that is not whole cycles or outside the data.
    """
    p1 = measure.tone(t, v, f0, t0, t1)
    p3 = measure.tone(t, v, 3 * f0, t0, t1)
    if abs(p1) <= 0:
        raise BenchError("no fundamental")
    return 4 * p3 / p1 ** 3, abs(p1), abs(p3)


def ccii_hd3_figures(path, f0=HD3_F0, cycles=HD3_CYCLES):
    """The conveyor's cubic from benches/ccii_hd3.sp's record (vz, ix against time).

    The last `cycles` whole cycles of the record, with at least one cycle before them. k3x and
    k3xq are the real and imaginary parts of 4 P3 / P1^3 of vz, the Z excursion a side, per V^2;
    the X current's own cubic (ix) is given per V^2 of the same excursion (scaled by
    |P1(vz)| / |P1(ix)|), to show which part the X loop makes and which the Z side.
    """
    t, tab = measure.read_real(path)
    for name in ("vz", "ix"):
        if name not in tab:
            raise BenchError(f"{path} lacks {name}")
    t0, t1 = measure.last_cycles(t, f0, cycles)
    if t0 < t[0] + 1 / f0:
        raise BenchError(f"{path}: the record is too short for {cycles} cycles after one to settle")
    kz, a1, a3 = cubic_of(t, tab["vz"], f0, t0, t1)
    kx, i1, i3 = cubic_of(t, tab["ix"], f0, t0, t1)
    kx = kx * (i1 / a1) ** 2
    return {"k3x_per_v2": kz.real, "k3xq_per_v2": kz.imag, "vz_pk_v": a1,
            "hd3_z_dbc": 20 * math.log10(max(a3, 1e-30) / a1), "ix_pk_ua": i1 * 1e6,
            "k3x_ix_per_v2": kx.real, "k3xq_ix_per_v2": kx.imag}


def conveyor_hd3_params(hx, target_u=None, tol=0.1):
    """k3x_per_v2 and k3xq_per_v2 from ccii_hd3_figures, for the parameter file.

    The model takes the whole complex cubic: k3x (in phase) as a static cubic, k3xq (in
    quadrature at 1 MHz, the X loop's share, suppressed less as its gain falls) as a cubic of
    the derivative (model/vga_model.sv). With target_u, the bench's Z excursion must come
    within tol of it (the cubic is taken at the level the channel reaches).
    """
    if target_u is not None and abs(hx["vz_pk_v"] / target_u - 1) > tol:
        raise BenchError(f"ccii_hd3: Z swung {hx['vz_pk_v']:.4g} V a side, the channel "
                         f"{target_u:.4g} V")
    return {"k3x_per_v2": hx["k3x_per_v2"], "k3xq_per_v2": hx["k3xq_per_v2"]}


def code_scale(p, legs):
    """The conveyor's cubic at a set of legs against code 7: (R_7 + 2 r_x) / (R_eq + 2 r_x),
    R_eq the parallel resistance of the legs (0 for none)."""
    g = sum(1.0 / p[f"rk{k}_ohm"] for k in legs)
    if g == 0:
        return 0.0
    return (p["rk7_ohm"] + 2 * p["r_x_ohm"]) * g / (1 + 2 * p["r_x_ohm"] * g)


def hd3_eq(p, legs, u, which="all"):
    """HD3 (dBc) of the model's cubic at a per-side Z amplitude u (the pole and clip aside).

    k = k3 + s (k3x + j k3xq), s = code_scale; HD3 = |k| u^2/4 / |1 + (3 Re k + j Im k) u^2/4|.
    which: "all", "buf" (k3 alone) or "ccii" (the conveyor's alone).
    """
    s = code_scale(p, legs)
    kb = p["k3_per_v2"] if which in ("all", "buf") else 0.0
    kc = s * complex(p["k3x_per_v2"], p["k3xq_per_v2"]) if which in ("all", "ccii") else 0j
    k = kb + kc
    fund = abs(1 + (3 * k.real + 1j * k.imag) * u * u / 4)
    return 20 * math.log10(max(abs(k) * u * u / 4 / fund, 1e-30))


# ---------------------------------------------------------------- the derivation

def derive_params(cc, rx, zl, ob, const):
    """The model's parameters from the block benches' figures (see model/vga_model.sv).

    cc, rx, zl, ob: the figures of ccii, rx_array, zload and outbuf; const: bench_constants.
      alpha  = vxvy_open                     conveyor voltage transfer, X open, 1 MHz
      r_x    = rx_ohm                        X resistance (10 kHz)
      R_k    = rK_ohm                        resistance between the sensed leg ends
      R_f,k  = rfK_ohm                       force gate
      g_x, b from the current transfer at the bench's two loads R_L0, R_L7 on X:
             izix = b + g_x R_L              (M6 copies the current of X's own conductance)
      R_z    = rz_diff_ohm / (2 A_buf)       Z load per side as the zload bench sees it
      A_buf  = gain_1mhz
      k3     = A_buf (gain_hi + gain_lo - 2 gain_1mhz) / (6 h^2), h the bench's output step:
             v_out = A_buf (u + k3 u^3) has the slope A_buf (1 + 3 k3 u^2), u = v_out / A_buf
      k3x, k3xq (conveyor_hd3_params, from benches/ccii_hd3.sp, added by the caller)
      fp     = bw_c7_mhz                     the conveyor's closed-loop bandwidth at code 7
      vos    = 0                             the two cores' systematic offsets (off_x0_mv,
                                             one core) are alike and cancel
      vclip  = 0.125 V + xhead_mv            the leg end's room at code 0, full current
      vocm   = vocm_v                        the zload bench's output common mode
    """
    p = {}
    p["alpha"] = cc["vxvy_open"]
    p["r_x_ohm"] = cc["rx_ohm"]
    rl0, rl7 = const["rl0"], const["rl7"]
    if rl0 == rl7:
        raise BenchError("the ccii bench's two loads are equal: no slope")
    p["gx_s"] = (cc["izix_c0"] - cc["izix_c7"]) / (rl0 - rl7)
    p["b0"] = cc["izix_c7"] - p["gx_s"] * rl7
    p["abuf"] = ob["gain_1mhz"]
    p["rz_ohm"] = zl["rz_diff_ohm"] / (2.0 * ob["gain_1mhz"])
    h = const["out_hi"] - const["out_mid"]
    p["k3_per_v2"] = ob["gain_1mhz"] * (ob["gain_hi"] + ob["gain_lo"] - 2 * ob["gain_1mhz"]) \
        / (6.0 * h * h)
    p["fp_hz"] = cc["bw_c7_mhz"] * 1e6
    p["vos_v"] = 0.0
    p["vclip_v"] = 0.125 + rx["xhead_mv"] / 1e3
    p["vocm_v"] = zl["vocm_v"]
    for k in CODES:
        p[f"rk{k}_ohm"] = rx[f"r{k}_ohm"]
    for k in CODES:
        p[f"rf{k}_ohm"] = rx[f"rf{k}_ohm"]
    for name in ("alpha", "abuf", "rz_ohm", "fp_hz", "vclip_v") + tuple(f"rk{k}_ohm" for k in CODES):
        if not p[name] > 0:
            raise BenchError(f"derived {name} = {p[name]} is not positive")
    return p


def beta(p, k, with_switch=True):
    """Current transfer i_z / i_x at code k: b + g_x (R_k/2 [+ R_f,k])."""
    return p["b0"] + p["gx_s"] * (p[f"rk{k}_ohm"] / 2 + (p[f"rf{k}_ohm"] if with_switch else 0))


def gain_lin(p, k):
    """The model's G_k (volts per volt, no pole): alpha beta_k 2 R_z A_buf / (R_k + 2 r_x)."""
    return p["alpha"] * beta(p, k) * 2 * p["rz_ohm"] * p["abuf"] / (p[f"rk{k}_ohm"] + 2 * p["r_x_ohm"])


def hd3_drive(p):
    """The ccii_hd3 bench's settings at code 7, 0.5 Vppd out: the load R_7/2, the leg current
    out / (2 A_buf R_z beta_7) a side, and the Z excursion a side that the channel reaches."""
    ix = OUT_PEAK / (p["abuf"] * p["rz_ohm"] * beta(p, 7))
    return {"rl7": p["rk7_ohm"] / 2, "ix_pk": ix}, OUT_PEAK / p["abuf"]


def budget(p, k, r_unit, f=1e6):
    """The error budget at code k in dB: terms that add to the model's gain less 3k dB at f.

    r_unit is one unit resistor (the leg of one unit; Rz is one unit too).
    """
    db = lambda x: 20 * math.log10(x)
    rk = p[f"rk{k}_ohm"]
    terms = {
        "alpha": db(p["alpha"]),                                  # voltage transfer
        "rx": db(rk / (rk + 2 * p["r_x_ohm"])),                   # r_x against R_k
        "switch": db(beta(p, k) / beta(p, k, with_switch=False)),  # force gate through g_x
        "beta": db(beta(p, k, with_switch=False)),                # current transfer
        "ratio": db(2 * r_unit / rk / 10 ** (3 * k / 20)),        # resistor ratio 2Rz/R_k
        "zload": db(p["rz_ohm"] / r_unit),                        # Z side's own resistance
        "buf": db(p["abuf"]),                                     # buffer gain
        "pole": -10 * math.log10(1 + (f / p["fp_hz"]) ** 2),      # the pole at f
    }
    terms["sum"] = sum(terms.values())
    return terms


def conveyor_cubic(cc, const):
    """The conveyor's cubic from its X-to-Y error at +/- I: odd part plus r_x I, over I^3.

    e(I) = v_x - v_y with I sourced out of X: e = e0 - r_x I + k3x I^3 + even terms. Returns
    k3x in V/A^3.
    """
    i = const["ix"]
    odd = (cc["off_p125_mv"] - cc["off_m125_mv"]) / 2 / 1e3
    return (odd + cc["rx_ohm"] * i) / i ** 3


def write_params(path, p, origin):
    with open(path, "w") as fh:
        fh.write("# model/vga_model.sv parameters, GENERATED by model/model_bench.py from block "
                 "benches\n")
        fh.write(f"# {origin}\n")
        for name, v in p.items():
            fh.write(f"{name} {v:.9g}\n")


def worst_error(model_db, trans_db):
    """Largest |model - transistor| over the codes, and its code."""
    if len(model_db) != len(trans_db) or not model_db:
        raise BenchError("model and transistor gains differ in number")
    errs = [abs(a - b) for a, b in zip(model_db, trans_db)]
    k = max(range(len(errs)), key=errs.__getitem__)
    return errs[k], k


def nominal_error(gains_db):
    """Largest |g_k - 3k dB|."""
    if not gains_db:
        raise BenchError("no gains")
    return max(abs(g - 3 * k) for k, g in enumerate(gains_db))


# ---------------------------------------------------------------- model and channel runs

def model_tone(exe, workdir, params_path, code, amp, names, freq=1e6, settle=2, cycles=2):
    """One tone through the model (model/tb_model_tone.sv): the figures `names`."""
    r = subprocess.run(["vvp", "-n", exe, f"+code={code}", f"+amp={amp:.9g}", f"+freq={freq:g}",
                        f"+settle={settle}", f"+cycles={cycles}", f"+model_params={params_path}"],
                       cwd=workdir, capture_output=True, text=True)
    if r.returncode != 0 or "FATAL" in r.stdout or "FATAL" in r.stderr:
        raise BenchError(f"model at code {code}: {r.stdout}{r.stderr}")
    return parse_figures(r.stdout, names)


def build_model_tone(workdir):
    os.makedirs(workdir, exist_ok=True)
    exe = os.path.join(workdir, "tb_model_tone")
    subprocess.run(["iverilog", "-g2012", "-o", exe, os.path.join(ROOT, "model/vga_model.sv"),
                    os.path.join(ROOT, "model/tb_model_tone.sv")], check=True)
    return exe


def run_model(workdir, params_path):
    """The model's gain at 1 MHz at every code, from a 10 mV differential sine (Icarus); and
    its HD3 and output level at code 7 from a sine that gives 0.5 Vppd out."""
    exe = build_model_tone(workdir)
    gains = [model_tone(exe, workdir, params_path, k, 0.01, ["gain_db"])["gain_db"]
             for k in CODES]
    amp = 2 * OUT_PEAK / 10 ** (gains[7] / 20)
    hd3 = model_tone(exe, workdir, params_path, 7, amp, ["hd3_dbc", "vod_ppd"])
    return gains, hd3


def channel_gains(workdir):
    out = []
    for k in CODES:
        path = os.path.join(workdir, f"gain_c{k}.txt")
        f, tab = measure.read_complex(path)
        out.append(measure.gain_db_at(f, measure.one_vector(tab, path), 1e6))
    return out


def git_commit():
    """The commit the sources are at (with "+changes" when the tree differs), or "unknown"."""
    try:
        c = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                           text=True, check=True).stdout.strip()
        d = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True, check=True).stdout.strip()
        return c + ("+changes" if d else "")
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def emit(name, value):
    if not math.isfinite(value):
        raise BenchError(f"{name} is {value}")
    print(f"{name} = {value:.6g}")


def main():
    env = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        env[name] = os.environ.get(name)
        if not env[name]:
            raise BenchError(f"{name} is not set")
    header, netlist, rundir = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"]
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise BenchError(f"{path} does not exist")
    with open(netlist) as fh:
        netlist_text = fh.read()

    def bench(name, params=None, devices=None):
        with open(os.path.join(ROOT, "benches", f"{name}.sp")) as fh:
            text = fh.read()
        deck = make_deck(text, header, netlist, ROOT, netlist_text)
        for pname, value in (params or {}).items():
            deck = set_param(deck, pname, value)
        for dname, device in (devices or {}).items():
            deck = set_device(deck, dname, device)
        return text, run_ngspice(name, deck, os.path.join(rundir, name))

    # the zload bench first: its Z level (VCMREF less the buffer's VSG) is where the ccii bench
    # then holds Z, as the channel does, for the current copy and the Z stage's resistance
    _, zl_log = bench("zload")
    zl = parse_figures(zl_log, ZLOAD)
    ccii_sp, ccii_log = bench("ccii", {"vzhold": zl["vz_dc_v"]})
    _, rx_log = bench("rx_array")
    ob_sp, ob_log = bench("outbuf")
    cc = parse_figures(ccii_log, CCII)
    rx = parse_figures(rx_log, RX)
    ob = parse_figures(ob_log, OUTBUF)
    const = bench_constants(ccii_sp, ob_sp)
    p = derive_params(cc, rx, zl, ob, const)
    # the conveyor at code 7, full output, 1 MHz: its load, drive and Z level from the above
    drive, u_out = hd3_drive(p)
    # Z loaded by the run's own Rz device (a slip in zload reaches this bench too)
    bench("ccii_hd3", dict(drive, vzhold=zl["vz_dc_v"]), {"XRZ": rz_device(netlist_text)})
    hx = ccii_hd3_figures(os.path.join(rundir, "ccii_hd3", "ccii_hd3.txt"))
    p.update(conveyor_hd3_params(hx, u_out))
    params_path = os.path.join(rundir, "model_params.txt")
    write_params(params_path, p, f"corner {env['SIGNOFF_CORNER']}: benches/ccii.sp, "
                 "benches/rx_array.sp, benches/zload.sp, benches/outbuf.sp, benches/ccii_hd3.sp"
                 f"; commit {git_commit()}")

    model_db, model_hd3 = run_model(os.path.join(rundir, "model"), params_path)
    bench("gain")
    trans_db = channel_gains(os.path.join(rundir, "gain"))

    # leg 2 is one unit resistor (scripts/gen_rx_array.py), the unit Rz is made of
    r_unit = rx["r2_ohm"]
    for k in CODES:
        emit(f"model_g{k}_db", model_db[k])
        emit(f"trans_g{k}_db", trans_db[k])
        emit(f"diff_g{k}_db", model_db[k] - trans_db[k])
    for k in CODES:
        for term, v in budget(p, k, r_unit).items():
            emit(f"bud_{term}_c{k}_db", v)
        emit(f"beta_c{k}", beta(p, k))
    for name, v in p.items():
        emit(f"par_{name}", v)
    # the conveyor's DC cubic (X-to-Y error at +/- 125 uA, ccii bench), for comparison: the HD3
    # it would give at code 7, 0.5 Vppd out: k i^3 / 2 of differential leg voltage against R_7 i
    k3dc = conveyor_cubic(cc, const)
    emit("cubic_x_v_per_a3", k3dc)
    i7 = drive["ix_pk"]
    emit("cubic_x_hd3_c7_dbc", 20 * math.log10(max(abs(k3dc) * i7 ** 2 / (2 * p["rk7_ohm"]),
                                                    1e-30)))
    # the conveyor at 1 MHz (ccii_hd3 bench): its level, its HD3 at Z, the X current's share
    for name in ("vz_pk_v", "ix_pk_ua", "hd3_z_dbc", "k3x_ix_per_v2", "k3xq_ix_per_v2"):
        emit(f"ccii_hd3_{name}", hx[name])
    # HD3 at 0.5 Vppd out per code from the model's equations (u = 0.125 V / A_buf a side):
    # the buffer's share, the conveyor's, and both
    for k in CODES:
        emit(f"bud_hd3_buf_c{k}_dbc", hd3_eq(p, [k], u_out, "buf"))
        emit(f"bud_hd3_ccii_c{k}_dbc", hd3_eq(p, [k], u_out, "ccii"))
        emit(f"bud_hd3_c{k}_dbc", hd3_eq(p, [k], u_out))
    # the model itself at code 7, 0.5 Vppd out, 1 MHz (Icarus)
    emit("model_vod_c7_ppd", model_hd3["vod_ppd"])
    emit("model_hd3_c7_dbc", model_hd3["hd3_dbc"])
    emit("gain_nom_err_db", nominal_error(model_db))
    err, code = worst_error(model_db, trans_db)
    emit("gain_err_code", code)
    emit("gain_err_db", err)


def main_ccii_hd3():
    """The post of signoff's bench ccii_hd3: the conveyor's cubic from the run's record."""
    d = os.environ.get("SIGNOFF_DIR")
    if not d or not os.path.isdir(d):
        raise BenchError("SIGNOFF_DIR is not a folder")
    hx = ccii_hd3_figures(os.path.join(d, "ccii_hd3.txt"))
    for name, v in hx.items():
        emit(name, v)


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["ccii_hd3"]:
            main_ccii_hd3()
        elif len(sys.argv) > 1:
            raise BenchError(f"usage: model_bench.py [ccii_hd3], not {' '.join(sys.argv[1:])}")
        else:
            main()
    except (BenchError, measure.MeasureError, OSError, subprocess.CalledProcessError) as e:
        print(f"model_bench: {e}", file=sys.stderr)
        sys.exit(1)
