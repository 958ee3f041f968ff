"""Runs of the loop bench"""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from jabsizer import ngspice
from jabsizer.measure.gates import BenchError, Outcome
from jabsizer.measure.loop import post
from jabsizer.runs.benches import direct_deck
from jabsizer.spec import Spec


def run_deck(text: str, folder: Path) -> Outcome:
    """One run of a loop deck and its figures."""
    ngspice.run(text, folder)
    return post(folder)


def run_points(spec: Spec, record, deck_text: str, cells: Path, runs: Path, jobs: int, what: str, show, progress=print, run_one=None) -> dict:
    """The loop deck on `cells` at every point of the spec, `jobs` at a time.

    Each point (corner, temp) maps to its Outcome, or to why the run gave none; `show`
    words an Outcome for the progress line.
    """
    run_one = run_one or run_deck
    points = spec.points()

    def one(item):
        corner, temp = item
        folder = Path(runs) / f"{corner.name}_{temp:g}"
        text = direct_deck(deck_text, record.kit.model_lines(corner.process, corner.res), temp, spec.vdd_v, cells)
        progress(f"{what}: loop at {corner.name} {temp:g} C in {folder}")
        try:
            return (corner.name, temp), run_one(text, folder)
        except (ngspice.SimError, BenchError) as err:
            return (corner.name, temp), str(err)

    found = {}
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        for point, result in pool.map(one, points):
            found[point] = result
            shown = result if isinstance(result, str) else show(result)
            progress(f"{what}: {len(found)} of {len(points)} points ({point[0]} {point[1]:g} C): {shown}")
    return found
