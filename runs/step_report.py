#!/usr/bin/env python3
"""step_report: `make step-run`'s judgement, from its logs in build/.

At tt and ff_hot: the step study's figures (build/step-run.C: the gain at the tone against the
transient's reltol and step, benches/step_study.py), and the cal bench's search, nominal and two
mismatch samples, at CI's solver settings (build/step-run.cal.C) and at the reltol 1e-5
reference (build/step-run.calref.C). Prints each run's chosen code and loss at both settings.
Passes when at both corners the cal's setting reads the -25 dBm gain within 0.1 dB of the
reference and each of the six searches' loss at CI's settings lies within 0.1 dB of the same
sample's at the reference. Exits non-zero otherwise, or when a run gave no result.
"""
import sys

import runlog

CORNERS = ["tt", "ff_hot"]
SAMPLES = [0, 1, 2]                  # the nominal run and mismatch samples 1 and 2
LIMIT_DB = 0.1


def name(sample):
    return f"sample {sample}" if sample else "nominal"


def main():
    ok_all = True
    for c in CORNERS:
        fig, _, why = runlog.read(f"build/step-run.{c}.log", f"build/step-run.{c}", "step_study", c)
        if why or "cal_err_db_p25" not in fig:
            print(f"step-run {c}: no step-study figures: {why or 'no cal_err_db_p25'}")
            ok_all = False
        else:
            for k, v in fig.items():
                if not k.endswith("seconds"):
                    print(f"step-run {c}: {k} = {v:g}")
            err = fig["cal_err_db_p25"]
            ok_all &= abs(err) <= LIMIT_DB
        for s in SAMPLES:
            got = {}
            for tag in ("cal", "calref"):
                # `--samples 2` runs the samples alone: the nominal run is a run of its own
                run = f"step-run.{tag}{'' if s else '0'}.{c}"
                f, _, why = runlog.read(f"build/{run}.log", f"build/{run}", "cal", c, s)
                if why or not {"code", "loss_db"} <= f.keys():
                    why = why or "no code or loss_db"
                    print(f"step-run {c} {name(s)}: no result at the {tag} settings: {why}")
                    break
                got[tag] = f
            if len(got) != 2:
                ok_all = False
                continue
            diff = got["cal"]["loss_db"] - got["calref"]["loss_db"]
            ok = abs(diff) <= LIMIT_DB
            ok_all &= ok
            print(f"step-run {c} {name(s)}: code {got['cal']['code']:.0f}, loss {got['cal']['loss_db']:.3f} dB "
                  f"at CI's settings; code {got['calref']['code']:.0f}, loss "
                  f"{got['calref']['loss_db']:.3f} dB at reltol 1e-5; difference {diff:+.3f} dB"
                  + ("" if ok else " (over 0.1 dB)"))
    print("step-run: the gain at the tone and every search's loss within 0.1 dB of the reference"
          if ok_all else "step-run: a difference over 0.1 dB, or a run with no result")
    sys.exit(0 if ok_all else 1)


if __name__ == "__main__":
    main()
