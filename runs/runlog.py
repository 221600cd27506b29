"""runlog: one bench's result from a `signoff sim CONFIG BENCH --corner C --out OUT > LOG` run.

signoff prints a line 'BENCH C: ...' in LOG, the figures or the run's fault; the bench's own log
OUT/spec/BENCH/C/command.log holds every 'name = number' figure and its messages on stderr.
"""
import pathlib
import re

FIGURE = re.compile(r"^([A-Za-z_]\w*) = ([-+0-9.eE]+)$")
SUMMARY = re.compile(r"^\w+=\S+(, \w+=\S+)*( and \d+ more)?$")


def read(log, out, bench, corner):
    """(figures {name: float}, the bench's other lines, None or why there is no result)."""
    lines = _lines(log)
    said = [ln.split(": ", 1)[1] for ln in lines if ln.startswith(f"{bench} {corner}: ")]
    command = pathlib.Path(out) / "spec" / bench / corner / "command.log"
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
    if not SUMMARY.match(said[0]):
        return {}, other, f"{said[0]} ({log})"
    if not figures:
        return {}, other, f"{command} holds no figure ({log})"
    return figures, other, None


def _lines(path):
    try:
        return pathlib.Path(path).read_text(errors="replace").splitlines()
    except OSError:
        return []
