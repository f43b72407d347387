#!/usr/bin/env python3
"""redfern-vga: the model's command bench (signoff bench `model`).

At one corner, in $SIGNOFF_DIR, at most four ngspice processes at a time (one thread each; under
signoff they read its start-up file, as its own deck runs do):
  1. the block benches benches/zload.sp, benches/ccii.sp, benches/rx_array.sp and
     benches/outbuf.sp, as they are, with `.include $SIGNOFF_HEADER` (the corner's models and
     .params) and `.include $SIGNOFF_NETLIST` (the leaf cells, the drawn ones as extracted) in
     place of their own cell and model includes; benches/ccii_pole.sp, the two conveyors at code
     7 with the drawn array and the real Z side (the model's pole, review R25); then
     benches/ccii_hd3.sp at every code, the same at full output and 1 MHz (the cubic at Z per
     code), its drive set from the first four;
  2. the model's parameters derived from the figures those benches print (derive_params and
     conveyor_hd3_params; no parameter comes from the channel), written to model_params.txt;
  3. the model (model/vga_model.sv) in Icarus at every code: a 10 mV differential sine at 1 MHz,
     its gain from the fundamental (model/tb_model_tone.sv); at every code a sine that gives
     0.5 Vppd out, its HD3; and at code 7 small tones from 0.32 to 3.2 times fp and one at
     100 kHz, its -3 dB frequency read from them as benches/measure.py reads the gain bench's;
  4. the transistor channel's AC gain at every code (benches/gain.sp with the same header and
     netlist; the gain at 1 MHz and the code-7 -3 dB bandwidth as benches/measure.py computes
     them); and, at the corners of the row that reads hd3_err_db (signoff/redfern_vga.toml), the
     channel transient (benches/channel.sp), its HD3 per code at 0.5 Vppd out as benches/measure.py
     computes it for the channel bench;
and prints, as "name = value": gain_err_db (the largest |model - transistor| over codes 0..7),
the gains per code, gain_nom_err_db (the model's own largest |gain - 3k dB|), the code-7
bandwidths and bw_err_pct (|model - transistor| / transistor), the HD3 per code and hd3_err_db
(the largest |model - transistor| over codes 0..7) where the channel transient ran, the error
budget per code in dB, the HD3 budget at 0.5 Vppd out, and every derived parameter. Any failed
simulation, missing figure or garbled file ends it with a message on stderr and exit status 1.

`python3 model/model_bench.py ccii_hd3` and `python3 model/model_bench.py ccii_pole` (the posts
of signoff's benches ccii_hd3 and ccii_pole) print the cubic at Z from $SIGNOFF_DIR/ccii_hd3.txt
and the -3 dB frequency from $SIGNOFF_DIR/ccii_pole.txt alone.
"""
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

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
    # Under signoff, ngspice finds signoff's start-up file through SPICE_USERINIT_DIR (the options
    # of the decks signoff runs itself), so these runs equal signoff's own runs of the same decks;
    # a .spiceinit here would be read first and take those options away (the gain bench read
    # 43.05 MHz at ss_hot here against 42.58 in the gain row). Outside signoff: one thread.
    if not os.environ.get("SPICE_USERINIT_DIR"):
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
HD3_CYCLES = 4      # whole cycles analysed, the last of the record (1 to 5 us)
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
    """The cubic at Z from benches/ccii_hd3.sp's record (vz, vleg against time).

    The last `cycles` whole cycles of the record, with at least one cycle before them. k3x and
    k3xq are the real and imaginary parts of 4 P3 / P1^3 of vz, the Z excursion a side, per V^2;
    the sensed leg voltage's own cubic (vleg, what the loops leave on the leg) is given per V^2
    of the same excursion (scaled by |P1(vz)| / |P1(vleg)|), to show which part the loops make
    and which the copy into Z.
    """
    t, tab = measure.read_real(path)
    for name in ("vz", "vleg"):
        if name not in tab:
            raise BenchError(f"{path} lacks {name}")
    t0, t1 = measure.last_cycles(t, f0, cycles)
    if t0 < t[0] + 1 / f0:
        raise BenchError(f"{path}: the record is too short for {cycles} cycles after one to settle")
    kz, a1, a3 = cubic_of(t, tab["vz"], f0, t0, t1)
    kl, l1, _ = cubic_of(t, tab["vleg"], f0, t0, t1)
    kl = kl * (l1 / a1) ** 2
    return {"k3x_per_v2": kz.real, "k3xq_per_v2": kz.imag, "vz_pk_v": a1,
            "hd3_z_dbc": 20 * math.log10(max(a3, 1e-30) / a1), "vleg_pk_mv": l1 * 1e3,
            "k3x_leg_per_v2": kl.real, "k3xq_leg_per_v2": kl.imag}


