"""Poly resistor tables"""

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from jabsizer import ngspice
from jabsizer.decks import render
from jabsizer.kit import Kit

SHORT_UM = 10.0
LONG_UM = 50.0


class ResistorError(Exception):
    """The resistors cannot be measured at the temperatures asked."""


@dataclass(frozen=True)
class Resistors:
    """Poly resistors from the kit: R = head + per_um * l at 27 C, typical, and the factor at each corner."""

    head_ohm: dict  # by resistor kind
    per_um_ohm: dict
    factor: dict  # (kind, res corner, temp) -> R / R(typ, 27 C)

    def length_um(self, kind: str, ohm: float) -> float:
        return round((ohm - self.head_ohm[kind]) / self.per_um_ohm[kind], 2)

    def value(self, kind: str, ohm: float, res: str, temp: float) -> float:
        """A resistor drawn for `ohm` at typical, 27 C, at another corner and temperature."""
        return ohm * self.factor[(kind, res, temp)]


def _whole_degrees(temp: float) -> int:
    if not float(temp).is_integer():
        raise ResistorError(f"temperature {temp} C is not a temperature of the tables")
    return int(temp)


def measure(kit: Kit, kinds: dict, temps, run_dir: Path, jobs: int) -> Resistors:
    """Each resistor kind, (model, width in um) by name, at two lengths, three resistor corners and every temperature."""
    resistors = [{"name": name, "model": kit.resistor(model), "w_um": w} for name, (model, w) in kinds.items()]

    def run(res: str) -> dict:
        deck = render(
            "resistor_corners.sp.j2",
            res=res,
            model_lines=kit.model_lines("tt", res),
            resistors=resistors,
            temps=list(temps),
            short_um=SHORT_UM,
            long_um=LONG_UM,
        )
        names = [f"{r['name']}_{length}_{t}" for r in resistors for length in ("short", "long") for t in range(len(temps))]
        return ngspice.read_prints(ngspice.run(deck, Path(run_dir) / f"resistors_{res}"), names)

    if 27 not in [_whole_degrees(t) for t in temps]:
        raise ResistorError("the resistors are drawn at 27 C, which is not among the temperatures")
    typical = [_whole_degrees(t) for t in temps].index(27)
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, 3))) as pool:
        values = dict(zip(("typ", "low", "high"), pool.map(run, ("typ", "low", "high"))))
    head, per_um, factor = {}, {}, {}
    for r in resistors:
        short = values["typ"][f"{r['name']}_short_{typical}"]
        long = values["typ"][f"{r['name']}_long_{typical}"]
        per_um[r["name"]] = (long - short) / (LONG_UM - SHORT_UM)
        head[r["name"]] = short - per_um[r["name"]] * SHORT_UM
        for res, found in values.items():
            for index, temp in enumerate(temps):
                factor[(r["name"], res, temp)] = found[f"{r['name']}_long_{index}"] / long
    return Resistors(head, per_um, factor)
