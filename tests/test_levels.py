"""DC level plan"""

import math
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import jinja2
import pytest

from jabsizer import ngspice, record
from jabsizer import resistors as resistors_mod
from jabsizer import spec as spec_mod
from jabsizer.amp import levels
from jabsizer.runs import levels as level_bench
from jabsizer.amp.levels import LevelPoint, LevelsRefused
from jabsizer.decks import spice_number
from jabsizer.netlist import level_cells
from jabsizer.record import LevelPlan, RecordError

REPO = Path(__file__).resolve().parents[1]
DESIGN = REPO / "designs" / "classab_amp.toml"
SPEC = REPO / "specs" / "classab_amp.toml"
CASES = REPO / "tests" / "cases" / "levels"


def spec_at_27(tmp_path: Path, reverse: bool = False) -> spec_mod.Spec:
    """The chip's spec file at 27 C only, as the coarse tables are; its corners reversed on request."""
    text = SPEC.read_text()
    text = text.replace('temperatures = ["-40 C", "27 C", "85 C"]', 'temperatures = ["27 C"]')
    text = text.replace("temps = [-40, 27, 85]", "temps = [27]")
    if reverse:
        head, *blocks = text.split("[[corner]]\n")
        last, rest = blocks[-1].split("\n\n", 1)
        blocks[-1] = last + "\n"
        text = head + "".join("[[corner]]\n" + b.rstrip("\n") + "\n\n" for b in reversed(blocks)) + rest
    path = tmp_path / ("spec_reversed.toml" if reverse else "spec.toml")
    path.write_text(text)
    return spec_mod.load(path)


@pytest.fixture(scope="module")
def spec27(tmp_path_factory):
    return spec_at_27(tmp_path_factory.mktemp("spec"))


@pytest.fixture(scope="module")
def resistors(spec27, tmp_path_factory):
    print("measuring the poly resistors at three corners")
    return resistors_mod.measure(spec27.kit, levels.RESISTORS, spec27.temps_c, tmp_path_factory.mktemp("res"), 3)


@pytest.fixture(scope="module")
def outcome(spec27, coarse, rec, resistors):
    return levels.choose(spec27, coarse, dict(rec.finger_w_um), resistors)


# Resistors against the kit's sheet resistance

def test_resistors_follow_the_sheet_resistance(resistors):
    # res_high_po is 325 ohm/sq typical, 325 + 45 high and 325 - 48 low; the head scales a little apart.
    assert resistors.per_um_ohm["shift"] == pytest.approx(325 / levels.SHIFT_R_W_UM, rel=0.01)
    assert resistors.factor[("shift", "high", 27.0)] == pytest.approx(370 / 325, rel=0.02)
    assert resistors.factor[("shift", "low", 27.0)] == pytest.approx(277 / 325, rel=0.02)
    # res_xhigh_po is 2000 ohm/sq over a width 0.056 um narrower than drawn.
    assert resistors.per_um_ohm["sense"] == pytest.approx(2000 / (levels.SENSE_R_W_UM - 0.056), rel=0.01)


# Plans on the coarse tables

def test_plan_is_accepted_on_the_coarse_tables(outcome):
    plan = outcome.plan
    print(levels.format_plan(plan))
    assert plan.pmos == "pfet_01v8_lvt"
    assert plan.i_f > plan.ip_max - plan.i_n
    assert len(outcome.points) == 10
    assert all(abs(p.cm_error) <= levels.CM_ERROR_BUDGET_V for p in outcome.points)


def test_output_pmos_forced_to_pfet_01v8_is_refused(spec27, coarse, rec, resistors):
    with pytest.raises(LevelsRefused) as refused:
        levels.choose(spec27, coarse, dict(rec.finger_w_um), resistors, pmos_types=["pfet_01v8"], progress=lambda _: None)
    text = str(refused.value)
    print(text)
    assert "no level plan fits" in text
    assert "I_f's sink, under S at -" in text
    assert " 27 C, R " in text


def test_budget_too_small_is_refused(spec27, coarse, rec, resistors, outcome):
    least = min(current for _, current, _ in outcome.candidates if current is not None)
    with pytest.raises(LevelsRefused) as refused:
        levels.choose(spec27, coarse, dict(rec.finger_w_um), resistors, current_budget=least - 1e-6, progress=lambda _: None)
    text = str(refused.value)
    print(text)
    assert "the most it allows" in text
    assert " 27 C, R " in text


