"""Device tables"""

import math
import os
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from jabsizer import lut, ngspice, record
from jabsizer.cli import main
from jabsizer.kit import CORNERS
from jabsizer.lut import BiasPoint, LutError
from jabsizer.record import RecordError

REPO = Path(__file__).resolve().parents[1]
DESIGN = REPO / "designs" / "classab_amp.toml"
CASES = REPO / "tests" / "cases"
TYPES = ("nfet_01v8", "pfet_01v8", "pfet_01v8_lvt")
# A grid small enough to build in seconds, for the cache and failure cases.
TINY = lut.Grid("tiny", (0.5,), lut.steps(0, 1.8, 0.3), lut.steps(0, 1.8, 0.6), (0.0,), (0.9,), (0.6,), ("tt",), (27,))


def check_points(device_type):
    # On the coarse grid and its noise grid: saturation with body bias, and triode.
    return [BiasPoint(device_type, 1.0, 1.0, 0.9, 0.6), BiasPoint(device_type, 0.5, 1.2, 0.3, 0.0)]


@pytest.fixture(scope="session")
def second(coarse, rec, tmp_path_factory):
    """The second simulation at every corner, 27 C, for every device type."""
    base = tmp_path_factory.mktemp("second")
    points = [p for t in TYPES for p in check_points(t)]
    with ThreadPoolExecutor(max_workers=ngspice.cores()) as pool:
        futures = {
            corner: pool.submit(lut.second_simulation, coarse, rec, corner, 27, points, base / corner)
            for corner in CORNERS
        }
        return {corner: future.result() for corner, future in futures.items()}


# Second simulation

@pytest.mark.parametrize("corner", CORNERS)
def test_table_agrees_with_direct_simulation(second, corner):
    rows = second[corner]
    for row in rows:
        print(f"{corner} {row['point'].device_type} {row['quantity']}: {100 * row['error']:+.3f} %")
    assert {r["point"].device_type for r in rows} == set(TYPES)
    assert lut.disagreements(rows) == []


def test_doubled_gm_copy_fails(coarse, rec, tmp_path):
    copy = tmp_path / "nfet_01v8"
    shutil.copytree(coarse.folders["nfet_01v8"], copy)
    stored = dict(np.load(copy / "tt_27.npz"))
    stored["gm_w"] = 2 * stored["gm_w"]
    np.savez(copy / "tt_27.npz", **stored)
    doubled = lut.Tables({"nfet_01v8": copy})
    rows = lut.second_simulation(doubled, rec, "tt", 27, check_points("nfet_01v8"), tmp_path / "run")
    missed = lut.disagreements(rows)
    assert missed and all("gm_w" in line for line in missed)
    assert len(missed) == 2


def test_disagreement_just_past_tolerance():
    point = BiasPoint("nfet_01v8", 1.0, 0.9, 0.9, 0.0)
    inside = {"point": point, "quantity": "gm_w", "table": 1.0099, "direct": 1.0, "error": 0.0099}
    outside = {"point": point, "quantity": "gm_w", "table": 1.0101, "direct": 1.0, "error": 0.0101}
    below = {"point": point, "quantity": "gm_w", "table": 0.9899, "direct": 1.0, "error": -0.0101}
    assert lut.disagreements([inside]) == []
    assert len(lut.disagreements([outside])) == 1
    assert len(lut.disagreements([below])) == 1


# Hand calculation

@pytest.mark.parametrize("device_type", ["nfet_01v8", "pfet_01v8_lvt"])
def test_long_device_follows_square_law(coarse, device_type):
    table = coarse(device_type, "tt", 27)
    vth = table.value("vth", 4.0, 1.0, 0.9, 0.0)
    vgs = round((vth + 0.3) / 0.05) * 0.05
    overdrive = vgs - table.value("vth", 4.0, vgs, 0.9, 0.0)
    gm = table.value("gm_w", 4.0, vgs, 0.9, 0.0)
    hand = 2 * table.value("id_w", 4.0, vgs, 0.9, 0.0) / overdrive
    print(f"{device_type}: VGS {vgs:.2f} V, overdrive {overdrive:.3f} V, gm {gm:.4g}, 2 ID/Vov {hand:.4g} S/um")
    assert 0.2 < overdrive < 0.4
    assert abs(gm / hand - 1) <= 0.25


# Inverse look-ups

