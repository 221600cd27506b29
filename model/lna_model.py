"""lna_model: the bistack-lna signal path as equations, with its parameters from block runs.

The lumped parts (gate coil and DC block, pad, Rg, metal runs, source coil, transformer) are read
from circuits/coils.spice and circuits/bistack_lna.spice; the lna, the bank per bit, the bias's vg
port, the pad's ESD diodes and the detector's load on d are port admittances that benches/model.py
measured at f0, each taken as Y(f) = G + j w C. scikit-rf joins them into one circuit (skrf
Circuit) for gain against code and frequency, S11 and the noise figure; every passive part makes
thermal noise at the corner's temperature (Bosma's theorem), and M1's channel noise is the drain
noise the block run measured. Compression scales the lna's transconductance by the describing
function of the drain current law (against v_gs, and against d's voltage for M2's headroom).

    python -m model.lna_model PARAMS.json --code N --p1db      the input P1dB at code N
    python -m model.lna_model PARAMS.json --code N --gain-pin  gain against input power (CSV)
"""
import argparse
import ast
import json
import math
import pathlib
import re
import sys

import numpy as np
import skrf
from scipy.interpolate import RectBivariateSpline
from scipy.optimize import brentq
from skrf.circuit import Circuit

ROOT = pathlib.Path(__file__).resolve().parent.parent
K_B = 1.380649e-23
T0 = 290.0                  # noise figure reference
RS = 50.0                   # source resistance
C_MIX = 100e-15             # mixer gate load on each of outp and outn (the specification's)
Z_PROBE = 1e7               # probe ports: open for every practical purpose
N_CODES = 16
BAND = (2.40e9, 2.48e9)     # S11 band

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
         "g": 1e9, "t": 1e12}


# ---- reading the netlists -------------------------------------------------------------------

def spice_number(text, what):
    """A SPICE number with its scale suffix ('6.8p', '2.21n', '147'); ValueError names `what`."""
    m = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?(?:f|h|ohm|v|a|s)?",
                     str(text).strip().lower())
    if not m:
        raise ValueError(f"{what}: cannot read {text!r} as a number")
    return float(m.group(1)) * SCALE.get(m.group(2), 1.0)


def _eval_expr(text, names, what):
    """A netlist expression of + - * / ** ln() sqrt() and the subcircuit's parameters."""
    funcs = {"ln": math.log, "log": math.log, "sqrt": math.sqrt}

    def ev(node):
        if isinstance(node, ast.Expression):
            return ev(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id in names:
            return names[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPS:
            return OPS[type(node.op)](ev(node.left), ev(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -ev(node.operand)
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name)
                and node.func.id in funcs and len(node.args) == 1):
            return funcs[node.func.id](ev(node.args[0]))
        raise ValueError(f"{what}: cannot evaluate {text!r}")

    try:
        return ev(ast.parse(text.replace("^", "**"), mode="eval"))
    except SyntaxError:
        raise ValueError(f"{what}: cannot evaluate {text!r}") from None


OPS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b,
       ast.Mult: lambda a, b: a * b, ast.Div: lambda a, b: a / b, ast.Pow: lambda a, b: a ** b}


def _logical_lines(text):
    """Netlist lines with comments dropped and '+' continuations joined."""
    out = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and out:
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line.strip())
    return out


def subckt(text, name, where):
    """(header tokens, element lines) of subcircuit `name`."""
    lines = _logical_lines(text)
    for i, line in enumerate(lines):
        tok = line.split()
        if tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1].lower() == name:
            body = []
            for ln in lines[i + 1:]:
                if ln.split()[0].lower() == ".ends":
                    return tok, body
                if ln.split()[0].lower() == ".subckt":
                    break
                body.append(ln)
            raise ValueError(f"{where}: subcircuit {name} has no .ends")
    raise ValueError(f"{where}: no subcircuit {name}")


def element(body, name, where):
    """The tokens of element `name` in a subcircuit body."""
    for line in body:
        tok = line.split()
        if tok[0].lower() == name.lower():
            return tok
    raise ValueError(f"{where}: no element {name}")


def value_of(body, name, where, params=None):
    """An R, L or C element's value (4th token), or a K element's coupling; braces evaluated."""
    tok = element(body, name, where)
    if len(tok) < 4:
        raise ValueError(f"{where}: element {name} has no value")
    text = tok[3]
    if text.startswith("{"):
        text = " ".join(tok[3:])
        m = re.fullmatch(r"\{([^{}]*)\}", text)
        if not m:
            raise ValueError(f"{where}: element {name}: cannot read the expression {text!r}")
        return _eval_expr(m.group(1), params or {}, f"{where} {name}")
    return spice_number(text, f"{where} {name}")


