"""Start-up prediction and disturbance"""

from concurrent.futures import ThreadPoolExecutor

import pytest

from jabsizer import ngspice
from jabsizer import spec as spec_mod
from jabsizer.measure.gates import Outcome
from jabsizer.runs import startup
from jabsizer.runs.startup import Point, Runs, StartupError

from conftest import REPO

TAIL_A = 90e-6
BIAS_A = TAIL_A / 2
NMOS_A = 95e-6


def runs(held=(10e-6, 10e-6), zero=0.001, pulls=(1e-12, 1e-12), differential=0.0, nmos=(NMOS_A, NMOS_A), device=True):
    """One netlist's figures; the pull-downs' only with the device."""
    held_figures = {"pmos_p": -400e-6, "pmos_n": -400e-6, "gate": 1.8, "xp": 1.0, "xn": 1.0}
    running_figures = {"tail": TAIL_A, "differential": differential, "nmos_p": nmos[0], "nmos_n": nmos[1]}
    if device:
        held_figures.update(pulldown_p=held[0], pulldown_n=held[1])
        running_figures.update(pulldown_p=pulls[0], pulldown_n=pulls[1])
    return Runs(held_figures, {"cm_dev": zero, "outp": 0.9 + zero, "outn": 0.9 + zero}, running_figures)


def point(corner="tt", temp=27.0, bare_zero=-0.9, bare_differential=0.0, bare_nmos=(NMOS_A, NMOS_A), **device):
    return Point(corner, temp, runs(**device), runs(zero=bare_zero, differential=bare_differential, nmos=bare_nmos, device=False))


@pytest.mark.parametrize("cm_dev, off", [(-0.0505, True), (-0.0495, False), (0.0505, True), (0.0495, False)])
def test_stays_off_past_50_mv_from_vcm(cm_dev, off):
    print(f"from 0 V without the device, CM {cm_dev * 1e3:+.1f} mV from vcm")
    assert startup.stays_off(point(bare_zero=cm_dev)) is off


@pytest.mark.parametrize("held, on", [(0.0101 * BIAS_A, True), (0.0099 * BIAS_A, False)])
def test_device_conducts_past_1_percent_of_the_bias(held, on):
    print(f"held pull-down current {held / BIAS_A:.2%} of the bias per side")
    assert startup.conducts(point(held=(held, held))) is on


@pytest.mark.parametrize("held", [(10e-6, 0.0099 * BIAS_A), (0.0099 * BIAS_A, 10e-6)])
def test_weaker_held_pull_down_decides(held):
    print(f"held pull-downs {held[0] * 1e6:.2f} and {held[1] * 1e6:.2f} uA")
    assert startup.held_current(point(held=held)) == pytest.approx(0.0099 * BIAS_A)
    assert not startup.conducts(point(held=held))


@pytest.mark.parametrize("pulls, missed", [((0.0101 * BIAS_A,) * 2, True), ((0.0099 * BIAS_A,) * 2, False)])
def test_disturbance_limit_is_1_percent_of_the_bias(pulls, missed):
    print(f"running pull-down current {pulls[0] / BIAS_A:.2%} of the bias per side")
    wrong = startup.misses([point(corner="ss", temp=-40.0, pulls=pulls), point()])
    assert bool(wrong) is missed
    assert all(line.startswith("ss -40 C:") for line in wrong)


@pytest.mark.parametrize("pulls", [(1e-12, 0.0101 * BIAS_A), (0.0101 * BIAS_A, 1e-12)])
def test_stronger_running_pull_down_decides(pulls):
    print(f"running pull-downs {pulls[0]:.3g} and {pulls[1]:.3g} A")
    assert startup.disturbance(point(pulls=pulls)) == pytest.approx(0.0101)
    assert len(startup.misses([point(pulls=pulls)])) == 1


def test_worst_point_independent_of_order():
    quiet, loud = point(corner="ss", pulls=(1e-12, 1e-12)), point(corner="ff", pulls=(2e-12, 1e-12))
    print("picking the larger disturbance from two points, both orders")
    assert startup.worst([quiet, loud]) is loud
    assert startup.worst([loud, quiet]) is loud


@pytest.mark.parametrize("shift, missed", [(0.101e-3, True), (0.099e-3, False)])
def test_differential_shift_limit_is_0_1_mv(shift, missed):
    print(f"differential output moved by {shift * 1e3:.3f} mV at tt 27 C")
    wrong = startup.misses([point(differential=0.002 + shift, bare_differential=0.002)])
    assert bool(wrong) is missed
    assert all("tt 27 C" in line and "differential" in line for line in wrong)


@pytest.mark.parametrize("relative, missed", [(0.00101, True), (0.00099, False)])
def test_nmos_shift_limit_is_0_1_percent(relative, missed):
    print(f"output NMOS current moved by {relative:.3%} at tt 27 C")
    wrong = startup.misses([point(nmos=(NMOS_A * (1 + relative), NMOS_A))])
    assert bool(wrong) is missed


@pytest.mark.parametrize("nmos", [(NMOS_A * 1.00101, NMOS_A * 1.0001), (NMOS_A * 1.0001, NMOS_A * 1.00101)])
def test_larger_nmos_shift_decides(nmos):
    print(f"output NMOS currents {nmos[0] * 1e6:.4f} and {nmos[1] * 1e6:.4f} uA against {NMOS_A * 1e6:.1f} uA")
    assert startup.shifts(point(nmos=nmos))[1] == pytest.approx(0.00101)


