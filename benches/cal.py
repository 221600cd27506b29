#!/usr/bin/env python3
"""cal: cold wake and search of the whole circuit at one corner.

One transient (cal_tran.sp) from pd's release with the -25 dBm tone, held started at vdd (the
stalest level power-down can leave), then .ac at the 16 codes and .noise at the chosen code
(cal_ac.sp). Prints the row figures and beside them the search's analog levels: d's amplitude,
det's slope, held - det as trk falls at k = 0, vg's error at the end of WAIT, the best code by
the primary, the trk/b order, and the comparator's auto-zero window (its length and its end
before the first strobe). Exits non-zero when a simulation fails or a figure can't be read.

CAL_VVP and CAL_N_WAIT point the bench at another build of the controller (`make o4-run` only);
the other CAL_ settings change a copy of the bench for recorded runs (calbench.recorded_run).
"""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import calbench as cb  # noqa: E402


def search_samples(wave, vdd):
    """det and held just before each stb rise of the search, and dec at each stb fall."""
    t = wave["time"]
    rises = cb.edges(t, wave["v(stb)"], vdd / 2, True)
    falls = cb.edges(t, wave["v(stb)"], vdd / 2, False)
    if len(rises) != 16 or len(falls) != 16:
        raise cb.BenchError(f"the search strobed {len(rises)} times, not 16")
    det = [cb.at(t, wave["v(xtop.det)"], r - 0.5e-9) for r in rises]
    held = [cb.at(t, wave["v(xtop.held)"], r - 0.5e-9) for r in rises]
    dec = [cb.at(t, wave["v(dec)"], f) > vdd / 2 for f in falls]
    return rises, det, held, dec


def az_window(wave, t_stb, vdd):
    """The auto-zero window before the search's first strobe: its length and the time from its
    end to that strobe, in ns (from v(az) as the controller's buffer drives it)."""
    t = wave["time"]
    up = [x for x in cb.edges(t, wave["v(az)"], vdd / 2, True) if cb.T_PD < x < t_stb]
    down = [x for x in cb.edges(t, wave["v(az)"], vdd / 2, False) if up and up[-1] < x < t_stb]
    if not up or not down:
        raise cb.BenchError("no whole az window between pd's release and the first strobe")
    return (down[0] - up[-1]) * 1e9, (t_stb - down[0]) * 1e9


def lsq_slope(xs, ys):
    """Least-squares slope of ys against xs, or None when the xs are all equal."""
    n = len(xs)
    mx, my = sum(xs) / n, sum(ys) / n
    sxx = sum((x - mx) ** 2 for x in xs)
    if sxx == 0:
        return None
    return sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sxx


def slope_mv_per_db(det, gain):
    """Least-squares slope of det (mV) against the code's gain (dB), over the 16 codes."""
    slope = lsq_slope(gain, det)
    if slope is None:
        raise cb.BenchError("the 16 codes have one gain: no slope")
    return 1e3 * slope


