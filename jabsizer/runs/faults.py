"""Planted fault predictions"""

import math
from dataclasses import dataclass, replace
from pathlib import Path

from jabsizer import netlist
from jabsizer.amp import sizer
from jabsizer.lut import Tables
from jabsizer.record import Record, commit_label
from jabsizer.runs.loop import run_points
from jabsizer.spec import Spec

HALVED_MILLER_PATCH = "tests/faults/halved_miller.patch"
COMPENSATION = "compensation.spice"
MILLER = ("XCCP", "XCCN")
ROW = "phase_margin"


class FaultError(Exception):
    """A fault that cannot be predicted or measured: no patched copy, an unreadable cell or a missing figure."""


def miller_sides(netlist: Path, capacitor: str) -> tuple[float, float]:
    """The w and l (um) of the Miller MIMs in a compensation cell; both sides must be drawn alike."""
    path = Path(netlist)
    try:
        lines = path.read_text().splitlines()
    except OSError as err:
        raise FaultError(f"{path}: cannot read: {err.strerror}") from err

    # Read each Miller instance's size
    found = {}
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words or words[0].upper() not in MILLER:
            continue
        name = words[0].upper()
        if name in found:
            raise FaultError(f"{path}: line {number} holds {name} a second time")
        if len(words) < 4 or words[3] != capacitor:
            raise FaultError(f"{path}: line {number}: {name} is not a {capacitor}: {line.strip()!r}")
        given = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
        try:
            size = (float(given["w"]), float(given["l"]))
        except (KeyError, ValueError):
            raise FaultError(f"{path}: line {number}: {name} has no w= and l= in um: {line.strip()!r}") from None
        if not all(math.isfinite(side) and side > 0 for side in size):
            raise FaultError(f"{path}: line {number}: {name} has a size that is not a positive number: {line.strip()!r}")
        found[name] = size

    missing = [name for name in MILLER if name not in found]
    if missing:
        raise FaultError(f"{path}: no Miller capacitor {', '.join(missing)}")
    if found["XCCP"] != found["XCCN"]:
        (wp, lp), (wn, ln) = found["XCCP"], found["XCCN"]
        raise FaultError(f"{path}: XCCP is {wp:g} x {lp:g} um and XCCN {wn:g} x {ln:g} um; the differential loop's prediction needs both alike")
    return found["XCCP"]


def mim_capacitance(kit, size: tuple[float, float]) -> float:
    """The capacitance (F) that the kit's MIM model gives a drawn w x l (um), at nominal capacitors."""
    density, grow = kit.mim_capacitance()
    width, length = size
    return density * (width + grow) * (length + grow)


def patched_cells(cells: Path, patch: Path, folder: Path) -> Path:
    """A copy of the cells in `folder` with the patch applied; the cells themselves stay as they are."""
    try:
        return netlist.patched_copy(cells, patch, folder)
    except netlist.PatchError as err:
        raise FaultError(str(err)) from err


@dataclass(frozen=True)
class Point:
    """The loop at one point as sized and with the fault, and the row's limit."""

    corner: str
    temp: float
    sized: sizer.Point
    faulty: sizer.Point
    limit_deg: float

    @property
    def label(self) -> str:
        return f"{self.corner} {self.temp:g} C"

    @property
    def caught(self) -> bool:
        return self.faulty.phase_margin_deg < self.limit_deg


def predict(spec: Spec, tables: Tables, record: Record, miller_f: float) -> list[Point]:
    """The differential loop's margin and crossover at every point, as recorded and with Miller capacitors of `miller_f`."""
    if record.amp is None or record.levels is None:
        raise FaultError(f"{record.path}: no sized amplifier to predict a fault of")
    if not (math.isfinite(miller_f) and miller_f > 0):
        raise FaultError(f"Miller capacitance {miller_f!r} F is not a positive number")
    sized = sizer.recorded_design(record)
    faulty = replace(sized, amp=replace(record.amp, cc_f=miller_f))
    limit = spec.row(ROW).min
    if limit is None:
        raise FaultError(f"{spec.path}: row {ROW} has no lower limit")

    widths = dict(record.finger_w_um)
    points = []
    for corner, temp in spec.points():
        both = [sizer.evaluate(spec, tables, widths, spec.kit, record.levels, design, corner.process, temp) for design in (sized, faulty)]
        points.append(Point(corner.name, temp, *both, limit))
    return points


@dataclass(frozen=True)
class HalvedMiller:
    """The prediction of halved_miller, with the Miller capacitance drawn before and after the patch."""

    points: list[Point]
    sized_size: tuple[float, float]
    faulty_size: tuple[float, float]
    sized_f: float  # as drawn by the kit's model; the prediction as sized takes the record's cc_f
    faulty_f: float
    cells: Path  # the patched copy


def halved_miller(spec: Spec, tables: Tables, record: Record, cells: Path, patch: Path, folder: Path) -> HalvedMiller:
    """Patch a copy of the cells, read the Miller MIMs it draws, and predict the loop with them."""
    if record.amp is None:
        raise FaultError(f"{record.path}: no sized amplifier to predict a fault of")
    capacitor = record.kit.capacitor()
    product = miller_sides(Path(cells) / COMPENSATION, capacitor)
    if product != (record.amp.cc_side, record.amp.cc_side):
        raise FaultError(
            f"{Path(cells) / COMPENSATION} draws the Miller MIMs {product[0]:g} x {product[1]:g} um, "
            f"but {record.path} gives {record.amp.cc_side:g} um; write the cells from the record first"
        )

    # Read the patched copy's Miller MIMs
    copy = patched_cells(cells, patch, folder)
    faulty = miller_sides(copy / COMPENSATION, capacitor)
    if faulty == product:
        raise FaultError(f"{patch} leaves the Miller MIMs at {product[0]:g} x {product[1]:g} um")

    miller_f = mim_capacitance(record.kit, faulty)
    points = predict(spec, tables, record, miller_f)
    return HalvedMiller(points, product, faulty, mim_capacitance(record.kit, product), miller_f, copy)


