"""check-predictions: tolerance, inputs and the pending list"""

import math
import shutil

import pytest

from jabsizer import cli
from jabsizer.measure.gates import BenchError, Outcome
from jabsizer.runs import predictions

from conftest import REPO

CASES = REPO / "tests" / "cases" / "predictions"
POINT = ("ss", -40.0)
# The case's predictions at ss -40 C
PREDICTED = {"gain": 4209.0, "ugf": 147.8e6, "iq": 0.454e-3}


class Case:
    """The case files copied into a test's folder, and the stand-in for the loop bench."""

    def __init__(self, folder):
        self.folder = folder
        for name in ("predictions.csv", "values.csv", "pending", "loop.sp"):
            shutil.copy(CASES / name, folder / name)
        self.ugf = {}
        for line in (CASES / "loop.csv").read_text().splitlines()[2:]:
            corner, temp, hz = line.split(",")
            self.ugf[(corner, float(temp))] = float(hz)
        self.outcomes = {}  # an Outcome or an exception in place of a point's ugf
        self.decks = {}

    def loop_outcome(self, deck, folder):
        corner, temp = folder.name.split("_")
        point = (corner, float(temp))
        self.decks[point] = deck
        given = self.outcomes.get(point)
        if isinstance(given, Exception):
            raise given
        return given or Outcome(figures=[("dc_gain_db", 70.0), ("ugf_hz", self.ugf[point])])

    def edit(self, name, old, new):
        path = self.folder / name
        text = path.read_text()
        assert text.count(old) == 1, f"{old!r} is not in {name} exactly once"
        path.write_text(text.replace(old, new))

    def line(self, name, start):
        found = [line for line in (self.folder / name).read_text().splitlines() if line.startswith(start)]
        assert len(found) == 1, f"{len(found)} lines of {name} begin with {start!r}"
        return found[0]

    def set_value(self, row, point, value):
        """Replace the measured value of a row of values.csv at a point."""
        old = self.line("values.csv", f"{row},{point[0]} temp={point[1]:g},")
        fields = old.split(",")
        fields[2] = repr(value)
        self.edit("values.csv", old, ",".join(fields))

    def drop(self, name, start):
        self.edit(name, self.line(name, start) + "\n", "")

    def run(self, *options):
        arguments = [
            "check-predictions",
            "--spec", str(REPO / "specs" / "classab_amp.toml"),
            "--design", str(REPO / "designs" / "classab_amp.toml"),
            "--predictions", str(self.folder / "predictions.csv"),
            "--values", str(self.folder / "values.csv"),
            "--deck", str(self.folder / "loop.sp"),
            "--cells", str(REPO / "cells"),
            "--runs", str(self.folder / "runs"),
            "--jobs", "2",
            "--pending", str(self.folder / "pending"),
        ]
        return cli.main(arguments + list(options))


@pytest.fixture
def case(tmp_path, monkeypatch):
    found = Case(tmp_path)
    monkeypatch.setattr(predictions, "loop_outcome", found.loop_outcome)
    return found


def checked(case, capsys, *options):
    print("running check-predictions on the case, the loop bench stubbed")
    code = case.run(*options)
    out = capsys.readouterr().out
    return code, out


def key(figure, point=POINT):
    return predictions.key(figure, point)


def set_error(case, figure, error, point=POINT):
    """Make the measured figure at `point` such that predicted / measured - 1 is `error`."""
    measured = PREDICTED[figure] / (1 + error)
    if figure == "gain":
        case.set_value("dc_gain", point, 20 * math.log10(measured))
    elif figure == "iq":
        case.set_value("iq_total", point, measured * 1e3)
    else:
        case.ugf[point] = measured


def test_case_passes_and_names_its_run(case, capsys):
    code, out = checked(case, capsys)
    print(out)
    assert code == 0
    assert "check-predictions: PASS: 45 of 45 figures within 25%, 0 listed misses" in out
    assert f"loop runs in {case.folder / 'runs'} at " in out
    assert "| ss -40 C | 4209 |" in out

    # Check every point ran the deck with its own temperature and the cells
    assert len(case.decks) == 15
    deck = case.decks[("ff", 85.0)]
    assert deck.startswith("classab_amp loop gain: a stand-in")
    assert ".temp 85" in deck and ".param vdd=1.8" in deck
    assert f".include {REPO / 'cells' / 'classab_amp.spice'}" in deck


