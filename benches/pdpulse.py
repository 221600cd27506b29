#!/usr/bin/env python3
"""pdpulse: a 5 ns power-down pulse in the middle of a cold search, controller in d_cosim.

One transient (benches/cal_tran.sp) with warm = 0: pd falls at T_PD, a 5 ns pd pulse lands in
slot k = 7 of the search (its cycle 1), and the run goes on until the restarted search is done.
Prints the strobes before and after the pulse, done's time after the pulse, the final code, and
whether done rose before the pulse. The pulse must stop the search at once and a whole new search
must follow: strobes_before = 7 or 8, strobes_after = 16. Exits non-zero when a simulation fails.
"""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import calbench as cb  # noqa: E402

T_PULSE = 5e-9


def main():
    c = cb.corner()
    vdd = c["vdd"]
    # release: pd falls at 50 ns, the first rising edge after it at 70 ns leaves the two flops,
    # the state machine enters WAIT at the next (90 ns); WAIT 16 cycles; slot 7 starts 7 slots
    # later; the pulse starts 25 ns into it (cycle 1)
    t_search = 90e-9 + 16 * cb.T_CLK
    t_pulse = t_search + 7 * 4 * cb.T_CLK + 25e-9
    t_end = t_pulse + T_PULSE + (3 + 16 + 64 + 2) * cb.T_CLK + 0.3e-6
    wave = cb.transient(c, warm=0, t_warm=t_pulse, t_off=T_PULSE, vvp=cb.VVP, t_end=t_end)
    t = wave["time"]
    stb = cb.edges(t, wave["v(stb)"], vdd / 2, True)
    done = cb.edges(t, wave["v(done)"], vdd / 2, True)
    after = [d for d in done if d > t_pulse]
    if not after:
        raise cb.BenchError("done never rose after the pd pulse")
    print(f"strobes_before = {sum(1 for s in stb if s < t_pulse)}")
    print(f"strobes_after = {sum(1 for s in stb if s > t_pulse)}")
    print(f"done_before_pulse = {int(any(d < t_pulse for d in done))}")
    print(f"done_after_pulse_us = {(after[0] - t_pulse) * 1e6:.4g}")
    print(f"code = {cb.code_at(wave, t_end - 1e-9, vdd)}")


if __name__ == "__main__":
    cb.run_bench("pdpulse", main)
