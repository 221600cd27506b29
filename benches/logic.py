#!/usr/bin/env python3
"""logic: the controller's self-checking bench and its reset test, in Icarus."""
import os
import pathlib
import re
import shutil
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import calbench as cb  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "cal_ctrl.sv"
# (run, top, N_WAIT): the product's WAIT, and the 40 of `make o4-run`, whose counter once wrapped
RUNS = [("logic_16", "logic_tb", 16), ("logic_40", "logic_tb", 40),
        ("logic_reset", "logic_reset_tb", None)]
WALL_S = 600                   # guard only; each bench stops itself by simulated time


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise cb.BenchError(f"{name} is not installed")
    return path


def count(log, name, text):
    """The one 'name = N' line of a run."""
    found = re.findall(rf"^{name} = (\d+)$", text, re.M)
    if len(found) != 1:
        raise cb.BenchError(f"{len(found)} lines '{name} = N', not one; see {log}")
    return int(found[0])


def run(rundir, label, top, n_wait):
    """Compiles and runs one bench; returns its log's text."""
    vvp = rundir / f"{label}.vvp"
    log = rundir / f"{label}.log"
    cmd = [tool("iverilog"), "-g2012", "-Wall", "-s", top, "-o", str(vvp)]
    if n_wait is not None:
        cmd += ["-P", f"{top}.N_WAIT={n_wait}"]
    cmd += [str(RTL), str(ROOT / "benches" / f"{top}.sv")]
    comp = subprocess.run(cmd, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if comp.returncode != 0:
        raise cb.BenchError(f"iverilog {top} failed:\n{comp.stdout}{comp.stderr}")
    if comp.stderr.strip():
        print(f"logic: iverilog {top} warns:\n{comp.stderr}", file=sys.stderr)
    try:
        sim = subprocess.run([tool("vvp"), "-n", str(vvp)], capture_output=True, text=True,
                             cwd=rundir, stdin=subprocess.DEVNULL, timeout=WALL_S)
    except subprocess.TimeoutExpired:
        raise cb.BenchError(f"vvp {label} still running after {WALL_S} s") from None
    text = sim.stdout + sim.stderr
    log.write_text(text)
    if sim.returncode != 0 or re.search(r"\b(FATAL|ERROR)\b", text):
        raise cb.BenchError(f"vvp {label} failed (exit {sim.returncode}); see {log}")
    if "$finish called" not in text:
        raise cb.BenchError(f"vvp {label} did not reach $finish; see {log}")
    # failed checks to stderr: stdout holds the figures alone
    for line in text.splitlines():
        if line.startswith(("FAIL", "UNKNOWN")):
            print(f"{label}: {line}", file=sys.stderr)
    return log, text


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise cb.BenchError("SIGNOFF_DIR is not set: run by signoff, or set it to a build folder")
    rundir = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    checks = failures = 0
    for label, top, n_wait in RUNS:
        log, text = run(rundir, label, top, n_wait)
        if top == "logic_tb":
            checks += count(log, "checks", text)
            failures += count(log, "failures", text)
        else:
            samples = count(log, "reset_samples", text)
            unknown = count(log, "unknown_outputs", text)
            if samples == 0:
                raise cb.BenchError(f"the reset test sampled nothing; see {log}")
    if checks == 0:
        raise cb.BenchError("the logic bench made no check")
    print(f"checks = {checks}")
    print(f"failures = {failures}")
    print(f"reset_samples = {samples}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    cb.run_bench("logic", main)