@pytest.mark.parametrize("figure", predictions.FIGURES)
@pytest.mark.parametrize("sign", [1, -1], ids=["predicted_above", "predicted_below"])
@pytest.mark.parametrize("error, passes", [(0.249, True), (0.251, False)], ids=["24.9", "25.1"])
def test_tolerance_edge(case, capsys, figure, sign, error, passes):
    print(f"{figure}: predicted / measured - 1 = {sign * error:+.3f}")
    set_error(case, figure, sign * error)
    code, out = checked(case, capsys)
    assert f"{sign * error * 100:+.1f}" in out
    if passes:
        assert code == 0, out
        assert key(figure) not in out
    else:
        assert code == 1, out
        assert f"predictions: miss: {key(figure)}: not in" in out
        assert "1 unlisted misses" in out
        # Check the row to add carries both numbers
        row = next(line for line in out.splitlines() if line.startswith(f"  {key(figure)}  "))
        unit, scale = predictions.SHOWN[figure]
        assert f"predicted {PREDICTED[figure] * scale:.4g} {unit}" in row
        assert f"measured {PREDICTED[figure] / (1 + sign * error) * scale:.4g} {unit}" in row


def test_gain_is_compared_in_volts_per_volt(case, capsys):
    measured_db = 70.0
    predicted_db = 20 * math.log10(PREDICTED["gain"])
    print(f"{predicted_db:.2f} dB predicted against {measured_db} dB measured")
    assert abs(predicted_db / measured_db - 1) < 0.05
    case.set_value("dc_gain", POINT, measured_db)
    code, out = checked(case, capsys)
    assert code == 1
    assert f"predictions: miss: {key('gain')}" in out
    assert "+33.1 (miss)" in out


def test_missing_point_in_predictions_fails(case, capsys):
    case.drop("predictions.csv", "ss,-40,")
    code, out = checked(case, capsys)
    assert code == 1
    for figure in predictions.FIGURES:
        assert f"predictions: fail: ss -40 C: {figure}: {case.folder / 'predictions.csv'} has no line for ss -40 C" in out


@pytest.mark.parametrize("row, figure", [("dc_gain", "gain"), ("iq_total", "iq")])
def test_missing_point_in_values_fails(case, capsys, row, figure):
    case.drop("values.csv", f"{row},ff temp=85,")
    code, out = checked(case, capsys)
    assert code == 1
    assert f"predictions: fail: ff 85 C: {figure}: {case.folder / 'values.csv'} has no {row} line for ff 85 C" in out
    assert "3 figures or points" not in out and "1 figures or points that could not be compared" in out


def test_two_points_missing_in_different_ways_are_both_named(case, capsys):
    case.drop("predictions.csv", "tt,85,")
    case.drop("values.csv", "iq_total,fs temp=-40,")
    case.outcomes[("sf", 27.0)] = Outcome(notes=["loop: nothing printed: a test reason"])
    code, out = checked(case, capsys)
    assert code == 1
    assert "predictions: fail: tt 85 C: gain:" in out
    assert "predictions: fail: fs -40 C: iq:" in out
    assert "predictions: fail: sf 27 C: ugf: no ugf_hz from the loop bench: loop: nothing printed: a test reason" in out