@pytest.mark.parametrize("device_type", TYPES)
def test_inverse_lookup_on_both_sides_of_a_grid_point(coarse, device_type):
    table = coarse(device_type, "tt", 27)
    vgs = table.axes["vgs"]
    k = int(np.searchsorted(vgs, 0.8))
    curve = [table.value("gm_id", 0.5, float(v), 0.9, 0.0) for v in vgs[k - 1 : k + 2]]
    assert curve[0] > curve[1] > curve[2]
    for target, low, high in (
        (curve[1] + (curve[0] - curve[1]) / 3, vgs[k - 1], vgs[k]),
        (curve[1] - (curve[1] - curve[2]) / 3, vgs[k], vgs[k + 1]),
    ):
        found = table.vgs_for_gm_id(target, 0.5, 0.9, 0.0)
        assert low < found < high
        assert table.value("gm_id", 0.5, found, 0.9, 0.0) == pytest.approx(target, rel=1e-9)
        id_w = table.id_w_for_gm_id(target, 0.5, 0.9, 0.0)
        assert id_w == pytest.approx(table.value("id_w", 0.5, found, 0.9, 0.0), rel=1e-12)
    assert table.vgs_for_gm_id(curve[1], 0.5, 0.9, 0.0) == pytest.approx(vgs[k], abs=1e-12)


def test_gm_id_above_greatest_fails(coarse):
    table = coarse("nfet_01v8", "tt", 27)
    with pytest.raises(LutError, match="above the table's greatest"):
        table.vgs_for_gm_id(60.0, 0.5, 0.9, 0.0)
    with pytest.raises(LutError, match="below the table's least"):
        table.vgs_for_gm_id(0.01, 0.5, 0.9, 0.0)
    with pytest.raises(LutError, match="vds = 2.0 is outside"):
        table.vgs_for_gm_id(12, 0.5, 2.0, 0.0)


@pytest.mark.parametrize(
    "point, message",
    [
        ({"l_um": 5.0}, "l_um = 5.0 is not a length of the table"),
        ({"l_um": 0.1}, "l_um = 0.1 is not a length of the table"),
        ({"l_um": 0.75}, "l_um = 0.75 is not a length of the table"),
        ({"vgs": 1.9}, "vgs = 1.9 is outside"),
        ({"vds": -0.1}, "vds = -0.1 is outside"),
        ({"vsb": 1.3}, "vsb = 1.3 is outside"),
    ],
)
def test_point_off_the_grid_names_axis_and_value(coarse, point, message):
    bias = {"l_um": 1.0, "vgs": 0.9, "vds": 0.9, "vsb": 0.0, **point}
    with pytest.raises(LutError, match=message):
        coarse("nfet_01v8", "tt", 27).value("gm_w", **bias)


def test_lvt_table_starts_at_its_least_length(coarse):
    assert coarse("pfet_01v8_lvt", "tt", 27).axes["l_um"][0] == 0.35
    with pytest.raises(LutError, match="l_um = 0.15 is not a length of the table"):
        coarse.value("pfet_01v8_lvt", "tt", 27, "gm_w", 0.15, 0.9, 0.9, 0.0)


def test_temperature_or_corner_not_tabulated_fails(coarse):
    with pytest.raises(LutError, match="temp = 85 C is not in the tables"):
        coarse("nfet_01v8", "tt", 85)
    with pytest.raises(LutError, match="corner 'nokit' is not in the tables"):
        coarse("nfet_01v8", "nokit", 27)


def test_ratio_at_zero_drain_voltage_is_an_error(coarse):
    with pytest.raises(LutError, match="gm_id is undefined"):
        coarse.value("nfet_01v8", "tt", 27, "gm_id", 1.0, 0.9, 0.0, 0.0)
    assert coarse.value("nfet_01v8", "tt", 27, "gds_w", 1.0, 0.9, 0.0, 0.0) > 0


# Failures leave no table

def tables_under(folder: Path) -> list[Path]:
    return sorted(folder.rglob("header.json")) + sorted(folder.rglob("*.npz"))


def fake_kit(tmp_path: Path, missing: str) -> Path:
    """A PDK_ROOT whose sky130A links to the real kit, except for one model file."""
    real = Path(os.environ["PDK_ROOT"]) / "sky130A"
    root = tmp_path / "pdk"
    kit = root / "sky130A"
    kit.mkdir(parents=True)
    (kit / "libs.ref").symlink_to(real / "libs.ref")
    combined = kit / "libs.tech" / "combined"
    combined.mkdir(parents=True)
    for entry in (real / "libs.tech" / "combined").iterdir():
        if entry.name != "continuous":
            (combined / entry.name).symlink_to(entry)
    (combined / "continuous").mkdir()
    for entry in (real / "libs.tech" / "combined" / "continuous").iterdir():
        if entry.name != missing:
            (combined / "continuous" / entry.name).symlink_to(entry)
    return root


def test_missing_model_file_fails_and_leaves_no_table(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, "parameters_fet_ss.spice")))
    rec = record.load(DESIGN)
    grid = replace(TINY, corners=("tt", "ss"))
    with pytest.raises(LutError, match=r"parameters_fet_ss\.spice .*does not exist"):
        lut.build(rec, grid, tmp_path / "lut")
    assert tables_under(tmp_path / "lut") == []


