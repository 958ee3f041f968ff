"""Predictions against ngspice"""

import csv
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from jabsizer.measure.gates import Outcome
from jabsizer.runs.loop import run_deck, run_points
from jabsizer.record import commit_label

TOLERANCE = 0.25
FIGURES = ("gain", "ugf", "iq")
# Each figure's column in the predictions table, and its unit and scale in the printed table.
PREDICTED_COLUMNS = {"gain": "gain", "ugf": "unity_hz", "iq": "iq_total_a"}
SHOWN = {"gain": ("V/V", 1.0), "ugf": ("MHz", 1e-6), "iq": ("mA", 1e3)}
# The rows of signoff's values file that hold the gain and the current, with their units.
VALUE_ROWS = {"dc_gain": ("gain", "dB"), "iq_total": ("iq", "mA")}
VALUE_HEADER = ["row", "where", "value", "unit", "netlist"]
KEY_PREFIX = "jabsizer:predict:"
PENDING_LINE = re.compile(r"^(\S+)\s{2,}(\S.*)$")
WHERE = re.compile(r"^(\w[\w.+-]*) temp=(\S+)$")


class PredictionError(Exception):
    """An input of the check that cannot be read; the message names the file and line."""


Point = tuple[str, float]


def label(point: Point) -> str:
    return f"{point[0]} {point[1]:g} C"


def key(figure: str, point: Point) -> str:
    """The pending list's key of a miss, e.g. jabsizer:predict:ugf/ss_-40."""
    return f"{KEY_PREFIX}{figure}/{point[0]}_{point[1]:g}"


def _lines(path: Path) -> list[str]:
    try:
        return Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as err:
        raise PredictionError(f"{path}: cannot read: {getattr(err, 'strerror', None) or err}") from err


def _number(text: str, path: Path, number: int, line: str) -> float:
    try:
        return float(text)
    except ValueError:
        raise PredictionError(f"{path}: line {number} is unreadable, {text!r} is no number: {line.strip()!r}") from None


def _temp(text: str, path: Path, number: int, line: str) -> float:
    temp = _number(text, path, number, line)
    if not math.isfinite(temp):
        raise PredictionError(f"{path}: line {number} is unreadable, temperature {text!r}: {line.strip()!r}")
    return temp


def read_predictions(path: Path) -> dict[Point, dict[str, float]]:
    """The predicted gain (V/V), unity-gain frequency (Hz) and current (A) at each point of the table."""
    lines = _lines(path)
    if not lines or not lines[0].startswith("# Predictions of "):
        raise PredictionError(f"{path}: line 1 is not the title '# Predictions of ...'")
    if len(lines) < 2:
        raise PredictionError(f"{path}: no header line")

    # Find the columns by their names
    names = lines[1].split(",")
    missing = [name for name in ("corner", "temp", *PREDICTED_COLUMNS.values()) if name not in names]
    if missing or len(set(names)) != len(names):
        raise PredictionError(f"{path}: line 2 is not a header with each of corner, temp, {', '.join(PREDICTED_COLUMNS.values())} once: {lines[1]!r}")

    # Read one point a line
    found = {}
    for number, line in enumerate(lines[2:], start=3):
        if not line.strip():
            continue
        fields = line.split(",")
        if len(fields) != len(names):
            raise PredictionError(f"{path}: line {number} is unreadable, {len(fields)} fields for {len(names)} columns: {line.strip()!r}")
        row = dict(zip(names, (text.strip() for text in fields)))
        if not re.fullmatch(r"\w[\w.+-]*", row["corner"]):
            raise PredictionError(f"{path}: line {number} is unreadable, corner {row['corner']!r}: {line.strip()!r}")
        point = (row["corner"], _temp(row["temp"], path, number, line))
        if point in found:
            raise PredictionError(f"{path}: line {number} gives {label(point)} a second time")
        found[point] = {figure: _number(row[column], path, number, line) for figure, column in PREDICTED_COLUMNS.items()}
    return found


def _fields(line: str, path: Path, number: int) -> list[str]:
    """One line of a CSV file; a quote left open fails rather than running into the next line."""
    try:
        return next(csv.reader([line], strict=True), [])
    except csv.Error as err:
        raise PredictionError(f"{path}: line {number} is unreadable ({err}): {line.strip()!r}") from None


