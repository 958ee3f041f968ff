"""Halved Miller fault: patch and prediction"""

import dataclasses
import math
from types import SimpleNamespace

import numpy as np
import pytest

from jabsizer import cli, ngspice
from jabsizer import spec as spec_mod
from jabsizer.runs import faults
from jabsizer.runs.faults import FaultError, Measured

from conftest import REPO
from test_loop_bench import FREQS, op_columns, poles, write_sweep
from test_transient_benches import write_raw

PATCH = REPO / faults.HALVED_MILLER_PATCH
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"
SIZED_UM = 16.41
HALVED_UM = 11.56
COMPENSATION = f"""* compensation: a test case
.subckt compensation xp xn outp outn cm vss
XCCP zp xp {CAPACITOR} w=16.41 l=16.41
XRZP zp outp vss sky130_fd_pr__res_high_po w=1.41 l=14.12
XCCN zn xn {CAPACITOR} w=16.41 l=16.41
XRZN zn outn vss sky130_fd_pr__res_high_po w=1.41 l=14.12
.ends
"""


@pytest.fixture(scope="module")
def spec():
    return spec_mod.load(REPO / "specs" / "classab_amp.toml")


def typical_only(spec):
    """The spec file cut to tt 27 C, the one point of the coarse tables."""
    corner = next(c for c in spec.corners if c.name == "tt")
    return dataclasses.replace(spec, corners=(corner,), temps_c=(27.0,))


def point(margin, corner="tt", temp=27.0):
    return faults.Point(corner, temp, SimpleNamespace(phase_margin_deg=65.0), SimpleNamespace(phase_margin_deg=margin), 50.0)


# The patch

def test_patch_applies_to_a_copy_and_the_product_keeps_its_sizes(rec, tmp_path):
    product = (REPO / "cells" / "compensation.spice").read_text()
    assert PATCH.read_text().startswith("Deliberate test bug:")

    print("applying the patch to a copy of the cells")
    copy = faults.patched_cells(REPO / "cells", PATCH, tmp_path / "fault")
    assert faults.miller_sides(copy / "compensation.spice", CAPACITOR) == (HALVED_UM, HALVED_UM)
    assert (REPO / "cells" / "compensation.spice").read_text() == product
    assert faults.miller_sides(REPO / "cells" / "compensation.spice", CAPACITOR) == (rec.amp.cc_side, rec.amp.cc_side) == (SIZED_UM, SIZED_UM)

    # Check that only the Miller MIMs moved
    changed = [(a, b) for a, b in zip(product.splitlines(), (copy / "compensation.spice").read_text().splitlines()) if a != b]
    assert [a.split()[0] for a, _ in changed] == ["XCCP", "XCCN"]


def test_patched_capacitance_is_half_the_drawn(rec):
    print("the Miller MIMs' capacitance from the kit's model, by hand")
    density, grow = rec.kit.mim_capacitance()
    assert (density, grow) == (2e-15, 0.15)
    halved = faults.mim_capacitance(rec.kit, (HALVED_UM, HALVED_UM))
    sized = faults.mim_capacitance(rec.kit, (SIZED_UM, SIZED_UM))
    assert halved == pytest.approx(2e-15 * 11.71**2, rel=1e-12)
    assert sized == pytest.approx(rec.amp.cc_f, rel=1e-3)
    assert halved / sized == pytest.approx(0.5, rel=1e-3)


def test_patch_that_does_not_apply_fails(tmp_path):
    patch = tmp_path / "garbled.patch"
    patch.write_text("--- a/cells/compensation.spice\n+++ b/cells/compensation.spice\n@@ -3,1 +3,1 @@\n-XCCP no such line\n+XCCP zp xp\n")
    print("a patch whose lines are not in the cells")
    with pytest.raises(FaultError, match="does not apply"):
        faults.patched_cells(REPO / "cells", patch, tmp_path / "fault")


def test_patch_that_leaves_the_miller_mims_fails(spec, rec, tmp_path):
    print("the start-up fault's patch, which leaves the Miller MIMs as they are")
    with pytest.raises(FaultError, match="leaves the Miller MIMs"):
        faults.halved_miller(spec, None, rec, REPO / "cells", REPO / "tests" / "faults" / "no_startup.patch", tmp_path / "fault")


