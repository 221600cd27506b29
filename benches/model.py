#!/usr/bin/env python3
"""model: the Python model of the LNA from block runs at one corner, against the transistors.

Block runs (model_lna.sp, model_lna_dc.sp, model_bank.sp) give the model its parameters; the whole
circuit's .ac at the 16 codes and .noise at its best code (calbench.small_signal) are the
transistors' side; ac_curves.sp gives their curves over 2.2-2.7 GHz. Writes model_params.json,
model_gain_pin.csv, model_gain_freq.csv and ac_curves.csv (the datasheet's plots) in $SIGNOFF_DIR,
and exits non-zero with no figure when a run fails or a value cannot be read.
"""
import json
import math
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
import calbench as cb  # noqa: E402
from model import lna_model as lm  # noqa: E402

F0 = cb.F0
Y_LNA = [a + b for a in "gsd" for b in "gsd"]


VG_SWEEP = (0.2, 1.4, 0.02)     # the grid's gate voltages: M1 off to well over its bias
VD_SWEEP = (0.0, 2.0, 0.025)    # and drain voltages, up to over the highest vdd


def read_grid(path, vd_axis, vg_axis):
    """The nested sweep's wrdata file (d inner, g outer) as {'vg', 'vd', 'i'[vg][vd]}."""
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as err:
        raise cb.BenchError(f"{path}: cannot read the sweep ({err})") from None
    n_vd, n_vg = len(vd_axis), len(vg_axis)
    if data.shape != (n_vd * n_vg, 2):
        raise cb.BenchError(f"{path}: expected {n_vd * n_vg} rows of two columns, got {data.shape}")
    vd_read = data[:, 0].reshape(n_vg, n_vd)
    if np.max(np.abs(vd_read - vd_axis[None, :])) > 1e-6:
        raise cb.BenchError(f"{path}: the drain voltages are not the sweep's")
    return {"vg": vg_axis.tolist(), "vd": vd_axis.tolist(),
            "i": data[:, 1].reshape(n_vg, n_vd).tolist()}


def sweep_axis(lo, hi, step):
    return lo + step * np.arange(int(round((hi - lo) / step)) + 1)


def block_runs(c, temp_c):
    """The block runs at the corner, as the model's parameter set."""
    d = c["dir"]
    common = dict(HEADER=c["header"], NETLIST=c["netlist"], ROOT=cb.ROOT, IREF=cb.IREF, F0=F0)
    log_l = cb.run_ngspice(cb.fill("model_lna.sp", **common), "model_lna", d,
                           "model_lna_finished")
    log_b = cb.run_ngspice(cb.fill("model_bank.sp", **common), "model_bank", d,
                           "model_bank_finished")
    cb.run_ngspice(cb.fill("model_lna_dc.sp", HEADER=c["header"], NETLIST=c["netlist"], DIR=d,
                           VD_LO=VD_SWEEP[0], VD_HI=VD_SWEEP[1], VD_STEP=VD_SWEEP[2],
                           VG_LO=VG_SWEEP[0], VG_HI=VG_SWEEP[1], VG_STEP=VG_SWEEP[2]),
                   "model_lna_dc", d, "model_lna_dc_finished")
    grid = read_grid(d / "model_id_grid.txt", sweep_axis(*VD_SWEEP), sweep_axis(*VG_SWEEP))
    rb_drop = cb.echoed(log_l, "rb_drop_mv")
    if abs(rb_drop) > 1.0:
        raise cb.BenchError(f"the bias run puts {rb_drop:.2f} mV across Rb, which carries no DC")

    def y(log, name):
        return [cb.echoed(log, f"{name}_re"), cb.echoed(log, f"{name}_im")]

    try:
        netlist = lm.netlist_params(cb.ROOT)
    except (OSError, ValueError) as err:
        raise cb.BenchError(f"the netlists cannot be read: {err}") from None
    return {
        "f0": F0,
        "corner": {"name": c["name"], "temp_c": temp_c, "vdd": c["vdd"]},
        "lna": {"y": {k: y(log_l, f"y_{k}") for k in Y_LNA},
                "vg_v": cb.echoed(log_l, "vg_v"),
                "id_a": cb.echoed(log_l, "id_ma") * 1e-3,
                "in2_s": cb.echoed(log_l, "in2_s"),
                "in2_d": cb.echoed(log_l, "in2_d"),
                "id_grid": grid},
        "bank": {"y_off": y(log_b, "y_off"), "y_bits": [y(log_b, f"y_b{k}") for k in range(4)]},
        "peakdet": {"y_in": y(log_b, "y_pk")},
        "bias": {"y_vg": y(log_l, "y_vg")},
        "pad": {"y": y(log_l, "y_pad")},
        "netlist": netlist,
    }


