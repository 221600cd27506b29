#!/usr/bin/env python3
"""e4_report: `make e4-run`'s judgement, from its logs in build/.

At each corner, the whole circuit's small-signal figures on Magic's extraction of lna and capbank
(build/e4-run.extracted.C) and on the joined netlist (build/e4-run.joined.C), each with its wall
time (build/e4-run.NET.C.time: exit status, start and end in ns). A corner passes when both runs
ended with status 0, their best codes match and the gain, NF and S11 at code 7 differ by 0.05 dB
at most. Exits non-zero when a corner fails or has no figures.
"""
import pathlib
import sys

import runlog

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
NETS = ["extracted", "joined"]
DIFF_MAX_DB = 0.05
AT_C7 = ["gain_db_c7", "nf_db_c7", "s11_db_c7"]


def timing(net, corner):
    """(exit status, wall seconds) of one run, or None when its time file is missing or odd."""
    try:
        rc, start, end = pathlib.Path(f"build/e4-run.{net}.{corner}.time").read_text().split()
        return int(rc), (int(end) - int(start)) / 1e9
    except (OSError, ValueError):
        return None


def corner_result(corner):
    """(passed, the line to print)."""
    figs, times = {}, {}
    for net in NETS:
        fig, _, why = runlog.read(f"build/e4-run.{net}.{corner}.log", f"build/e4-run.{net}.{corner}",
                                  "ac16", corner)
        missing = [k for k in ["best_code", "small_signal_s"] + AT_C7 if k not in fig]
        if why or missing:
            return False, (f"e4-run {corner}: no figures on the {net} netlist: "
                           f"{why or 'missing ' + ', '.join(missing)}")
        figs[net], times[net] = fig, timing(net, corner)
        if times[net] is None:
            return False, f"e4-run {corner}: no time file for the {net} run"
    m, j = figs["extracted"], figs["joined"]
    diff = {k: j[k] - m[k] for k in AT_C7}
    line = (f"e4-run {corner}: best code {m['best_code']:.0f} Magic, {j['best_code']:.0f} joined; "
            f"at code 7 joined - Magic: gain {diff['gain_db_c7']:+.3f} dB, NF {diff['nf_db_c7']:+.3f} dB, "
            f"S11 {diff['s11_db_c7']:+.3f} dB; wall {times['extracted'][1]:.1f} s Magic, "
            f"{times['joined'][1]:.1f} s joined (small_signal {m['small_signal_s']:.2f} s, "
            f"{j['small_signal_s']:.2f} s)")
    ok = (times["extracted"][0] == 0 and times["joined"][0] == 0
          and m["best_code"] == j["best_code"]
          and all(abs(d) <= DIFF_MAX_DB for d in diff.values()))
    return ok, line


def main():
    ok_all = True
    for corner in CORNERS:
        ok, line = corner_result(corner)
        print(line)
        ok_all &= ok
    print("e4-run: best codes match and every difference is within 0.05 dB" if ok_all else
          "e4-run: a corner's best codes differ, a difference is over 0.05 dB, or a run failed")
    sys.exit(0 if ok_all else 1)


if __name__ == "__main__":
    main()
