"""Operating point of classab_amp"""

import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from jabsizer import ngspice
from jabsizer.decks import render
from jabsizer.measure import oppoint
from jabsizer.measure.gates import CM_BUDGET_V, SUPPLY_MARGIN_V
from jabsizer.netlist import devices
from jabsizer.record import Record
from jabsizer.spec import Spec

LEAST_MARGIN_V = 0.050
FRACTION_MARGIN = 0.05
# Ip's place against the level plan's, as the plan's own bench is held to it.
FRACTION_AGREEMENT = 0.06


FIGURES = {
    "outp": "v(outp)",
    "outn": "v(outn)",
    "cm_dev": "cm_dev",
    "iq_total": "iq_total",
    "vctrl": "v(x1.vctrl)",
    "startup_gate": "v(x1.xstart.on)",
}


def bench_values(spec: Spec, record: Record, cells: Path, corner, temp: float) -> dict:
    """What every deck of the amplifier takes: the corner's cards, the cells and the supplies."""
    return {
        "corner": corner.name,
        "temp": temp,
        "model_lines": record.kit.model_lines(corner.process, corner.res),
        "cells": Path(cells).resolve(),
        "vdd": spec.vdd_v,
        "vcm": spec.vcm_v,
        "ibias": spec.ibias_a,
        "input_cm": spec.input_cm_v,
    }


def deck(spec: Spec, record: Record, cells: Path, corner, temp: float, nodes: bool = False, nodeset=None) -> str:
    signal, sinks = devices(record)
    return render(
        "op.sp.j2",
        **bench_values(spec, record, cells, corner, temp),
        res=corner.res,
        figures=list(FIGURES.items()),
        devices=signal + sinks,
        nodes=nodes,
        nodeset=nodeset or [],
    )


# An operating point whose output common mode lies this far from vcm is taken for a wrong
# branch of the DC solution (ff 85 C once ended with both outputs at the supply), and rerun.
WRONG_BRANCH_V = 0.1
TOP_NETS = ("inp", "inn", "outp", "outn", "vcm", "ibias", "vdd")


def wrong_branch(nodes: dict, spec: Spec) -> str | None:
    # Judge node voltages only; `print all` also lists the deck's own vectors.
    voltages = {n: v for n, v in nodes.items() if n.startswith("x1.") or n in TOP_NETS}
    outside = [n for n, v in voltages.items() if not -SUPPLY_MARGIN_V <= v <= spec.vdd_v + SUPPLY_MARGIN_V]
    if outside:
        return f"node {outside[0]} at {nodes[outside[0]]:+.3f} V lies outside the supplies"
    for name in ("outp", "outn"):
        if name not in nodes:
            raise ngspice.SimError(f"the operating point printed no node {name}")
    cm = (nodes["outp"] + nodes["outn"]) / 2 - spec.vcm_v
    if abs(cm) > WRONG_BRANCH_V:
        return f"output common mode {cm * 1e3:+.0f} mV from vcm"
    return None


def typical_point(spec: Spec):
    """The corner and temperature whose nodes restart an `.op` found on a wrong branch: tt, nearest 27 C."""
    typical = next((c for c in spec.corners if c.process == "tt"), spec.corners[0])
    return typical, min(spec.temps_c, key=lambda t: abs(t - 27))


def settle(spec: Spec, corner, temp: float, folder: Path, make_deck, seed=None) -> tuple[str, dict, str | None]:
    """One point's `.op` log and nodes, and on a wrong branch the rerun that replaced it.

    `make_deck(corner, temp, nodeset)` writes the deck. The rerun starts from `seed`, a pair of
    its origin and its nodes, or else from the nodes of the typical point.
    """
    folder = Path(folder)
    (folder / "nodes.txt").unlink(missing_ok=True)
    log = ngspice.run(make_deck(corner, temp, None), folder)
    nodes = read_nodes((folder / "nodes.txt").read_text())
    wrong = wrong_branch(nodes, spec)
    if wrong is None:
        return log, nodes, None

    # Seed from the typical point, unless this is that point
    if seed is None:
        typical, seed_temp = typical_point(spec)
        if (typical.name, seed_temp) == (corner.name, temp):
            raise ngspice.SimError(f"{corner.name} {temp:g} C: the operating point is on a wrong branch, undecided: {wrong}")
        seed_folder = folder / "seed"
        (seed_folder / "nodes.txt").unlink(missing_ok=True)
        ngspice.run(make_deck(typical, seed_temp, None), seed_folder)
        seed = (f"the nodes of {typical.name} {seed_temp:g} C", read_nodes((seed_folder / "nodes.txt").read_text()))
    origin, seed_nodes = seed
    nodeset = [(n, v) for n, v in seed_nodes.items() if n.startswith("x1.") or n in ("outp", "outn", "sp", "sn")]

    # Rerun from the seed
    (folder / "nodes.txt").unlink(missing_ok=True)
    log = ngspice.run(make_deck(corner, temp, nodeset), folder)
    nodes = read_nodes((folder / "nodes.txt").read_text())
    again = wrong_branch(nodes, spec)
    if again is not None:
        raise ngspice.SimError(f"{corner.name} {temp:g} C: the operating point is on a wrong branch from either start, undecided: {again}")
    return log, nodes, f"{wrong}; rerun from {origin}"


