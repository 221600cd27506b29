"""The joined netlists in build/joined (layout/join_fingers.py, `make joined`) against Magic's
extraction in build/extracted, which they replace in the sign-off's simulations: every net's
capacitance (the extracted wiring capacitors and the MIMs as the kit's model sizes them), the
total MOS width on each net set, the diffusion areas and perimeters on each net, and the instance
counts. Each netlist is read here with a parser of its own, not the joiner's. A missing netlist
fails (never skips): `make joined` writes both. The joiner must also refuse a layout with a
finger missing or a finger on a net of no schematic device."""
import os
import pathlib
import re
import subprocess
import sys
from collections import defaultdict

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
JOINER = ROOT / "layout" / "join_fingers.py"
CELLS = {"lna": ["d", "g", "s", "n1", "gc"], "capbank": ["d", "x0", "x1", "x2", "x3"]}
# the MIM's size in the kit's model that signoff simulates: C = ca (w + dw) (l + dw), typical
KIT_CAPS = (pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
            / "sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice")


def netlist_path(folder, cell):
    path = ROOT / "build" / folder / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing: run `make joined` (it extracts with "
                    "signoff and joins)")
    return path


def elements(path, values=True):
    """[(name, nodes, model, {param: value})] of the file's one .subckt; C lines as
    (name, [a, b], "", {"c": farads}). values=False leaves the parameters as written."""
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+"):
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.startswith("*"):
            lines.append(raw)
    out = []
    for line in lines:
        words = line.split()
        if words[0].lower().startswith((".subckt", ".ends")):
            continue
        if words[0][0] in "Cc":
            assert len(words) == 4, f"{path}: a capacitor line not read: {line}"
            out.append((words[0], words[1:3], "", {"c": float(words[3])}))
            continue
        assert words[0][0] in "Xx", f"{path}: a line not read: {line}"
        plain = [w for w in words if "=" not in w]
        params = {k.lower(): float(v) if values else v
                  for k, v in (w.split("=", 1) for w in words if "=" in w)}
        out.append((words[0], plain[1:-1], plain[-1], params))
    return out