def netlist_params(root=ROOT):
    """The lumped values the model takes from the netlists, in SI units."""
    coils_path = pathlib.Path(root) / "circuits" / "coils.spice"
    top_path = pathlib.Path(root) / "circuits" / "bistack_lna.spice"
    coils, top = coils_path.read_text(), top_path.read_text()
    w = "circuits/coils.spice"
    _, gate = subckt(coils, "gate_coil", w)
    _, src = subckt(coils, "src_coil", w)
    _, xf = subckt(coils, "xfmr", w)
    windings = {}
    for lname, rname in (("Lp", "RLp"), ("Ls1", "RLs1"), ("Ls2", "RLs2")):
        lt, rt = element(xf, lname, w), element(xf, rname, w)
        if lt[2] not in rt[1:3]:
            raise ValueError(f"{w}: {rname} does not continue winding {lname}")
        end = rt[2] if rt[1] == lt[2] else rt[1]
        windings[lname] = {"dot": lt[1], "end": end, "l": value_of(xf, lname, w),
                           "r": value_of(xf, rname, w)}
    coupling = {}
    for kname in ("Kps1", "Kps2", "Ks12"):
        kt = element(xf, kname, w)
        coupling[kname] = {"a": kt[1], "b": kt[2], "k": value_of(xf, kname, w)}
    caps = {}
    for cname in ("Cwp", "Cws"):
        ct = element(xf, cname, w)
        caps[cname] = {"a": ct[1], "b": ct[2], "c": value_of(xf, cname, w)}

    w = "circuits/bistack_lna.spice"
    _, pad = subckt(top, "rfpad", w)
    run_head, run = subckt(top, "run", w)
    defaults = {}
    for tok in run_head[2:]:
        if "=" in tok:
            k, v = tok.split("=", 1)
            defaults[k.lower()] = spice_number(v, f"{w} run {k}")
    _, main = subckt(top, "bistack_lna", w)
    runs = {}
    for name in ("Xr_g", "Xr_s", "Xr_d1", "Xr_d2", "Xr_ret", "Xr_vg"):
        tok = element(main, name, w)
        if "run" not in [t.lower() for t in tok]:
            raise ValueError(f"{w}: {name} is not a run")
        values = dict(defaults)
        for t in tok:
            if "=" in t:
                k, v = t.split("=", 1)
                values[k.lower()] = spice_number(v, f"{w} {name} {k}")
        runs[name] = {"c1": value_of(run, "C1", w + " run", values),
                      "r": value_of(run, "R1", w + " run", values),
                      "l": value_of(run, "L1", w + " run", values),
                      "c2": value_of(run, "C2", w + " run", values)}
    return {
        "gate_coil": {"cdc": value_of(gate, "Cdc", "coils gate_coil"),
                      "lg": value_of(gate, "Lg", "coils gate_coil"),
                      "r_lg": value_of(gate, "RLg", "coils gate_coil")},
        "src_coil": {"ls": value_of(src, "Ls", "coils src_coil"),
                     "r_ls": value_of(src, "RLs", "coils src_coil")},
        "xfmr": {"windings": windings, "coupling": coupling, "caps": caps},
        "pad": {"c_pad": value_of(pad, "Cpad", w + " rfpad")},
        "rg": value_of(main, "Rg", w),
        "runs": runs,
    }


# ---- checking a parameter set -----------------------------------------------------------

def _get(d, path):
    cur = d
    for key in path.split("."):
        if not isinstance(cur, dict) or key not in cur:
            raise ValueError(f"parameter {path} is missing")
        cur = cur[key]
    return cur


def _num(d, path, positive=False, lo=None, hi=None):
    v = _get(d, path)
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise ValueError(f"parameter {path} is not a finite number: {v!r}")
    if positive and v <= 0:
        raise ValueError(f"parameter {path} must be positive: {v!r}")
    if (lo is not None and v <= lo) or (hi is not None and v >= hi):
        raise ValueError(f"parameter {path} = {v!r} lies outside ({lo}, {hi})")
    return float(v)


def _cplx(d, path, cap_positive=False):
    v = _get(d, path)
    if (not isinstance(v, (list, tuple)) or len(v) != 2
            or not all(isinstance(x, (int, float)) and not isinstance(x, bool)
                       and math.isfinite(x) for x in v)):
        raise ValueError(f"parameter {path} is not a [re, im] pair of finite numbers: {v!r}")
    if cap_positive and v[1] <= 0:
        raise ValueError(f"parameter {path} must be capacitive (Im > 0): {v!r}")
    return complex(v[0], v[1])


