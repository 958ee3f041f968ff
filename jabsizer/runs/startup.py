"""Start-up prediction"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from jabsizer import benches, netlist, ngspice
from jabsizer.decks import render
from jabsizer.measure import transient
from jabsizer.measure.gates import BenchError, Outcome, read_plot
from jabsizer.runs.benches import direct_deck
from jabsizer.runs.op import bench_values, each_point, settle
from jabsizer.record import Record
from jabsizer.spec import Spec

# The amplifier stays off from 0 V when its output common mode ends further than this from vcm.
STAYS_OFF_V = 0.050
# Fractions of the first stage's bias per side (half the tail current).
CONDUCTS_FRACTION = 0.01
DISTURBANCE_FRACTION = 0.01
# The running point at tt, 27 C with and without the start-up device.
DIFFERENTIAL_SHIFT_V = 0.1e-3
NMOS_SHIFT_FRACTION = 0.001

KINDS = ("held", "zero", "running")
FAULT_PATCH = "tests/faults/no_startup.patch"
# The pull-downs' ngspice paths under X1, and the names their currents print under
PULLDOWN_PATHS = tuple(f"xstart.{name}.{netlist.fet('nfet_01v8')}" for name in ("xmsp", "xmsn"))
PULLDOWNS = tuple((f"pulldown_{side}", f"@m.x1.{path}[id]") for side, path in zip("pn", PULLDOWN_PATHS))


class StartupError(Exception):
    """A start-up check that cannot be made: no patched copy, or no figure to judge."""


def figures(record: Record, kind: str, device: bool) -> list[tuple[str, str]]:
    """The `name = number` lines one `.op` prints, as (name, vector) pairs."""
    signal, sinks = netlist.devices(record)
    paths = dict(signal + sinks)

    def current(label):
        return f"@m.x1.{paths[label]}[id]"

    pulldowns = list(PULLDOWNS) if device else []
    if kind == "held":
        return pulldowns + [
            ("pmos_p", current("xoutp.xmp")),
            ("pmos_n", current("xoutn.xmp")),
            ("gate", "v(x1.xstart.on)"),
            ("xp", "v(x1.xp)"),
            ("xn", "v(x1.xn)"),
        ]
    if kind == "zero":
        return [("cm_dev", "(v(outp) + v(outn))/2 - v(vcm)"), ("outp", "v(outp)"), ("outn", "v(outn)")]
    if kind == "running":
        return pulldowns + [
            ("tail", current("xin.xmt")),
            ("differential", "v(outp) - v(outn)"),
            ("nmos_p", current("xoutp.xmn")),
            ("nmos_n", current("xoutn.xmn")),
        ]
    raise StartupError(f"no operating point of kind {kind!r} (kinds: {', '.join(KINDS)})")


def deck(spec: Spec, record: Record, cells: Path, corner, temp: float, kind: str, device: bool, nodeset=None) -> str:
    return render(
        "startup_op.sp.j2",
        **bench_values(spec, record, cells, corner, temp),
        res=corner.res,
        kind=kind,
        figures=figures(record, kind, device),
        nodes=kind == "running",
        nodeset=nodeset or [],
    )


def read(log: str, record: Record, kind: str, device: bool) -> dict[str, float]:
    """One `.op`'s figures from its log; a missing or unparsed line fails."""
    return ngspice.read_prints(log, [name for name, _ in figures(record, kind, device)])


def patched_cells(cells: Path, patch: Path, folder: Path) -> Path:
    """A copy of the cells in `folder` with the fault patch applied; the cells themselves stay as they are."""
    folder = Path(folder)
    try:
        netlist.patched_copy(cells, patch, folder)
    except netlist.PatchError as err:
        raise StartupError(str(err)) from err

    # Check both copies
    patched = (folder / "cells" / "startup.spice").read_text()
    if "XMSP" in patched or "XMSN" in patched:
        raise StartupError(f"{folder / 'cells' / 'startup.spice'} still holds a pull-down after {patch}")
    product = (Path(cells) / "startup.spice").read_text()
    if "XMSP" not in product or "XMSN" not in product:
        raise StartupError(f"{Path(cells) / 'startup.spice'} holds no pull-down XMSP and XMSN")
    return folder / "cells"


@dataclass(frozen=True)
class Runs:
    """One netlist's three operating points at one point."""

    held: dict
    zero: dict
    running: dict
    rerun: str | None = None  # the first running point's wrong branch, and where the rerun started


@dataclass(frozen=True)
class Point:
    corner: str
    temp: float
    device: Runs
    bare: Runs  # without the start-up device

    @property
    def label(self) -> str:
        return f"{self.corner} {self.temp:g} C"


