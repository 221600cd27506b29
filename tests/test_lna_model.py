"""The LNA model (model/lna_model.py) against closed-form answers, its picks in both orders, and
its refusal of missing or garbled parameters. No ngspice: the parameter set is
tests/cases/lna_model_ideal.json (an ideal device: Cgs and gm, a lossless source coil, the rest
of the path near zero) and the netlists are the snippets in tests/cases/lna_model_netlist/."""
import copy
import json
import math
import pathlib
import shutil

import numpy as np
import pytest
import skrf

from model import lna_model as lm

CASES = pathlib.Path(__file__).resolve().parent / "cases"
IDEAL = json.loads((CASES / "lna_model_ideal.json").read_text())
F0 = IDEAL["f0"]
W0 = 2 * math.pi * F0


def ideal():
    return copy.deepcopy(IDEAL)


# ---- known answers ----------------------------------------------------------------------------

def test_input_resistance_is_gm_ls_over_cgs():
    """Re(Zin) = gm Lsrc / Cgs at f0, where the gate coil resonates Cgs and Lsrc."""
    p = ideal()
    gm = p["lna"]["y"]["dg"][0]
    cgs = -p["lna"]["y"]["gs"][1] / W0
    ls = p["netlist"]["src_coil"]["ls"]
    s11 = lm.LnaModel(p).response([F0], 0)["s11"][0]
    zin = lm.RS * (1 + s11) / (1 - s11)
    assert zin.real == pytest.approx(gm * ls / cgs, rel=0.01)
    assert abs(zin.imag) < 1.0


@pytest.mark.parametrize("code", [0, 15])
def test_tank_peaks_at_its_resonance(code):
    """v_d per unit of v_gs peaks at 1/(2 pi sqrt(Lp C)), C = the lna's drain, the bank at the
    code, the detector and Cwp (primary-secondary coupling cut to 0.01, so nothing reflects)."""
    p = ideal()
    for k in ("Kps1", "Kps2"):
        p["netlist"]["xfmr"]["coupling"][k]["k"] = 0.01
    m = lm.LnaModel(p)
    f = np.linspace(2.0e9, 4.5e9, 2501)
    r = m.response(f, code)
    f_peak = f[np.argmax(np.abs(r["h_d"] / r["h_gs"]))]
    c = (p["lna"]["y"]["dd"][1] / W0 + m.bank_y(code, F0).imag / W0
         + p["peakdet"]["y_in"][1] / W0 + p["netlist"]["xfmr"]["caps"]["Cwp"]["c"])
    lp = p["netlist"]["xfmr"]["windings"]["Lp"]["l"]
    assert f_peak == pytest.approx(1 / (2 * math.pi * math.sqrt(lp * c)), rel=0.003)


def _open_ratio(xf):
    """(v_s1 - v_s2) / v_p1 with p2 grounded and the secondary open."""
    freq = skrf.Frequency.from_f([F0], unit="Hz")
    y = lm.winding_network(freq, xf, ["p1", "p2", "s1", "s2"], "t").y[0]
    keep = [0, 2, 3]                           # p2 grounded: drop its row and column
    z = skrf.Network(frequency=freq, y=y[np.ix_(keep, keep)][None], z0=50).z[0]
    return (z[1, 0] - z[2, 0]) / z[0, 0]


def test_transformer_ratio_is_2k():
    xf = ideal()["netlist"]["xfmr"]
    assert abs(_open_ratio(xf)) == pytest.approx(2 * 0.9, rel=0.002)


def test_transformer_follows_the_dots():
    """Ls2 turned round (its dot at s2): the two halves cancel."""
    xf = ideal()["netlist"]["xfmr"]
    w = xf["windings"]["Ls2"]
    w["dot"], w["end"] = w["end"], w["dot"]
    assert abs(_open_ratio(xf)) < 0.01


def test_gain_and_noise_are_finite_and_positive():
    m = lm.LnaModel(ideal())
    g = m.gains_at_f0()
    assert all(math.isfinite(x) for x in g)
    assert 0 < m.nf_db(0) < 3


def test_nf_of_a_matched_attenuator():
    """The noise figure's equation on a known case: a 50 ohm shunt resistor at T0 across the
    source, read at an open probe, doubles the output noise: NF = 3.01 dB."""
    freq = skrf.Frequency.from_f([F0], unit="Hz")
    src = skrf.circuit.Circuit.Port(freq, "src", z0=50)
    out = skrf.circuit.Circuit.Port(freq, "out", z0=lm.Z_PROBE)
    r = skrf.circuit.Circuit.SeriesImpedance(freq, 50.0, "r")
    gnd = skrf.circuit.Circuit.Ground(freq, "gnd")
    cir = skrf.circuit.Circuit([[(src, 0), (r, 0), (out, 0)], [(r, 1), (gnd, 0)]],
                               temperature=lm.T0)
    cs, s = cir.cs_external[0], cir.s_external[0]
    nf = 1 + cs[1, 1].real / (lm.K_B * lm.T0 * abs(s[1, 0]) ** 2)
    assert 10 * math.log10(nf) == pytest.approx(3.0103, abs=0.01)


