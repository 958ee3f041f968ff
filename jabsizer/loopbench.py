"""Loop-gain bench"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from jabsizer import benchpost, ngspice
from jabsizer.amp import operating
from jabsizer.benchpost import BenchError, Outcome
from jabsizer.decks import render
from jabsizer.spec import Spec

LOOP_FILE = "loop.txt"
COLUMNS = ("frequency", "t_re", "t_im", "beta_re", "beta_im")
# The sweep starts at 1 Hz because at 10 Hz the amplifier's input capacitance has
# already turned the loop phase by about 10 deg.
START_HZ = 1
STOP_HZ = 10e9
POINTS_PER_DECADE = 40
GAIN_HZ = 10
# The unwrapped phase at the first point must lie this close to 0 deg for a margin.
FLAT_DEG = 5
NODESET = ("sp", "sn", "outp", "outn", "amp_outp", "amp_outn")
CM_LIMIT_V = operating.CM_BUDGET_V


@dataclass(frozen=True)
class Sweep:
    freqs: np.ndarray
    loop: np.ndarray  # T, complex
    beta: np.ndarray  # feedback factor, complex

    @property
    def open_loop(self) -> np.ndarray:
        return self.loop / self.beta


def deck(spec: Spec, command: str) -> str:
    """The loop bench's deck; signoff supplies its models, temperature, vdd and cells."""
    return render(
        "loop.sp.j2",
        command=command,
        spec=spec,
        nodeset=NODESET,
        points=POINTS_PER_DECADE,
        start=START_HZ,
        stop=STOP_HZ,
        file=LOOP_FILE,
    )


def read_sweep(path: Path) -> Sweep:
    """Frequency, T and beta from the bench's wrdata file; anything unreadable fails."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as err:
        raise BenchError(f"{path}: cannot read: {err.strerror}") from err
    if not lines:
        raise BenchError(f"{path}: empty")

    # Find the columns by their names
    names = lines[0].split()
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise BenchError(f"{path}: no column {', '.join(missing)} (the first line holds {' '.join(names)!r})")
    where = [names.index(name) for name in COLUMNS]

    # Read every line after the names
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(names):
            raise BenchError(f"{path}: line {number} holds {len(words)} fields, not {len(names)}: {line.strip()!r}")
        try:
            values = [float(words[k]) for k in where]
        except ValueError:
            raise BenchError(f"{path}: line {number} is not numbers: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path}: line {number} holds a value that is not finite: {line.strip()!r}")
        rows.append(values)
    if len(rows) < 2:
        raise BenchError(f"{path}: {len(rows)} points, fewer than 2")
    data = np.array(rows)
    freqs = data[:, 0]
    if not np.all(freqs > 0) or not np.all(np.diff(freqs) > 0):
        raise BenchError(f"{path}: the frequencies do not rise from above 0 Hz")
    loop = data[:, 1] + 1j * data[:, 2]
    beta = data[:, 3] + 1j * data[:, 4]
    if not np.all(loop != 0) or not np.all(beta != 0):
        raise BenchError(f"{path}: T or beta is 0 at some frequency")
    return Sweep(freqs, loop, beta)


def magnitude_at(freqs: np.ndarray, values: np.ndarray, frequency: float) -> float | None:
    """|values| at `frequency`, interpolated in log magnitude over log frequency; None outside the sweep."""
    if not freqs[0] <= frequency <= freqs[-1]:
        return None
    return float(np.exp(np.interp(math.log(frequency), np.log(freqs), np.log(np.abs(values)))))


def unity_crossings(freqs: np.ndarray, values: np.ndarray) -> list[tuple[float, bool]]:
    """Each frequency at which |values| passes through 1, interpolated in log frequency, and whether it falls."""
    return [(frequency, falls) for _, _, frequency, falls in operating.unity_crossings(freqs, values)]


def figures(sweep: Sweep) -> Outcome:
    """The loop's figures from a sweep whose operating point passed its gates."""
    outcome = Outcome()
    open_loop = sweep.open_loop

    # Read the open-loop gain at 10 Hz
    gain = magnitude_at(sweep.freqs, open_loop, GAIN_HZ)
    if gain is None:
        raise BenchError(f"the sweep ({sweep.freqs[0]:g} to {sweep.freqs[-1]:g} Hz) does not hold {GAIN_HZ:g} Hz")
    outcome.figures.append(("dc_gain_db", 20 * math.log10(gain)))

    # Find the least margin over the loop's crossings
    crossings = len(unity_crossings(sweep.freqs, sweep.loop))
    first_deg = math.degrees(np.angle(sweep.loop[0]))
    fc = None
    if crossings == 0:
        outcome.notes.append("loop: no pm_deg, fc_hz or gbw_hz: the loop gain never crosses unity in the sweep")
    elif abs(first_deg) > FLAT_DEG:
        outcome.notes.append(
            f"loop: no pm_deg, fc_hz or gbw_hz: the loop phase at {sweep.freqs[0]:g} Hz is {first_deg:.2f} deg, more than {FLAT_DEG:g} deg from 0"
        )
    else:
        margin = operating.loop_margin(sweep.freqs, sweep.loop)
        fc = margin.crossover_hz
        outcome.figures += [("pm_deg", margin.margin_deg), ("fc_hz", fc)]
    outcome.figures.append(("loop_crossings", float(crossings)))

    # Find where the open-loop gain last falls through 1
    passes = unity_crossings(sweep.freqs, open_loop)
    falls = [frequency for frequency, falling in passes if falling]
    if not falls:
        outcome.notes.append("loop: no ugf_hz: the open-loop gain never falls through 1 in the sweep")
    else:
        if len(passes) > 1:
            outcome.notes.append(f"loop: the open-loop gain passes 1 at {len(passes)} frequencies; ugf_hz is the highest fall")
        outcome.figures.append(("ugf_hz", falls[-1]))

    # Read |A| x f a decade below the crossover
    if fc is not None:
        below = magnitude_at(sweep.freqs, open_loop, fc / 10)
        if below is None:
            outcome.notes.append(f"loop: no gbw_hz: {fc / 10:g} Hz lies below the sweep")
        else:
            outcome.figures.append(("gbw_hz", below * fc / 10))
    return outcome