def _grid(d, path):
    """A drain current grid: axes vg and vd (rising), i[vg][vd] in A."""
    axes = []
    for ax in ("vg", "vd"):
        v = _get(d, f"{path}.{ax}")
        if not isinstance(v, list) or len(v) < 10:
            raise ValueError(f"parameter {path}.{ax} must list at least 10 voltages")
        v = np.asarray(v, float)
        if not np.all(np.isfinite(v)) or np.any(np.diff(v) <= 0):
            raise ValueError(f"parameter {path}.{ax} must rise and be finite")
        axes.append(v)
    i = _get(d, f"{path}.i")
    try:
        i = np.asarray(i, float)
    except (TypeError, ValueError):
        raise ValueError(f"parameter {path}.i is not a grid of numbers") from None
    if i.shape != (len(axes[0]), len(axes[1])) or not np.all(np.isfinite(i)):
        raise ValueError(f"parameter {path}.i must be a finite {len(axes[0])} x {len(axes[1])} grid")
    return axes[0], axes[1], i


def check_params(p):
    """Raises ValueError naming the first missing, non-finite or impossible parameter."""
    if not isinstance(p, dict):
        raise ValueError("the parameter set is not a mapping")
    _num(p, "f0", positive=True)
    _num(p, "corner.temp_c", lo=-273.15)
    _num(p, "corner.vdd", positive=True)
    for a in "gsd":
        for b in "gsd":
            _cplx(p, f"lna.y.{a}{b}", cap_positive=(a == b))
    _num(p, "lna.vg_v", positive=True)
    _num(p, "lna.id_a", positive=True)
    _num(p, "lna.in2_s", positive=True)
    _num(p, "lna.in2_d", positive=True)
    vg, vd, _ = _grid(p, "lna.id_grid")
    if not vg[0] < p["lna"]["vg_v"] < vg[-1]:
        raise ValueError("parameter lna.vg_v lies outside the swept gate voltages")
    if not vd[0] < p["corner"]["vdd"] <= vd[-1] + 1e-9:
        raise ValueError("parameter corner.vdd lies outside the swept drain voltages")
    _cplx(p, "bank.y_off", cap_positive=True)
    bits = _get(p, "bank.y_bits")
    if not isinstance(bits, list) or len(bits) != 4:
        raise ValueError("parameter bank.y_bits must list the four bits")
    y_off = _cplx(p, "bank.y_off")
    for k in range(4):
        yk = _cplx({"bank": {"y_bits": {str(k): bits[k]}}}, f"bank.y_bits.{k}")
        if yk.imag <= y_off.imag:
            raise ValueError(f"parameter bank.y_bits.{k} adds no capacitance to the bank")
    _cplx(p, "peakdet.y_in", cap_positive=True)
    _cplx(p, "bias.y_vg")
    _cplx(p, "pad.y", cap_positive=True)
    n = "netlist"
    for key in ("gate_coil.cdc", "gate_coil.lg", "gate_coil.r_lg", "src_coil.ls",
                "src_coil.r_ls", "pad.c_pad", "rg"):
        _num(p, f"{n}.{key}", positive=True)
    for run in ("Xr_g", "Xr_s", "Xr_d1", "Xr_d2", "Xr_ret", "Xr_vg"):
        for key in ("c1", "r", "l", "c2"):
            _num(p, f"{n}.runs.{run}.{key}", positive=True)
    for wname in ("Lp", "Ls1", "Ls2"):
        _num(p, f"{n}.xfmr.windings.{wname}.l", positive=True)
        _num(p, f"{n}.xfmr.windings.{wname}.r", positive=True)
        for end in ("dot", "end"):
            if not isinstance(_get(p, f"{n}.xfmr.windings.{wname}.{end}"), str):
                raise ValueError(f"parameter {n}.xfmr.windings.{wname}.{end} is not a node name")
    for kname in ("Kps1", "Kps2", "Ks12"):
        _num(p, f"{n}.xfmr.coupling.{kname}.k", lo=0, hi=1)
    for cname in ("Cwp", "Cws"):
        _num(p, f"{n}.xfmr.caps.{cname}.c", positive=True)
    y_pad = _cplx(p, "pad.y")
    w0 = 2 * math.pi * p["f0"]
    if y_pad.imag <= w0 * p[n]["pad"]["c_pad"]:
        raise ValueError("parameter pad.y: the measured pad holds less than the netlist's Cpad")
    return p


# ---- the two-ports and the circuit ----------------------------------------------------------

def _gjwc(y0, f, f0):
    """Y(f) = G + j w C from one admittance measured at f0."""
    return y0.real + 1j * y0.imag * (np.asarray(f) / f0)


def _series(freq, z, name):
    return Circuit.SeriesImpedance(freq, z, name)


def _noiseless(ntw):
    """Marks a two-port noiseless: the device's noise is carried by the channel source."""
    ntw.noise = np.zeros((len(ntw.frequency), 2, 2), complex)
    ntw.noise_freq = ntw.frequency
    return ntw


