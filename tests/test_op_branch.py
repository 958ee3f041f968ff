"""Wrong operating-point branches"""

import pytest

from jabsizer import spec as spec_mod
from jabsizer.runs import op
from jabsizer.ngspice import SimError

from conftest import REPO


@pytest.fixture(scope="module")
def spec():
    return spec_mod.load(REPO / "specs" / "classab_amp.toml")


def nodes(**changes):
    found = {"outp": 0.9, "outn": 0.9, "x1.vctrl": 0.85, "x1.xp": 1.0, "vdd": 1.8, "d1_xcmfb_xmfa": -0.6}
    found.update(changes)
    return found


def test_physical_point_near_vcm_is_taken(spec):
    assert op.wrong_branch(nodes(), spec) is None


def test_node_half_a_volt_below_ground_is_a_wrong_branch(spec):
    assert "x1.xp" in op.wrong_branch(nodes(**{"x1.xp": -0.5}), spec)


def test_node_just_inside_the_margin_is_taken(spec):
    assert op.wrong_branch(nodes(**{"x1.xp": spec.vdd_v + 0.09}), spec) is None


def test_node_just_past_the_margin_above_the_supply_is_a_wrong_branch(spec):
    assert op.wrong_branch(nodes(**{"x1.xp": spec.vdd_v + 0.11}), spec) is not None


@pytest.mark.parametrize("high, low", [(1.79, 1.79), (0.9 + 0.11, 0.9 + 0.11), (0.9 - 0.11, 0.9 - 0.11)])
def test_outputs_far_from_vcm_are_a_wrong_branch(spec, high, low):
    assert "common mode" in op.wrong_branch(nodes(outp=high, outn=low), spec)


def test_deck_vectors_are_not_judged_as_nodes(spec):
    assert op.wrong_branch(nodes(d1_xcmfb_xmfa=-279.0), spec) is None


def test_missing_output_node_fails(spec):
    found = nodes()
    del found["outn"]
    with pytest.raises(SimError, match="outn"):
        op.wrong_branch(found, spec)