@pytest.mark.parametrize("fake, message", [("ngspice_garbled", "unreadable header line"), ("ngspice_nan", "is nan")])
def test_garbled_sweep_output_fails_and_leaves_no_table(rec, tmp_path, fake, message):
    with pytest.raises(Exception, match=message):
        lut.build(rec, TINY, tmp_path / "lut", executable=str(CASES / "lut" / fake))
    assert tables_under(tmp_path / "lut") == []


def test_nokit_fails_and_leaves_no_table(tmp_path, capsys):
    with pytest.raises(RecordError, match="nokit"):
        record.load(CASES / "records" / "nokit.toml")
    code = main(["lut", str(CASES / "records" / "nokit.toml"), "--coarse", "--out", str(tmp_path / "lut")])
    assert code == 2
    assert "kit 'nokit' not found" in capsys.readouterr().err
    assert not (tmp_path / "lut").exists()


# Cache

def test_unchanged_grid_reuses_and_changed_grid_rebuilds(rec, tmp_path):
    first = lut.build(rec, TINY, tmp_path)
    assert first.ngspice_runs == len(TYPES) and set(first.built) == set(TYPES)
    again = lut.build(rec, TINY, tmp_path)
    assert again.ngspice_runs == 0 and set(again.reused) == set(TYPES)
    assert again.folders == first.folders

    changed = lut.build(rec, replace(TINY, vsb=(0.0, 0.6)), tmp_path)
    assert changed.ngspice_runs == len(TYPES)
    assert set(changed.folders.values()).isdisjoint(first.folders.values())
    for folder in first.folders.values():
        assert not folder.exists()
    table = lut.Tables(changed.folders)("nfet_01v8", "tt", 27)
    assert table.axes["vsb"].tolist() == [0.0, 0.6]
    assert table.value("sth_w", 0.5, 0.9, 0.6, 0.6) > 0


# The output stage's stack against direct sweeps

def test_stack_agrees_with_direct_sweeps(coarse, rec, tmp_path):
    from jabsizer.runs import stack

    tables = stack.stack_table(coarse, CORNERS, (27,))
    direct = stack.direct_table(rec.kit, CORNERS, (27,), dict(rec.finger_w_um), tmp_path, ngspice.cores())
    for t, d in zip(tables, direct):
        for pfet in stack.PFETS:
            print(f"{t.corner}: {pfet} excess {t.excess(pfet):+.4f} V tables, {d.excess(pfet):+.4f} V direct")
            assert abs(t.excess(pfet) - d.excess(pfet)) <= 0.005
        assert abs(t.vgs_f - d.vgs_f) <= 0.005


# Look-ups on a made-up table

def made_up_table(gm_id_curve, id_w_curve):
    vgs = [0.1 * k for k in range(len(gm_id_curve))]
    header = {
        "device_type": "nfet_01v8",
        "l_um": [0.5],
        "grid": {"vsb": [0.0], "vds": [0.0, 0.9], "vgs": vgs, "noise_vds": [0.9], "noise_vgs": vgs},
    }
    shape = (1, 1, 2, len(vgs))
    id_w = np.zeros(shape)
    id_w[0, 0, 1] = id_w_curve
    arrays = {q: np.ones(shape) for q in lut.DC_QUANTITIES}
    arrays["id_w"] = id_w
    arrays["gm_w"] = id_w * np.array(gm_id_curve)
    gm = arrays["gm_w"][:, :, 1:2, :]
    arrays["sth_w"] = 2 * gm
    arrays["sfl_w"] = 3 * gm**2
    return lut.Table(header, arrays, "tt", 27)


def test_inverse_refuses_a_gm_id_reached_twice():
    table = made_up_table([20, 25, 17, 18, 10, 5], [1e-9, 1e-8, 1e-7, 1e-6, 1e-5, 1e-4])
    assert table.vgs_for_gm_id(12, 0.5, 0.9, 0.0) == pytest.approx(0.375)
    assert table.vgs_for_gm_id(25, 0.5, 0.9, 0.0) == pytest.approx(0.1)
    with pytest.raises(LutError, match="reached at 3 values of VGS"):
        table.vgs_for_gm_id(17.5, 0.5, 0.9, 0.0)
    with pytest.raises(LutError, match="above the table's greatest, 25"):
        table.vgs_for_gm_id(25.5, 0.5, 0.9, 0.0)


def test_peak_is_found_in_either_order():
    rising = made_up_table([5, 10, 20, 25, 15, 10], [1e-9, 1e-8, 1e-7, 1e-6, 1e-5, 1e-4])
    assert rising.vgs_for_gm_id(20, 0.5, 0.9, 0.0) == pytest.approx(0.35)
    falling = made_up_table([25, 20, 15, 10, 5, 1], [1e-9, 1e-8, 1e-7, 1e-6, 1e-5, 1e-4])
    assert falling.vgs_for_gm_id(20, 0.5, 0.9, 0.0) == pytest.approx(0.1)


