#!/usr/bin/env python3
"""ac16: the whole circuit's small-signal figures at the 16 bank codes, at one corner.

calbench.small_signal (benches/cal_ac.sp: .op, .ac at the 16 codes, .noise at one code) with the
noise at code 7, and once more at the best code (the most gain at 2.44 GHz) where that is another.
Prints best_code; nf_db and s11_db at code 7 (_c7); gain_db, nf_db and s11_db at the best code
(_best); the gain at each code (gain_db_c0 to gain_db_c15); and the wall time of the first
small_signal run (small_signal_s). `make e4-run` runs it on Magic's extraction of the core and
on the joined one (runs/e4.toml). Exits non-zero when a simulation fails or a figure can't be read.
"""
import pathlib
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import calbench as cb  # noqa: E402

CODE = 7                       # the typical corner's best code, beside the corner's own


def at_code(c, code):
    """small_signal with the noise at `code`, in a folder of its own so both decks stay."""
    folder = c["dir"] / f"code{code}"
    folder.mkdir(parents=True, exist_ok=True)
    return cb.small_signal(dict(c, dir=folder), code)


def main():
    c = cb.corner()
    start = time.monotonic()
    gain, _, s11, nf7 = at_code(c, CODE)
    wall = time.monotonic() - start
    best = cb.peak_code(gain)
    nf_best = nf7 if best == CODE else at_code(c, best)[3]
    figures = {
        "best_code": best,
        "nf_db_c7": nf7, "s11_db_c7": s11[CODE],      # gain_db_c7 with the other codes below
        "gain_db_best": gain[best], "nf_db_best": nf_best, "s11_db_best": s11[best],
        "small_signal_s": wall,
    }
    cb.print_figures(figures, gain[:16], digits=6)


if __name__ == "__main__":
    cb.run_bench("ac16", main)