def test_worst_point_does_not_depend_on_the_corner_order(spec27, coarse, rec, resistors, outcome, tmp_path):
    reversed_spec = spec_at_27(tmp_path, reverse=True)
    assert [c.name for c in reversed_spec.corners] == [c.name for c in reversed(spec27.corners)]
    again = levels.choose(reversed_spec, coarse, dict(rec.finger_w_um), resistors, progress=lambda _: None)
    assert again.plan == outcome.plan
    first, second = levels.worst(outcome.points), levels.worst(again.points)
    assert (first.corner, first.temp, first.res) == (second.corner, second.temp, second.res)
    assert first.cm_error == pytest.approx(second.cm_error, abs=1e-12)


# Judging made-up points

def plan_of(ip_fingers=16, n_sink_fingers=2, follower_sink_fingers=22) -> LevelPlan:
    return LevelPlan(
        pmos="pfet_01v8_lvt", output_current=100e-6, output_pmos_l=1.0, output_pmos_fingers=69, output_nmos_l=0.5,
        output_nmos_fingers=7, follower_body="vss", follower_l=0.5, follower_fingers=10, unit_current=2.5e-6,
        sink_l=1.0, follower_sink_fingers=follower_sink_fingers, n_sink_fingers=n_sink_fingers, ip_fingers=ip_fingers,
        ip_l=1.0, r_ohm=20e3, r_w=1.41, r_l=85.63, sense_r_ohm=200e3, sense_r_w=0.69, sense_r_l=63.4, fast_l=1.0,
        fast_fingers=9, fast_tail_fingers=2, slow_l=1.0, slow_fingers=26, slow_tail_fingers=12, mirror_fingers=7,
        diode_l=1.0, diode_fingers=4,
    )


def point(corner="tt", temp=27.0, res="high", crossed=False, cm_error=0.0, fraction=0.5, headroom=0.1) -> LevelPoint:
    return LevelPoint(
        corner=corner, temp=temp, res=res, crossed=crossed, r_ohm=20e3, vsg_p=0.6, vgs_f=0.8, vgs_n=0.75,
        fine_drop=0.35, range_low=-0.1, range_high=0.8, ip=fraction * 40e-6, fraction=fraction,
        follower_current=30e-6, v_source=0.4, cm_error=cm_error, headroom=headroom, headroom_device="In's sink",
    )


def judged(points, plan=None):
    plan = plan or plan_of()
    levels.judge(points, plan, cm_budget=0.020, current_budget=1e-3)


def test_error_just_past_the_budget_at_one_resistor_corner_is_refused():
    inside = [point("ss", -40, "high", cm_error=0.0199), point("ss", -40, "low", crossed=True, cm_error=0.0051)]
    judged(inside)
    past = [point("ss", -40, "high", cm_error=0.0051), point("ss", -40, "low", crossed=True, cm_error=0.0201)]
    with pytest.raises(LevelsRefused) as refused:
        judged(past)
    assert "ss -40 C, R low: CM error +20.1 mV" in str(refused.value)
    negative = [point("ff", 85, "low", cm_error=-0.0201)]
    with pytest.raises(LevelsRefused, match="ff 85 C, R low: CM error -20.1 mV"):
        judged(negative)


def test_plan_that_fits_only_the_matched_resistor_corner_is_refused():
    points = [
        point("ss", -40, "high", cm_error=0.004, fraction=0.7),
        point("ss", -40, "low", crossed=True, cm_error=0.025, fraction=0.97),
    ]
    with pytest.raises(LevelsRefused) as refused:
        judged(points)
    text = str(refused.value)
    assert "ss -40 C, R low" in text and "ss -40 C, R high" not in text


def test_ip_near_an_end_of_its_range_is_refused():
    judged([point(fraction=levels.FRACTION_MARGIN + 1e-3)])
    with pytest.raises(LevelsRefused, match="within 5 % of an end"):
        judged([point(fraction=levels.FRACTION_MARGIN - 1e-3)])
    with pytest.raises(LevelsRefused, match="be at 102 % of its range, outside it"):
        judged([point(fraction=1.02, cm_error=math.inf)])
    with pytest.raises(LevelsRefused, match="be beyond 150 % of its range, outside it"):
        judged([replace(point(fraction=1.5, cm_error=math.inf), beyond=True)])


