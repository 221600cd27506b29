#!/usr/bin/env python3
"""b1_report: `make b1-run`'s figures at each corner, from its logs in build/.

Prints the transistors' input P1dB and the largest input at which every MOS device stays within
1.98 V, with the device pair that binds, beside the model's P1dB; a figure past its bound is a
miss. Exits non-zero when a corner's power sweep or model gave no result.
"""
import re
import sys

import runlog

P1DB_MIN = -22.0                     # rows p1db and p1db_transistors (stretch)
TONE_DBM = -25.0                     # the calibration tone: row device_voltage's input


def corner_report(c):
    """(lines, misses, failures) of one corner."""
    lines, misses, failures = [], 0, 0
    sweep, other, why = runlog.read(f"build/b1-run.{c}.log", f"build/b1-run.{c}", "power_sweep", c)
    model, _, why_m = runlog.read(f"build/b1-model.{c}.log", f"build/b1-model.{c}", "model", c)
    m_p1db = (f"the model's {model['p1db_dbm']:.1f} dBm" if "p1db_dbm" in model
              else f"the model's: no result: {why_m or 'no p1db_dbm'}")
    failures += "p1db_dbm" not in model
    if why:
        return [f"b1-run {c}: power sweep: no result: {why}; {m_p1db}"], misses, failures + 1
    p1db = sweep["p1db_dbm"]
    miss = p1db < P1DB_MIN
    misses += miss
    lines.append(f"b1-run {c}: code {sweep['code']:.0f}, input P1dB of the transistors "
                 f"{p1db:.1f} dBm{' (miss: under -22 dBm)' * miss}, {m_p1db}")
    over = [ln for ln in other if ln.startswith("stress_ok_mos_dbm: first over")]
    if not over:
        return lines + [f"b1-run {c}: the power sweep printed no MOS stress line"], misses, failures + 1
    binding = over[0].split(": ", 2)[2]
    ok = sweep.get("stress_ok_mos_dbm")
    if ok is None:
        lines.append(f"b1-run {c}: miss: a MOS device is over 1.98 V already at the sweep's first "
                     f"power: {binding}")
        return lines, misses + 1, failures
    miss = ok < TONE_DBM
    lines.append(f"b1-run {c}: every MOS device within 1.98 V up to {ok:.1f} dBm"
                 f"{' (miss: under the -25 dBm tone)' * miss}; first over: {binding}")
    if not all(k in sweep for k in ("det_lo_v", "det_hi_v", "fol_vds_min_v")):
        return lines + [f"b1-run {c}: the power sweep printed no det window"], misses + miss, failures + 1
    lines.append(f"b1-run {c}: det {sweep['det_lo_v']:.3f} V at -35 dBm to {sweep['det_hi_v']:.3f} V "
                 f"at -10 dBm; the follower's least drain-source {sweep['fol_vds_min_v']:.3f} V")
    return lines, misses + miss, failures


def main():
    corners = sys.argv[1:]
    if not corners or any(not re.fullmatch(r"\w+", c) for c in corners):
        sys.exit("usage: b1_report.py CORNER...")
    misses = failures = 0
    for c in corners:
        lines, m, f = corner_report(c)
        print("\n".join(lines))
        misses, failures = misses + m, failures + f
    print(f"b1-run: {len(corners)} corners, {misses} misses, {failures} without a result")
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main()
