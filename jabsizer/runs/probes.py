"""Loop probes of classab_amp"""

import cmath
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from jabsizer import ngspice
from jabsizer.decks import render
from jabsizer.measure.gates import CM_BUDGET_V
from jabsizer.measure.loop import LoopMargin, loop_margin, read_loop
from jabsizer.netlist import TOP, TOP_BLOCKS
from jabsizer.record import Record
from jabsizer.runs import op
from jabsizer.spec import Corner, Spec

# The differential sweep starts at 1 Hz, where the 1 GOhm paths hold the feedback factor at
# 1, so its first point is the open-loop gain. At 10 Hz the amplifier's input capacitance
# beside Cs had already turned the loop gain by 9.7 deg (tt, 27 C). A first point more than
# DM_FLAT_DEG from 0 deg gives no figure.
DM_START_HZ = 1
DM_FLAT_DEG = 5
# The CM loop's least margin; the spec file holds no row for it.
CM_LEAST_MARGIN_DEG = 50
# The CM probe's frequency sweep, points a decade.  It starts above the corner of the
# 1 GOhm paths across Cf, below which the summing nodes' common mode follows the output's
# and closes a second, slow common-mode loop through the input pair's tail.
PROBE_START_HZ = 10e3
PROBE_STOP_HZ = 10e9
PROBE_POINTS = 40


@dataclass(frozen=True)
class ProbePoint:
    corner: str
    temp: float
    cm: LoopMargin | None
    dm: LoopMargin | None
    failures: tuple[str, ...]  # why a probe printed no figure

    @property
    def label(self) -> str:
        return f"{self.corner} {self.temp:g} C"


def _sweep(spec: Spec) -> dict:
    return {
        "cs": spec.cs_f,
        "cf": spec.cf_f,
        "cload": spec.cload_f,
        "points": PROBE_POINTS,
        "stop": PROBE_STOP_HZ,
    }


def cm_deck(bench: dict, spec: Spec, nodeset: list, blocks=TOP_BLOCKS) -> str:
    """The CM probe's deck: the blocks of `bench["cells"]` wired as classab_amp, broken at vctrl."""
    return render("cm_probe.sp.j2", **bench, **_sweep(spec), blocks=blocks, nodeset=nodeset, start=PROBE_START_HZ)


def dm_deck(bench: dict, spec: Spec, amplifier: Path, nodeset: list) -> str:
    """The differential probe's deck around the subcircuit classab_amp of the file `amplifier`."""
    return render("dm_probe.sp.j2", **bench, **_sweep(spec), amplifier=Path(amplifier).resolve(), nodeset=nodeset, start=DM_START_HZ)


def measure(text: str, folder: Path, flat_deg: float | None = None) -> LoopMargin:
    """One probe's margin; a probe whose operating point is not the amplifier's own fails.

    With `flat_deg`, the loop gain's phase at the first frequency must lie within that many
    degrees of zero, so that its magnitude there is the gain at DC.
    """
    folder = Path(folder)
    (folder / "loop.txt").unlink(missing_ok=True)
    log = ngspice.run(text, folder)
    cm_dev = ngspice.read_prints(log, ["cm_dev"])["cm_dev"]
    if abs(cm_dev) > CM_BUDGET_V:
        raise ngspice.SimError(f"the probe's operating point is {cm_dev * 1e3:+.1f} mV from vcm, not the amplifier's own")
    freqs, loop = read_loop(folder / "loop.txt")
    margin = loop_margin(freqs, loop)
    phase = math.degrees(cmath.phase(loop[0]))
    if flat_deg is not None and abs(phase) > flat_deg:
        raise ngspice.SimError(f"the loop gain's phase at {freqs[0]:g} Hz is {phase:.1f} deg, more than {flat_deg:g} deg from 0")
    return margin


def _seeds(nodes: dict[str, float]) -> tuple[list, list]:
    """Both probes' .nodeset lists from the op deck's node voltages."""

    def node(name):
        if name not in nodes:
            raise ngspice.SimError(f"the operating point printed no node {name}")
        return nodes[name]

    shared = [(name, value) for name, value in nodes.items() if name.startswith("x1.")]
    shared += [("sp", node("inp")), ("sn", node("inn")), ("outp", node("outp")), ("outn", node("outn"))]
    cm = shared + [("x1.vcl", node("x1.vctrl"))]
    dm = shared + [("amp_outp", node("outp")), ("amp_outn", node("outn"))]
    return cm, dm