@pytest.mark.parametrize(
    "name, old, new, message",
    [
        ("predictions.csv", "ss,-40,4209,1.478e+08,", "ss,-40,4209x,1.478e+08,", "'4209x' is no number"),
        ("predictions.csv", "ss,-40,4209,1.478e+08,", "ss,-40,4209,1.478e+08,1,", "fields for 8 columns"),
        ("predictions.csv", "corner,temp,gain,", "corner,temp,gain_db,", "line 2 is not a header"),
        ("predictions.csv", "# Predictions of", "Predictions of", "line 1 is not the title"),
        ("values.csv", "dc_gain,ss temp=-40,", "dc_gain,ss temp=-40,,", "6 fields for 5 columns"),
        ("values.csv", "iq_total,ss temp=-40,", "iq_total,ss -40,", "is not 'CORNER temp=T'"),
        ("values.csv", "dc_gain,ss temp=-40,", 'dc_gain,"ss temp=-40,', "is unreadable"),
        ("values.csv", "row,where,value,unit,netlist", "row,where,value,netlist", "line 1 is not the header"),
        ("values.csv", "iq_total,ss temp=-40,0.4", "iq_total,ss temp=-40,x0.4", "'x0.4495' is no number"),
        ("pending", "jabsizer:stretch:area                   not", "jabsizer:stretch:area not", "not KEY, two spaces or more"),
    ],
)
def test_garbled_line_fails_before_any_run(case, capsys, name, old, new, message):
    case.edit(name, old, new)
    code, out = checked(case, capsys)
    assert code == 1
    assert f"predictions: fail: {case.folder / name}: line " in out and message in out
    assert "check-predictions: FAIL: an input cannot be read" in out
    assert case.decks == {}


def test_values_in_another_unit_fail(case, capsys):
    old = case.line("values.csv", "iq_total,ss temp=-40,")
    case.edit("values.csv", old, old.replace(",mA,", ",uA,"))
    code, out = checked(case, capsys)
    assert code == 1
    assert "gives iq_total in 'uA', not mA" in out


def test_missing_files_fail(case, capsys):
    for name in ("predictions.csv", "values.csv", "pending", "loop.sp"):
        print(f"without {name}")
        moved = case.folder / f"{name}.away"
        (case.folder / name).rename(moved)
        code, out = checked(case, capsys)
        assert code == 1 and f"predictions: fail: {case.folder / name}: cannot read" in out
        moved.rename(case.folder / name)


@pytest.mark.parametrize(
    "name, old, new, message",
    [
        ("predictions.csv", "ss,-40,4209,", "ss,-40,nan,", "gives gain nan, not a finite number above 0"),
        ("predictions.csv", "ss,-40,4209,1.478e+08,", "ss,-40,4209,-1.478e+08,", "gives unity_hz -147800000.0, not a finite number above 0"),
        ("predictions.csv", ",0.000454\n", ",0\n", "gives iq_total_a 0.0, not a finite number above 0"),
        ("values.csv", "iq_total,ss temp=-40,0.4", "iq_total,ss temp=-40,-0.4", "mA, not a finite number above 0"),
        ("values.csv", "dc_gain,ss temp=-40,72.6591,", "dc_gain,ss temp=-40,inf,", "gives dc_gain inf dB"),
    ],
)
def test_unusable_value_fails(case, capsys, name, old, new, message):
    case.edit(name, old, new)
    code, out = checked(case, capsys)
    assert code == 1
    assert "predictions: fail: ss -40 C: " in out and message in out


def test_huge_gain_in_db_fails(case, capsys):
    case.set_value("dc_gain", POINT, 1e6)
    code, out = checked(case, capsys)
    assert code == 1 and "which is no finite gain" in out


@pytest.mark.parametrize(
    "outcome, message",
    [
        (Outcome(figures=[("dc_gain_db", 70.0)], notes=["loop: no ugf_hz: a test reason"]), "loop: no ugf_hz: a test reason"),
        (Outcome(figures=[("dc_gain_db", 70.0)]), "the loop bench printed no ugf_hz"),
        (Outcome(figures=[("ugf_hz", 0.0)]), "gives ugf_hz 0.0, not a finite number above 0"),
        (BenchError("loop.txt: line 7 is not numbers"), "loop.txt: line 7 is not numbers"),
    ],
)
def test_loop_run_without_ugf_fails(case, capsys, outcome, message):
    case.outcomes[POINT] = outcome
    code, out = checked(case, capsys)
    assert code == 1
    assert "predictions: fail: ss -40 C: ugf: " in out and message in out


