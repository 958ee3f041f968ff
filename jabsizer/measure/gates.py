"""Bench gates"""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from jabsizer import ngspice
from jabsizer.ngspice import Plot

# The output common mode's budget against vcm, and how far a node may lie past the supplies.
CM_BUDGET_V = 0.020
SUPPLY_MARGIN_V = 0.1


class BenchError(Exception):
    """A bench run whose files cannot give a decided result."""


@dataclass
class Outcome:
    """The figures a run prints, in order, and why any were withheld."""

    figures: list[tuple[str, float]] = field(default_factory=list)
    notes: list[str] = field(default_factory=list)

    def lines(self) -> list[str]:
        return self.notes + [f"{name} = {value:.6g}" for name, value in self.figures]


def read_plot(path: Path, name: str) -> Plot:
    plots = [plot for plot in ngspice.read_raw(path) if plot.name == name]
    if len(plots) != 1:
        raise BenchError(f"{path}: holds {len(plots)} plots named {name!r}, not one")
    return plots[0]


def outside_supplies(plot: Plot, rows: np.ndarray) -> str | None:
    """The node farthest outside 0 V to vdd by more than the margin at `rows`, described; None if none is."""
    vdd = plot["v(vdd)"][rows]
    worst = None
    for name in plot.variables:
        if not name.startswith("v("):
            continue
        values = plot[name][rows]
        excess = np.maximum(-values, values - vdd)
        at = int(np.argmax(excess))
        if excess[at] > SUPPLY_MARGIN_V and (worst is None or excess[at] > worst[0]):
            worst = (excess[at], name, values[at], at)
    if worst is None:
        return None
    _, name, value, at = worst
    where = f" at {plot['time'][rows][at] * 1e9:.0f} ns" if "time" in plot.variables else ""
    return f"{name} is {value:.3f} V{where}, outside 0 V to vdd by more than {SUPPLY_MARGIN_V} V"
