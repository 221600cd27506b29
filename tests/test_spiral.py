"""Tests of model/spiral.py against the stacked-spiral results of Zolfaghari, Chan and Razavi,
"Stacked Inductors and 1-to-2 Transformers in CMOS Technology" (section II, Table 1)."""

import math

import pytest

from model.spiral import KIT_STACK, c_eq, f_self_resonance

# The paper's five-metal example: met5 over met4, 40 aF/um2 between them, 6 aF/um2 to substrate.
CAPS_54 = {"met5-met4": 40, "met4-sub": 6}


def test_two_layer_c_eq():
    # (4 * 40 + 6) / 12 = 13.83 aF/um2, the paper's "about 14".
    assert c_eq(("met5", "met4"), CAPS_54) == pytest.approx(13.83, abs=0.1)


def test_self_resonance_of_l1():
    # 45 nH on C_eq of met5/met4 over the specification's 44,200 um2: 0.96 GHz, the value the
    # paper calculates for its inductor L1 (Table 1).
    f = f_self_resonance(45e-9, c_eq(("met5", "met4"), CAPS_54), 44200)
    assert f == pytest.approx(0.96e9, rel=0.01)


def test_swapped_order_raises():
    with pytest.raises(ValueError, match="top-down"):
        c_eq(("met4", "met5"), {"met4-met5": 40, "met5-sub": 6})


def test_missing_capacitance_raises():
    with pytest.raises(ValueError, match="missing"):
        c_eq(("met5", "met4"), {"met5-met4": 40})
    with pytest.raises(ValueError, match="missing"):
        c_eq(("met5", "met4"), {"met4-sub": 6})


@pytest.mark.parametrize("bad", [0, -6, float("nan"), "6", None, True])
def test_bad_capacitance_raises(bad):
    with pytest.raises(ValueError, match="positive"):
        c_eq(("met5", "met4"), {"met5-met4": 40, "met4-sub": bad})


def test_unknown_layer_raises():
    with pytest.raises(ValueError, match="unknown"):
        c_eq(("met6", "met4"), {"met6-met4": 40, "met4-sub": 6})


def test_three_layers_against_general_formula():
    # n = 3: C_eq = (4 (C1 + C2) + C3) / (3 * 9), with distinct values so any swap shows.
    caps = {"met5-met3": 14, "met3-met1": 11, "met1-sub": 20}
    expected = (4 * (14 + 11) + 20) / 27
    assert c_eq(("met5", "met3", "met1"), caps) == pytest.approx(expected, rel=1e-12)


def test_two_layer_is_general_formula_at_n_2():
    c1, c2 = 14, 9
    assert c_eq(("met5", "met3"), {"met5-met3": c1, "met3-sub": c2}) == pytest.approx(
        (4 * c1 + c2) / (3 * 2**2), rel=1e-12)


@pytest.mark.parametrize("args", [(0, 13.8, 44200), (45e-9, -1, 44200), (45e-9, 13.8, 0)])
def test_resonance_rejects_non_positive(args):
    with pytest.raises(ValueError):
        f_self_resonance(*args)


def test_kit_stack_is_top_down():
    assert KIT_STACK[0] == "met5" and KIT_STACK[-1] == "li1"
    assert math.isclose(c_eq(("met5",), {"met5-sub": 9}), 3.0)