def conveyor_hd3_params(hx_codes, target_u=None, tol=0.1):
    """k3xK_per_v2 and k3xqK_per_v2 for every code K from ccii_hd3_figures at each code.

    hx_codes: {code: figures}, exactly the codes 0..7. The model takes each code's whole complex
    cubic at Z: k3x (in phase) as a static cubic, k3xq (in quadrature at 1 MHz: the copy of X's
    capacitive current, the loops' lag) as a cubic of the derivative (model/vga_model.sv). With
    target_u, the bench's Z excursion must come within tol of it at every code (the cubic is
    taken at the level the channel reaches).
    """
    if sorted(hx_codes) != list(CODES):
        raise BenchError(f"ccii_hd3: codes {sorted(hx_codes)}, not 0..7")
    out = {}
    for k in CODES:
        hx = hx_codes[k]
        if target_u is not None and abs(hx["vz_pk_v"] / target_u - 1) > tol:
            raise BenchError(f"ccii_hd3 code {k}: Z swung {hx['vz_pk_v']:.4g} V a side, the "
                             f"channel {target_u:.4g} V")
        out[f"k3x{k}_per_v2"] = hx["k3x_per_v2"]
    for k in CODES:
        out[f"k3xq{k}_per_v2"] = hx_codes[k]["k3xq_per_v2"]
    return out


def code_scale(p, legs):
    """The cubic at Z at a set of legs: (m, s), m the selected leg of least resistance and s =
    (R_m + 2 r_x) / (R_eq + 2 r_x), R_eq the parallel resistance of the legs; s = 1 for one leg,
    (None, 0) for none."""
    legs = list(legs)
    if not legs:
        return None, 0.0
    m = min(legs, key=lambda k: p[f"rk{k}_ohm"])
    g = sum(1.0 / p[f"rk{k}_ohm"] for k in legs)
    return m, (p[f"rk{m}_ohm"] + 2 * p["r_x_ohm"]) * g / (1 + 2 * p["r_x_ohm"] * g)


def hd3_eq(p, legs, u, which="all"):
    """HD3 (dBc) of the model's cubic at a per-side Z amplitude u (the pole and clip aside).

    k = k3 + s (k3x_m + j k3xq_m), (m, s) = code_scale; HD3 = |k| u^2/4 / |1 + (3 Re k + j Im k)
    u^2/4|. which: "all", "buf" (k3 alone) or "ccii" (the cubic at Z alone).
    """
    m, s = code_scale(p, legs)
    kb = p["k3_per_v2"] if which in ("all", "buf") else 0.0
    kc = 0j
    if m is not None and which in ("all", "ccii"):
        kc = s * complex(p[f"k3x{m}_per_v2"], p[f"k3xq{m}_per_v2"])
    k = kb + kc
    fund = abs(1 + (3 * k.real + 1j * k.imag) * u * u / 4)
    return 20 * math.log10(max(abs(k) * u * u / 4 / fund, 1e-30))


# ---------------------------------------------------------------- the pole

