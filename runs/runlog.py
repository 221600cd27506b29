"""runlog: one bench's result from a `signoff sim CONFIG BENCH --corner C --out OUT > LOG` run.

signoff prints a line 'BENCH C: ...' in LOG, the figures or the run's fault; the bench's own log
OUT/spec/BENCH/C/command.log holds every 'name = number' figure and its messages on stderr (for
a deck, ngspice's log OUT/spec/BENCH/C/run.log holds the figures). With
--samples N, mismatch sample K's own log is OUT/spec/BENCH/C_sample_K/command.log; signoff's line
in LOG is the nominal run's ('BENCH C mismatch: ...' alone where --samples ran no nominal run), so
a sample's result is its own log's figures.
"""
import pathlib
import re

FIGURE = re.compile(r"^([A-Za-z_]\w*) = ([-+0-9.eE]+)$")
SUMMARY = re.compile(r"^\w+=\S+(, \w+=\S+)*( and \d+ more)?$")


def read(log, out, bench, corner, sample=0):
    """(figures {name: float}, the bench's other lines, None or why there is no result), of the
    nominal run or of mismatch sample `sample` (1, 2, ...)."""
    lines = _lines(log)
    # the nominal run's line, or with --samples alone (no nominal run) the samples' line
    said = [ln.split(": ", 1)[1] for ln in lines
            if ln.startswith(f"{bench} {corner}: ") or (sample and ln.startswith(f"{bench} {corner} mismatch: "))]
    run = f"{corner}_sample_{sample}" if sample else corner
    folder = pathlib.Path(out) / "spec" / bench / run
    # a command bench's own log, or a deck's ngspice log
    command = folder / "command.log" if (folder / "command.log").exists() else folder / "run.log"
    figures, other = {}, []
    for line in _lines(command):
        m = FIGURE.match(line.strip())
        if m:
            figures[m.group(1)] = float(m.group(2))
        elif line.strip():
            other.append(line.strip())
    if not said:
        last = [ln for ln in lines if ln.strip()][-1:] or ["an empty log"]
        return {}, other, f"signoff printed no result: {last[0]} ({log})"
    if not sample and not SUMMARY.match(said[0]):
        return {}, other, f"{said[0]} ({log})"
    if not figures:
        return {}, other, f"{command} holds no figure ({log})"
    return figures, other, None


def _lines(path):
    try:
        return pathlib.Path(path).read_text(errors="replace").splitlines()
    except OSError:
        return []