def test_follower_that_could_cut_off_is_refused():
    # Ip,max = 40 uA, In = 5 uA: I_f must exceed 35 uA.
    judged([point()], plan_of(ip_fingers=16, n_sink_fingers=2, follower_sink_fingers=15))
    with pytest.raises(LevelsRefused, match="does not exceed Ip,max - In"):
        judged([point()], plan_of(ip_fingers=16, n_sink_fingers=2, follower_sink_fingers=14))


def test_headroom_just_short_is_refused():
    judged([point(headroom=1e-4)])
    with pytest.raises(LevelsRefused, match="1 mV short of vdsat"):
        judged([point(headroom=-1e-3)])


def test_worst_is_the_same_in_both_orders():
    a = point("ss", -40, "low", cm_error=0.012)
    b = point("ff", 85, "high", cm_error=-0.015)
    c = point("tt", 27, "high", cm_error=0.015)
    assert levels.worst([a, b]) is b and levels.worst([b, a]) is b
    assert levels.worst([b, c]) == levels.worst([c, b])


# The record's [levels] table

def test_plan_round_trips_through_the_record(tmp_path):
    path = tmp_path / "record.toml"
    path.write_text(DESIGN.read_text())
    plan = plan_of()
    record.write_levels(path, plan, "test")
    record.write_levels(path, replace(plan, r_ohm=15e3), "test")
    again = record.load(path)
    assert again.levels == replace(plan, r_ohm=15e3)
    assert path.read_text().count("[levels]") == 1


def test_bad_levels_table_fails(tmp_path):
    path = tmp_path / "record.toml"
    path.write_text(DESIGN.read_text())
    record.write_levels(path, plan_of(), "test")
    good = path.read_text()
    for old, new, key in [
        ("r_ohm = 20000.0\n", "", "levels.r_ohm: missing key"),
        ("r_ohm = 20000.0\n", "r_ohm = 20000.0\nr_kohm = 20.0\n", "levels.r_kohm: unknown key"),
        ('follower_body = "vss"', 'follower_body = "well"', "levels.follower_body"),
        ("ip_fingers = 16", "ip_fingers = 16.5", "levels.ip_fingers: must be an integer"),
        ('pmos = "pfet_01v8_lvt"', 'pmos = "pfet_01v8_hvt"', "levels.pmos"),
    ]:
        assert good.count(old) == 1
        path.write_text(good.replace(old, new))
        with pytest.raises(RecordError, match=key.replace(".", r"\.")):
            record.load(path)


def test_write_refuses_a_table_after_levels(tmp_path):
    path = tmp_path / "record.toml"
    path.write_text(DESIGN.read_text())
    record.write_levels(path, plan_of(), "test")
    path.write_text(path.read_text() + "\n[cell.late]\nports = []\n")
    before = path.read_text()
    with pytest.raises(RecordError, match="last table"):
        record.write_levels(path, plan_of(), "test")
    assert path.read_text() == before


# The level_shifter and cmfb bench

def bench_fields(dg):
    return level_bench.BenchPoint("tt", 27.0, "high", {"dg_dvcm": dg})


def test_sign_check_just_either_side_of_zero():
    assert level_bench.bench_misses([bench_fields(1e-4)]) == []
    assert len(level_bench.bench_misses([bench_fields(-1e-4), bench_fields(1e-4)])) == 1
    assert len(level_bench.bench_misses([bench_fields(0.0)])) == 1


def test_garbled_bench_output_fails():
    log = "cm_dev = 1.0e-3\nfine_drop = 0.4\nshift = 0.3\ndg_dvcm = nan\n"
    with pytest.raises(ngspice.SimError):
        ngspice.read_prints(log, list(level_bench.BENCH_FIGURES))


@pytest.fixture(scope="module")
def planned_record(outcome, tmp_path_factory):
    folder = tmp_path_factory.mktemp("record")
    path = folder / "classab_amp.toml"
    path.write_text(DESIGN.read_text())
    record.write_levels(path, outcome.plan, "test")
    return record.load(path)