def pole_figures(path):
    """The -3 dB frequency (Hz) and the largest rise above the 1 MHz value (dB) of an AC record
    with one vector (benches/ccii_pole.sp's ccii_pole.txt), as benches/measure.py reads the gain
    bench's code-7 bandwidth (against the lowest frequency) and its peaking."""
    f, tab = measure.read_complex(path)
    h = measure.one_vector(tab, path)
    return measure.bandwidth_3db(f, h), measure.peaking_db(f, h, 1e6)[0]


def bw_err_pct(model_hz, trans_hz):
    """(|model - transistor| / transistor, signed) in percent."""
    if not trans_hz > 0 or not model_hz > 0:
        raise BenchError(f"bandwidths {model_hz}, {trans_hz} are not positive")
    d = (model_hz - trans_hz) / trans_hz * 100
    return abs(d), d


# ---------------------------------------------------------------- the derivation

def derive_params(cc, rx, zl, ob, const, pole_hz):
    """The model's parameters from the block benches' figures (see model/vga_model.sv).

    cc, rx, zl, ob: the figures of ccii, rx_array, zload and outbuf; const: bench_constants;
    pole_hz: the -3 dB frequency of benches/ccii_pole.sp (pole_figures).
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
      k3xK, k3xqK (conveyor_hd3_params, from benches/ccii_hd3.sp at each code, added by the
             caller)
      fp     = pole_hz                       the -3 dB frequency of the two conveyors at code 7
                                             with the drawn array and the real Z side (review
                                             R25: the ccii bench's bw_c7_mhz, one conveyor on an
                                             ideal leg, read 0 to 42% under the channel)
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
    p["fp_hz"] = pole_hz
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


def hd3_drive(p, k):
    """The ccii_hd3 bench's drive at code k, 0.5 Vppd out: the input sine's peak a side,
    vamp = 0.125 V / G_k, and the Z excursion a side that the channel reaches there."""
    return OUT_PEAK / gain_lin(p, k), OUT_PEAK / p["abuf"]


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

TONE_STEP_NS = 0.05   # the model's time step and tb_model_tone's drive step, ns


def model_tone(exe, workdir, params_path, code, amp, names, freq=1e6, settle=2, cycles=2):
    """One tone through the model (model/tb_model_tone.sv): the figures `names`."""
    r = subprocess.run(["vvp", "-n", exe, f"+code={code}", f"+amp={amp:.9g}", f"+freq={freq:.12g}",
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


def whole_cycle_freq(f, cycles, step_ns=TONE_STEP_NS):
    """The frequency nearest f at which `cycles` periods are a whole number of steps (what
    tb_model_tone asks of its analysis window)."""
    if not f > 0 or cycles < 1:
        raise BenchError(f"no tone at {f} Hz over {cycles} cycles")
    n = max(1, round(cycles / (f * step_ns * 1e-9)))
    return cycles / (n * step_ns * 1e-9)


def bw_from_gains(freqs, gains_db):
    """The -3 dB frequency of gains (dB) at rising frequencies, against the first, as
    benches/measure.py's bandwidth_3db reads an AC sweep (dB against log f between points)."""
    if len(freqs) != len(gains_db) or len(freqs) < 3:
        raise BenchError("frequencies and gains differ in number, or are too few")
    if any(b <= a for a, b in zip(freqs, freqs[1:])):
        raise BenchError("the tones' frequencies do not rise")
    return measure.bandwidth_3db(list(freqs), [10 ** (g / 20) for g in gains_db])


# the model's code-7 bandwidth: a 100 kHz reference (one period, the pole settles in ns) and
# tones from fp 10^(-1/2) to fp 10^(1/2), 40 a decade, each 20 whole periods after 10 to settle;
# 1 mV in (the cubic takes nothing)
BW_TONES = [j / 40 for j in range(-20, 21)]
BW_REF_HZ = 1e5


