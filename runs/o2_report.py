#!/usr/bin/env python3
"""o2_report: `make o2-run`'s search over the mismatch samples at one corner, from build/o2-run.

Prints each run's chosen code, best code, loss and the loop's margin at k = 1, then the worst loss
against the aim (0.3 dB, architecture.md step 6a) and the limit (1 dB, row cal_loss). Exits
non-zero when a run gave no result or a loss is over the limit.
"""
import sys

import runlog

LOSS_MAX = 1.0
LOSS_AIM = 0.3


def main():
    if len(sys.argv) != 3 or not sys.argv[2].isdigit():
        sys.exit("usage: o2_report.py CORNER N_SAMPLES")
    corner, n = sys.argv[1], int(sys.argv[2])
    losses, failures = [], 0
    # the N samples only; the nominal run's figures are CI's rows
    for s in range(1, n + 1):
        fig, _, why = runlog.read("build/o2-run.log", "build/o2-run", "cal", corner, s)
        label = f"sample {s}"
        if why or not {"code", "best_code", "loss_db", "k1_margin_mv"} <= fig.keys():
            print(f"o2-run {corner} {label}: no result: {why or 'a figure is missing'}")
            failures += 1
            continue
        losses.append((fig["loss_db"], label))
        print(f"o2-run {corner} {label}: code={fig['code']:.0f}, best_code={fig['best_code']:.0f}, "
              f"loss_db={fig['loss_db']:.3f}, k1_margin_mv={fig['k1_margin_mv']:.3f}, "
              f"k1_margin_own_mv={fig.get('k1_margin_own_mv', float('nan')):.3f}")
    if losses:
        worst, where = max(losses)
        print(f"o2-run {corner}: worst loss {worst:.3f} dB ({where}) over {len(losses)} runs; "
              f"aim 0.3 dB {'met' if worst <= LOSS_AIM else 'missed'}, limit 1 dB "
              f"{'met' if worst <= LOSS_MAX else 'missed'}; {failures} runs without a result")
    ok = not failures and losses and max(losses)[0] <= LOSS_MAX
    sys.exit(0 if ok else 1)


if __name__ == "__main__":
    main()
