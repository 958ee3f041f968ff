"""Direct runs of the bench decks"""

import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from jabsizer import ngspice
from jabsizer.measure.gates import BenchError, Outcome
from jabsizer.measure.post import post
from jabsizer.record import Record
from jabsizer.spec import Spec


def direct_deck(text: str, model_lines: list[str], temp: float, vdd: float, cells: Path) -> str:
    """A bench deck made runnable by ngspice alone: the cards signoff would supply, after the title."""
    title, _, body = text.partition("\n")
    cards = [
        "* Models, temperature, supply and cells of a direct run",
        *model_lines,
        f".temp {temp:g}",
        f".param vdd={vdd:g}",
        f".include {Path(cells).resolve() / 'classab_amp.spice'}",
    ]
    return "\n".join([title, *cards, body])


@dataclass(frozen=True)
class Run:
    name: str
    seconds: float
    outcome: Outcome


def run(paths: list[Path], spec: Spec, record: Record, cells: Path, run_dir: Path, corner_name: str, temp: float, typical_a: float | None, jobs: int, progress=print) -> list[Run]:
    """Each deck through ngspice at one corner and temperature, then its post-processing."""
    corner = next((c for c in spec.corners if c.name == corner_name), None)
    if corner is None:
        raise BenchError(f"corner {corner_name!r} is not in {spec.path} ({', '.join(c.name for c in spec.corners)})")
    model_lines = record.kit.model_lines(corner.process, corner.res)

    def one(path: Path) -> Run:
        name = path.stem
        folder = Path(run_dir) / f"{name}_{corner.name}_{temp:g}"
        deck = direct_deck(path.read_text(), model_lines, temp, spec.vdd_v, cells)
        progress(f"benches: {name} at {corner.name} {temp:g} C in {folder}")
        start = time.monotonic()
        ngspice.run(deck, folder)
        seconds = time.monotonic() - start
        progress(f"benches: {name} ran in {seconds:.1f} s")
        return Run(name, seconds, post(name, folder, record, typical_a))

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return list(pool.map(one, paths))