def tt_points(spec):
    corner = next(c for c in spec.corners if c.name == "tt")
    return [(corner, 27.0, "high"), (corner, 27.0, "low")]


def test_bench_agrees_with_the_plan(spec27, planned_record, outcome, tmp_path):
    measured = level_bench.run_bench(spec27, planned_record, tmp_path, 2, points=tt_points(spec27))
    print(level_bench.format_bench([p for p in outcome.points if p.corner == "tt"], measured))
    assert level_bench.bench_misses(measured) == []
    assert level_bench.disagreements(outcome.points, measured) == []


def test_agreement_catches_a_doubled_resistor(spec27, planned_record, outcome, tmp_path):
    doubled = replace(planned_record, levels=replace(planned_record.levels, r_l=2 * planned_record.levels.r_l))
    cells = "\n".join(level_cells(doubled).values())
    measured = level_bench.run_bench(spec27, planned_record, tmp_path, 1, cells=cells, points=tt_points(spec27)[:1])
    found = level_bench.disagreements(outcome.points, measured)
    print(found)
    assert any("ip_fraction" in line for line in found)


def test_agreement_in_both_directions():
    plan = point(cm_error=0.001)
    bench = {"shift": plan.shift, "fine_drop": plan.fine_drop, "ip_fraction": plan.fraction, "cm_dev": 0.001}
    made = lambda **moved: level_bench.BenchPoint("tt", 27.0, "high", bench | moved)
    assert level_bench.disagreements([plan], [made()]) == []
    assert level_bench.disagreements([plan], [made(cm_dev=0.0029)]) == []
    assert len(level_bench.disagreements([plan], [made(cm_dev=0.0031)])) == 1
    assert len(level_bench.disagreements([plan], [made(cm_dev=-0.0011)])) == 1
    assert len(level_bench.disagreements([plan], [made(shift=plan.shift + 0.026)])) == 1
    assert len(level_bench.disagreements([plan], [made(shift=plan.shift - 0.026)])) == 1
    with pytest.raises(levels.LevelsError):
        level_bench.disagreements([plan], [level_bench.BenchPoint("ss", 27.0, "high", bench)])


def test_swapped_cmfb_inputs_fail_the_sign_check(spec27, planned_record, tmp_path):
    templates = tmp_path / "spice"
    shutil.copytree(REPO / "jabsizer" / "spice", templates)
    done = subprocess.run(
        ["patch", "-p1", "-i", str(CASES / "swapped_cmfb_inputs.patch")], cwd=templates, capture_output=True, text=True
    )
    assert done.returncode == 0, done.stdout + done.stderr
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(templates), undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True
    )
    environment.filters["number"] = spice_number
    cells = level_cells(planned_record)
    patched = environment.get_template("cmfb.spice.j2").render(
        plan=planned_record.levels, cm=planned_record.cm, source="a patched copy", model=planned_record.kit.model,
        resistor=planned_record.kit.resistor, capacitor=planned_record.kit.capacitor(), widths=dict(planned_record.finger_w_um),
    )
    assert "XRFA vcm fa" in patched and "XRFA vcm fa" not in cells["cmfb"]
    measured = level_bench.run_bench(
        spec27, planned_record, tmp_path / "runs", 2, cells=cells["level_shifter"] + patched, points=tt_points(spec27)[:1]
    )
    found = level_bench.bench_misses(measured)
    print(found)
    assert len(found) == 1 and "not positive" in found[0]


# The committed plan at every point

def test_committed_plan_holds_its_sign_and_error_at_every_point(tmp_path):
    committed = record.load(DESIGN)
    spec = spec_mod.load(SPEC)
    print("the level_shifter and cmfb bench at 15 points and both resistor corners")
    measured = level_bench.run_bench(spec, committed, tmp_path, ngspice.cores())
    assert len(measured) == 30
    assert level_bench.bench_misses(measured) == []
    worst = max(measured, key=lambda b: (abs(b.values["cm_dev"]), b.corner, b.temp, b.res))
    print(f"worst CM deviation {worst.values['cm_dev'] * 1e3:+.1f} mV at {worst.label}")
    assert abs(worst.values["cm_dev"]) <= levels.CM_ERROR_BUDGET_V