def _vccs(freq, y11, y21, name, cy=None):
    """A transconductance two-port, Y = [[y11, 0], [y21, 0]], with its short-circuit noise
    currents' correlation cy (A^2/Hz) carried in chain form (Hillbrand and Russer):
    C_A = T C_Y T^H, T = [[0, B], [1, D]]."""
    n = len(freq)
    y = np.zeros((n, 2, 2), complex)
    y[:, 0, 0], y[:, 1, 0] = y11, y21
    ntw = skrf.Network(frequency=freq, y=y, z0=RS, name=name)
    if cy is None:
        return _noiseless(ntw)
    a = ntw.a
    t = np.zeros((n, 2, 2), complex)
    t[:, 0, 1], t[:, 1, 0], t[:, 1, 1] = a[:, 0, 1], 1.0, a[:, 1, 1]
    ntw.noise = t @ cy @ t.conj().swapaxes(-1, -2)
    ntw.noise_freq = freq
    return ntw


def _run(freq, v, name):
    """A metal run: half its C at each end, R and L in series between."""
    w = 2 * np.pi * freq.f
    return (_series(freq, 1 / (1j * w * v["c1"]), name + "_c1"),
            _series(freq, v["r"] + 1j * w * v["l"], name + "_rl"),
            _series(freq, 1 / (1j * w * v["c2"]), name + "_c2"))


def winding_network(freq, xf, nodes, name):
    """The coupled windings as one network on `nodes` (the rest are AC ground):
    Z_w = R + j w L with M = k sqrt(L1 L2), and the nodal admittance Y = A Z_w^-1 A^T."""
    names = ("Lp", "Ls1", "Ls2")
    wd = xf["windings"]
    lm = np.diag([wd[n]["l"] for n in names]).astype(float)
    for c in xf["coupling"].values():
        i, j = names.index(c["a"]), names.index(c["b"])
        lm[i, j] = lm[j, i] = c["k"] * math.sqrt(lm[i, i] * lm[j, j])
    r = np.diag([wd[n]["r"] for n in names])
    inc = np.zeros((len(nodes), 3))
    for j, n in enumerate(names):
        if wd[n]["dot"] in nodes:
            inc[nodes.index(wd[n]["dot"]), j] += 1
        if wd[n]["end"] in nodes:
            inc[nodes.index(wd[n]["end"]), j] -= 1
    w = 2 * np.pi * freq.f
    zw = r[None] + 1j * w[:, None, None] * lm[None]
    y = inc[None] @ np.linalg.inv(zw) @ inc.T[None]
    return skrf.Network(frequency=freq, y=y, z0=RS, name=name)


