#!/usr/bin/env python3
"""warm: a warm wake onto the stored code (stretch row warm_wake).

One transient (benches/cal_tran.sp): a cold wake whose search finishes and stores its code, then
pd high for 100 ns (bench reference off with it), then pd released with warm = 1. Prints wake_us
of the second wake (as calbench.wake_time reads it), the code it applied and the code the
cold search stored, and done's time. Exits non-zero when a simulation fails.
"""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import calbench as cb  # noqa: E402

T_OFF = 100e-9


def main():
    c = cb.corner()
    vdd = c["vdd"]
    t_warm = cb.T_PD + (16 + 68) * cb.T_CLK + 0.1e-6       # the cold search is done by then
    t_wake = t_warm + T_OFF                                  # pd falls again, warm = 1
    t_end = t_wake + (16 + 4) * cb.T_CLK + 0.25e-6
    wave = cb.transient(c, warm=1, t_warm=t_warm, t_off=T_OFF, vvp=cb.VVP, t_end=t_end)
    wake, t_done, _, _ = cb.wake_time(wave, t_wake, t_end)
    stored = cb.code_at(wave, t_warm - 1e-9, vdd)
    code = cb.code_at(wave, t_end - 1e-9, vdd)
    stb_after = [r for r in cb.edges(wave["time"], wave["v(stb)"], vdd / 2, True) if r > t_wake]
    print(f"wake_us = {wake * 1e6:.4g}")
    print(f"done_us = {(t_done - t_wake) * 1e6:.4g}")
    print(f"code = {code}")
    print(f"stored_code = {stored}")
    print(f"strobes_in_warm_wake = {len(stb_after)}")


if __name__ == "__main__":
    cb.run_bench("warm", main)