def settled(spec: Spec, record: Record, cells: Path, folder: Path, corner, temp: float, progress=print) -> tuple[str, dict]:
    """The log and node voltages of one point's `.op`, rerun from the typical point's nodes on a wrong branch."""

    def make_deck(at_corner, at_temp, nodeset):
        return deck(spec, record, cells, at_corner, at_temp, nodes=True, nodeset=nodeset)

    log, nodes, rerun = settle(spec, corner, temp, folder, make_deck)
    if rerun:
        progress(f"op: {corner.name} {temp:g} C: {rerun}")
    return log, nodes


@dataclass(frozen=True)
class OpPoint:
    corner: str
    temp: float
    figures: dict
    signal: dict  # label -> DevicePoint
    sinks: dict
    ip_fraction: tuple[float, float]  # each side's Ip over Ip,max

    @property
    def label(self) -> str:
        return f"{self.corner} {self.temp:g} C"

    @property
    def output_current(self) -> tuple[float, float]:
        return abs(self.signal["xoutp.xmp"].current), abs(self.signal["xoutn.xmp"].current)


def read(log: str, record: Record, corner: str, temp: float) -> OpPoint:
    """One point's figures and devices from its log; a missing or unparsed line fails."""
    signal, sinks = devices(record)
    figures = ngspice.read_prints(log, list(FIGURES))
    signal_points = oppoint.read_devices(log, [label for label, _ in signal])
    sink_points = oppoint.read_devices(log, [label for label, _ in sinks])
    ip_max = record.levels.ip_max
    fraction = tuple(abs(signal_points[f"xls{side}.xmp"].current) / ip_max for side in ("p", "n"))
    return OpPoint(corner, temp, figures, signal_points, sink_points, fraction)


def run(spec: Spec, record: Record, cells: Path, run_dir: Path, jobs: int, progress=print) -> list[OpPoint]:
    """The operating point at every corner and temperature of the spec, in spec order."""
    points = spec.points()

    def one(item):
        corner, temp = item
        folder = Path(run_dir) / f"{corner.name}_{temp:g}"
        log, _ = settled(spec, record, cells, folder, corner, temp, progress)
        return read(log, record, corner.name, temp)

    return each_point(points, one, jobs, "op:", progress)


def each_point(points: list, one, jobs: int, what: str, progress=print) -> list:
    """`one` at every point, `jobs` at a time, in the points' order; each result has a label."""
    found = []
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        for result in pool.map(one, points):
            found.append(result)
            progress(f"{what} {len(found)} of {len(points)} points ({result.label})")
    return found


def misses(points: list[OpPoint], planned: dict | None = None) -> list[str]:
    """Every figure of the operating point outside its bound, worst saturation first."""
    wrong = []
    for p in points:
        if abs(p.figures["cm_dev"]) > CM_BUDGET_V:
            wrong.append(f"{p.label}: output common mode {p.figures['cm_dev'] * 1e3:+.1f} mV from vcm (budget {CM_BUDGET_V * 1e3:.0f} mV)")
        for side, fraction in zip("pn", p.ip_fraction):
            if not FRACTION_MARGIN <= fraction <= 1 - FRACTION_MARGIN:
                wrong.append(f"{p.label}: Ip of side {side} at {fraction:.0%} of its range")
            if planned is not None:
                low, high = sorted(planned[(p.corner, p.temp)])
                if not low - FRACTION_AGREEMENT <= fraction <= high + FRACTION_AGREEMENT:
                    wrong.append(f"{p.label}: Ip of side {side} at {fraction:.0%}, the level plan put it at {low:.0%} to {high:.0%}")
    saturation = oppoint.saturation_misses({p.label: p.signal for p in points}, LEAST_MARGIN_V)
    wrong += [f"{m.point}: {m.label} at {m.margin * 1e3:.0f} mV past VDSAT (least {LEAST_MARGIN_V * 1e3:.0f} mV)" for m in saturation]
    return wrong


def format_points(points: list[OpPoint], planned: dict | None = None) -> str:
    lines = [
        "| Point | Output CM less vcm (mV) | Ip, p and n side (% of range) | Ip planned (%, R high to low) | Output stage (uA, p and n side) | Iq total (mA) | Least signal-path margin (mV) | Least sink margin (mV) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for p in points:
        least = oppoint.worst({p.label: p.signal})
        sink = oppoint.worst({p.label: p.sinks})
        plan = planned.get((p.corner, p.temp)) if planned else None
        plan_text = f"{plan[0]:.0%} to {plan[1]:.0%}" if plan else "not run"
        lines.append(
            f"| {p.label} | {p.figures['cm_dev'] * 1e3:+.1f} | {p.ip_fraction[0]:.0%}, {p.ip_fraction[1]:.0%} | {plan_text} | "
            f"{p.output_current[0] * 1e6:.1f}, {p.output_current[1] * 1e6:.1f} | {p.figures['iq_total'] * 1e3:.3f} | "
            f"{least.margin * 1e3:.0f} ({least.label}) | {sink.margin * 1e3:.0f} ({sink.label}) |"
        )
    return "\n".join(lines)


_NODE = re.compile(r"^\s*([\w.#]+)\s*=\s*(\S+)\s*$")


def read_nodes(text: str) -> dict[str, float]:
    """Node voltages from ngspice's `print all` of an operating point; branch currents left out."""
    nodes = {}
    for line in text.splitlines():
        found = _NODE.match(line)
        if found and "#" not in found.group(1):
            nodes[found.group(1)] = float(found.group(2))
    if not nodes:
        raise ngspice.SimError("the operating point printed no node voltages")
    return nodes