def kit_mim():
    if not KIT_CAPS.is_file():
        pytest.fail(f"the kit's MIM parameters {KIT_CAPS} are missing")
    text = KIT_CAPS.read_text()
    ca, dw = (re.search(rf"^\.param {name} = \{{(\d[\d.]*(?:e[-+]?\d+)?)", text, re.M)
              for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"))
    assert ca and dw, f"{KIT_CAPS}: sw_cap_mim_ca or sw_cap_mim_dw not found"
    return float(ca.group(1)), float(dw.group(1)) * 1e6


def mos(elems):
    return [e for e in elems if "fet" in e[2]]


def net_capacitance(elems):
    """{net: farads}: the wiring capacitors and the MIMs touching each net."""
    ca, dw = kit_mim()
    total = defaultdict(float)
    for _, nodes, model, p in elems:
        if not model:
            farads = p["c"]
        elif "cap_mim" in model:
            farads = p.get("m", 1) * ca * (p["w"] + dw) * (p["l"] + dw)
        else:
            continue
        if nodes[0] != nodes[1]:
            for net in nodes[:2]:
                total[net] += farads
    return total


def widths(elems):
    """{(model, l, gate, {drain, source}, bulk): total w} over the MOS devices."""
    total = defaultdict(float)
    for _, (d, g, s, b), model, p in mos(elems):
        total[(model, p["l"], g, frozenset((d, s)), b)] += p["w"] * p.get("m", 1)
    return total


def diffusion(elems):
    """{net: (area, perimeter)}: ad + as and pd + ps of the MOS terminals on each net."""
    total = defaultdict(lambda: [0.0, 0.0])
    for _, (d, _g, s, _b), _model, p in mos(elems):
        m = p.get("m", 1)
        for net, area, perim in ((d, "ad", "pd"), (s, "as", "ps")):
            total[net][0] += m * p[area]
            total[net][1] += m * p[perim]
    return total


def close(a, b, rel=0.01):
    return abs(a - b) <= rel * abs(b) + 1e-30


@pytest.fixture(scope="module", params=sorted(CELLS))
def pair(request):
    cell = request.param
    return cell, elements(netlist_path("extracted", cell)), elements(netlist_path("joined", cell))


def test_joined_is_current(tmp_path):
    """build/joined is what the joiner makes now from build/extracted."""
    for cell in CELLS:
        netlist_path("extracted", cell)
        built = netlist_path("joined", cell).read_text()
        run = subprocess.run([sys.executable, str(JOINER), cell, "--out", str(tmp_path)],
                             capture_output=True, text=True)
        assert run.returncode == 0, run.stderr
        assert (tmp_path / f"{cell}.spice").read_text() == built, \
            f"build/joined/{cell}.spice is stale: run `make joined`"


def test_every_net_capacitance(pair):
    cell, magic, joined = pair
    want, got = net_capacitance(magic), net_capacitance(joined)
    for net in CELLS[cell]:
        assert want.get(net, 0) > 0, f"{cell}: Magic's extraction has no capacitance on {net}"
    assert set(got) == set(want), f"{cell}: nets differ: {sorted(set(got) ^ set(want))}"
    for net in want:
        assert close(got[net], want[net]), \
            f"{cell}.{net}: {got[net] * 1e15:.4g} fF joined, {want[net] * 1e15:.4g} fF Magic's"


def test_width_per_net_set(pair):
    cell, magic, joined = pair
    want, got = widths(magic), widths(joined)
    assert set(got) == set(want), f"{cell}: MOS net sets differ"
    for key in want:
        assert close(got[key], want[key], 1e-6), f"{cell} {key}: w {got[key]} against {want[key]}"


def test_diffusion_per_net(pair):
    cell, magic, joined = pair
    want, got = diffusion(magic), diffusion(joined)
    assert set(got) == set(want), f"{cell}: diffusion nets differ"
    for net in want:
        for i, what in enumerate(("ad + as", "pd + ps")):
            assert close(got[net][i], want[net][i]), \
                f"{cell}.{net}: {what} {got[net][i]:.5g} joined, {want[net][i]:.5g} Magic's"


def test_instance_counts(pair):
    cell, magic, joined = pair
    schematic = elements(ROOT / "circuits" / f"{cell}.spice", values=False)
    assert len(mos(joined)) == len(mos(schematic)), f"{cell}: one MOS instance a schematic device"
    fingers = sum(e[3].get("m", 1) for e in mos(joined))
    assert fingers == len(mos(magic)), f"{cell}: {fingers} fingers joined, {len(mos(magic))} drawn"
    if cell == "lna":
        assert (len(mos(magic)), len(mos(joined))) == (168, 2)
    mims = [[e for e in es if "cap_mim" in e[2]] for es in (magic, joined)]
    units = sum(e[3].get("m", 1) for e in mims[1])
    assert units == len(mims[0]), f"{cell}: {units} MIM units joined, Magic's {len(mims[0])}"


def refused(tmp_path, cell, edit):
    """The joiner's exit and stderr on a copy of Magic's extraction changed by edit."""
    text = netlist_path("extracted", cell).read_text()
    changed = edit(text)
    assert changed != text, "the edit changed nothing"
    (tmp_path / f"{cell}.spice").write_text(changed)
    run = subprocess.run([sys.executable, str(JOINER), cell, "--extracted", str(tmp_path),
                          "--out", str(tmp_path / "out")], capture_output=True, text=True)
    assert not (tmp_path / "out" / f"{cell}.spice").exists(), "a refused join wrote a netlist"
    return run.returncode, run.stderr


def test_refuses_a_missing_finger(tmp_path):
    rc, err = refused(tmp_path, "lna", lambda t: re.sub(r"^X\d+ n1 g s vss .*\n", "", t,
                                                         count=1, flags=re.M))
    assert rc != 0 and "XM1 has 119 fingers" in err, err


def test_refuses_a_finger_of_no_device(tmp_path):
    rc, err = refused(tmp_path, "capbank", lambda t: re.sub(
        r"^(X\d+) x3 g3 vss vss", r"\1 x3 g2 vss vss", t, count=1, flags=re.M))
    assert rc != 0 and "matches no device of the schematic" in err, err
