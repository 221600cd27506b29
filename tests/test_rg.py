"""M1's gate resistance Rg in the top netlist against the drawn gate in the built layout.

The kit's nfet has rgatemod = 0 and a C-only extraction keeps each gate one node, so the top
(circuits/bistack_lna.spice) carries Rg. This reads M1's fingers and their poly contacts from
build/layout/lna.gds (`make layout`) and recomputes it: each finger's poly is a distributed line,
R_sheet W / L / 3 when contacted at one end and / 12 at both, in series with its contacts
(152 ohm each, in parallel); the fingers are in parallel.
"""
import pathlib
import re

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "lna.gds"
TOP = ROOT / "circuits" / "bistack_lna.spice"
# $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech: "resist (allpolynonres)/active 48200" and
# "contact pc,xpc 152000", in milliohms
R_SHEET = 48.2
R_CONTACT = 152.0
POLY, DIFF, LICON = (66, 20), (65, 20), (66, 44)


def fingers(cell, layout):
    """(W, L, contacts below, contacts above) in um for each gate finger of a device cell."""
    region = lambda ld: db.Region(cell.begin_shapes_rec(layout.layer(*ld))).merged()
    poly, diff, licon = region(POLY), region(DIFF), region(LICON)
    pad_contacts = licon & (poly - diff)
    out = []
    for gate in (poly & diff).each():
        box = gate.bbox()
        strip = poly.interacting(db.Region([gate]))
        on_strip = pad_contacts.interacting(strip)
        below = sum(1 for c in on_strip.each() if c.bbox().top <= box.bottom)
        above = sum(1 for c in on_strip.each() if c.bbox().bottom >= box.top)
        dbu = layout.dbu
        out.append((box.height() * dbu, box.width() * dbu, below, above))
    return out


def rg_from_fingers(fs):
    conductance = 0.0
    for w, l, below, above in fs:
        if below + above == 0:
            raise AssertionError("a finger of M1 has no gate contact")
        k = 12 if (below and above) else 3
        conductance += 1 / (R_SHEET * w / l / k + R_CONTACT / (below + above))
    return 1 / conductance


def m1_fingers():
    if not GDS.is_file():
        pytest.fail(f"{GDS} is missing: run `make layout` first")
    layout = db.Layout()
    layout.read(str(GDS))
    lna = layout.cell("lna")
    assert lna is not None, "the GDS has no cell lna"
    devices = [fingers(inst.cell, layout) for inst in lna.each_inst()]
    devices = [d for d in devices if d]
    # M1 is the widest device of the cell (120 fingers against M2's 48)
    return max(devices, key=len)


def test_m1_drawn_as_planned():
    fs = m1_fingers()
    assert len(fs) == 120
    for w, l, below, above in fs:
        assert w == pytest.approx(5.0, abs=0.01) and l == pytest.approx(0.15, abs=0.005)
    # the generator contacts each 0.15 um finger at one end only, alternating
    assert all(below + above == 1 for *_, below, above in fs)
    assert sum(below for *_, below, _a in fs) == 60


def test_top_rg_is_the_drawn_gates():
    rg_drawn = rg_from_fingers(m1_fingers())
    m = re.search(r"^Rg\s+\S+\s+\S+\s+([0-9.]+)\s", TOP.read_text(), re.M)
    assert m, "the top netlist has no Rg line"
    assert float(m.group(1)) == pytest.approx(rg_drawn, rel=0.01)


def test_rg_formula_known_answer():
    # 120 fingers of 5 / 0.15 um, one contact each: 48.2 x 5 / 0.15 / 3 / 120 + 152 / 120
    fs = [(5.0, 0.15, 1, 0)] * 120
    assert rg_from_fingers(fs) == pytest.approx(4.463 + 1.267, abs=0.002)
    # contacted at both ends the poly counts a quarter and the two contacts halve
    both = [(5.0, 0.15, 1, 1)] * 120
    assert rg_from_fingers(both) == pytest.approx(48.2 * 5 / 0.15 / 12 / 120 + 76 / 120, abs=0.002)