def bw_freqs(fp):
    """The model's code-7 tones: the reference, then around fp on whole periods."""
    return [BW_REF_HZ] + [whole_cycle_freq(fp * 10 ** x, 20) for x in BW_TONES]


def run_model(workdir, params_path, fp):
    """The model's gain at 1 MHz at every code, from a 10 mV differential sine (Icarus); its HD3
    and output level at every code from a sine that gives 0.5 Vppd out; its code-7 -3 dB
    frequency from its own output (bw_freqs, 1 mV in: the cubic takes nothing), not from fp.
    Two Icarus runs at a time."""
    exe = build_model_tone(workdir)
    freqs = bw_freqs(fp)
    with ThreadPoolExecutor(max_workers=2) as pool:
        bw_runs = [pool.submit(model_tone, exe, workdir, params_path, 7, 1e-3, ["gain_db"], f,
                               0 if f == BW_REF_HZ else 10, 1 if f == BW_REF_HZ else 20)
                   for f in freqs]
        runs = [pool.submit(model_tone, exe, workdir, params_path, k, 0.01, ["gain_db"])
                for k in CODES]
        gains = [r.result()["gain_db"] for r in runs]
        runs = [pool.submit(model_tone, exe, workdir, params_path, k,
                            2 * OUT_PEAK / 10 ** (gains[k] / 20), ["hd3_dbc", "vod_ppd"])
                for k in CODES]
        hd3 = [r.result() for r in runs]
        bw = bw_from_gains(freqs, [r.result()["gain_db"] for r in bw_runs])
    return gains, hd3, bw


def channel_gains(workdir):
    """The gain at 1 MHz per code and the code-7 -3 dB frequency (Hz) of benches/gain.sp's
    records, as benches/measure.py computes the gain bench's g_k and bw_mhz."""
    gains, _, bw = measure.gain_records(workdir)
    return gains, bw


def channel_hd3(workdir):
    """HD3 (dBc) and output level (Vppd) per code of benches/channel.sp's record, as
    benches/measure.py computes the channel bench's hd3_cK_dbc and vodK_ppd."""
    t, tab = measure.read_real(os.path.join(workdir, "channel.txt"))
    _, par = measure.read_real(os.path.join(workdir, "channel_par.txt"))
    try:
        vod = tab["vod"]
        t_start, t_code, t_settle, f0 = (par[n][0] for n in ("tstart", "tcode", "tsettle", "ftone"))
    except KeyError as e:
        raise BenchError(f"channel data lacks {e}") from None
    tones = measure.channel_code_tones(t, vod, t_start, t_code, t_settle, f0)
    return [h3 for _, _, _, h3 in tones], [2 * abs(vo) for _, _, vo, _ in tones]


CONFIG = os.path.join(ROOT, "signoff", "redfern_vga.toml")
HD3_FIGURE = "model.hd3_err_db"


