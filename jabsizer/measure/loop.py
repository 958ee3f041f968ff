"""Loop gain figures"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from jabsizer import ngspice
from jabsizer.measure.gates import CM_BUDGET_V, BenchError, Outcome, outside_supplies, read_plot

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


class MeasureError(ngspice.SimError):
    """A loop gain that cannot be read or gives no margin."""


@dataclass(frozen=True)
class LoopMargin:
    dc_gain: float
    crossover_hz: float
    margin_deg: float
    crossings: int


def _crossings(freqs, values) -> list[tuple[int, float, float, bool]]:
    """Each passage of |values| through 1: the sample before it, the share of the step to it,
    its frequency interpolated in log frequency, and whether |values| falls there."""
    magnitude = np.log(np.abs(np.asarray(values)))
    found = []
    for k in range(len(freqs) - 1):
        low, high = magnitude[k], magnitude[k + 1]
        if (low >= 0 > high) or (low < 0 <= high):
            share = float(low / (low - high))
            frequency = math.exp(math.log(freqs[k]) + share * (math.log(freqs[k + 1]) - math.log(freqs[k])))
            found.append((k, share, frequency, bool(low >= 0)))
    return found


def loop_margin(freqs, loop) -> LoopMargin:
    """The least phase margin over every unity crossing of a sampled loop gain.

    The phase is unwrapped from the lowest frequency, where it must lie within 45 deg of
    zero (a loop of negative feedback); a loop that never crosses unity has no margin.
    """
    freqs = np.asarray(freqs, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if len(freqs) < 2 or len(freqs) != len(loop) or not np.all(np.diff(freqs) > 0):
        raise MeasureError("the loop gain needs two or more rising frequencies, one value each")
    if not np.all(np.isfinite(loop)):
        raise MeasureError("the loop gain holds a value that is not finite")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > 45:
        raise MeasureError(f"the loop gain's phase at {freqs[0]:g} Hz is {phase[0]:.0f} deg, not near 0")
    found = [(180 + phase[k] + share * (phase[k + 1] - phase[k]), frequency) for k, share, frequency, _ in _crossings(freqs, loop)]
    if not found:
        raise MeasureError("the loop gain never crosses unity in the sweep")
    margin, frequency = min(found)
    return LoopMargin(float(abs(loop[0])), frequency, float(margin), len(found))


def read_loop(path: Path) -> tuple[list[float], list[complex]]:
    """Frequencies and loop gain from the probe's wrdata file (frequency, real, imaginary)."""
    freqs, loop = [], []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or not re.match(r"^[-+0-9.]", words[0]):
            continue
        if len(words) != 3:
            raise MeasureError(f"{path}: unreadable line {line.strip()!r}")
        freqs.append(float(words[0]))
        loop.append(complex(float(words[1]), float(words[2])))
    return freqs, loop


@dataclass(frozen=True)
class Sweep:
    freqs: np.ndarray
    loop: np.ndarray  # T, complex
    beta: np.ndarray  # feedback factor, complex

    @property
    def open_loop(self) -> np.ndarray:
        return self.loop / self.beta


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
    return [(frequency, falls) for _, _, frequency, falls in _crossings(freqs, values)]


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
        margin = loop_margin(sweep.freqs, sweep.loop)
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
        op = read_plot(folder / "op.raw", "Operating Point")
    except ngspice.SimError as err:
        raise BenchError(str(err)) from err
    missing = [name for name in ("v(vdd)", "v(vcm)", "v(outp)", "v(outn)") if name not in op.variables]
    if missing:
        raise BenchError(f"{folder / 'op.raw'}: no vector {', '.join(missing)}")
    sweep = read_sweep(folder / LOOP_FILE)

    # Check the operating point inside the supplies and on the amplifier's own branch
    reason = outside_supplies(op, np.arange(1))
    if reason is None:
        common = (float(op["v(outp)"][0]) + float(op["v(outn)"][0])) / 2 - float(op["v(vcm)"][0])
        if abs(common) > CM_BUDGET_V:
            reason = f"the output common mode is {common * 1e3:+.1f} mV from vcm at the .op, beyond {CM_BUDGET_V * 1e3:g} mV"
    if reason:
        return Outcome(notes=[f"loop: nothing printed: {reason}"])
    return figures(sweep)