def _cubic(g1, g3, v0=0.6, i0=5e-3):
    return lambda vgs, vd: i0 + g1 * (vgs - v0) + g3 * (vgs - v0) ** 3


def test_describing_function_of_a_cubic():
    """I1 = g1 A + (3/4) g3 A^3, so x = 1 + (3/4) (g3 / g1) A^2."""
    g1, g3, a = 0.06, -0.5, 0.1
    x = lm.fundamental_scale(_cubic(g1, g3), 0.6, a, 1.8, 0.0, g1)
    assert x == pytest.approx(1 + 0.75 * g3 / g1 * a * a, rel=1e-6)


def test_p1db_of_a_cubic():
    """A network with v_gs = EMF: P1dB where the cubic law has lost 1 dB, A^2 = (4/3)
    (1 - 10^(-1/20)) g1 / |g3| (about 0.145 g1 / |g3|)."""
    g1, g3 = 0.06, -0.5
    xs = np.linspace(0.02, 1.6, 80)
    table = {"x": xs, "a": np.ones_like(xs), "vd": np.zeros_like(xs), "gain": xs}
    got = lm.p1db_from_table(table, _cubic(g1, g3), 0.6, 1.8, g1)
    a2 = 4 / 3 * (1 - 10 ** (-1 / 20)) * g1 / abs(g3)
    want = 10 * math.log10(a2 / (8 * lm.RS) / 1e-3)
    assert got == pytest.approx(want, abs=0.05)


def test_emf_of_dbm():
    """0 dBm available from 50 ohm: E_rms^2 / 200 = 1 mW, so E = 0.632 V peak."""
    assert lm.emf_of_dbm(0.0) == pytest.approx(math.sqrt(0.4), rel=1e-9)


# ---- picks, in both orders ----------------------------------------------------------------

def test_best_index_both_orders():
    assert lm.best_index([1.0, 3.0, 2.0]) == 1
    assert lm.best_index([3.0, 1.0, 2.0]) == 0
    assert lm.best_index([2.0, 1.0, 3.0]) == 2


def test_worst_s11_both_orders():
    assert lm.worst_db([-20.0, -10.0]) == -10.0
    assert lm.worst_db([-10.0, -20.0]) == -10.0


def test_least_limit_both_orders():
    assert lm.least_limit({"gate": -5.0, "headroom": -10.0}) == "headroom"
    assert lm.least_limit({"gate": -10.0, "headroom": -5.0}) == "gate"


def test_model_best_code_follows_the_bank():
    """More fixed capacitance on d moves the best code down, less moves it up (the tank with
    the ideal case's drain, detector and transformer needs about 1.5 pF from the bank)."""
    best = []
    for c_off in (1.20e-12, 1.36e-12):
        p = ideal()
        p["bank"]["y_off"][1] = W0 * c_off
        p["bank"]["y_bits"] = [[2e-5, W0 * (c_off + 30e-15 * 2 ** k)] for k in range(4)]
        best.append(lm.LnaModel(p).best_code())
    assert 1 <= best[1] < best[0] <= 14


# ---- missing and garbled parameters -------------------------------------------------------

def _set(p, path, value):
    keys = path.split(".")
    cur = p
    for k in keys[:-1]:
        cur = cur[int(k)] if isinstance(cur, list) else cur[k]
    if value is KeyError:
        del cur[keys[-1]]
    elif isinstance(cur, list):
        cur[int(keys[-1])] = value
    else:
        cur[keys[-1]] = value