def test_listed_miss_passes(case, capsys):
    set_error(case, "ugf", 0.40)
    with open(case.folder / "pending", "a") as stream:
        stream.write(f"{key('ugf')}                 a listed miss (a test case)\n")
    code, out = checked(case, capsys)
    assert code == 0, out
    assert f"predictions: listed miss: {key('ugf')}: predicted 147.8 MHz, measured 105.6 MHz (+40.0 %)" in out
    assert "+40.0 (listed miss)" in out
    assert "check-predictions: PASS: 44 of 45 figures within 25%, 1 listed misses" in out


def test_unlisted_miss_fails_with_the_row_to_add(case, capsys):
    set_error(case, "iq", -0.30)
    code, out = checked(case, capsys)
    assert code == 1
    assert f"predictions: miss: {key('iq')}: not in {case.folder / 'pending'}; the row to add:" in out
    row = next(line for line in out.splitlines() if line.startswith(f"  {key('iq')}  "))
    assert row.split(maxsplit=1)[1].startswith("predicted 0.454 mA, measured 0.6486 mA (-30.0 %), beyond 25% (check-predictions, loop runs in ")


def test_listed_key_without_a_miss_fails(case, capsys):
    with open(case.folder / "pending", "a") as stream:
        stream.write(f"{key('gain', ('tt', 27.0))}     a row whose miss has gone (a test case)\n")
    code, out = checked(case, capsys)
    assert code == 1
    assert f"predictions: {key('gain', ('tt', 27.0))} is in {case.folder / 'pending'}, but that figure is within 25%: the row must go" in out


def test_point_outside_the_spec_fails(case, capsys):
    with open(case.folder / "predictions.csv", "a") as stream:
        stream.write("tt,125,3000,1e+08,2e+08,3e+07,60,0.0005\n")
    code, out = checked(case, capsys)
    assert code == 1
    assert "predictions: fail: tt 125 C: " in out and "which the spec file does not" in out


def test_netlist_picks_the_lines(case, capsys):
    code, out = checked(case, capsys, "--netlist", "layout")
    assert code == 1
    assert "has no iq_total line for tt 27 C" in out
    assert "| tt 27 C | 3776 | 10 |" in out


def test_predictions_default_beside_the_design(case, capsys, tmp_path, monkeypatch):
    monkeypatch.chdir(REPO)
    design = tmp_path / "sized.toml"
    shutil.copy(REPO / "designs" / "classab_amp.toml", design)
    shutil.copy(case.folder / "predictions.csv", tmp_path / "sized.predictions.csv")
    print("running check-predictions without --predictions")
    code = cli.main([
        "check-predictions",
        "--design", str(design),
        "--values", str(case.folder / "values.csv"),
        "--deck", str(case.folder / "loop.sp"),
        "--runs", str(tmp_path / "runs"),
        "--jobs", "1",
        "--pending", str(case.folder / "pending"),
    ])
    out = capsys.readouterr().out
    assert code == 0, out
    assert f"predictions from {tmp_path / 'sized.predictions.csv'}" in out


@pytest.mark.parametrize("first, second", [(-0.20, 0.10), (0.10, -0.20)])
def test_page_names_the_largest_error_of_each_figure(case, capsys, first, second):
    print(f"ugf errors of {first:+.0%} at ss -40 C and {second:+.0%} at tt 27 C, written as a page")
    set_error(case, "ugf", first)
    case.ugf[("tt", 27.0)] = 1.221e8 / (1 + second)
    page = case.folder / "predictions.md"
    code, out = checked(case, capsys, "--page", str(page))
    assert code == 0
    text = page.read_text()
    assert text.startswith(f"<!-- generated by `jabsizer check-predictions --values {case.folder / 'values.csv'} --page {page}`")
    assert "| ss -40 C | 4209 |" in text
    where = "ss -40 C" if abs(first) > abs(second) else "tt 27 C"
    assert f"unity-gain frequency {-20.0:+.1f} % at {where}" in text
    assert "The check's verdict: PASS" in text
