#!/usr/bin/env python3
"""step_study: the transient's gain at the tone against the solver's settings, at one corner.

At the corner's best code (the 16-code .ac of benches/cal_ac.sp), the whole circuit runs for
300 ns with one 2.44 GHz tone (benches/tone_tran.sp) at -35 and -25 dBm, at each setting of
SETTINGS (reltol, largest step; trapezoidal) and at the reference, reltol 1e-5 with 20 ps; and at
-25 dBm at the code three under the best, on the tank's slope, where the trapezoid's frequency
warping moves the gain most (the search compares such codes with the best). Prints the .ac gain
at each code, the reference's gain, and for each setting its gain less the reference's and its
wall time, and cal_err_db at the cal bench's own setting (calbench.TRAN_RELTOL, TRAN_STEP).
Run by `make step-run` (runs/step.toml), outside CI.
"""
import concurrent.futures
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import calbench as cb  # noqa: E402

POWERS_DBM = [-35, -25]
OFF_PEAK = 3                                          # codes under the best, at -25 dBm
SETTINGS = [("1e-3", "20p"), ("1e-3", "15p"), ("1e-3", "10p"), ("1e-3", "5p"),
            ("1e-4", "20p"), ("1e-4", "10p")]
REFERENCE = (cb.REF_RELTOL, "20p")
JOBS = 4                                              # ngspice runs at once


def name(reltol, step, p_dbm, code_tag=""):
    return f"r{reltol.replace('-', 'm')}_s{step}_p{-p_dbm}{code_tag}".replace(".", "_")


def main():
    if (cb.TRAN_RELTOL, cb.TRAN_STEP) not in SETTINGS:
        raise cb.BenchError("the cal bench's own setting is not among SETTINGS")
    c = cb.corner()
    code, gain16 = cb.best_code(c)
    low = max(code - OFF_PEAK, 0)
    # (power, code, tag of its figures' names, tag of its cal_err_db figure)
    points = [(p, code, "", "") for p in POWERS_DBM] + [(-25, low, f"_c{low}", "_low")]
    runs = [(r, s, p, k, tag) for p, k, tag, _ in points for r, s in [REFERENCE] + SETTINGS]
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        got = dict(zip(runs, pool.map(lambda x: cb.tone_gain(c, x[3], x[2], x[0], x[1],
                                                              name(x[0], x[1], x[2], x[4])),
                                      runs)))
    print(f"code = {code}")
    print(f"ac_gain_db = {gain16[code]:.4f}")
    print(f"code_low = {low}")
    print(f"ac_gain_db_low = {gain16[low]:.4f}")
    for p, k, tag, cal_tag in points:
        ref, sec = got[(*REFERENCE, p, k, tag)]
        print(f"ref_gain_db_p{-p}{tag} = {ref:.4f}")
        print(f"ref_seconds_p{-p}{tag} = {sec:.1f}")
        for r, s in SETTINGS:
            g, sec = got[(r, s, p, k, tag)]
            print(f"err_db_{name(r, s, p, tag)} = {g - ref:.4f}")
            print(f"seconds_{name(r, s, p, tag)} = {sec:.1f}")
        g_cal = got[(cb.TRAN_RELTOL, cb.TRAN_STEP, p, k, tag)][0]
        print(f"cal_err_db_p{-p}{cal_tag} = {g_cal - ref:.4f}")


if __name__ == "__main__":
    cb.run_bench("step_study", main)