def running(spec: Spec, record: Record, cells: Path, folder: Path, corner, temp: float, device: bool, seed=None) -> tuple[str, dict, str | None]:
    """The running `.op`'s log and nodes, and the wrong branch that made it rerun, from `seed` or the typical point."""

    def make_deck(at_corner, at_temp, nodeset):
        return deck(spec, record, cells, at_corner, at_temp, "running", device, nodeset)

    return settle(spec, corner, temp, folder, make_deck, seed)


def one_point(spec: Spec, record: Record, cells: Path, bare_cells: Path, folder: Path, corner, temp: float) -> Point:
    """The held, from-0-V and running operating points at one point, with the device and without."""
    found = {}
    seed = None
    for device, netlist in ((True, cells), (False, bare_cells)):
        name = "device" if device else "no_startup"
        try:
            measured = {}
            for kind in ("held", "zero"):
                log = ngspice.run(deck(spec, record, netlist, corner, temp, kind, device), Path(folder) / name / kind)
                measured[kind] = read(log, record, kind, device)

            log, nodes, rerun = running(spec, record, netlist, Path(folder) / name / "running", corner, temp, device, seed)
            found[device] = Runs(measured["held"], measured["zero"], read(log, record, "running", device), rerun)

            # Keep the running nodes with the device, so that the copy without it can restart from them
            seed = ("the nodes with the device", nodes)
        except ngspice.SimError as err:
            raise ngspice.SimError(f"{corner.name} {temp:g} C, {name}: {err}") from err
    return Point(corner.name, temp, found[True], found[False])


def run(spec: Spec, record: Record, cells: Path, bare_cells: Path, run_dir: Path, jobs: int, progress=print) -> list[Point]:
    """Every point of the spec with the device and without, in spec order; a failed run names its point."""
    points = spec.points()

    def one(item):
        corner, temp = item
        point = one_point(spec, record, cells, bare_cells, Path(run_dir) / f"{corner.name}_{temp:g}", corner, temp)
        for name, runs in (("device", point.device), ("no_startup", point.bare)):
            if runs.rerun:
                progress(f"startup: {point.label}, {name}: running point {runs.rerun}")
        return point

    return each_point(points, one, jobs, "startup: operating points", progress)


def bias_per_side(point: Point) -> float:
    """The first stage's bias per side: half the tail current of the running point with the device."""
    tail = abs(point.device.running["tail"])
    if not tail > 0:
        raise StartupError(f"{point.label}: the tail current is {tail:g} A")
    return tail / 2


def stays_off(point: Point) -> bool:
    return abs(point.bare.zero["cm_dev"]) > STAYS_OFF_V


def held_current(point: Point) -> float:
    """The weaker pull-down's current with the outputs held at 0 V."""
    return min(abs(point.device.held["pulldown_p"]), abs(point.device.held["pulldown_n"]))


def conducts(point: Point) -> bool:
    return held_current(point) > CONDUCTS_FRACTION * bias_per_side(point)


def disturbance(point: Point) -> float:
    """The stronger pull-down's current in the running point, as a fraction of the bias per side."""
    figures = point.device.running
    return max(abs(figures["pulldown_p"]), abs(figures["pulldown_n"])) / bias_per_side(point)


def worst(points: list[Point]) -> Point:
    """The point of the largest disturbance; a tie goes to the first label in sorted order."""
    if not points:
        raise StartupError("no points to rank")
    return max(sorted(points, key=lambda p: p.label), key=disturbance)


def shifts(point: Point) -> tuple[float, float]:
    """How far the device moves the running point: the differential output (V) and the larger relative NMOS current."""
    device, bare = point.device.running, point.bare.running
    differential = abs(device["differential"] - bare["differential"])
    relative = []
    for side in ("nmos_p", "nmos_n"):
        if bare[side] == 0:
            raise StartupError(f"{point.label}: the output NMOS {side} carries no current without the device")
        relative.append(abs(device[side] - bare[side]) / abs(bare[side]))
    return differential, max(relative)