@pytest.mark.parametrize("path, value, named", [
    ("netlist.gate_coil.lg", KeyError, "gate_coil.lg is missing"),
    ("netlist.gate_coil.lg", None, "gate_coil.lg is not a finite"),
    ("netlist.gate_coil.lg", float("nan"), "gate_coil.lg is not a finite"),
    ("netlist.gate_coil.lg", -5.6e-9, "gate_coil.lg must be positive"),
    ("netlist.rg", "5.73", "netlist.rg is not a finite"),
    ("netlist.src_coil.ls", 0.0, "src_coil.ls must be positive"),
    ("netlist.xfmr.coupling.Kps1.k", 1.2, "Kps1.k"),
    ("netlist.runs.Xr_d2.l", KeyError, "Xr_d2.l is missing"),
    ("lna.y.dg", [0.04], "lna.y.dg"),
    ("lna.y.gg", [0.0, -1e-3], "lna.y.gg must be capacitive"),
    ("lna.in2_s", float("inf"), "lna.in2_s"),
    ("lna.vg_v", 5.0, "lna.vg_v"),
    ("lna.id_grid.i", [[0.0]], "lna.id_grid.i"),
    ("bank.y_bits", [[2e-5, 0.02]] * 3, "bank.y_bits"),
    ("corner.temp_c", -300.0, "corner.temp_c"),
    ("f0", KeyError, "f0 is missing"),
])
def test_bad_parameter_is_named(path, value, named):
    p = ideal()
    _set(p, path, value)
    with pytest.raises(ValueError, match=named.replace(".", r"\.")):
        lm.LnaModel(p)


def test_not_json(tmp_path):
    f = tmp_path / "p.json"
    f.write_text("{ not json")
    with pytest.raises(ValueError, match="not JSON"):
        lm.load(f)


# ---- reading the netlists ---------------------------------------------------------------------

def test_spice_numbers():
    assert lm.spice_number("6.8p", "x") == pytest.approx(6.8e-12)
    assert lm.spice_number("2.21n", "x") == pytest.approx(2.21e-9)
    assert lm.spice_number("1meg", "x") == pytest.approx(1e6)
    assert lm.spice_number("147", "x") == 147.0
    assert lm.spice_number("0.2e-12", "x") == pytest.approx(0.2e-12)
    with pytest.raises(ValueError, match="Lg"):
        lm.spice_number("five", "Lg")


def _netlist_root(tmp_path, edit=None):
    root = tmp_path / "proj"
    shutil.copytree(CASES / "lna_model_netlist", root)
    if edit:
        name, old, new = edit
        f = root / "circuits" / name
        text = f.read_text()
        assert old in text
        f.write_text(text.replace(old, new))
    return root


def test_netlist_values(tmp_path):
    n = lm.netlist_params(_netlist_root(tmp_path))
    assert n["gate_coil"] == pytest.approx({"cdc": 10e-12, "lg": 4.7e-9, "r_lg": 2.4})
    assert n["src_coil"]["ls"] == pytest.approx(1.2e-9)
    assert n["rg"] == pytest.approx(3.3)
    assert n["pad"]["c_pad"] == pytest.approx(40e-15)
    # run len=100 w=5: C = 100 (5 x 6.32 + 2 x 38.85) aF / 2, L = 0.2 pH/um x 100 (ln 40 + 0.5)
    r = n["runs"]["Xr_d2"]
    assert r["c1"] == pytest.approx(100 * (5 * 6.32e-18 + 2 * 38.85e-18) / 2)
    assert r["l"] == pytest.approx(0.2e-12 * 100 * (math.log(40) + 0.5))
    assert r["r"] == pytest.approx(0.029 * 100 / 5)
    # a run with the subcircuit's default length and width
    assert n["runs"]["Xr_vg"]["r"] == pytest.approx(0.029 * 50 / 2)
    w = n["xfmr"]["windings"]
    assert (w["Ls2"]["dot"], w["Ls2"]["end"]) == ("ct", "s2")
    assert n["xfmr"]["coupling"]["Ks12"]["k"] == pytest.approx(0.8)


@pytest.mark.parametrize("edit, name", [
    (("coils.spice", "Lg n1 n2 4.7n\n", ""), "Lg"),
    (("coils.spice", "Lg n1 n2 4.7n", "Lg n1 n2 4.7.n"), "Lg"),
    (("coils.spice", "Lg n1 n2 4.7n", "Lg n1 n2"), "Lg"),
    (("coils.spice", ".ends gate_coil", "* no end"), "gate_coil"),
    (("coils.spice", "Kps1 Lp Ls1 0.8", "Kps1 Lp Ls1 x0.8"), "Kps1"),
    (("bistack_lna.spice", "Rg      gr g    3.3", "Rg      gr g    {3.3"), "Rg"),
    (("bistack_lna.spice", "Xr_d2   d p1 vss run len=100 w=5", "Xr_d2   d p1 vss run len=1oo w=5"),
     "Xr_d2"),
    (("bistack_lna.spice", "w*6.32e-18", "w*6.32e-18*__import__"), "C1"),
])
def test_garbled_netlist_is_named(tmp_path, edit, name):
    with pytest.raises(ValueError, match=name):
        lm.netlist_params(_netlist_root(tmp_path, edit))