def main():
    c = cb.corner()
    vdd = c["vdd"]
    n_wait = int(os.environ.get("CAL_N_WAIT", "16"))
    vvp = pathlib.Path(os.environ.get("CAL_VVP", str(cb.VVP))).resolve()
    t_end = cb.T_PD + (n_wait + 68) * cb.T_CLK + 0.15e-6   # done, then 0.1 us for the final envelope
    wave = cb.transient(c, warm=0, t_warm=1.0, t_off=100e-9, vvp=vvp, t_end=t_end)
    t = wave["time"]

    wake, t_done, env_final, _ = cb.wake_time(wave, cb.T_PD, t_end)
    code = cb.code_at(wave, t_end - 1e-9, vdd)
    rises, det, held, dec = search_samples(wave, vdd)

    # held - det when trk falls at k = 0: the first fall of trk after WAIT,
    # read just before it (tracking error) and 5 ns after (tracking error plus the margin step).
    trk_falls = [f for f in cb.edges(t, wave["v(trk)"], vdd / 2, False) if f > cb.T_PD]
    if not trk_falls:
        raise cb.BenchError("trk never fell")
    tf0 = trk_falls[0]
    hd_before = cb.at(t, wave["v(xtop.held)"], tf0 - 1e-9) - cb.at(t, wave["v(xtop.det)"], tf0 - 1e-9)
    hd_after = cb.at(t, wave["v(xtop.held)"], tf0 + 5e-9) - cb.at(t, wave["v(xtop.det)"], tf0 + 5e-9)
    # the margin that the k = 1 decision sees: held at its strobe against det as held tracked it
    # when trk fell (code 0); the steady margin is cmp_kick's held_minus_det_60ns_mv
    k1_margin = held[1] - cb.at(t, wave["v(xtop.det)"], tf0 - 1e-9)
    # held, floating, follows det through the comparator's input pair: the least-squares slope
    # of held's move against det's between strobes k - 1 and k, over the slots where held was
    # not re-tracked (the code before lost). k1_margin less that share of det's move from code 0
    # to code 1 is the hold's own margin in the loop, cmp_kick's figure (design_review.rst AZ2)
    kept = [k for k in range(2, 16) if not dec[k - 1]]
    follow = None
    if len(kept) >= 3:
        follow = lsq_slope([det[k] - det[k - 1] for k in kept], [held[k] - held[k - 1] for k in kept])

    # vg's error at the end of WAIT: the pad's DC level over the 10 ns before the
    # first search slot (two cycles before the first stb rise) against its final level.
    t_wait_end = rises[0] - 2 * cb.T_CLK
    vg_wait = cb.mean_over(t, wave["v(rfin)"], t_wait_end - 10e-9, t_wait_end)
    vg_final = cb.mean_over(t, wave["v(rfin)"], t_end - 100e-9, t_end)
    vg_err_pct = 100 * (vg_wait - vg_final) / vg_final

    # d's amplitude at the end of the run
    _, d_env = cb.envelope([x for x in t if x > t_end - 50e-9],
                           [v for x, v in zip(t, wave["v(xtop.d)"]) if x > t_end - 50e-9],
                           1 / cb.F0)
    d_amp = sum(d_env) / len(d_env)

    order_bad = cb.order_violations(wave, rises[0] - 3 * cb.T_CLK, t_done - 1e-9, vdd)
    az_ns, az_to_stb_ns = az_window(wave, rises[0], vdd)

    gain, dmag, s11, nf = cb.small_signal(c, code)
    best = cb.peak_code(gain)
    best_primary = cb.peak_code(dmag)

    figures = {
        "code": code,
        "best_code": best,
        "loss_db": gain[best] - gain[code],
        "wake_us": wake * 1e6,
        "gain_db": gain[code],
        "nf_db": nf,
        "s11_db": s11[code],
        "done_us": (t_done - cb.T_PD) * 1e6,
        "best_code_primary": best_primary,
        "d_amp_mv": d_amp * 1e3,
        "out_amp_mv": env_final * 1e3,
        "det_slope_mv_db": slope_mv_per_db(det, gain),
        "held_minus_det_k0_mv": hd_before * 1e3,
        "held_minus_det_k0_after_mv": hd_after * 1e3,
        "k1_margin_mv": k1_margin * 1e3,
        "vg_err_pct": vg_err_pct,
        "trk_b_order_violations": order_bad,
        "det_at_best_mv": det[best] * 1e3,
        "held_final_mv": held[-1] * 1e3,
        "wins": sum(dec[1:]),
        "az_ns": az_ns,
        "az_to_stb_ns": az_to_stb_ns,
    }
    if follow is not None:
        figures["held_follow_pct"] = follow * 100
        figures["k1_margin_own_mv"] = (k1_margin - follow * (det[1] - det[0])) * 1e3
    cb.print_figures(figures, gain[:16])


if __name__ == "__main__":
    cb.run_bench("cal", main)