def test_cells_apart_from_the_record_fail(spec, rec, tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "compensation.spice").write_text(COMPENSATION.replace("w=16.41 l=16.41", "w=16.4 l=16.4"))
    print("cells that draw the Miller MIMs at another size than the record")
    with pytest.raises(FaultError, match="write the cells from the record first"):
        faults.halved_miller(spec, None, rec, cells, PATCH, tmp_path / "fault")


# Reading the Miller MIMs

def test_miller_sides_of_a_cell(tmp_path):
    path = tmp_path / "compensation.spice"
    path.write_text(COMPENSATION)
    print("reading a well-formed compensation cell")
    assert faults.miller_sides(path, CAPACITOR) == (SIZED_UM, SIZED_UM)


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("XCCN zn xn", "XRCN zn xn", "no Miller capacitor XCCN"),
        ("XCCN zn xn sky130_fd_pr__cap_mim_m3_1 w=16.41 l=16.41", "XCCN zn xn sky130_fd_pr__cap_mim_m3_1 w=16.41", "no w= and l="),
        ("XCCP zp xp sky130_fd_pr__cap_mim_m3_1 w=16.41", "XCCP zp xp sky130_fd_pr__cap_mim_m3_1 w=16.4l", "no w= and l="),
        ("XCCP zp xp sky130_fd_pr__cap_mim_m3_1 w=16.41", "XCCP zp xp sky130_fd_pr__cap_mim_m3_1 w=-16.41", "not a positive number"),
        ("XCCP zp xp sky130_fd_pr__cap_mim_m3_1 w=16.41 l=16.41", "XCCP zp xp sky130_fd_pr__cap_mim_m3_1 w=16.41 l=16.42", "needs both alike"),
        ("XCCN zn xn sky130_fd_pr__cap_mim_m3_1 w=16.41 l=16.41", "XCCN zn xn sky130_fd_pr__cap_mim_m3_2 w=16.41 l=16.41", "is not a sky130_fd_pr__cap_mim_m3_1"),
        ("XRZN zn outn", "XCCP zn outn", "second time"),
    ],
)
def test_garbled_cell_fails(tmp_path, old, new, message):
    assert old in COMPENSATION
    path = tmp_path / "compensation.spice"
    path.write_text(COMPENSATION.replace(old, new, 1))
    print(f"a compensation cell with {new!r}")
    with pytest.raises(FaultError, match=message):
        faults.miller_sides(path, CAPACITOR)


def test_missing_cell_fails(tmp_path):
    print("no compensation cell")
    with pytest.raises(FaultError, match="cannot read"):
        faults.miller_sides(tmp_path / "compensation.spice", CAPACITOR)


# The prediction

def test_prediction_at_tt_27(spec, rec, coarse, tmp_path):
    print("predicting tt 27 C on the coarse tables, as sized and with the patched copy's Miller MIMs")
    prediction = faults.halved_miller(typical_only(spec), coarse, rec, REPO / "cells", PATCH, tmp_path / "fault")
    (found,) = prediction.points
    sized, faulty = found.sized, found.faulty
    print(
        f"pm {sized.phase_margin_deg:.2f} to {faulty.phase_margin_deg:.2f} deg, "
        f"fc {sized.crossover_hz / 1e6:.1f} to {faulty.crossover_hz / 1e6:.1f} MHz"
    )

    # Only the Miller capacitance moves, by the drawn difference
    assert prediction.faulty_f == pytest.approx(faults.mim_capacitance(rec.kit, (HALVED_UM, HALVED_UM)))
    assert faulty.cc == pytest.approx(sized.cc - rec.amp.cc_f + prediction.faulty_f, rel=1e-12)
    assert faulty.gain == sized.gain and faulty.c1 == sized.c1 and faulty.c2 == sized.c2
    assert faulty.gbw_hz / sized.gbw_hz == pytest.approx(sized.cc / faulty.cc, rel=1e-9)

    # A two-stage loop with half the Miller capacitance crosses higher, below twice the frequency, with less margin
    assert 1.2 < faulty.crossover_hz / sized.crossover_hz < 2.0
    assert 15 < sized.phase_margin_deg - faulty.phase_margin_deg < 45
    assert found.caught is (faulty.phase_margin_deg < 50)


