"""Winding capacitance and self-resonance of a stacked spiral.

From Zolfaghari, Chan and Razavi, "Stacked Inductors and 1-to-2 Transformers in CMOS
Technology", section II, equations (1) and (2), derived in the appendix by equating the
electric energy of a linear voltage profile along each layer:

    two layers:  C_eq = (4 C1 + C2) / 12
    n layers:    C_eq = (4 * sum_{i=1}^{n-1} C_i + C_n) / (3 n^2)

C_1 .. C_{n-1} are the capacitances between adjacent winding layers, C_n the bottom layer's
capacitance to substrate, all per unit area. The self-resonance of a spiral of inductance L
over an area A is

    f_SR = 1 / (2 pi sqrt(L * C_eq * A))
"""

import math

# sky130's routing layers, top-down.
KIT_STACK = ("met5", "met4", "met3", "met2", "met1", "li1")

AF = 1e-18  # F per aF


def _positive(value, what):
    """Return value as a float if it is a finite positive number, else raise ValueError."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{what} must be a positive number, got {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{what} must be a positive number, got {value!r}")
    return float(value)


def c_eq(layers, caps):
    """Equivalent winding capacitance per unit area, in aF/um2.

    C_eq = (4 * sum_{i=1}^{n-1} C_i + C_n) / (3 n^2), which is (4 C1 + C2) / 12 for n = 2.

    layers: the winding layers top-down by KIT_STACK, e.g. ("met5", "met4").
    caps:   aF/um2 keyed "upper-lower" for each pair of adjacent winding layers (C_i) and
            "bottom-sub" for the bottom layer to substrate (C_n).
    """
    layers = tuple(layers)
    if not layers:
        raise ValueError("c_eq needs at least one winding layer")
    for layer in layers:
        if layer not in KIT_STACK:
            raise ValueError(f"unknown layer {layer!r}; the kit's layers are {KIT_STACK}")
    order = [KIT_STACK.index(layer) for layer in layers]
    if any(lower <= upper for upper, lower in zip(order, order[1:])):
        raise ValueError(f"layers {layers} are not given top-down (order {KIT_STACK})")

    def cap(key):
        if key not in caps:
            raise ValueError(f"missing capacitance {key!r} (aF/um2)")
        return _positive(caps[key], f"capacitance {key!r}")

    n = len(layers)
    c_inter = [cap(f"{upper}-{lower}") for upper, lower in zip(layers, layers[1:])]
    c_bottom = cap(f"{layers[-1]}-sub")
    return (4 * sum(c_inter) + c_bottom) / (3 * n**2)


def f_self_resonance(l_henry, c_eq_af_um2, area_um2):
    """Self-resonance in Hz: f_SR = 1 / (2 pi sqrt(L * C_eq * A)).

    l_henry: the spiral's total inductance; c_eq_af_um2: C_eq from c_eq(); area_um2: its area.
    """
    l_tot = _positive(l_henry, "inductance (H)")
    c_total = _positive(c_eq_af_um2, "C_eq (aF/um2)") * AF * _positive(area_um2, "area (um2)")
    return 1.0 / (2 * math.pi * math.sqrt(l_tot * c_total))