def probe(spec: Spec, record: Record, cells: Path, run_dir: Path, corner: Corner, temp: float, loops=("CM", "DM")) -> ProbePoint:
    """The loops' margins at one point, each probe seeded from the point's own `.op`."""
    name = f"{corner.name}_{temp:g}"
    run_dir = Path(run_dir)

    # Find the operating point
    op_folder = run_dir / f"op_{name}"
    try:
        _, nodes = op.settled(spec, record, cells, op_folder, corner, temp, progress=lambda line: None)
        cm_seeds, dm_seeds = _seeds(nodes)
    except (ngspice.SimError, OSError) as err:
        return ProbePoint(corner.name, temp, None, None, (f"operating point: {err}",))

    # Probe the loops from it
    bench = op.bench_values(spec, record, cells, corner, temp)
    decks = {
        "CM": (cm_deck(bench, spec, cm_seeds), run_dir / f"cm_probe_{name}", None),
        "DM": (dm_deck(bench, spec, Path(cells) / f"{TOP}.spice", dm_seeds), run_dir / f"dm_probe_{name}", DM_FLAT_DEG),
    }
    margins, failures = {}, []
    for kind in loops:
        text, folder, flat_deg = decks[kind]
        try:
            margins[kind] = measure(text, folder, flat_deg)
        except ngspice.SimError as err:
            failures.append(f"{kind} probe: {err}")
    return ProbePoint(corner.name, temp, margins.get("CM"), margins.get("DM"), tuple(failures))


def run(spec: Spec, record: Record, cells: Path, run_dir: Path, jobs: int, progress=print) -> list[ProbePoint]:
    """Both loops' margins at every corner and temperature of the spec, in spec order."""
    points = spec.points()
    found = []
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        for point in pool.map(lambda item: probe(spec, record, cells, run_dir, *item), points):
            found.append(point)
            progress(f"probe: {len(found)} of {len(points)} points ({point.label})")
    return found


def _db(gain: float) -> float:
    return 20 * math.log10(gain)


def misses(points: list[ProbePoint], spec: Spec) -> list[str]:
    """Every probe that printed no figure, and every margin or gain under its least."""
    gain_row, margin_row = spec.row("dc_gain"), spec.row("phase_margin")
    wrong = []
    for p in points:
        wrong += [f"{p.label}: {failure}" for failure in p.failures]
        if p.cm is not None and p.cm.margin_deg < CM_LEAST_MARGIN_DEG:
            wrong.append(f"{p.label}: CM margin {p.cm.margin_deg:.1f} deg (least {CM_LEAST_MARGIN_DEG} deg)")
        if p.dm is None:
            continue
        if margin_row.min is not None and p.dm.margin_deg < margin_row.min:
            wrong.append(f"{p.label}: differential margin {p.dm.margin_deg:.1f} deg (least {margin_row.min:g} deg)")
        if gain_row.min is not None and _db(p.dm.dc_gain) < gain_row.min:
            wrong.append(f"{p.label}: differential loop gain at {DM_START_HZ:g} Hz {_db(p.dm.dc_gain):.1f} dB (least {gain_row.min:g} dB)")
    return wrong


def _figures(margin: LoopMargin | None, gain: str) -> list[str]:
    if margin is None:
        return ["no figure"] * 4
    return [gain, f"{margin.crossover_hz / 1e6:.1f}", f"{margin.margin_deg:.1f}", str(margin.crossings)]


def format_points(points: list[ProbePoint]) -> str:
    lines = [
        f"| Point | CM loop gain at {PROBE_START_HZ / 1e3:g} kHz | CM crossover (MHz) | CM margin (deg) | CM crossings "
        f"| DM loop gain at {DM_START_HZ:g} Hz (dB) | DM crossover (MHz) | DM margin (deg) | DM crossings |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for p in points:
        cm = _figures(p.cm, f"{p.cm.dc_gain:.0f}" if p.cm else "")
        dm = _figures(p.dm, f"{_db(p.dm.dc_gain):.1f}" if p.dm else "")
        lines.append(f"| {p.label} | " + " | ".join(cm + dm) + " |")
    return "\n".join(lines)


def cm_probe(spec: Spec, record: Record, cells: Path, run_dir: Path, corner_name: str = "tt", temp: float = 27) -> LoopMargin:
    """The common-mode loop's margin at one point, broken at vctrl."""
    corner = next(c for c in spec.corners if c.name == corner_name)
    point = probe(spec, record, cells, run_dir, corner, temp, loops=("CM",))
    if point.cm is None:
        raise ngspice.SimError("; ".join(point.failures))
    return point.cm