def read_values(path: Path, netlist: str) -> dict[Point, dict[str, float]]:
    """signoff's measured gain (dB) and current (mA) at each point, from the lines of `netlist`."""
    path = Path(path)
    lines = _lines(path)
    if not lines or _fields(lines[0], path, 1) != VALUE_HEADER:
        raise PredictionError(f"{path}: line 1 is not the header {','.join(VALUE_HEADER)}")

    found: dict[Point, dict[str, float]] = {}
    for number, line in enumerate(lines[1:], start=2):
        fields = _fields(line, path, number)
        if not fields:
            continue
        if len(fields) != len(VALUE_HEADER):
            raise PredictionError(f"{path}: line {number} is unreadable, {len(fields)} fields for {len(VALUE_HEADER)} columns: {line.strip()!r}")
        row, where, value, unit, kind = fields
        if row not in VALUE_ROWS or kind != netlist:
            continue

        # Leave out the mismatch samples
        if re.search(r"\bsample \d+\b", where):
            continue
        match = WHERE.match(where)
        if not match:
            raise PredictionError(f"{path}: line {number} is unreadable, where {where!r} is not 'CORNER temp=T': {line.strip()!r}")
        figure, wanted = VALUE_ROWS[row]
        if unit != wanted:
            raise PredictionError(f"{path}: line {number} gives {row} in {unit!r}, not {wanted}: {line.strip()!r}")
        point = (match.group(1), _temp(match.group(2), path, number, line))
        measured = _number(value, path, number, line)
        earlier = found.setdefault(point, {}).get(figure)
        # NaN is compared by its text, so a repeated nan line is still one value.
        if earlier is not None and repr(earlier) != repr(measured):
            raise PredictionError(f"{path}: line {number} gives {row} at {label(point)} as {value}, an earlier line as {earlier:g}")
        found[point][figure] = measured
    return found