class LnaModel:
    """The signal path at one corner from a checked parameter set (check_params)."""

    def __init__(self, params):
        self.p = check_params(params)
        p = self.p
        self.f0 = p["f0"]
        self.temp_k = p["corner"]["temp_c"] + 273.15
        self.vdd = p["corner"]["vdd"]
        y = {k: _cplx(p, f"lna.y.{k}") for k in ("gg", "gs", "gd", "sg", "ss", "sd", "dg", "ds", "dd")}
        # the lna as a small-signal circuit: reciprocal branches from the reverse entries, the rest
        # as transconductances controlled by v_gs (into d and out of s)
        self.lna = {
            "b_gs": -y["gs"], "b_gd": -y["gd"], "b_sd": -y["sd"],
            "t_sg": y["sg"] - y["gs"], "t_dg": y["dg"] - y["gd"], "t_ds": y["ds"] - y["sd"],
        }
        self.lna["sh_g"] = y["gg"] + y["gs"] + y["gd"]
        self.lna["sh_s"] = y["ss"] + self.lna["t_sg"] + y["gs"] + y["sd"]
        self.lna["sh_d"] = y["dd"] + y["gd"] + y["sd"]
        if self.lna["sh_d"].real <= 0:
            raise ValueError("parameter lna.y.dd: d's load conductance (Rq) is not positive")
        self.y_off = _cplx(p, "bank.y_off")
        self.y_bit = [complex(*b) - self.y_off for b in p["bank"]["y_bits"]]
        w0 = 2 * math.pi * self.f0
        n = p["netlist"]
        self.y_esd = _cplx(p, "pad.y") - 1j * w0 * n["pad"]["c_pad"]
        if self.y_esd.imag <= 0:
            raise ValueError("parameter pad.y: the ESD diodes' branch is not capacitive")
        vg, vd, i = _grid(p, "lna.id_grid")
        self.law = RectBivariateSpline(vg, vd, i)
        self.vg_range, self.vd_range = (vg[0], vg[-1]), (vd[0], vd[-1])
        self.v0 = p["lna"]["vg_v"]
        self.i0 = float(self.law.ev(self.v0, self.vdd))
        self.gm_dc = float(self.law.ev(self.v0, self.vdd, dx=1))
        self.go_dc = float(self.law.ev(self.v0, self.vdd, dy=1))
        if not (self.i0 > 0 and self.gm_dc > 0):
            raise ValueError("parameter lna.id_grid: no current or no gm at the operating point")

    # named quantities of the equivalent circuit, at f0
    def summary(self):
        w0 = 2 * math.pi * self.f0
        L = self.lna
        c_bits = [yb.imag / w0 for yb in self.y_bit]
        return {
            "gm_ms": L["t_dg"].real * 1e3,
            "cgs_ff": L["b_gs"].imag / w0 * 1e15,
            "cgd_ff": L["b_gd"].imag / w0 * 1e15,
            "cg_other_ff": L["sh_g"].imag / w0 * 1e15,
            "cd_ff": L["sh_d"].imag / w0 * 1e15,
            "rd_ohm": 1 / L["sh_d"].real,
            "id_ma": self.p["lna"]["id_a"] * 1e3,
            "gamma_gm": self.p["lna"]["in2_s"] / (4 * K_B * self.temp_k * L["t_dg"].real),
            "bank_c_off_ff": self.y_off.imag / w0 * 1e15,
            "bank_q_off": self.y_off.imag / self.y_off.real,
            **{f"bank_c_bit{k}_ff": c * 1e15 for k, c in enumerate(c_bits)},
            **{f"bank_q_bit{k}": yb.imag / yb.real for k, yb in enumerate(self.y_bit)},
            "peakdet_c_ff": _cplx(self.p, "peakdet.y_in").imag / w0 * 1e15,
            "esd_c_ff": self.y_esd.imag / w0 * 1e15,
        }

    def bank_y(self, code, f):
        """The bank's admittance at a code: all off, plus each bit that is on."""
        if not (isinstance(code, (int, np.integer)) and 0 <= code < N_CODES):
            raise ValueError(f"code must be an integer 0..15, not {code!r}")
        y0 = self.y_off + sum(self.y_bit[k] for k in range(4) if (code >> k) & 1)
        return _gjwc(y0, f, self.f0)

    def circuit(self, f, code, gm_scale=1.0):
        """The signal path as an skrf Circuit: port 'src' (50 ohm) and the probes 'outp',
        'outn', 'g', 'sl', 'dl' (open)."""
        freq = skrf.Frequency.from_f(np.atleast_1d(np.asarray(f, float)), unit="Hz")
        fv, w = freq.f, 2 * np.pi * freq.f
        p, n, L = self.p, self.p["netlist"], self.lna
        gy = lambda y0: _gjwc(y0, fv, self.f0)  # noqa: E731
        shunt = lambda y, name: _series(freq, 1 / y, name)  # noqa: E731
        gnd = Circuit.Ground(freq, "gnd")
        port = {k: Circuit.Port(freq, k, z0=RS if k == "src" else Z_PROBE)
                for k in ("src", "outp", "outn", "g", "sl", "dl")}
        gc = n["gate_coil"]
        coil = (_series(freq, 1 / (1j * w * gc["cdc"]), "cdc")
                ** _series(freq, 1j * w * gc["lg"], "lg") ** _series(freq, gc["r_lg"], "r_lg"))
        coil.name = "gate_coil"
        pad_y = 1j * w * n["pad"]["c_pad"] + gy(self.y_esd)
        pad = shunt(pad_y, "pad")
        bias = shunt(gy(_cplx(p, "bias.y_vg")), "bias_vg")
        rg = _series(freq, n["rg"] * np.ones_like(fv), "rg")
        runs = {k: _run(freq, v, k) for k, v in n["runs"].items()}
        ls = n["src_coil"]
        src_coil = shunt(1 / (1j * w * ls["ls"]) + 1 / ls["r_ls"], "src_coil")
        # the lna's equivalent circuit; only d's conductance (Rq) makes thermal noise here
        b_gs = _noiseless(_series(freq, 1 / gy(L["b_gs"]), "b_gs"))
        b_gd = _noiseless(_series(freq, 1 / gy(L["b_gd"]), "b_gd"))
        b_sd = _noiseless(_series(freq, 1 / gy(L["b_sd"]), "b_sd"))
        sh_g = _noiseless(shunt(gy(L["sh_g"]), "sh_g"))
        sh_s = _noiseless(shunt(gy(L["sh_s"]), "sh_s"))
        sh_d = shunt(gy(L["sh_d"]), "sh_d")
        x = gm_scale
        in2 = p["lna"]["in2_s"]
        cy = np.broadcast_to(in2 * np.array([[1, -1], [-1, 1]], complex), (len(fv), 2, 2))
        g_to_s = _vccs(freq, 0, x * gy(L["t_sg"]), "gm_gs")
        g_to_d = _vccs(freq, 0, x * gy(L["t_dg"]), "gm_gd")
        s_to_d = _vccs(freq, -x * gy(L["t_sg"]), x * gy(L["t_ds"]), "gm_sd", cy=cy)
        bank = shunt(self.bank_y(code, fv), "bank")
        pk = _noiseless(shunt(gy(_cplx(p, "peakdet.y_in")), "peakdet"))
        xf = n["xfmr"]
        nodes = ["p1", "p2", "s1", "s2"]          # ct (vct) and sub (vss) are AC ground
        tx = winding_network(freq, xf, nodes, "windings")
        caps = {}
        for cname, c in xf["caps"].items():
            caps[cname] = (_series(freq, 1 / (1j * w * c["c"]), cname), c["a"], c["b"])
        cmp_, cmn = (shunt(1j * w * C_MIX, "c_mixp"), shunt(1j * w * C_MIX, "c_mixn"))

        conn = {}

        def at(node, *items):
            conn.setdefault(node, []).extend(items)

        at("src", (port["src"], 0), (coil, 0))
        at("rfin", (coil, 1), (pad, 0))
        at("gnd", (gnd, 0), (pad, 1), (bias, 1), (src_coil, 1), (sh_g, 1), (sh_s, 1), (sh_d, 1),
           (bank, 1), (pk, 1), (cmp_, 1), (cmn, 1))
        # runs: (c1 at end a, series r+l from a to b, c2 at end b)
        ends = {"Xr_vg": ("vg", "rfin"), "Xr_g": ("rfin", "gr"), "Xr_s": ("sl", "s"),
                "Xr_d1": ("dl", "d"), "Xr_d2": ("d", "p1"), "Xr_ret": ("p2", "gnd")}
        for k, (a, b) in ends.items():
            c1, rl, c2 = runs[k]
            at(a, (c1, 0), (rl, 0))
            at(b, (rl, 1), (c2, 0))
            at("gnd", (c1, 1), (c2, 1))
        at("vg", (bias, 0))
        at("gr", (rg, 0))
        at("g", (rg, 1), (sh_g, 0), (b_gs, 0), (b_gd, 0), (g_to_s, 0), (g_to_d, 0), (port["g"], 0))
        at("sl", (sh_s, 0), (b_gs, 1), (b_sd, 0), (g_to_s, 1), (s_to_d, 0), (port["sl"], 0))
        at("s", (src_coil, 0))
        at("dl", (sh_d, 0), (b_gd, 1), (b_sd, 1), (g_to_d, 1), (s_to_d, 1), (port["dl"], 0))
        at("d", (bank, 0), (pk, 0))
        for i, node in enumerate(nodes):
            at(node, (tx, i))
        for cname, (ntw, a, b) in caps.items():
            for j, node in enumerate((a, b)):
                at(node if node in nodes else "gnd", (ntw, j))
        at("s1", (cmp_, 0), (port["outp"], 0))
        at("s2", (cmn, 0), (port["outn"], 0))
        return Circuit(list(conn.values()), name="bistack_lna", temperature=self.temp_k)

    # ---- small-signal figures ----------------------------------------------------------------
    def response(self, f, code, gm_scale=1.0):
        """Per frequency: gain (|v(outp) - v(outn)| over the available source voltage), S11, and
        the transfers from the source EMF to v_gs (g - sl) and to d (dl)."""
        cir = self.circuit(f, code, gm_scale)
        s = cir.s_external
        idx = {name: i for i, name in enumerate(cir.port_names)}
        k = math.sqrt(Z_PROBE / RS) / 2          # EMF to probe voltage: sqrt(z0/Rs) S / 2
        sp, sn = s[:, idx["outp"], idx["src"]], s[:, idx["outn"], idx["src"]]
        return {"gain": 2 * k * np.abs(sp - sn),
                "s11": s[:, idx["src"], idx["src"]],
                "h_gs": k * (s[:, idx["g"], idx["src"]] - s[:, idx["sl"], idx["src"]]),
                "h_d": k * s[:, idx["dl"], idx["src"]],
                "circuit": cir, "idx": idx}

    def gain_db(self, f, code):
        return 20 * np.log10(self.response(f, code)["gain"])

    def gains_at_f0(self):
        """Gain in dB at f0 for each of the 16 codes."""
        return [float(self.gain_db([self.f0], c)[0]) for c in range(N_CODES)]

    def best_code(self):
        return best_index(self.gains_at_f0())

    def s11_worst_db(self, code, npoints=81):
        f = np.linspace(BAND[0], BAND[1], npoints)
        return worst_db(20 * np.log10(np.abs(self.response(f, code)["s11"])))

    def nf_db(self, code):
        """Noise figure at f0 against a 50 ohm source at T0: the noise waves at the two output
        probes (skrf's circuit noise) over the source's kT0 carried to the same difference."""
        r = self.response([self.f0], code)
        cir, idx = r["circuit"], r["idx"]
        cs = cir.cs_external[0]
        s = cir.s_external[0]
        p, m = idx["outp"], idx["outn"]
        n_out = (cs[p, p] + cs[m, m] - 2 * cs[p, m]).real
        n_src = K_B * T0 * abs(s[p, idx["src"]] - s[m, idx["src"]]) ** 2
        return float(10 * math.log10(1 + n_out / n_src))

    # ---- compression ---------------------------------------------------------------------------
    def drain_law(self, limit="both"):
        """The drain current against (v_gs, v_d) from the swept grid ('both'); 'gate' holds d at
        vdd, 'headroom' takes a linear law in v_gs, cut off at zero current, times the current
        against d's voltage at the operating gate voltage."""
        def i_d(vgs, vd):
            # the grid less d's small-signal slope at vdd, which the lna's measured Y already
            # holds; above vdd M2 only goes deeper into saturation
            v = np.minimum(np.clip(vd, *self.vd_range), self.vdd)
            i = self.law.ev(np.clip(vgs, *self.vg_range), v) - self.go_dc * (v - self.vdd)
            return np.maximum(i, 0.0)

        def i_linear(vgs):
            return np.maximum(self.i0 + self.gm_dc * (vgs - self.v0), 0.0)

        if limit == "gate":
            return lambda vgs, vd: i_d(vgs, self.vdd)
        if limit == "headroom":
            return lambda vgs, vd: i_linear(vgs) * i_d(self.v0, vd) / self.i0
        if limit == "both":
            return i_d
        raise ValueError(f"unknown compression limit {limit!r}")

    def transfer_table(self, code, scales=None):
        """The network at f0 against the transconductance scale x: |v_gs|, |v_d| and the gain,
        each per volt of source EMF."""
        xs = np.linspace(0.02, 1.6, 80) if scales is None else np.asarray(scales)
        rows = [self.response([self.f0], code, gm_scale=x) for x in xs]
        return {"x": xs,
                "a": np.array([abs(r["h_gs"][0]) for r in rows]),
                "vd": np.array([abs(r["h_d"][0]) for r in rows]),
                "gain": np.array([r["gain"][0] for r in rows])}

    def gain_vs_pin(self, code, pins_dbm, limit="both", table=None):
        """Gain in dB against input power (dBm available from the 50 ohm source)."""
        tab = self.transfer_table(code) if table is None else table
        law = self.drain_law(limit)
        g_ss = float(np.interp(1.0, tab["x"], tab["gain"]))
        out = []
        for pin in np.atleast_1d(pins_dbm):
            e = emf_of_dbm(pin)
            x = solve_scale(e, tab, law, self.v0, self.vdd, self.gm_dc)
            out.append(20 * math.log10(float(np.interp(x, tab["x"], tab["gain"]))))
        return np.array(out), 20 * math.log10(g_ss)

    def p1db_dbm(self, code, limit="both", table=None, none_below=None):
        """The input power at which the gain falls 1 dB under its small-signal value; with
        none_below, that value when the gain has not fallen by 1 dB under +10 dBm."""
        tab = self.transfer_table(code) if table is None else table
        try:
            return p1db_from_table(tab, self.drain_law(limit), self.v0, self.vdd, self.gm_dc)
        except NoCrossing:
            if none_below is None:
                raise
            return none_below

    def p1db_limits(self, code):
        """P1dB of each limit alone (inf: none under +10 dBm) and of both together, the least
        of the two limits, and the gain change that each law alone gives at the joint P1dB."""
        tab = self.transfer_table(code)
        lim = {k: self.p1db_dbm(code, k, tab, none_below=math.inf) for k in ("gate", "headroom")}
        both = self.p1db_dbm(code, "both", tab)
        change = {}
        for k in ("gate", "headroom"):
            g, g_ss = self.gain_vs_pin(code, [both], k, tab)
            change[k] = float(g[0] - g_ss)
        e = emf_of_dbm(both)
        x = solve_scale(e, tab, self.drain_law("both"), self.v0, self.vdd, self.gm_dc)
        return {"both": both, **lim, "least": least_limit(lim),
                "gate_change_db": change["gate"], "headroom_change_db": change["headroom"],
                "vgs_amp_v": e * float(np.interp(x, tab["x"], tab["a"])),
                "vd_amp_v": e * float(np.interp(x, tab["x"], tab["vd"]))}