def least(points: list[Point], figure=lambda point: point.faulty.phase_margin_deg) -> Point:
    """The point with the least value of `figure`; ties go to the first in spec order."""
    values = [figure(point) for point in points]
    return points[values.index(min(values))]


@dataclass(frozen=True)
class Measured:
    """The loop bench's margin and crossover at one point, or why it has none."""

    margin_deg: float | None
    crossover_hz: float | None
    reasons: tuple[str, ...] = ()


def measure(spec: Spec, record: Record, deck: str, cells: Path, runs: Path, jobs: int, progress=print) -> dict[tuple[str, float], Measured]:
    """pm_deg and fc_hz from the loop deck on `cells` at every point of the spec, `jobs` at a time."""

    def show(outcome) -> str:
        margin = dict(outcome.figures).get("pm_deg")
        return "no pm_deg: " + "; ".join(outcome.notes) if margin is None else f"pm {margin:.2f} deg"

    found = {}
    for point, result in run_points(spec, record, deck, cells, runs, jobs, "faults", show, progress).items():
        if isinstance(result, str):
            found[point] = Measured(None, None, (result,))
            continue
        figures = dict(result.figures)
        if "pm_deg" not in figures or "fc_hz" not in figures:
            found[point] = Measured(None, None, tuple(result.notes) or ("the loop bench printed no pm_deg",))
        else:
            found[point] = Measured(figures["pm_deg"], figures["fc_hz"], tuple(result.notes))
    return found


def failures(measured: dict[tuple[str, float], Measured]) -> list[str]:
    """Each point at which the bench gave no margin, with the reason."""
    return [f"{corner} {temp:g} C: {'; '.join(m.reasons)}" for (corner, temp), m in measured.items() if m.margin_deg is None]


def run_name(command: str) -> str:
    """The command and the commit it ran at."""
    return f"`{command}` {commit_label()}"


def _degrees(value: float | None) -> str:
    return "none" if value is None else f"{value:.2f}"


def _megahertz(value: float | None) -> str:
    return "none" if value is None else f"{value / 1e6:.1f}"


def _caught(margin: float | None, limit: float) -> str:
    return "undecided" if margin is None else ("yes" if margin < limit else "no")


def format_table(prediction: HalvedMiller, run: str, sized: dict | None = None, faulty: dict | None = None) -> str:
    """The margins at every point as sized and with halved_miller, predicted and, when given, measured."""
    points = prediction.points
    limit = points[0].limit_deg
    measured = sized is not None and faulty is not None
    head = ["Point", "PM as sized (deg)", "PM halved_miller (deg)", "fc halved_miller (MHz)", f"Caught below {limit:g} deg"]
    if measured:
        head = [
            "Point", "PM as sized, predicted (deg)", "PM as sized, measured (deg)", "PM halved_miller, predicted (deg)",
            "PM halved_miller, measured (deg)", "fc halved_miller, predicted (MHz)", "fc halved_miller, measured (MHz)",
            "Caught, predicted", "Caught, measured",
        ]
    lines = [f"halved_miller: Miller MIMs {prediction.sized_size[0]:g} um square ({prediction.sized_f * 1e15:.1f} fF) "
             f"become {prediction.faulty_size[0]:g} um square ({prediction.faulty_f * 1e15:.1f} fF), from {run}", ""]
    lines += ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for p in points:
        cells = [p.label, f"{p.sized.phase_margin_deg:.2f}", f"{p.faulty.phase_margin_deg:.2f}", f"{p.faulty.crossover_hz / 1e6:.1f}", "yes" if p.caught else "no"]
        if measured:
            before, after = sized[(p.corner, p.temp)], faulty[(p.corner, p.temp)]
            cells = [
                p.label, f"{p.sized.phase_margin_deg:.2f}", _degrees(before.margin_deg), f"{p.faulty.phase_margin_deg:.2f}",
                _degrees(after.margin_deg), f"{p.faulty.crossover_hz / 1e6:.1f}", _megahertz(after.crossover_hz),
                "yes" if p.caught else "no", _caught(after.margin_deg, limit),
            ]
        lines.append("| " + " | ".join(cells) + " |")

    # Sum up where the row catches it
    worst = least(points)
    lines += ["", f"Predicted: caught at {sum(p.caught for p in points)} of {len(points)} points; least margin {worst.faulty.phase_margin_deg:.2f} deg at {worst.label}."]
    if measured:
        found = [(p, faulty[(p.corner, p.temp)].margin_deg) for p in points]
        decided = [(p, margin) for p, margin in found if margin is not None]
        text = f"Measured: caught at {sum(margin < limit for _, margin in decided)} of {len(points)} points"
        if decided:
            margins = [margin for _, margin in decided]
            low = decided[margins.index(min(margins))]
            text += f"; least margin {low[1]:.2f} deg at {low[0].label}"
        if len(decided) < len(points):
            text += f"; {len(points) - len(decided)} of {len(points)} points gave no margin"
        lines.append(text + ".")
    return "\n".join(lines)