def test_missing_typical_point_fails():
    print("no tt 27 C point to compare")
    with pytest.raises(StartupError, match="tt 27 C"):
        startup.misses([point(corner="ss")])


LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
pulldown_p = 1.2535e-13
pulldown_n = 1.2535e-13
tail = 8.36551e-05
differential = -5.68434e-14
nmos_p = 9.44884e-05
nmos_n = 9.44884e-05
"""


def test_log_reads_into_figures(rec):
    print("reading a running point's log")
    assert startup.read(LOG, rec, "running", True)["tail"] == pytest.approx(8.36551e-05)


@pytest.mark.parametrize(
    "log, message",
    [
        (LOG.replace("nmos_n = 9.44884e-05\n", ""), "printed no nmos_n"),
        (LOG.replace("tail = 8.36551e-05", "tail = 8.3655#e-05"), "unparsed value"),
    ],
)
def test_missing_or_garbled_line_fails(rec, log, message):
    print(f"a log that fails: {message}")
    with pytest.raises(ngspice.SimError, match=message):
        startup.read(log, rec, "running", True)


@pytest.fixture(scope="module")
def spec():
    return spec_mod.load(REPO / "specs" / "classab_amp.toml")


def test_failed_run_names_its_point(rec, spec, tmp_path, monkeypatch):
    def fail(deck, folder):
        raise ngspice.SimError("ngspice exited with 1")

    monkeypatch.setattr(startup.ngspice, "run", fail)
    corner = next(c for c in spec.corners if c.name == "ss")
    print("a run that fails at ss -40 C")
    with pytest.raises(ngspice.SimError, match="ss -40 C, device: ngspice exited"):
        startup.one_point(spec, rec, REPO / "cells", REPO / "cells", tmp_path, corner, -40.0)


def test_typical_point_on_the_0_v_branch_is_undecided(rec, spec, tmp_path, monkeypatch):
    def at_zero(deck, folder):
        (folder / "nodes.txt").write_text("outp = 1e-6\noutn = 1e-6\nx1.xp = 1.79\n")
        return ""

    monkeypatch.setattr(startup.ngspice, "run", at_zero)
    corner = next(c for c in spec.corners if c.name == "tt")
    print("a running point at tt 27 C that ends at 0 V")
    with pytest.raises(ngspice.SimError, match="undecided"):
        startup.running(spec, rec, REPO / "cells", tmp_path, corner, 27.0, True)


def test_three_operating_points_at_tt_27(rec, spec, tmp_path):
    corner = next(c for c in spec.corners if c.name == "tt")
    cells = REPO / "cells"
    product = (cells / "startup.spice").read_text()

    # Patch a copy of the cells
    bare = startup.patched_cells(cells, REPO / "tests" / "faults" / "no_startup.patch", tmp_path / "no_startup")
    print(f"patched copy in {bare}")
    assert "XMSP" not in (bare / "startup.spice").read_text()
    assert (cells / "startup.spice").read_text() == product and "XMSP xp on" in product and "XMSN xn on" in product

    # Run the three kinds at once
    cases = [("held", cells, True), ("zero", bare, False), ("running", cells, True)]

    def one(case):
        kind, netlist, device = case
        print(f"ngspice: {kind} at tt 27 C, {'with' if device else 'without'} the device")
        log = ngspice.run(startup.deck(spec, rec, netlist, corner, 27.0, kind, device), tmp_path / kind)
        return startup.read(log, rec, kind, device)

    with ThreadPoolExecutor(max_workers=3) as pool:
        held, zero, running = pool.map(one, cases)

    # Check the decisions at tt 27 C
    bias = running["tail"] / 2
    print(f"held pull-down {held['pulldown_p'] * 1e6:.1f} uA, bias per side {bias * 1e6:.1f} uA, CM from 0 V without the device {zero['cm_dev'] * 1e3:+.0f} mV")
    assert held["pulldown_p"] > startup.CONDUCTS_FRACTION * bias
    assert abs(zero["cm_dev"]) > startup.STAYS_OFF_V
    assert max(running["pulldown_p"], running["pulldown_n"]) < startup.DISTURBANCE_FRACTION * bias


def ramp_result(peak_fraction, device_mv=5.0, bare_mv=899.0):
    device = Outcome([("startup_mv", device_mv), ("startup_us", 80.0)]) if device_mv is not None else Outcome(notes=["powerup: nothing printed"])
    return startup.Ramp("tt", 27.0, device, Outcome([("startup_mv", bare_mv)]), BIAS_A, peak_fraction * BIAS_A, 78.9, 83.0)


@pytest.mark.parametrize("fraction, on", [(0.0101, True), (0.0099, False)])
def test_ramp_conducts_past_1_percent_of_the_bias(fraction, on):
    print(f"pull-down peak during the ramp {fraction:.2%} of the bias per side")
    assert ramp_result(fraction).conducts is on


@pytest.mark.parametrize("bare_mv, measured", [(50.1, "yes"), (49.9, "no")])
def test_ramp_table_reads_the_lock_past_50_mv(bare_mv, measured):
    table = startup.format_ramps([ramp_result(3.0, bare_mv=bare_mv)], [point()], "test")
    row = table.splitlines()[-1]
    print(row)
    assert f"| yes, {measured} |" in row


def test_ramp_table_shows_a_missing_figure():
    row = startup.format_ramps([ramp_result(3.0, device_mv=None)], [point()], "test").splitlines()[-1]
    print(row)
    assert row.startswith("| tt 27 C | none | none |")