@pytest.mark.parametrize("margin, caught", [(49.99, True), (50.0, False), (50.01, False)])
def test_caught_just_below_the_limit(margin, caught):
    print(f"a predicted margin of {margin} deg against the row's 50 deg")
    assert point(margin).caught is caught


def test_least_margin_independent_of_order():
    low, high = point(31.0, "fs"), point(36.0, "ss")
    print("the least predicted margin, both orders")
    assert faults.least([low, high]) is low
    assert faults.least([high, low]) is low


def test_missing_table_folder_fails(tmp_path, capsys):
    print("the faults command with no tables in its folder")
    code = cli.main(["faults", str(REPO / "specs" / "classab_amp.toml"), "--design", str(REPO / "designs" / "classab_amp.toml"),
                     "--tables", str(tmp_path / "none"), "--cells", str(REPO / "cells"), "--patch", str(PATCH), "--runs", str(tmp_path / "runs")])
    assert code == 2
    assert "no current full table" in capsys.readouterr().err


def test_prediction_of_an_unsized_record_fails(spec, rec):
    print("a record without [amp]")
    with pytest.raises(FaultError, match="no sized amplifier"):
        faults.predict(spec, None, dataclasses.replace(rec, amp=None), 2.7e-13)


# The measurement

def test_measure_reads_the_margin_and_names_a_failed_point(spec, rec, tmp_path, monkeypatch):
    first, second, gain = 1e4, 30e6, 1000.0

    # Solve |T| = 1 by hand for two real poles
    a, b, c = 1 / (first * second) ** 2, 1 / first**2 + 1 / second**2, 1 - gain**2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second))

    def fake_run(deck, folder):
        folder.mkdir(parents=True, exist_ok=True)
        if folder.name == "ff_27":
            raise ngspice.SimError(f"ngspice in {folder}: singular matrix")
        write_raw(folder / "op.raw", "Operating Point", op_columns())
        write_sweep(folder, FREQS, poles(FREQS, gain, first, second), 0.25)
        return ""

    monkeypatch.setattr(ngspice, "run", fake_run)
    corners = tuple(c for c in spec.corners if c.name in ("tt", "ff"))
    two = dataclasses.replace(spec, corners=corners, temps_c=(27.0,))
    print(f"two synthetic loop runs, one of them failing; {margin:.2f} deg at {crossover / 1e6:.3f} MHz by hand")
    found = faults.measure(two, rec, "title\n.end\n", REPO / "cells", tmp_path, 2, progress=print)
    assert found[("tt", 27.0)].margin_deg == pytest.approx(margin, abs=0.5)
    assert found[("tt", 27.0)].crossover_hz == pytest.approx(crossover, rel=0.02)
    assert found[("ff", 27.0)].margin_deg is None
    assert faults.failures(found) == [f"ff 27 C: ngspice in {tmp_path / 'ff_27'}: singular matrix"]


def test_table_shows_a_missing_measurement_as_undecided():
    points = [point(31.0, "tt"), point(51.0, "ff")]
    prediction = faults.HalvedMiller(
        [dataclasses.replace(p, faulty=SimpleNamespace(phase_margin_deg=p.faulty.phase_margin_deg, crossover_hz=50e6)) for p in points],
        (SIZED_UM, SIZED_UM), (HALVED_UM, HALVED_UM), 548.5e-15, 274.2e-15, None,
    )
    sized = {("tt", 27.0): Measured(70.0, 40e6), ("ff", 27.0): Measured(65.0, 40e6)}
    faulty = {("tt", 27.0): Measured(35.0, 55e6), ("ff", 27.0): Measured(None, None, ("no crossing",))}
    print("the table with one measured point missing")
    text = faults.format_table(prediction, "a test", sized, faulty)
    rows = [line for line in text.splitlines() if line.startswith("| tt") or line.startswith("| ff")]
    assert rows[0].endswith("| yes | yes |") and rows[1].endswith("| no | undecided |")
    assert "Predicted: caught at 1 of 2 points; least margin 31.00 deg at tt 27 C." in text
    assert "Measured: caught at 1 of 2 points; least margin 35.00 deg at tt 27 C; 1 of 2 points gave no margin." in text
