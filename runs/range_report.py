#!/usr/bin/env python3
"""range_report: `make range-run`'s search at each tone power at tt, from its logs in build/.

Prints the chosen code, the best code and the loss for each power, or "no result" with the
reason and the log; no result or a loss over 1 dB is a miss. Exits non-zero when a power gave no
result.
"""
import re
import sys

import runlog

LOSS_MAX = 1.0                       # row cal_loss


def main():
    powers = sys.argv[1:]
    if not powers or any(not re.fullmatch(r"-?\d+", p) for p in powers):
        sys.exit("usage: range_report.py DBM...")
    misses, failures = [], 0
    for p in powers:
        fig, _, why = runlog.read(f"build/range-run.{p}.log", f"build/range-run.{p}", "cal", "tt")
        if not why and not {"code", "best_code", "loss_db"} <= fig.keys():
            why = f"no code, best_code or loss_db in build/range-run.{p}"
        if why:
            print(f"range-run {p} dBm: miss: no result: {why}")
            misses.append(p)
            failures += 1
            continue
        over = fig["loss_db"] > LOSS_MAX
        print(f"range-run {p} dBm: {'miss: ' * over}code={fig['code']:.0f}, "
              f"best_code={fig['best_code']:.0f}, loss_db={fig['loss_db']:.3g}"
              + " (over 1 dB)" * over)
        misses += [p] * over
    print(f"range-run: within 1 dB at {len(powers) - len(misses)} of {len(powers)} powers"
          + f"; misses at {', '.join(misses)} dBm" * bool(misses)
          + f"; {failures} without a result" * bool(failures))
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main()