def misses(points: list[Point], typical: tuple[str, float] = ("tt", 27.0)) -> list[str]:
    """Every disturbance limit missed, naming the point."""
    wrong = []
    for p in points:
        fraction = disturbance(p)
        if not fraction < DISTURBANCE_FRACTION:
            wrong.append(f"{p.label}: pull-down current at {fraction:.2%} of the bias per side (limit {DISTURBANCE_FRACTION:.0%})")
    found = [p for p in points if (p.corner, p.temp) == typical]
    if not found:
        raise StartupError(f"no point {typical[0]} {typical[1]:g} C to compare with and without the device")
    differential, relative = shifts(found[0])
    if not differential < DIFFERENTIAL_SHIFT_V:
        wrong.append(f"{found[0].label}: the device moves the differential output by {differential * 1e3:.3f} mV (limit {DIFFERENTIAL_SHIFT_V * 1e3:g} mV)")
    if not relative < NMOS_SHIFT_FRACTION:
        wrong.append(f"{found[0].label}: the device moves an output NMOS current by {relative:.3%} (limit {NMOS_SHIFT_FRACTION:.1%})")
    return wrong


def _yes(flag: bool) -> str:
    return "yes" if flag else "no"


def format_prediction(points: list[Point], run: str) -> str:
    lines = [
        f"Start-up prediction (run: {run})",
        "",
        "| Point | From 0 V, CM error without the device (mV) | Stays off without the device | From 0 V, CM error with the device (mV) "
        "| Held pull-down current, weaker side (uA) | Held pull-down current (% of bias per side) | Device conducts with the outputs at 0 V "
        "| Held output PMOS with the device (uA, p and n side) | Held output PMOS without the device (uA, p and n side) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for p in points:
        held = held_current(p)
        with_pmos = ", ".join(f"{abs(p.device.held[s]) * 1e6:.1f}" for s in ("pmos_p", "pmos_n"))
        bare_pmos = ", ".join(f"{abs(p.bare.held[s]) * 1e6:.3g}" for s in ("pmos_p", "pmos_n"))
        lines.append(
            f"| {p.label} | {p.bare.zero['cm_dev'] * 1e3:+.1f} | {_yes(stays_off(p))} | {p.device.zero['cm_dev'] * 1e3:+.1f} "
            f"| {held * 1e6:.2f} | {held / bias_per_side(p):.1%} | {_yes(conducts(p))} | {with_pmos} | {bare_pmos} |"
        )
    return "\n".join(lines)


def format_disturbance(points: list[Point], run: str, typical: tuple[str, float] = ("tt", 27.0)) -> str:
    lines = [
        f"Disturbance of the running point (run: {run})",
        "",
        "| Point | Bias per side (uA) | Pull-down current, p and n side (pA) "
        f"| Stronger pull-down (% of bias per side, limit {DISTURBANCE_FRACTION:.0%}) | Running point restarted |",
        "|---|---|---|---|---|",
    ]
    for p in points:
        pulls = ", ".join(f"{abs(p.device.running[s]) * 1e12:.3g}" for s in ("pulldown_p", "pulldown_n"))
        restarted = [name for name, runs in (("with the device", p.device), ("without the device", p.bare)) if runs.rerun]
        lines.append(
            f"| {p.label} | {bias_per_side(p) * 1e6:.2f} | {pulls} | {disturbance(p) * 100:.2e} | {', '.join(restarted) or 'no'} |"
        )
    top = worst(points)
    lines += ["", f"The largest disturbance is at {top.label}: {disturbance(top) * 100:.2e} % of the bias per side."]

    # Compare the running point with and without the device
    found = [p for p in points if (p.corner, p.temp) == typical]
    if not found:
        return "\n".join(lines)
    p = found[0]
    differential, relative = shifts(p)
    lines += [
        "",
        f"| {p.label}, running point | With the device | Without the device | Difference | Limit |",
        "|---|---|---|---|---|",
        f"| Differential output (mV) | {p.device.running['differential'] * 1e3:+.3g} | {p.bare.running['differential'] * 1e3:+.3g} "
        f"| {differential * 1e3:.3g} | {DIFFERENTIAL_SHIFT_V * 1e3:g} |",
    ]
    for side, name in (("nmos_p", "Output NMOS, p side (uA)"), ("nmos_n", "Output NMOS, n side (uA)")):
        device, bare = p.device.running[side], p.bare.running[side]
        lines.append(f"| {name} | {device * 1e6:.4f} | {bare * 1e6:.4f} | {abs(device - bare) / abs(bare):.4%} | {NMOS_SHIFT_FRACTION:.1%} |")
    return "\n".join(lines)


@dataclass(frozen=True)
class Ramp:
    """The power-up bench at one point, with the device and without: its figures, and the pull-downs' current."""

    corner: str
    temp: float
    device: Outcome
    bare: Outcome
    bias_a: float  # the first stage's bias per side at the .op with the device
    pull_peak_a: float
    pull_from_us: float | None  # first and last time above CONDUCTS_FRACTION of the bias
    pull_to_us: float | None

    @property
    def label(self) -> str:
        return f"{self.corner} {self.temp:g} C"

    @property
    def conducts(self) -> bool:
        return self.pull_peak_a > CONDUCTS_FRACTION * self.bias_a


def _ramp_run(spec: Spec, record: Record, cells: Path, folder: Path, corner, temp: float, saved: tuple[str, ...]):
    text = benches.powerup_deck(spec, record, "jabsizer startup --ramp", saved)
    deck = direct_deck(text, record.kit.model_lines(corner.process, corner.res), temp, spec.vdd_v, cells)
    ngspice.run(deck, folder)
    try:
        return transient.powerup(folder)
    except BenchError as err:
        raise StartupError(f"{corner.name} {temp:g} C: {err}") from err


def ramp(spec: Spec, record: Record, cells: Path, bare_cells: Path, folder: Path, corner, temp: float) -> Ramp:
    """The power-up bench at one point on both netlists; with the device, the tail and the pull-downs are saved too."""
    folder = Path(folder)
    tail = dict(netlist.devices(record)[1])["xin.xmt"]
    device = _ramp_run(spec, record, cells, folder / "device", corner, temp, (tail, *PULLDOWN_PATHS))
    bare = _ramp_run(spec, record, bare_cells, folder / "no_startup", corner, temp, ())

    # Read the tail at the .op and the pull-downs through the ramp
    op = read_plot(folder / "device" / "op.raw", "Operating Point")
    tran = read_plot(folder / "device" / "tran.raw", "Transient Analysis")
    bias = abs(float(op[f"@m.x1.{tail}[id]"][0])) / 2
    if not bias > 0:
        raise StartupError(f"{corner.name} {temp:g} C: the first stage's tail carries no current at the .op")
    pull = np.maximum(*(np.abs(tran[f"@m.x1.{path}[id]"]) for path in PULLDOWN_PATHS))
    if not np.any(pull != 0):
        raise StartupError(f"{corner.name} {temp:g} C: the pull-downs' current is 0 at every point, as ngspice saves a device the netlist does not hold")
    above = np.flatnonzero(pull > CONDUCTS_FRACTION * bias)
    time_us = tran["time"] * 1e6
    span = (float(time_us[above[0]]), float(time_us[above[-1]])) if above.size else (None, None)
    return Ramp(corner.name, temp, device, bare, bias, float(pull.max()), *span)


def ramps(spec: Spec, record: Record, cells: Path, bare_cells: Path, run_dir: Path, jobs: int, progress=print) -> list[Ramp]:
    """The power-up bench at every point of the spec, with the device and without, in spec order."""
    points = spec.points()

    def one(item):
        corner, temp = item
        return ramp(spec, record, cells, bare_cells, Path(run_dir) / f"{corner.name}_{temp:g}" / "ramp", corner, temp)

    return each_point(points, one, jobs, "startup: power-up ramp", progress)


def _figure(outcome: Outcome, name: str) -> float | None:
    return dict(outcome.figures).get(name)


def format_ramps(results: list[Ramp], points: list[Point], run: str) -> str:
    """The power-up bench beside the prediction at each point."""
    predicted = {p.label: p for p in points}
    lines = [
        f"Power-up ramp beside the prediction (run: {run})",
        "",
        "| Point | startup_mv with the device | startup_us | startup_mv without | Stays off: predicted, measured "
        "| Pull-down peak (uA) | Peak (% of bias per side) | Conducts: predicted at 0 V, measured | Above 1 % from, to (us) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for r in results:
        p = predicted[r.label]
        with_mv, bare_mv = _figure(r.device, "startup_mv"), _figure(r.bare, "startup_mv")
        started = _figure(r.device, "startup_us")
        measured_off = "no figure" if bare_mv is None else _yes(bare_mv > STAYS_OFF_V * 1e3)
        span = "never" if r.pull_from_us is None else f"{r.pull_from_us:.1f}, {r.pull_to_us:.1f}"
        lines.append(
            f"| {r.label} | {'none' if with_mv is None else f'{with_mv:.2f}'} | {'none' if started is None else f'{started:.1f}'} "
            f"| {'none' if bare_mv is None else f'{bare_mv:.1f}'} | {_yes(stays_off(p))}, {measured_off} "
            f"| {r.pull_peak_a * 1e6:.2f} | {r.pull_peak_a / r.bias_a:.1%} | {_yes(conducts(p))}, {_yes(r.conducts)} | {span} |"
        )
    return "\n".join(lines)