def post(folder: Path) -> Outcome:
    """The figures of one run of the loop bench in `folder`, from its op.raw and wrdata file."""
    folder = Path(folder)
    try:
        op = benchpost.read_plot(folder / "op.raw", "Operating Point")
    except ngspice.SimError as err:
        raise BenchError(str(err)) from err
    missing = [name for name in ("v(vdd)", "v(vcm)", "v(outp)", "v(outn)") if name not in op.variables]
    if missing:
        raise BenchError(f"{folder / 'op.raw'}: no vector {', '.join(missing)}")
    sweep = read_sweep(folder / LOOP_FILE)

    # Check the operating point inside the supplies and on the amplifier's own branch
    reason = benchpost.outside_supplies(op, np.arange(1))
    if reason is None:
        common = (float(op["v(outp)"][0]) + float(op["v(outn)"][0])) / 2 - float(op["v(vcm)"][0])
        if abs(common) > CM_LIMIT_V:
            reason = f"the output common mode is {common * 1e3:+.1f} mV from vcm at the .op, beyond {CM_LIMIT_V * 1e3:g} mV"
    if reason:
        return Outcome(notes=[f"loop: nothing printed: {reason}"])
    return figures(sweep)


def run_deck(text: str, folder: Path) -> Outcome:
    """One run of a loop deck and its figures."""
    ngspice.run(text, folder)
    return post(folder)


def run_points(spec: Spec, record, deck_text: str, cells: Path, runs: Path, jobs: int, what: str, show, progress=print, run_one=None) -> dict:
    """The loop deck on `cells` at every point of the spec, `jobs` at a time.

    Each point (corner, temp) maps to its Outcome, or to why the run gave none; `show`
    words an Outcome for the progress line.
    """
    from concurrent.futures import ThreadPoolExecutor

    from jabsizer import benches

    run_one = run_one or run_deck
    points = spec.points()

    def one(item):
        corner, temp = item
        folder = Path(runs) / f"{corner.name}_{temp:g}"
        text = benches.direct_deck(deck_text, record.kit.model_lines(corner.process, corner.res), temp, spec.vdd_v, cells)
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
