"""Loop probes against stand-ins"""

import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from jabsizer import spec as spec_mod
from jabsizer.measure.loop import LoopMargin
from jabsizer.runs import probes
from jabsizer.runs.probes import ProbePoint
from jabsizer.ngspice import SimError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "probes"
FEEDBACK_R = 1e9


@pytest.fixture(scope="module")
def spec():
    return spec_mod.load(ROOT / "specs" / "classab_amp.toml")


def bench(spec) -> dict:
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    return {
        "corner": "stand-in",
        "temp": 27,
        "model_lines": [],
        "cells": CASES,
        "vdd": spec.vdd_v,
        "vcm": spec.vcm_v,
        "ibias": spec.ibias_a,
        "input_cm": spec.input_cm_v,
    }


def params(path: Path) -> dict[str, float]:
    """The stand-in's element values, from its .param lines."""
    found = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    if not found:
        pytest.fail(f"{path} holds no .param line")
    return found


def network(spec, f):
    """Each half's feedback impedance (Cf with 1 GOhm across it) and Cs, at frequency f."""
    s = 2j * math.pi * f
    return 1 / (1 / FEEDBACK_R + s * spec.cf_f), 1 / (s * spec.cs_f)


def hand_margin(loop, start: float, stop: float) -> LoopMargin:
    """The one unity crossing of `loop` by bisection on log f, its phase unwrapped from `start`."""
    low, high = start, stop
    if not abs(loop(low)) > 1 > abs(loop(high)):
        pytest.fail("the hand loop gain does not cross unity once in the sweep")
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    crossover = math.sqrt(low * high)
    phase = np.degrees(np.unwrap(np.angle(loop(np.logspace(math.log10(start), math.log10(crossover), 20001)))))
    return LoopMargin(float(abs(loop(start))), crossover, float(180 + phase[-1]), 1)


def check(measured: LoopMargin, expected: LoopMargin):
    print(
        f"probe: gain {measured.dc_gain:.2f}, {measured.crossover_hz / 1e6:.3f} MHz, {measured.margin_deg:.2f} deg, "
        f"{measured.crossings} crossing(s); by hand: gain {expected.dc_gain:.2f}, "
        f"{expected.crossover_hz / 1e6:.3f} MHz, {expected.margin_deg:.2f} deg"
    )
    assert measured.crossings == 1
    assert measured.margin_deg == pytest.approx(expected.margin_deg, abs=2)
    assert measured.crossover_hz == pytest.approx(expected.crossover_hz, rel=0.05)
    assert measured.dc_gain == pytest.approx(expected.dc_gain, rel=0.02)


# Differential probe

def test_dm_probe_on_a_two_pole_stand_in(spec, tmp_path):
    path = CASES / "dm_standin.spice"
    p = params(path)

    def loop(f):
        # Each output is 0.5 A(s) vd behind its resistance, loaded by Cload and the Cf-Cs branch.
        s = 2j * math.pi * np.asarray(f)
        gain = p["dm_gm1"] * p["dm_r1"] / (1 + s * p["dm_r1"] * p["dm_c1"])
        gain = gain * p["dm_gm2"] * p["dm_r2"] / (1 + s * p["dm_r2"] * p["dm_c2"])
        feedback, source = network(spec, f)
        divider = source / (feedback + source)
        load = 1 / (s * spec.cload_f + 1 / (feedback + source))
        return gain * divider * load / (p["dm_rout"] + load)

    print("probe: differential stand-in, 2 ngspice runs")
    measured = probes.measure(probes.dm_deck(bench(spec), spec, path, []), tmp_path / "dm", probes.DM_FLAT_DEG)
    check(measured, hand_margin(loop, probes.DM_START_HZ, probes.PROBE_STOP_HZ))


# Common-mode probe

def test_cm_probe_on_a_stand_in_with_a_known_cm_loop(spec, tmp_path):
    p = params(CASES / "cm_standin.spice")

    def loop(f):
        # Both level shifters' control inputs load vctrl, and each output sees Cload and its Cf-Cs branch.
        s = 2j * math.pi * np.asarray(f)
        control = 1 / (1 / p["cm_rctrl"] + s * p["cm_cctrl"] + 2 / p["cm_rload"])
        feedback, source = network(spec, f)
        output = 1 / (1 / p["cm_rout"] + s * spec.cload_f + 1 / (feedback + source))
        return p["cm_gsense"] * control * p["cm_gout"] * output

    print("probe: common-mode stand-in, 2 ngspice runs")
    measured = probes.measure(probes.cm_deck(bench(spec), spec, [], blocks=["cm_standin"]), tmp_path / "cm")
    check(measured, hand_margin(loop, probes.PROBE_START_HZ, probes.PROBE_STOP_HZ))


# Misses

def test_a_probe_without_a_figure_is_a_miss(spec):
    margin = LoopMargin(1000.0, 20e6, 65.0, 1)
    points = [
        ProbePoint("tt", 27, margin, margin, ()),
        ProbePoint("ss", 85, None, margin, ("CM probe: the loop gain never crosses unity in the sweep",)),
        ProbePoint("ff", -40, LoopMargin(5306.0, 117.9e6, -104.1, 1), None, ("DM probe: ngspice printed no cm_dev",)),
    ]
    wrong = probes.misses(points, spec)
    table = probes.format_points(points)
    print(table)
    assert wrong == [
        "ss 85 C: CM probe: the loop gain never crosses unity in the sweep",
        "ff -40 C: DM probe: ngspice printed no cm_dev",
        "ff -40 C: CM margin -104.1 deg (least 50 deg)",
    ]
    assert table.count("no figure") == 8


def test_dm_probe_that_starts_where_the_network_turns_gives_no_figure(spec, tmp_path, monkeypatch):
    # At 100 Hz the 1 GOhm paths no longer hold the feedback factor at 1.
    monkeypatch.setattr(probes, "DM_START_HZ", 100)
    print("probe: differential stand-in from 100 Hz, 2 ngspice runs")
    text = probes.dm_deck(bench(spec), spec, CASES / "dm_standin.spice", [])
    with pytest.raises(SimError, match="phase at 100 Hz"):
        probes.measure(text, tmp_path / "dm", probes.DM_FLAT_DEG)
