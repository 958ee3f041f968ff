"""CM loop model"""

import math
from dataclasses import replace

import numpy as np
import pytest

from jabsizer import record, resistors as resistors_mod, spec as spec_mod
from jabsizer.amp import cm_loop, levels, sizer
from jabsizer.runs import probes
from jabsizer.record import CmSizes

from conftest import REPO

DESIGN = REPO / "designs" / "classab_amp.toml"
SPEC = REPO / "specs" / "classab_amp.toml"


@pytest.fixture(scope="module")
def committed():
    return record.load(DESIGN)


@pytest.fixture(scope="module")
def spec():
    return spec_mod.load(SPEC)


@pytest.fixture(scope="module")
def resistors(spec, tmp_path_factory):
    return resistors_mod.measure(spec.kit, levels.RESISTORS, spec.temps_c, tmp_path_factory.mktemp("resistors"), 3)


@pytest.fixture(scope="module")
def typical(spec, committed, coarse, resistors):
    pair = committed.cell("input_pair").devices[0]
    load = committed.cell("load_pair").devices[0]
    design = sizer.Design(pair.l_um, pair.fingers, load.fingers, committed.amp)
    corner = next(c for c in spec.corners if c.name == "tt")
    return cm_loop.point_values(spec, coarse, dict(committed.finger_w_um), committed.levels, design, resistors, corner, 27.0)


# The network against hand results

def test_rc_low_pass_is_down_3_db_and_45_deg_at_its_corner():
    net = cm_loop.Network()
    net.branch("in", "out", g=1 / 1e3)
    net.branch("out", "0", c=1e-9)
    corner = 1 / (2 * math.pi * 1e3 * 1e-9)
    found = net.transfer(np.array([corner]), "in", "out")[0]
    assert abs(found) == pytest.approx(1 / math.sqrt(2), rel=1e-9)
    assert math.degrees(np.angle(found)) == pytest.approx(-45, abs=1e-6)


def test_common_source_stage_inverts_with_gain_gm_r():
    net = cm_loop.Network()
    net.mos("d", "g", "0", "0", {"gm": 1e-3, "gds": 0.0, "gmb": 0.0, "cgs": 0.0, "cgd": 0.0})
    net.branch("d", "0", g=1 / 10e3)
    assert net.transfer(np.array([1.0]), "g", "d")[0] == pytest.approx(-10.0)


def test_source_follower_with_body_effect_gains_gm_over_gm_plus_gmb():
    net = cm_loop.Network()
    net.mos("0", "g", "s", "0", {"gm": 1e-3, "gds": 0.0, "gmb": 0.25e-3, "cgs": 0.0, "cgd": 0.0})
    net.branch("s", "0", g=1e-9)
    assert net.transfer(np.array([1.0]), "g", "s")[0].real == pytest.approx(1 / 1.25, rel=1e-5)


# The model against the tool's probe on the committed cells

def test_model_against_the_probe_at_tt_27(spec, committed, typical, resistors, tmp_path):
    model = cm_loop.predict(typical, committed.cm, resistors, committed.levels)
    probe = probes.cm_probe(spec, committed, REPO / "cells", tmp_path, "tt", 27)
    print(f"model {model.margin_deg:.1f} deg at {model.crossover_hz / 1e6:.1f} MHz, probe {probe.margin_deg:.1f} deg at {probe.crossover_hz / 1e6:.1f} MHz")
    assert model.crossings == probe.crossings == 1
    assert model.margin_deg == pytest.approx(probe.margin_deg, abs=10)
    assert model.crossover_hz == pytest.approx(probe.crossover_hz, rel=0.25)


def test_removing_the_filter_is_seen_by_the_model(committed, typical, resistors):
    # Without the filter the slow path reaches the crossover at full strength.
    bare = replace(committed.cm, filter_r_ohm=1.0, filter_r_l=0.01, filter_c_f=1e-18)
    shaped = cm_loop.predict(typical, committed.cm, resistors, committed.levels)
    unshaped = cm_loop.predict(typical, bare, resistors, committed.levels)
    print(f"shaped {shaped.crossover_hz / 1e6:.1f} MHz, unshaped {unshaped.crossover_hz / 1e6:.1f} MHz, {unshaped.margin_deg:.1f} deg")
    assert unshaped.crossover_hz > 3 * shaped.crossover_hz or unshaped.margin_deg < shaped.margin_deg - 30


# The choice and its rules

def test_no_candidate_meeting_an_aim_past_reach_is_refused(monkeypatch, spec, committed, coarse, resistors):
    pair = committed.cell("input_pair").devices[0]
    load = committed.cell("load_pair").devices[0]
    design = sizer.Design(pair.l_um, pair.fingers, load.fingers, committed.amp)
    spec27 = replace(spec, temps_c=(27.0,), corners=tuple(c for c in spec.corners if c.name == "tt"))
    monkeypatch.setattr(cm_loop, "MARGIN_AIM_DEG", 120.0)
    monkeypatch.setattr(cm_loop, "RCM_C_F", (0.1e-12,))
    monkeypatch.setattr(cm_loop, "FILTER_C_F", (0.5e-12,))
    with pytest.raises(cm_loop.CmLoopError, match="no compensation"):
        cm_loop.choose(spec27, coarse, dict(committed.finger_w_um), spec.kit, committed.levels, design, resistors, print)


def test_small_vcm_step_moves_ip_by_a_tenth_of_its_range_at_most(committed, typical, resistors):
    strength = cm_loop.transconductance(typical, committed.cm, resistors, committed.levels)
    moved = committed.cm.vcm_step_v * strength / committed.levels.ip_max
    print(f"{committed.cm.vcm_step_v * 1e3:.1f} mV moves Ip by {moved:.1%} of its range at tt 27 C")
    assert 0.05 < moved <= cm_loop.STEP_SHARE


def test_fine_drop_sigma_of_the_committed_level_shifter(spec, committed, typical):
    sigma = cm_loop.fine_drop_sigma(spec.kit, dict(committed.finger_w_um), committed.levels, typical)
    print(f"gate difference sigma {sigma * 1e3:.2f} mV")
    assert sigma <= cm_loop.FINE_DROP_SIGMA_V


def test_fine_drop_sigma_of_a_large_resistor_with_a_small_ip_is_past_the_rule(spec, committed, typical):
    # The gate-side route of the design review: 4 MOhm with Ip near 1.2 uA and an 8-finger source.
    plan = replace(committed.levels, r_ohm=4e6, ip_fingers=8)
    values = replace(typical, resistors=dict(typical.resistors, shift=4e6))
    sigma = cm_loop.fine_drop_sigma(spec.kit, dict(committed.finger_w_um), plan, values)
    print(f"gate difference sigma {sigma * 1e3:.0f} mV")
    assert sigma > 5 * cm_loop.FINE_DROP_SIGMA_V


def test_record_without_a_cm_table_fails_the_amplifier_writer(tmp_path):
    from jabsizer.netlist import write_all

    text = DESIGN.read_text()
    start = text.index("[cm]")
    end = text.index("\n[", start + 1)
    path = tmp_path / "no_cm.toml"
    path.write_text(text[:start] + text[end + 1 :])
    with pytest.raises(record.RecordError, match=r"\[cm\]"):
        write_all(path, tmp_path / "cells")