# ---- the describing function ------------------------------------------------------------------

THETA = np.linspace(0.0, 2 * np.pi, 512, endpoint=False)


def fundamental_scale(law, v0, amp, vdd, vd_amp, gm):
    """x = I1 / (gm A): the fundamental of the drain current with v_gs = v0 + A cos(t) and
    d = vdd - Vd cos(t) (the tank's voltage falls as its current rises), over the small-signal
    current gm A."""
    if amp <= 0:
        return 1.0
    c = np.cos(THETA)
    i = law(v0 + amp * c, vdd - vd_amp * c)
    return float(2 * np.mean(i * c) / (gm * amp))


def solve_scale(emf, table, law, v0, vdd, gm):
    """The transconductance scale x that the drive sets: x = F(A(x), Vd(x)), with A and Vd the
    network's v_gs and v_d at scale x. Follows the root nearest the small-signal x = 1."""
    xs = table["x"]
    r = np.array([fundamental_scale(law, v0, emf * a, vdd, emf * vd, gm) - x
                  for x, a, vd in zip(xs, table["a"], table["vd"])])
    for i in range(len(xs) - 1, 0, -1):
        if r[i - 1] >= 0 > r[i] or r[i - 1] > 0 >= r[i]:
            def g(x):
                a = np.interp(x, xs, table["a"])
                vd = np.interp(x, xs, table["vd"])
                return fundamental_scale(law, v0, emf * a, vdd, emf * vd, gm) - x
            return brentq(g, xs[i - 1], xs[i], xtol=1e-6)
    raise ValueError(f"no transconductance scale in [{xs[0]}, {xs[-1]}] at EMF {emf:.3g} V")