def hd3_row_corners(path=CONFIG, figure=HD3_FIGURE):
    """The corners of the one row that reads `figure` (None: every corner). The channel
    transient, which only that row reads, runs there alone. No such row, two of them, or a file
    that does not parse fails."""
    try:
        with open(path, "rb") as fh:
            cfg = tomllib.load(fh)
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise BenchError(f"{path}: {e}") from None
    rows = [r for r in cfg.get("spec", []) if isinstance(r, dict) and r.get("figure") == figure]
    if len(rows) != 1:
        raise BenchError(f"{path}: {len(rows)} rows read {figure}, not one")
    corners = rows[0].get("corners")
    if corners is not None and (not isinstance(corners, list) or not corners
                                or not all(isinstance(c, str) for c in corners)):
        raise BenchError(f"{path}: the corners of the row reading {figure} are not a list of names")
    return corners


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
    corner = env["SIGNOFF_CORNER"]
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise BenchError(f"{path} does not exist")
    with open(netlist) as fh:
        netlist_text = fh.read()
    hd3_corners = hd3_row_corners()
    with_channel = hd3_corners is None or corner in hd3_corners

    def bench(name, params=None, folder=None):
        with open(os.path.join(ROOT, "benches", f"{name}.sp")) as fh:
            text = fh.read()
        deck = make_deck(text, header, netlist, ROOT, netlist_text)
        for pname, value in (params or {}).items():
            deck = set_param(deck, pname, value)
        return text, run_ngspice(name, deck, os.path.join(rundir, folder or name))

    def zload_ccii():
        # the zload bench first: its Z level (VCMREF less the buffer's VSG) is where the ccii
        # bench then holds Z, as the channel does, for the current copy and the Z stage's
        # resistance
        _, zl_log = bench("zload")
        zl = parse_figures(zl_log, ZLOAD)
        ccii_sp, ccii_log = bench("ccii", {"vzhold": zl["vz_dc_v"]})
        return zl, ccii_sp, ccii_log

    # four ngspice processes at a time (one thread each): zload then ccii on one, the Rx array
    # (the longest block bench), the buffer, the code-7 pole, the channel transient (where the
    # HD3 row reads it) and the gain bench on the others, then the cubic at Z at every code.
    # The longest chain, the Rx array and then two rounds of the cubic, sets the bench's time.
    pool = ThreadPoolExecutor(max_workers=4)
    try:
        f_zc = pool.submit(zload_ccii)
        f_rx = pool.submit(bench, "rx_array")
        f_ob = pool.submit(bench, "outbuf")
        f_pole = pool.submit(bench, "ccii_pole")
        f_chan = pool.submit(bench, "channel") if with_channel else None
        f_gain = pool.submit(bench, "gain")
        zl, ccii_sp, ccii_log = f_zc.result()
        _, rx_log = f_rx.result()
        ob_sp, ob_log = f_ob.result()
        cc, rx, ob = (parse_figures(ccii_log, CCII), parse_figures(rx_log, RX),
                      parse_figures(ob_log, OUTBUF))
        const = bench_constants(ccii_sp, ob_sp)
        f_pole.result()
        pole_hz, pole_peak = pole_figures(os.path.join(rundir, "ccii_pole", "ccii_pole.txt"))
        p = derive_params(cc, rx, zl, ob, const, pole_hz)
        # the cubic at Z at every code, full output, 1 MHz; its drive from the above
        f_hd3 = {}
        for k in CODES:
            vamp, u_out = hd3_drive(p, k)
            f_hd3[k] = pool.submit(bench, "ccii_hd3", {"code": k, "vamp": vamp}, f"ccii_hd3_c{k}")
        hx = {}
        for k in CODES:
            f_hd3[k].result()
            hx[k] = ccii_hd3_figures(os.path.join(rundir, f"ccii_hd3_c{k}", "ccii_hd3.txt"))
        f_gain.result()
        if f_chan is not None:
            f_chan.result()
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    p.update(conveyor_hd3_params(hx, u_out))
    params_path = os.path.join(rundir, "model_params.txt")
    write_params(params_path, p, f"corner {corner}: benches/ccii.sp, benches/rx_array.sp, "
                 "benches/zload.sp, benches/outbuf.sp, benches/ccii_pole.sp, benches/ccii_hd3.sp"
                 f"; commit {git_commit()}")

    model_db, model_hd3, model_bw = run_model(os.path.join(rundir, "model"), params_path,
                                              p["fp_hz"])
    trans_db, trans_bw = channel_gains(os.path.join(rundir, "gain"))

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
    i7 = OUT_PEAK / (p["abuf"] * p["rz_ohm"] * beta(p, 7))
    emit("cubic_x_hd3_c7_dbc", 20 * math.log10(max(abs(k3dc) * i7 ** 2 / (2 * p["rk7_ohm"]),
                                                    1e-30)))
    # the cubic at Z per code (ccii_hd3 bench): its level, its HD3 at Z, the sensed leg's share
    for k in CODES:
        for name in ("vz_pk_v", "hd3_z_dbc", "vleg_pk_mv", "k3x_leg_per_v2", "k3xq_leg_per_v2"):
            emit(f"ccii_hd3_c{k}_{name}", hx[k][name])
    # HD3 at 0.5 Vppd out per code from the model's equations (u = 0.125 V / A_buf a side):
    # the buffer's share, the cubic at Z's, and both
    for k in CODES:
        emit(f"bud_hd3_buf_c{k}_dbc", hd3_eq(p, [k], u_out, "buf"))
        emit(f"bud_hd3_ccii_c{k}_dbc", hd3_eq(p, [k], u_out, "ccii"))
        emit(f"bud_hd3_c{k}_dbc", hd3_eq(p, [k], u_out))
    # the model itself at every code, 0.5 Vppd out, 1 MHz (Icarus)
    for k in CODES:
        emit(f"model_vod_c{k}_ppd", model_hd3[k]["vod_ppd"])
        emit(f"model_hd3_c{k}_dbc", model_hd3[k]["hd3_dbc"])
    # the code-7 pole: the block bench, the model (Icarus tones), the channel (gain bench), and
    # the ccii bench's closed-loop bandwidth that the model took before (review R25)
    emit("pole_bw_c7_mhz", pole_hz / 1e6)
    emit("pole_peak_c7_db", pole_peak)
    emit("ccii_bw_c7_mhz", cc["bw_c7_mhz"])
    emit("model_bw_c7_mhz", model_bw / 1e6)
    emit("trans_bw_c7_mhz", trans_bw / 1e6)
    err, signed = bw_err_pct(model_bw, trans_bw)
    emit("bw_diff_pct", signed)
    emit("bw_err_pct", err)
    # HD3 per code against the channel transient, where the row reads it
    if f_chan is not None:
        trans_hd3, trans_vod = channel_hd3(os.path.join(rundir, "channel"))
        mh = [model_hd3[k]["hd3_dbc"] for k in CODES]
        for k in CODES:
            emit(f"trans_vod_c{k}_ppd", trans_vod[k])
            emit(f"trans_hd3_c{k}_dbc", trans_hd3[k])
            emit(f"diff_hd3_c{k}_db", mh[k] - trans_hd3[k])
        herr, hcode = worst_error(mh, trans_hd3)
        emit("hd3_err_code", hcode)
        emit("hd3_err_db", herr)
    else:
        print(f"# no channel transient at {corner}: the row reading {HD3_FIGURE} runs at "
              f"{', '.join(hd3_corners)}")
    emit("gain_nom_err_db", nominal_error(model_db))
    err, code = worst_error(model_db, trans_db)
    emit("gain_err_code", code)
    emit("gain_err_db", err)


def main_ccii_pole():
    """The post of signoff's bench ccii_pole: the code-7 -3 dB frequency from the run's record."""
    d = os.environ.get("SIGNOFF_DIR")
    if not d or not os.path.isdir(d):
        raise BenchError("SIGNOFF_DIR is not a folder")
    bw, peak = pole_figures(os.path.join(d, "ccii_pole.txt"))
    emit("bw_c7_mhz", bw / 1e6)
    emit("peak_c7_db", peak)


def main_ccii_hd3():
    """The post of signoff's bench ccii_hd3: the cubic at Z from the run's record."""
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
        elif sys.argv[1:] == ["ccii_pole"]:
            main_ccii_pole()
        elif len(sys.argv) > 1:
            raise BenchError(f"usage: model_bench.py [ccii_hd3|ccii_pole], not "
                             f"{' '.join(sys.argv[1:])}")
        else:
            main()
    except (BenchError, measure.MeasureError, OSError, subprocess.CalledProcessError) as e:
        print(f"model_bench: {e}", file=sys.stderr)
        sys.exit(1)
