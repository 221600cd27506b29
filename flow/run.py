#!/usr/bin/env python3
"""run: cal_ctrl through the kit's stock OpenROAD flow (ORFS, sky130hd), and its figures.

Runs `make finish` on flow/config.mk in a fresh work folder ($SIGNOFF_DIR/flow under signoff,
build/flow otherwise), then reads the routed block's figures from the flow's own reports:
violations are detailed route's DRC violations (5_route_drc.rpt) plus the nets that still break
the antenna rule after the flow's repair (5_2_route.json). The flow reports one slack merged over
its corners, so OpenROAD's OpenSTA times 6_final.odb with the flow's 6_final.spef (one RC
extraction) once per corner, each corner's Liberty alone and the committed SDC (5% derate) with
the clock propagated. A failed make, a missing report, a warning of OpenSTA or an unparsed value
exits non-zero with no figure.
"""
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys

FLOW_DIR = pathlib.Path(__file__).resolve().parent
ROOT = FLOW_DIR.parent
PDK_LIB = (pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
           / "sky130A/libs.ref/sky130_fd_sc_hd/lib")
# the flow's two corners (flow/config.mk), and the hot slow view that it does not repair
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
    "slow_hot": "sky130_fd_sc_hd__ss_100C_1v60.lib",
}
# one thread: signoff runs this bench at each of its rows' corners side by side, so its -j is the
# core budget (3 threads took 1m40s against 2m15s of CPU: the flow is mostly serial here)
NUM_CORES = "1"

STA_TCL = """\
read_db {odb}
read_liberty {lib}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
check_setup -verbose
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "sta_finished = 1"
exit
"""


class FlowError(RuntimeError):
    """The flow failed or a report cannot be read: no figure is printed."""


def run(cmd, log, cwd=None, env=None):
    with open(log, "w") as out:
        rc = subprocess.run(cmd, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT,
                            stdin=subprocess.DEVNULL).returncode
    if rc != 0:
        tail = log.read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"{' '.join(map(str, cmd[:3]))} ... exited {rc}; see {log}\n"
                        + "\n".join(tail))
    return log.read_text(errors="replace")


def drc_violations(report):
    """Detailed route's violations: one 'violation type:' block each in 5_route_drc.rpt (the
    report is written, empty, when routing is clean)."""
    if not report.is_file():
        raise FlowError(f"no detailed-route report {report}")
    return len(re.findall(r"^\s*violation type:", report.read_text(), re.M))


def route_metrics(metrics):
    """Detailed route's own counts after its last iteration and antenna repair (5_2_route.json):
    DRC errors, and nets that still break the antenna rule (check_antennas)."""
    if not metrics.is_file():
        raise FlowError(f"no detailed-route metrics {metrics}")
    data = json.loads(metrics.read_text())
    try:
        return (int(data["detailedroute__route__drc_errors"]),
                int(data["detailedroute__antenna__violating__nets"]))
    except (KeyError, ValueError) as err:
        raise FlowError(f"{metrics}: no value for {err}") from None


def corner_slacks(name, lib, results, work):
    """Worst setup and hold slack (ns) at one corner, from OpenSTA in OpenROAD."""
    odb, spef = results / "6_final.odb", results / "6_final.spef"
    for f in (odb, spef, lib):
        if not f.is_file():
            raise FlowError(f"missing {f}")
    tcl = work / f"sta_{name}.tcl"
    tcl.write_text(STA_TCL.format(odb=odb, lib=lib, sdc=FLOW_DIR / "constraint.sdc", spef=spef))
    text = run(["openroad", "-no_init", "-no_splash", "-threads", NUM_CORES, "-exit", str(tcl)],
               work / f"sta_{name}.log")
    if "sta_finished = 1" not in text:
        raise FlowError(f"OpenSTA at {name} stopped early; see {work}/sta_{name}.log")
    # check_setup's findings (unconstrained endpoints, loops, unclocked registers) and any
    # reading problem come as warnings or errors
    if re.search(r"^\s*\[?(Warning|Error|WARNING|ERROR)", text, re.M):
        raise FlowError(f"OpenSTA at {name} warned; see {work}/sta_{name}.log")
    out = {}
    for key in ("max", "min"):
        m = re.search(rf"^worst slack {key} (-?[0-9.]+)\s*$", text, re.M)
        if not m:
            raise FlowError(f"no worst {key} slack at {name}; see {work}/sta_{name}.log")
        out[key] = float(m.group(1))
    return out["max"], out["min"]


def main():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = (pathlib.Path(signoff_dir) / "flow") if signoff_dir else ROOT / "build" / "flow"
    flow_home = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    env = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
         f"FLOW_HOME={flow_home}", f"WORK_HOME={work}", f"NUM_CORES={NUM_CORES}", "finish"],
        work / "make.log", env=env)

    sub = pathlib.Path("sky130hd") / "cal_ctrl" / "base"
    results, reports = work / "results" / sub, work / "reports" / sub
    drc = drc_violations(reports / "5_route_drc.rpt")
    drc_metric, ant = route_metrics(work / "logs" / sub / "5_2_route.json")
    if drc != drc_metric:
        raise FlowError(f"5_route_drc.rpt lists {drc} violations, 5_2_route.json {drc_metric}")

    setup, hold = {}, {}
    for name, lib in CORNERS.items():
        setup[name], hold[name] = corner_slacks(name, PDK_LIB / lib, results, work)
        print(f"# {name}: setup {setup[name]:.3f} ns, hold {hold[name]:.3f} ns", file=sys.stderr)

    print(f"violations = {drc + ant}")
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {ant}")
    print(f"setup_slack_ns = {min(setup.values()):.3f}")
    print(f"hold_slack_ns = {min(hold.values()):.3f}")
    for name in CORNERS:
        print(f"setup_slack_{name}_ns = {setup[name]:.3f}")
        print(f"hold_slack_{name}_ns = {hold[name]:.3f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as err:
        print(f"flow: {err}", file=sys.stderr)
        sys.exit(1)