def test_noise_follows_gm_between_its_grid_points():
    table = made_up_table([25, 20, 15, 10, 5, 1], [1e-9, 1e-8, 1e-7, 1e-6, 1e-5, 1e-4])
    gm = table.value("gm_w", 0.5, 0.15, 0.9, 0.0)
    assert table.value("sth_w", 0.5, 0.15, 0.9, 0.0) == pytest.approx(2 * gm, rel=1e-9)
    assert table.value("sfl_w", 0.5, 0.15, 0.9, 0.0) == pytest.approx(3 * gm**2, rel=1e-9)


def test_noise_grid_off_the_dc_grid_is_refused(rec, tmp_path):
    with pytest.raises(LutError, match="noise_vds 0.9 is not a point of vds"):
        lut.build(rec, replace(TINY, noise_vds=(0.9,)), tmp_path)


def test_current_is_interpolated_as_a_logarithm():
    table = made_up_table([25, 20, 15, 10, 5, 1], [1e-9, 1e-8, 1e-7, 1e-6, 1e-5, 1e-4])
    assert table.value("id_w", 0.5, 0.15, 0.9, 0.0) == pytest.approx(math.sqrt(1e-8 * 1e-7), rel=1e-9)
    assert table.value("vth", 0.5, 0.15, 0.45, 0.0) == pytest.approx(1.0)
    with pytest.raises(LutError, match="vsb = 0.1 is outside"):
        table.value("vth", 0.5, 0.15, 0.9, 0.1)


# Reports and stored tables

def test_check_report_keeps_the_worst_in_either_order():
    point = BiasPoint("nfet_01v8", 1.0, 0.9, 0.9, 0.0)
    small = {"point": point, "quantity": "gm_w", "table": 1.0, "direct": 1.0, "error": 0.001}
    large = {"point": point, "quantity": "gm_w", "table": 1.0, "direct": 1.0, "error": -0.03}
    for rows in ([small, large], [large, small]):
        assert "| nfet_01v8 | -3.00 % |" in lut.format_check(rows, "t")


def test_missing_or_garbled_table_fails(coarse, tmp_path):
    with pytest.raises(LutError, match="cannot read the table header"):
        lut.Tables({"nfet_01v8": tmp_path / "none"})
    copy = tmp_path / "nfet_01v8"
    shutil.copytree(coarse.folders["nfet_01v8"], copy)
    (copy / "tt_27.npz").write_bytes(b"not a table")
    with pytest.raises(LutError, match="cannot read the table"):
        lut.Tables({"nfet_01v8": copy})("nfet_01v8", "tt", 27)
    stored = dict(np.load(coarse.folders["nfet_01v8"] / "tt_27.npz"))
    del stored["gm_w"]
    np.savez(copy / "tt_27.npz", **stored)
    with pytest.raises(LutError, match="has no gm_w"):
        lut.Tables({"nfet_01v8": copy})("nfet_01v8", "tt", 27)


def test_tables_load_finds_the_current_build(coarse, rec, tmp_path):
    assert lut.Tables.load(rec, lut.COARSE, REPO / lut.LUT_DIR).folders == coarse.folders
    with pytest.raises(LutError, match="no current coarse table of nfet_01v8"):
        lut.Tables.load(rec, lut.COARSE, tmp_path)


def test_curve_and_vgs_for_a_current(coarse):
    table = coarse("nfet_01v8", "ss", 27)
    curve = table.curve("id_w", 0.5, 0.87, 0.33)
    for k in (6, 10, 14):
        vgs = float(table.axes["vgs"][k])
        assert curve[k] == pytest.approx(table.value("id_w", 0.5, vgs, 0.87, 0.33), rel=1e-12)
    vgs = table.vgs_for_id_w(1e-6, 0.5, 0.87, 0.33)
    assert table.value("id_w", 0.5, vgs, 0.87, 0.33) == pytest.approx(1e-6, rel=1e-9)
    # A larger current needs a larger VGS, whichever is asked first.
    assert table.vgs_for_id_w(2e-6, 0.5, 0.87, 0.33) > vgs > table.vgs_for_id_w(0.5e-6, 0.5, 0.87, 0.33)
    with pytest.raises(LutError, match="outside the table"):
        table.vgs_for_id_w(1.0, 0.5, 0.87, 0.33)
    for bad in (0.0, -1e-6, math.nan):
        with pytest.raises(LutError, match="not a positive current"):
            table.vgs_for_id_w(bad, 0.5, 0.87, 0.33)
    with pytest.raises(LutError, match="vds = 1.9"):
        table.curve("id_w", 0.5, 1.9, 0.0)
