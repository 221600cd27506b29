#!/usr/bin/env python3
"""range_report: `make range-run`'s search at each tone power and corner, from its logs in build/.

Prints the chosen code, the best code and the loss for each corner and power, or "no result" with
the reason and the log; no result or a loss over 1 dB is a miss, a loss over 0.3 dB misses the
aim. Exits non-zero when a run gave no result.
"""
import re
import sys

import runlog

LOSS_MAX = 1.0                       # row cal_loss
LOSS_AIM = 0.3                       # architecture.md step 6a


def main():
    args = sys.argv[1:]
    if "--" not in args:
        sys.exit("usage: range_report.py CORNER... -- DBM...")
    corners, powers = args[:args.index("--")], args[args.index("--") + 1:]
    if not corners or not powers or any(not re.fullmatch(r"-?\d+", p) for p in powers):
        sys.exit("usage: range_report.py CORNER... -- DBM...")
    failures = 0
    for c in corners:
        misses, over_aim = [], []
        for p in powers:
            run = f"build/range-run.{c}.{p}"
            fig, _, why = runlog.read(f"{run}.log", run, "cal", c)
            if not why and not {"code", "best_code", "loss_db"} <= fig.keys():
                why = f"no code, best_code or loss_db in {run}"
            if why:
                print(f"range-run {c} {p} dBm: miss: no result: {why}")
                misses.append(p)
                over_aim.append(p)
                failures += 1
                continue
            over = fig["loss_db"] > LOSS_MAX
            misses += [p] * over
            over_aim += [p] * (fig["loss_db"] > LOSS_AIM)
            print(f"range-run {c} {p} dBm: {'miss: ' * over}code={fig['code']:.0f}, "
                  f"best_code={fig['best_code']:.0f}, loss_db={fig['loss_db']:.3g}, "
                  f"det_slope_mv_db={fig.get('det_slope_mv_db', float('nan')):.3g}"
                  + " (over 1 dB)" * over)
        print(f"range-run {c}: within 1 dB at {len(powers) - len(misses)} of {len(powers)} powers"
              + f" (misses at {', '.join(misses)} dBm)" * bool(misses)
              + f"; within the 0.3 dB aim at {len(powers) - len(over_aim)}"
              + f" (over it at {', '.join(over_aim)} dBm)" * bool(over_aim))
    if failures:
        print(f"range-run: {failures} runs without a result")
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main()
