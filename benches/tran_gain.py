#!/usr/bin/env python3
"""tran_gain: the transient's gain error at the cal bench's solver settings, at one corner.

At the corner's best code (the 16-code .ac of benches/cal_ac.sp) and the calibration tone
(-25 dBm at 2.44 GHz), the whole circuit runs twice for 300 ns (benches/tone_tran.sp): at the
settings of the cal, warm and pdpulse transients (calbench.TRAN_RELTOL, TRAN_STEP) and at the
reference (reltol 1e-5, the same largest step). Prints the gain of each over the last 49 cycles,
the .ac gain at the code, and error_db, the first less the reference, which the project's row
tran_gain_error holds within 0.1 dB (doc/design_review.rst T1).
"""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import calbench as cb  # noqa: E402

P_DBM = -25                                          # the cal bench's tone


def main():
    c = cb.corner()
    code, gain16 = cb.best_code(c)
    gain, sec = cb.tone_gain(c, code, P_DBM, cb.TRAN_RELTOL, cb.TRAN_STEP, "tran_cal")
    ref, sec_ref = cb.tone_gain(c, code, P_DBM, cb.REF_RELTOL, cb.TRAN_STEP, "tran_ref")
    print(f"code = {code}")
    print(f"ac_gain_db = {gain16[code]:.4f}")
    print(f"gain_db = {gain:.4f}")
    print(f"ref_gain_db = {ref:.4f}")
    print(f"error_db = {gain - ref:.4f}")
    print(f"tran_gain: {sec:.0f} s at reltol {cb.TRAN_RELTOL}, {sec_ref:.0f} s at {cb.REF_RELTOL}",
          file=sys.stderr)


if __name__ == "__main__":
    cb.run_bench("tran_gain", main)