def write_csv(path, header, rows):
    with open(path, "w") as out:
        out.write(",".join(header) + "\n")
        for row in rows:
            out.write(",".join(f"{v:.6g}" for v in row) + "\n")


def transistor_curves(c, code, freqs):
    """The whole circuit's gain at the 16 codes, and NF and S11 at `code`, over `freqs`."""
    d = c["dir"]
    cb.run_ngspice(cb.fill("ac_curves.sp", HEADER=c["header"], NETLIST=c["netlist"], ROOT=cb.ROOT,
                           CODE=code, DIR=d), "ac_curves", d, "ac_curves_finished")
    cols = {}
    for name in ["nf", "s11"] + [f"gain_{k}" for k in range(lm.N_CODES)]:
        try:
            data = np.loadtxt(d / f"curve_{name}", skiprows=1, ndmin=2)
        except (OSError, ValueError) as err:
            raise cb.BenchError(f"curve_{name} cannot be read ({err})") from None
        if data.shape != (len(freqs), 2) or np.max(np.abs(data[:, 0] / freqs - 1)) > 1e-6:
            raise cb.BenchError(f"curve_{name} is not on the sweep's {len(freqs)} frequencies")
        cols[name] = data[:, 1]
    return cols


def main():
    c = cb.corner()
    try:
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise cb.BenchError("SIGNOFF_TEMP is not set to a number") from None
    params = block_runs(c, temp_c)
    (c["dir"] / "model_params.json").write_text(json.dumps(params, indent=1))

    try:
        model = lm.LnaModel(params)
        m_gain = model.gains_at_f0()
        m_best = lm.best_index(m_gain)
    except ValueError as err:
        raise cb.BenchError(f"model: {err}") from None

    # the transistors: .ac at the 16 codes, .noise at their best code (a second run when the
    # model's best code, used first, is not theirs)
    gain, _, s11, nf = cb.small_signal(c, m_best)
    best = lm.best_index(gain)
    if best != m_best:
        gain, _, s11, nf = cb.small_signal(c, best)

    try:
        lim = model.p1db_limits(best)
        pins = np.arange(-40.0, 0.5, 1.0)
        g_pin, _ = model.gain_vs_pin(best, pins)
        freqs = np.linspace(2.2e9, 2.7e9, 101)
        g_freq = [model.gain_db(freqs, k) for k in range(lm.N_CODES)]
        m_nf = model.nf_db(best)
        m_s11 = model.s11_worst_db(best)
        summary = model.summary()
    except ValueError as err:
        raise cb.BenchError(f"model: {err}") from None
    write_csv(c["dir"] / "model_gain_pin.csv", ["pin_dbm", "gain_db"], zip(pins, g_pin))
    write_csv(c["dir"] / "model_gain_freq.csv",
              ["f_ghz"] + [f"code{k}_db" for k in range(lm.N_CODES)],
              zip(freqs / 1e9, *g_freq))
    curves = transistor_curves(c, best, freqs)
    write_csv(c["dir"] / "ac_curves.csv",
              ["f_ghz", "nf_db", "s11_db"] + [f"code{k}_db" for k in range(lm.N_CODES)],
              zip(freqs / 1e9, curves["nf"], curves["s11"],
                  *[curves[f"gain_{k}"] for k in range(lm.N_CODES)]))

    figures = {
        "gain_error_db": abs(max(m_gain) - max(gain)),
        "p1db_dbm": lim["both"],
        "peak_gain_db": max(gain),
        "model_peak_gain_db": max(m_gain),
        "best_code": best,
        "model_best_code": m_best,
        "nf_db": nf,
        "model_nf_db": m_nf,
        "s11_db": s11[best],
        "model_s11_db": m_s11,
        "gate_change_at_p1db_db": lim["gate_change_db"],
        "headroom_change_at_p1db_db": lim["headroom_change_db"],
        "vgs_amp_at_p1db_mv": lim["vgs_amp_v"] * 1e3,
        "vd_amp_at_p1db_mv": lim["vd_amp_v"] * 1e3,
        **{f"model_{k}": v for k, v in summary.items()},
    }
    for name, value in figures.items():
        if isinstance(value, float) and not math.isfinite(value):
            raise cb.BenchError(f"{name} is not finite")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    for k in range(lm.N_CODES):
        print(f"gain_db_c{k} = {gain[k]:.4g}")
        print(f"model_gain_db_c{k} = {m_gain[k]:.4g}")


if __name__ == "__main__":
    cb.run_bench("model", main)