def p1db_from_table(table, law, v0, vdd, gm):
    """The available input power (dBm) at which the gain falls 1 dB under its small-signal
    (x = 1) value, for a drain law and the network's transfer table."""
    g_ss = float(np.interp(1.0, table["x"], table["gain"]))

    def drop(pin):
        x = solve_scale(emf_of_dbm(pin), table, law, v0, vdd, gm)
        return 20 * math.log10(float(np.interp(x, table["x"], table["gain"])) / g_ss) + 1.0

    return first_crossing(drop, -60.0, 10.0, 0.5)


class NoCrossing(ValueError):
    """The gain did not fall by 1 dB within the range searched."""


def first_crossing(fn, lo, hi, step):
    """The first x from lo upward (in steps) at which fn(x) falls through zero."""
    x, y = lo, fn(lo)
    if y <= 0:
        raise ValueError(f"compressed by 1 dB already at {lo} dBm")
    while x < hi:
        x2 = min(x + step, hi)
        y2 = fn(x2)
        if y2 <= 0:
            return brentq(fn, x, x2, xtol=1e-4)
        x, y = x2, y2
    raise NoCrossing(f"no 1 dB compression below {hi} dBm")


def emf_of_dbm(p_dbm):
    """Peak source EMF for an available power: P = E^2 / (8 Rs)."""
    return math.sqrt(8 * RS * 1e-3 * 10 ** (p_dbm / 10))