def read_pending(path: Path) -> dict[str, str]:
    """Each row of the pending list: its key and reason."""
    rows = {}
    for number, line in enumerate(_lines(path), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        match = PENDING_LINE.match(text)
        if not match:
            raise PredictionError(f"{path}: line {number} is unreadable, not KEY, two spaces or more, then the reason: {text!r}")
        rows.setdefault(match.group(1), match.group(2))
    return rows


@dataclass(frozen=True)
class Unity:
    """The loop bench's unity-gain frequency at one point, or why it has none."""

    hz: float | None
    reasons: tuple[str, ...] = ()


def loop_outcome(deck: str, folder: Path) -> Outcome:
    """One run of the loop deck and its figures."""
    return run_deck(deck, folder)


def measure_unity(spec, record, deck: str, cells: Path, runs: Path, jobs: int, progress=print) -> dict[Point, Unity]:
    """ugf_hz from a run of the loop deck at every point of the spec, `jobs` at a time."""

    def show(outcome: Outcome) -> str:
        hz = dict(outcome.figures).get("ugf_hz")
        return "no ugf_hz" if hz is None else f"ugf {hz / 1e6:.4g} MHz"

    runs_found = run_points(spec, record, deck, cells, runs, jobs, "predictions", show, progress, lambda text, folder: loop_outcome(text, folder))
    found = {}
    for point, result in runs_found.items():
        if isinstance(result, str):
            found[point] = Unity(None, (result,))
            continue
        hz = dict(result.figures).get("ugf_hz")
        if hz is None:
            found[point] = Unity(None, tuple(result.notes) or ("the loop bench printed no ugf_hz",))
        else:
            found[point] = Unity(hz, tuple(result.notes))
            for note in result.notes:
                progress(f"predictions: {label(point)}: {note}")
    return found


@dataclass
class Figure:
    name: str
    predicted: float | None = None
    measured: float | None = None
    reasons: list[str] = field(default_factory=list)

    @property
    def error(self) -> float | None:
        """predicted / measured - 1, or None when either is missing or unusable."""
        if self.reasons or self.predicted is None or self.measured is None:
            return None
        return self.predicted / self.measured - 1

    @property
    def missed(self) -> bool:
        return self.error is not None and abs(self.error) > TOLERANCE


@dataclass
class Check:
    points: list[tuple[Point, dict[str, Figure]]]
    failures: list[str]  # figures that could not be compared, and points the files disagree on
    listed: list[tuple[str, Figure]]  # misses on the pending list
    unlisted: list[tuple[str, Figure]]
    stale: list[str]  # pending keys of this check with no miss

    @property
    def passed(self) -> bool:
        return not (self.failures or self.unlisted or self.stale)


def volts_per_volt(db: float) -> float:
    try:
        return 10 ** (db / 20)
    except OverflowError:
        return math.inf


def _usable(value: float, shown: str, where: str) -> str | None:
    if not math.isfinite(value) or value <= 0:
        return f"{where} gives {shown}, not a finite number above 0"
    return None


def compare(points: list[Point], predicted: dict, values: dict, unity: dict[Point, Unity], files: dict[str, str], pending: dict[str, str]) -> Check:
    """Each figure at each point against its measurement, and each miss against the pending list.

    `files` names the predictions and values files in the messages.
    """
    rows, failures, listed, unlisted = [], [], [], []
    undecided = set()
    for extra in sorted(set(predicted) - set(points)):
        failures.append(f"{label(extra)}: {files['predictions']} holds this point, which the spec file does not")
    for point in points:
        figures = {name: Figure(name) for name in FIGURES}

        # Take the predictions
        if point not in predicted:
            for figure in figures.values():
                figure.reasons.append(f"{files['predictions']} has no line for {label(point)}")
        else:
            for name, figure in figures.items():
                figure.predicted = predicted[point][name]
                reason = _usable(figure.predicted, f"{PREDICTED_COLUMNS[name]} {figure.predicted!r}", files["predictions"])
                if reason:
                    figure.reasons.append(reason)

        # Take the gain and current from signoff's values, in V/V and A
        for name, row in (("gain", "dc_gain"), ("iq", "iq_total")):
            figure = figures[name]
            value = values.get(point, {}).get(name)
            if value is None:
                figure.reasons.append(f"{files['values']} has no {row} line for {label(point)}")
                continue
            figure.measured = volts_per_volt(value) if name == "gain" else value * 1e-3
            unit = VALUE_ROWS[row][1]
            if not math.isfinite(value) or (name == "iq" and value <= 0):
                figure.reasons.append(f"{files['values']} gives {row} {value!r} {unit}, not a finite number above 0")
            elif name == "gain" and not math.isfinite(figure.measured):
                figure.reasons.append(f"{files['values']} gives {row} {value!r} {unit}, which is no finite gain")

        # Take the loop bench's unity-gain frequency
        figure = figures["ugf"]
        found = unity.get(point)
        if found is None or found.hz is None:
            reasons = found.reasons if found is not None else ("the loop bench did not run",)
            figure.reasons.append("no ugf_hz from the loop bench: " + "; ".join(reasons))
        else:
            figure.measured = found.hz
            reason = _usable(found.hz, f"ugf_hz {found.hz!r}", "the loop bench")
            if reason:
                figure.reasons.append(reason)

        # Sort each figure
        for name, figure in figures.items():
            if figure.error is None:
                undecided.add(key(name, point))
                failures += [f"{label(point)}: {name}: {reason}" for reason in figure.reasons]
            elif figure.missed:
                (listed if key(name, point) in pending else unlisted).append((key(name, point), figure))
        rows.append((point, figures))

    # Find the pending rows of this check that no miss needs
    missed = {k for k, _ in listed}
    stale = [k for k in pending if k.startswith(KEY_PREFIX) and "/" in k and k not in missed and k not in undecided]
    return Check(rows, failures, listed, unlisted, stale)


def _shown(name: str, value: float | None) -> str:
    if value is None:
        return "none"
    unit, scale = SHOWN[name]
    return f"{value * scale:.4g}"


def _error_cell(figure: Figure, pending: dict[str, str], point: Point) -> str:
    if figure.error is None:
        return "none"
    text = f"{figure.error * 100:+.1f}"
    if figure.missed:
        text += " (listed miss)" if key(figure.name, point) in pending else " (miss)"
    return text


def format_table(check: Check, pending: dict[str, str], run: str) -> str:
    lines = [
        f"Predictions against ngspice ({run})",
        "",
        "| Point | Gain predicted (V/V) | Gain measured (V/V) | Gain error (%) | UGF predicted (MHz) | UGF measured (MHz) | UGF error (%) | Iq predicted (mA) | Iq measured (mA) | Iq error (%) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for point, figures in check.points:
        cells = [label(point)]
        for name in FIGURES:
            figure = figures[name]
            cells += [_shown(name, figure.predicted), _shown(name, figure.measured), _error_cell(figure, pending, point)]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def miss_reason(figure: Figure, run: str) -> str:
    unit, scale = SHOWN[figure.name]
    return (
        f"predicted {figure.predicted * scale:.4g} {unit}, measured {figure.measured * scale:.4g} {unit} "
        f"({figure.error * 100:+.1f} %), beyond {TOLERANCE:.0%} (check-predictions, {run})"
    )


def run_name(runs: Path) -> str:
    """The run folder and the commit it ran at, as far as git knows it."""
    return f"loop runs in {runs} {commit_label()}"


def report(check: Check, pending: dict[str, str], pending_path: Path, run: str) -> list[str]:
    """The lines after the table: listed misses, misses to list, stale rows, failures and the verdict."""
    lines = [f"predictions: listed miss: {k}: {miss_reason(figure, run)}" for k, figure in check.listed]
    for k, figure in check.unlisted:
        lines.append(f"predictions: miss: {k}: not in {pending_path}; the row to add:")
        lines.append(f"  {k:<38}  {miss_reason(figure, run)}")
    lines += [f"predictions: {k} is in {pending_path}, but that figure is within {TOLERANCE:.0%}: the row must go" for k in check.stale]
    lines += [f"predictions: fail: {failure}" for failure in check.failures]
    figures = sum(len(figures) for _, figures in check.points)
    within = figures - len(check.listed) - len(check.unlisted) - sum(1 for _, fs in check.points for f in fs.values() if f.error is None)
    counts = f"{within} of {figures} figures within {TOLERANCE:.0%}, {len(check.listed)} listed misses"
    if check.passed:
        lines.append(f"check-predictions: PASS: {counts}")
    else:
        lines.append(
            f"check-predictions: FAIL: {counts}, {len(check.unlisted)} unlisted misses, "
            f"{len(check.stale)} stale pending rows, {len(check.failures)} figures or points that could not be compared"
        )
    return lines


def largest_errors(check: Check) -> list[str]:
    """Each figure's error farthest from zero and its point, in words."""
    found = []
    for name in FIGURES:
        errors = [(figures[name].error, point) for point, figures in check.points if figures[name].error is not None]
        if errors:
            error, point = max(errors, key=lambda item: abs(item[0]))
            found.append(f"{PAGE_NAMES[name]} {error * 100:+.1f} % at {label(point)}")
    return found


PAGE_NAMES = {"gain": "gain", "ugf": "unity-gain frequency", "iq": "quiescent current"}


def page(check: Check, pending: dict[str, str], run: str, command: str, verdict: str) -> str:
    """The check's table as a page of the docs."""
    largest = largest_errors(check)
    summary = f"The largest errors are: {', '.join(largest)}." if largest else "No figure could be compared."
    return (
        f"<!-- generated by `{command}`; do not edit -->\n"
        "# Predictions against ngspice\n\n"
        "The tool's predicted open-loop gain, unity-gain frequency (|A| = 1) and total quiescent current, "
        "from the predictions table that `jabsizer size --write` keeps beside the sizing record, are set here "
        "beside ngspice's at every corner and temperature of the spec file. The gain and the current are "
        "signoff's figures of the rows dc_gain and iq_total. The unity-gain frequency is no row, so it is the "
        "loop bench's ugf_hz from the tool's own runs of the same deck. The error is the prediction over the "
        f"measurement less 1, compared in V/V for the gain, and a figure more than {TOLERANCE:.0%} off is a miss "
        "that must stand on the pending list.\n\n"
        f"{format_table(check, pending, run)}\n\n"
        f"{summary} {verdict}\n"
    )


def check(spec, record, predictions_path: Path, values_path: Path, netlist: str, deck_path: Path, cells: Path, runs: Path, jobs: int, pending_path: Path, progress=print, page_path: Path | None = None, command: str = "jabsizer check-predictions") -> int:
    """The whole check; 0 when every figure is within the tolerance or listed, else 1."""
    # Read every input before any ngspice run
    try:
        predicted = read_predictions(predictions_path)
        values = read_values(values_path, netlist)
        pending = read_pending(pending_path)
        try:
            deck = Path(deck_path).read_text()
        except OSError as err:
            raise PredictionError(f"{deck_path}: cannot read the loop deck: {err.strerror}") from err
    except PredictionError as err:
        progress(f"predictions: fail: {err}")
        progress("check-predictions: FAIL: an input cannot be read")
        return 1
    if not values:
        progress(f"predictions: {values_path} holds no dc_gain or iq_total line of the netlist {netlist!r}")

    run = run_name(runs)
    progress(f"predictions: the loop deck {deck_path} at {len(spec.points())} points, {jobs} at a time, {run}")
    unity = measure_unity(spec, record, deck, Path(cells), Path(runs), jobs, progress)
    files = {"predictions": str(predictions_path), "values": str(values_path)}
    result = compare([(corner.name, temp) for corner, temp in spec.points()], predicted, values, unity, files, pending)
    progress("")
    progress(format_table(result, pending, f"{run}; gain and Iq from {values_path}, netlist {netlist}; predictions from {predictions_path}"))
    progress("")
    lines = report(result, pending, pending_path, run)
    for line in lines:
        progress(line)
    if page_path is not None:
        verdict = lines[-1].replace("check-predictions: ", "The check's verdict: ", 1)
        table_run = f"{run}; gain and Iq from {values_path}, netlist {netlist}"
        Path(page_path).write_text(page(result, pending, table_run, command, verdict))
        progress(f"predictions: wrote {page_path}")
    return 0 if result.passed else 1
