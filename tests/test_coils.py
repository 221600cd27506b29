"""The transformer's winding capacitances in circuits/coils.spice are those of model/spiral.py for
the geometry and layer stack stated there: this test recomputes them from the model
and the numbers that coils.spice gives, and reads the values the netlist uses."""
import pathlib
import re

from model.spiral import c_eq

ROOT = pathlib.Path(__file__).resolve().parent.parent
COILS = (ROOT / "circuits" / "coils.spice").read_text()

# the stated geometry and kit capacitances (circuits/coils.spice, xfmr's comment)
AREA_UM2 = 4 * 3 * 132 * 8          # 3 turns, mean side 132 um, 8 um lines
KIT = {"met5-met3": 19.63, "met3-sub": 12.37, "met4-sub": 8.42}   # aF/um2, sky130A.tech


def netlist_cap_ff(name):
    m = re.search(rf"^{name}\s+\S+\s+\S+\s+([0-9.]+)f\s*$", COILS, re.M)
    assert m, f"{name} is not in circuits/coils.spice"
    return float(m.group(1))


def test_area_is_the_stated_one():
    assert AREA_UM2 == 12672
    assert "12,672 um2" in COILS


def test_secondary_winding_capacitance():
    ceq = c_eq(("met5", "met3"), {k: KIT[k] for k in ("met5-met3", "met3-sub")})
    assert abs(netlist_cap_ff("Cws") - ceq * AREA_UM2 / 1000) < 0.1


def test_primary_winding_capacitance():
    ceq = c_eq(("met4",), {"met4-sub": KIT["met4-sub"]})
    assert abs(netlist_cap_ff("Cwp") - ceq * AREA_UM2 / 1000) < 0.1
