"""The controller's short Icarus run from power-up (findings O5, L3, C5): compiles rtl/cal_ctrl.sv
with tests/cases/cal_ctrl_reset_tb.sv and reads the bench's own counts."""
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_reset_and_pd_rules(tmp_path):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")       # a check that can't run fails
    vvp = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(vvp),
                    str(ROOT / "rtl" / "cal_ctrl.sv"),
                    str(ROOT / "tests" / "cases" / "cal_ctrl_reset_tb.sv")], check=True)
    out = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True,
                         check=True).stdout
    failures = re.search(r"^failures = (\d+)$", out, re.M)
    unknown = re.search(r"^unknown_outputs = (\d+)$", out, re.M)
    assert failures and unknown, f"the bench printed no counts:\n{out}"
    assert int(unknown.group(1)) == 0, out
    assert int(failures.group(1)) == 0, out
