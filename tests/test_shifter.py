"""Level shifter gain against frequency"""

import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from jabsizer import ngspice, record
from jabsizer import spec as spec_mod
from jabsizer.runs import shifter

REPO = Path(__file__).resolve().parents[1]
DESIGN = REPO / "designs" / "classab_amp.toml"
SPEC = REPO / "specs" / "classab_amp.toml"
CELLS = REPO / "cells"
CASES = REPO / "tests" / "cases" / "shifter"


@pytest.fixture(scope="module")
def spec():
    return spec_mod.load(SPEC)


@pytest.fixture(scope="module")
def committed():
    return record.load(DESIGN)


def typical(spec):
    return next(c for c in spec.corners if c.name == "tt"), 27.0


@pytest.fixture(scope="module")
def tt27(spec, committed, tmp_path_factory):
    print("shifter: the committed cells at tt 27 C, 1 ngspice run")
    points = shifter.flatness(spec, committed, CELLS, tmp_path_factory.mktemp("shifter"), [typical(spec)])
    assert len(points) == 1
    return points[0]


# The committed design

def test_committed_design_is_flat_at_tt_27(tt27):
    print(shifter.format_points([tt27]))
    assert tt27.failure is None
    assert shifter.misses([tt27]) == []
    assert tt27.values["flat_pct"] <= shifter.FLAT_LIMIT_PCT


def test_dc_gain_against_the_follower_operating_point(tt27):
    # Besides gm/(gm + gmb + gds), the DC gain holds the follower's sink gds at S and the
    # divider of R with Ip's and In's gds at G; together they take about 3.6 % at tt 27 C.
    a_dc = tt27.values["a_dc"]
    print(f"a at 10 Hz {a_dc:.4f}, from the .op {tt27.dc_estimate:.4f}, follower alone {tt27.follower_gain:.4f}")
    assert abs(a_dc / tt27.dc_estimate - 1) <= 0.02


# A bypass across R with capacitance on G

def test_bypass_across_r_breaks_the_flatness(spec, committed, tmp_path):
    cells = tmp_path / "cells"
    shutil.copytree(CELLS, cells)
    done = subprocess.run(
        ["patch", "-p1", "-i", str(CASES / "bypass_across_r.patch")], cwd=cells, capture_output=True, text=True
    )
    assert done.returncode == 0, done.stdout + done.stderr
    patched = (cells / "level_shifter.spice").read_text()
    assert "CB s g 2p" in patched and "CG g vss 0.8p" in patched
    assert "CB s g" not in (CELLS / "level_shifter.spice").read_text()

    print("shifter: the patched copy at tt 27 C, 1 ngspice run")
    points = shifter.flatness(spec, committed, cells, tmp_path / "runs", [typical(spec)])
    print(shifter.format_points(points))
    assert points[0].failure is None
    assert points[0].values["flat_pct"] > shifter.FLAT_LIMIT_PCT
    found = shifter.misses(points)
    assert len(found) == 1 and "moves" in found[0]


# Runs and logs that give no figure

def test_garbled_log_fails(committed):
    with pytest.raises(ngspice.SimError):
        shifter.read((CASES / "garbled_log.txt").read_text(), committed, "tt", 27.0)


def test_missing_print_fails(tt27, committed):
    log = "\n".join(f"{name} = {value!r}" for name, value in tt27.values.items() if name != "a_10meg")
    with pytest.raises(ngspice.SimError, match="a_10meg"):
        shifter.read(log, committed, "tt", 27.0)


def test_ngspice_error_is_a_miss(spec, committed, tmp_path):
    cells = tmp_path / "cells"
    shutil.copytree(CELLS, cells)
    (cells / "level_shifter.spice").unlink()
    print("shifter: a cells folder without level_shifter, 1 ngspice run")
    points = shifter.flatness(spec, committed, cells, tmp_path / "runs", [typical(spec)])
    print(points[0].failure)
    assert points[0].values is None and points[0].failure
    assert len(shifter.misses(points)) == 1


def test_flatness_limit_is_exactly_three_percent(tt27):
    def at(flat):
        return shifter.ShifterPoint("tt", 27.0, dict(tt27.values, flat_pct=flat), None)

    assert shifter.misses([at(2.99), at(3.0)]) == []
    assert len(shifter.misses([at(3.01), at(2.99)])) == 1
    assert len(shifter.misses([at(2.99), at(3.01)])) == 1


def test_unreachable_output_current_fails(spec, committed, tmp_path):
    unreachable = replace(committed, levels=replace(committed.levels, output_current=0.05))
    print("shifter: a planned output current of 50 mA, 1 ngspice run")
    points = shifter.flatness(spec, unreachable, CELLS, tmp_path, [typical(spec)])
    print(points[0].failure)
    assert points[0].values is None and "vctrl_set" in points[0].failure
    assert len(shifter.misses(points)) == 1