def best_index(values):
    """Index of the largest value (the first of equals)."""
    values = list(values)
    if not values or not all(math.isfinite(v) for v in values):
        raise ValueError(f"cannot pick a best of {values!r}")
    return max(range(len(values)), key=lambda k: (values[k], -k))


def worst_db(values):
    """The largest (worst) S11 in dB over a band."""
    values = list(np.asarray(values, float))
    if not values or not all(math.isfinite(v) for v in values):
        raise ValueError(f"cannot pick a worst of {values!r}")
    return max(values)


def least_limit(limits):
    """Name of the compression limit with the lowest P1dB."""
    if not limits:
        raise ValueError("no compression limits")
    return min(limits, key=lambda k: limits[k])


# ---- a parameter file -------------------------------------------------------------------------

def load(path):
    """A parameter set as the model bench wrote it (JSON)."""
    try:
        p = json.loads(pathlib.Path(path).read_text())
    except json.JSONDecodeError as err:
        raise ValueError(f"{path}: not JSON ({err})") from None
    return LnaModel(p)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m model.lna_model", description=__doc__.split("\n")[0])
    ap.add_argument("params", help="model_params.json written by benches/model.py")
    ap.add_argument("--code", type=int, required=True)
    ap.add_argument("--p1db", action="store_true", help="print the input P1dB in dBm")
    ap.add_argument("--gain-pin", action="store_true", help="print gain against input power")
    ap.add_argument("--pin", type=float, nargs=3, default=(-40.0, -10.0, 1.0),
                    metavar=("FROM", "TO", "STEP"), help="input powers in dBm for --gain-pin")
    args = ap.parse_args(argv)
    try:
        m = load(args.params)
        if args.p1db:
            lim = m.p1db_limits(args.code)
            print(f"p1db_dbm = {lim['both']:.2f}")
            print(f"gate_change_at_p1db_db = {lim['gate_change_db']:.2f}")
            print(f"headroom_change_at_p1db_db = {lim['headroom_change_db']:.2f}")
            print(f"vgs_amp_at_p1db_mv = {lim['vgs_amp_v'] * 1e3:.1f}")
            print(f"vd_amp_at_p1db_mv = {lim['vd_amp_v'] * 1e3:.1f}")
        if args.gain_pin:
            lo, hi, step = args.pin
            pins = np.arange(lo, hi + step / 2, step)
            gains, g_ss = m.gain_vs_pin(args.code, pins)
            print("pin_dbm,gain_db")
            for p_in, g in zip(pins, gains):
                print(f"{p_in:.2f},{g:.3f}")
    except ValueError as err:
        print(f"lna_model: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
