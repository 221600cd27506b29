#!/usr/bin/env python3
"""vstress: the largest voltage across any MOS device's oxide or channel in the whole top, at the
corner's best code with the -25 dBm calibration tone, from one transient at the cal's settings.
"""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import calbench as cb  # noqa: E402
import devices as dv  # noqa: E402

P_DBM = -25                                           # the cal bench's tone
# Kept from 20 ns: at -25 dBm the gate's rectified shift is 0.2 mV in all, and the per-cycle
# largest MOS voltage is within 0.1 mV of its value at 300 ns from 8 ns on (tt and ff_hot, at
# reltol 1e-3 and 1e-5, by hand). A slower node in a redesign fails the halves' check below.
T_KEPT = 20e-9
T_END = 30e-9                                         # 24 cycles kept
SETTLED_V = 1e-3                                      # the kept halves' largest voltages agree


def main():
    c = cb.corner()
    code, _ = cb.best_code(c)
    devs = dv.top_devices(c)
    if not all("01v8" in model for _, kind, model, _ in devs if kind in dv.MOS):
        raise cb.BenchError(f"a MOS device that is not one of the kit's 1.8 V devices: "
                            f"{dv.V_MAX} V is not its limit")
    raw = c["dir"] / "vstress.raw"
    cb.tone_tran(c, code, P_DBM, "vstress", raw, t_end=T_END, t_start=T_KEPT)
    wave = dv.read_raw(raw)
    raw.unlink()                                      # waveforms are not kept
    pairs = sorted((p for p in dv.pair_maxima(wave, devs) if p.mos), key=lambda p: p.v,
                   reverse=True)
    w = dv.worst(pairs, mos=True)
    halves = [dv.worst(dv.pair_maxima(dv.window(wave, t0, t1), devs), mos=True).v
              for t0, t1 in ((T_KEPT, (T_KEPT + T_END) / 2), ((T_KEPT + T_END) / 2, T_END))]
    if abs(halves[1] - halves[0]) > SETTLED_V:
        raise cb.BenchError(f"not settled: the largest MOS voltage reads {halves[0]:.4g} V and "
                            f"{halves[1]:.4g} V over the kept window's halves")
    print(f"code = {code}")
    print(f"v_mos_max_v = {dv.in_mv(w.v):g}")
    print(f"vstress: the largest, {w.v:.4g} V: {w.path} {w.pair} ({w.model})", file=sys.stderr)
    others = {}                                       # each other device's largest pair
    for p in pairs:
        if p.path != w.path:
            others.setdefault(p.path, p)
    for p in list(others.values())[:3]:
        print(f"vstress: then {p.v:.4g} V: {p.path} {p.pair} ({p.model})", file=sys.stderr)


if __name__ == "__main__":
    cb.run_bench("vstress", main)
