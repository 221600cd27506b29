#!/usr/bin/env python3
"""az_report: the recorded runs of the review of step 6a (AZ1-AZ5), from their logs in build/.

    az_report.py az1   cmp_trip over 30 mismatch samples at ss_hot: the trip point after the
                       auto-zero at each common mode, mean, sigma and |mean| + 3 sigma (aim 0.5 mV)
    az_report.py az2   th_step over 30 mismatch samples at ss_hot: the hold's margin step at det's
                       low and high levels, mean, sigma and 3 sigma (aim: 3 sigma under 0.3 mV);
                       cmp_kick's steady margin at the four corners
    az_report.py az3   cal at ss_hot over 8 samples, with seeded noise on the comparator's
                       det input: each run's code and loss (limit 1 dB, aim 0.3 dB)
    az_report.py az4   pd_step at the four corners: det's slope at d's -25 and -35 dBm swings
    az_report.py az5   one cal at ff_hot with warm = 1 from rst_n: the search runs after a whole
                       az window, and its loss

Prints each run's figures; exits non-zero when a run gave no result, and for az1, az3 and az5
when the aim or limit named above is missed.
"""
import statistics
import sys

import runlog

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]


def samples(run, bench, corner, n, names):
    """Each sample's figures (1..n), or exits with the samples that gave none."""
    got, bad = [], []
    for s in range(1, n + 1):
        fig, _, why = runlog.read(f"build/{run}.log", f"build/{run}", bench, corner, s)
        if why or not set(names) <= fig.keys():
            bad.append(f"sample {s}: {why or 'missing ' + ', '.join(set(names) - fig.keys())}")
        else:
            got.append(fig)
    for line in bad:
        print(f"{run}: no result: {line}")
    return got, bad


def spread(run, figs, names, aim, what):
    ok = True
    for name in names:
        vals = [f[name] for f in figs]
        mean, sigma = statistics.mean(vals), statistics.stdev(vals)
        bound = abs(mean) + 3 * sigma
        ok &= bound <= aim
        print(f"{run}: {name}: mean {mean:+.4f} mV, sigma {sigma:.4f} mV, |mean| + 3 sigma "
              f"{bound:.4f} mV, range {min(vals):+.4f} to {max(vals):+.4f} mV over {len(vals)} "
              f"samples ({what} {aim} mV: {'met' if bound <= aim else 'missed'})")
    return ok


def az1():
    names = ["trip_mv", "trip_mv_cmlo", "trip_mv_cmhi"]
    figs, bad = samples("az1-run", "cmp_trip", "ss_hot", 30, names)
    return not bad and spread("az1-run", figs, names, 0.5, "aim")


def az2():
    names = ["margin_mv_lo", "margin_mv_hi"]
    figs, bad = samples("az2-run", "th_step", "ss_hot", 30, names)
    for name in names:
        vals = [f[name] for f in figs]
        if len(vals) > 1:
            sigma = statistics.stdev(vals)
            print(f"az2-run: {name}: mean {statistics.mean(vals):.4f} mV, sigma {sigma:.4f} mV, "
                  f"3 sigma {3 * sigma:.4f} mV over {len(vals)} samples (aim 0.3 mV: "
                  f"{'met' if 3 * sigma <= 0.3 else 'missed'})")
    ok = not bad
    for c in CORNERS:
        fig, _, why = runlog.read(f"build/az2-run.kick.{c}.log", f"build/az2-run.kick.{c}", "cmp_kick", c)
        if why or not {"held_minus_det_60ns_mv", "vm_mv"} <= fig.keys():
            print(f"az2-run cmp_kick {c}: no result: {why or 'a figure is missing'}")
            ok = False
            continue
        print(f"az2-run cmp_kick {c}: steady margin {fig['held_minus_det_60ns_mv']:.3f} mV "
              f"(vm {fig['vm_mv']:.1f} mV), against the loop's k1_margin_own_mv in cal at {c}")
    return ok


def az3():
    ok, losses = True, []
    # the 8 samples only
    for s in range(1, 9):
        fig, _, why = runlog.read("build/az3-run.log", "build/az3-run", "cal", "ss_hot", s)
        label = f"sample {s}"
        if why or not {"code", "best_code", "loss_db"} <= fig.keys():
            print(f"az3-run {label}: no result: {why or 'a figure is missing'}")
            ok = False
            continue
        losses.append(fig["loss_db"])
        print(f"az3-run {label}: code={fig['code']:.0f}, best_code={fig['best_code']:.0f}, "
              f"loss_db={fig['loss_db']:.3f}, k1_margin_mv={fig.get('k1_margin_mv', float('nan')):.3f}")
    if losses:
        print(f"az3-run: worst loss {max(losses):.3f} dB over {len(losses)} runs with noise "
              f"(limit 1 dB, aim 0.3 dB)")
        ok &= max(losses) <= 1.0
    return ok


def az4():
    ok = True
    keys = [("slope_mv_per_db", "-25 dBm, d 0.15 V"), ("slope_mv_per_db_0p25", "-25 dBm, d 0.25 V"),
            ("slope_mv_per_db_0p0474", "-35 dBm, d 0.047 V"),
            ("slope_mv_per_db_0p0791", "-35 dBm, d 0.079 V")]
    for c in CORNERS:
        fig, _, why = runlog.read(f"build/az4-run.{c}.log", f"build/az4-run.{c}", "pd_step", c)
        if why or not {k for k, _ in keys} <= fig.keys():
            print(f"az4-run {c}: no result: {why or 'a slope is missing'}")
            ok = False
            continue
        print(f"az4-run {c}: det's slope " + ", ".join(f"{fig[k]:.2f} mV/dB at {w}" for k, w in keys))
    return ok


def az5():
    fig, _, why = runlog.read("build/az5-run.log", "build/az5-run", "cal", "ff_hot")
    need = {"code", "best_code", "loss_db", "az_ns", "az_to_stb_ns", "wake_us"}
    if why or not need <= fig.keys():
        print(f"az5-run: no result: {why or 'a figure is missing'}")
        return False
    ok = fig["az_ns"] > 0 and fig["az_to_stb_ns"] >= 20 and fig["loss_db"] <= 1.0
    print(f"az5-run ff_hot, warm = 1 from rst_n: code={fig['code']:.0f}, "
          f"best_code={fig['best_code']:.0f}, loss_db={fig['loss_db']:.3f}, az window "
          f"{fig['az_ns']:.1f} ns ending {fig['az_to_stb_ns']:.1f} ns before the first strobe, "
          f"wake {fig['wake_us']:.3f} us: {'a search after a whole az window' if ok else 'FAILED'}")
    return ok


def main():
    runs = {"az1": az1, "az2": az2, "az3": az3, "az4": az4, "az5": az5}
    if len(sys.argv) != 2 or sys.argv[1] not in runs:
        sys.exit(f"usage: az_report.py {'|'.join(runs)}")
    sys.exit(0 if runs[sys.argv[1]]() else 1)


if __name__ == "__main__":
    main()
