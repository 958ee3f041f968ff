"""Figures of the transient benches"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from jabsizer.measure.gates import CM_BUDGET_V, BenchError, Outcome, outside_supplies, read_plot
from jabsizer.netlist import devices
from jabsizer.ngspice import Plot
from jabsizer.record import Record

# Ip of each side, then each side's output NMOS and PMOS.
DEVICE_LABELS = ("xlsp.xmp", "xlsn.xmp", "xoutp.xmn", "xoutn.xmn", "xoutp.xmp", "xoutn.xmp")
IP_LABELS = {"p": "xlsp.xmp", "n": "xlsn.xmp"}
OUTPUT_LABELS = {"p": "xoutp.xmn", "n": "xoutn.xmn"}

SUPPLY_AGREEMENT = 0.10
IP_RANGE_PCT = (5.0, 95.0)
SETTLE_BAND = 0.01
# The output CM's step against vcm's: outside this, the step did not happen as asked.
STEP_RATIO = (0.5, 1.5)
OP_AGREEMENT = 0.02
CM_LIMIT_MV = CM_BUDGET_V * 1e3
# Supply current, initial and final values are means over this much of the record.
WINDOW_NS = 2500
RESET_THRESHOLD_V = 0.5
# vcm counts as moving between two samples that differ by more than this.
MOVE_V = 1e-6
STEP_COUNT = {"cmstep": 2, "iq_mismatch": 0, "powerup": 0, "step": 0, "op": 0}
# The differential step: its size, how far the measured one may stray, its band and hold.
STEP_V = 0.8
STEP_TOLERANCE = 0.03
STEP_BAND_V = 0.0008
HOLD_NS = 150
# The step and op benches read the supply over this much of the record, at least this long after the reset opens.
SUPPLY_WINDOW_NS = 1000
OPEN_BEFORE_NS = 1000
IQ_AGREEMENT = 0.02
# powerup reads the output CM this long after the reset opens, and counts it started within this band.
OPEN_READ_NS = 1000
STARTED_BAND_V = CM_BUDGET_V
CMFB_NODES = ("v(x1.xcmfb.", "v(x1.vctrl)")


@dataclass(frozen=True)
class Edge:
    time: float
    before: float
    after: float


@dataclass(frozen=True)
class Response:
    step: float  # the measured step, V
    overshoot_pct: float | None  # None when the response does not settle inside the record
    settle_ns: float | None


def device_vector(record: Record, label: str) -> str:
    signal, _ = devices(record)
    return f"@m.x1.{dict(signal)[label]}[id]"


def window_mean(time: np.ndarray, values: np.ndarray, start: float, stop: float) -> float:
    """The time-weighted mean of a waveform between `start` and `stop`."""
    if not time[0] <= start < stop <= time[-1]:
        raise BenchError(f"window {start * 1e9:g} to {stop * 1e9:g} ns lies outside the record ({time[0] * 1e9:g} to {time[-1] * 1e9:g} ns)")
    inside = (time > start) & (time < stop)
    times = np.concatenate([[start], time[inside], [stop]])
    return float(np.trapezoid(np.interp(times, time, values), times) / (stop - start))


def supply_up(tran: Plot) -> int:
    """The first sample at which vdd has reached its final value."""
    vdd = tran["v(vdd)"]
    return int(np.argmax(vdd >= vdd[-1] - 1e-6))


def reset_opened(tran: Plot) -> float:
    """The time at which the reset switches opened."""
    control = tran["v(reset)"]
    low = np.flatnonzero(control < RESET_THRESHOLD_V)
    if not control[0] >= RESET_THRESHOLD_V or low.size == 0:
        raise BenchError("the reset switches were never closed and then opened (v(reset))")
    return float(tran["time"][low[0]])


def moves(time: np.ndarray, values: np.ndarray, after: int) -> list[Edge]:
    """A source's steps from sample `after` on, each from the last sample before it moves to the first after."""
    moving = np.flatnonzero(np.abs(np.diff(values[after:])) > MOVE_V) + after
    edges = []
    for group in np.split(moving, np.flatnonzero(np.diff(moving) > 1) + 1):
        if group.size:
            edges.append(Edge(float(time[group[0]]), float(values[group[0]]), float(values[group[-1] + 1])))
    return edges


def vcm_edges(tran: Plot, after: int) -> list[Edge]:
    return moves(tran["time"], tran["v(vcm)"], after)


def step_response(time: np.ndarray, signal: np.ndarray, edge: float, end: float) -> Response:
    """Overshoot and settling of `signal` after a step at `edge`, the final value read over the window before `end`."""
    window = WINDOW_NS * 1e-9
    initial = window_mean(time, signal, edge - window, edge)
    final = window_mean(time, signal, end - window, end)
    step = final - initial
    if step == 0:
        return Response(0.0, None, None)
    band = SETTLE_BAND * abs(step)
    after = (time >= edge) & (time <= end)
    times, error = time[after], (signal[after] - final) * np.sign(step)

    overshoot = max(0.0, float(error.max())) / abs(step) * 100

    # Check the band is held over the final window
    outside = np.flatnonzero(np.abs(error) > band)
    if outside.size == 0:
        return Response(step, overshoot, 0.0)
    if times[outside[-1]] >= end - window:
        return Response(step, None, None)

    return Response(step, overshoot, (last_entry(times, error, band) - edge) * 1e9)


@dataclass(frozen=True)
class Run:
    """What both gates read from a run: the plots and the events of the transient."""

    op: Plot
    tran: Plot
    up: int  # first sample with vdd at its value
    reset_open: float
    edges: list[Edge]


def read_run(bench: str, folder: Path, vectors: list[str]) -> Run:
    folder = Path(folder)
    op = read_plot(folder / "op.raw", "Operating Point")
    tran = read_plot(folder / "tran.raw", "Transient Analysis")
    for plot, path in ((op, "op.raw"), (tran, "tran.raw")):
        missing = [name for name in ["v(vdd)", "i(vdd)", "v(outp)", "v(outn)", "v(vcm)", *vectors] if name not in plot.variables]
        if missing:
            raise BenchError(f"{folder / path}: no vector {', '.join(missing)}")

        # Refuse a device that is not there, which ngspice saves as zeros without a word
        for name in vectors:
            if not np.any(plot[name] != 0):
                raise BenchError(f"{folder / path}: {name} is 0 at every point, as ngspice saves a device the netlist does not hold")
    for name in ("time", "v(reset)"):
        if name not in tran.variables:
            raise BenchError(f"{folder / 'tran.raw'}: no vector {name}")
    up = supply_up(tran)
    edges = vcm_edges(tran, up)
    if len(edges) != STEP_COUNT[bench]:
        raise BenchError(f"{folder / 'tran.raw'}: vcm steps {len(edges)} times after the supply is up; {bench} steps it {STEP_COUNT[bench]} times")
    return Run(op, tran, up, reset_opened(tran), edges)


def supply_gate(run: Run, start: float, stop: float) -> str | None:
    """Why the supply current over the window disagrees with the .op's, or None when it agrees."""
    if start < run.reset_open:
        raise BenchError(f"the supply window starts at {start * 1e9:g} ns, before the reset opens at {run.reset_open * 1e9:g} ns")
    tran = window_mean(run.tran["time"], -run.tran["i(vdd)"], start, stop)
    op = float(-run.op["i(vdd)"][0])
    if abs(tran / op - 1) > SUPPLY_AGREEMENT:
        return f"supply current after the reset {tran * 1e3:.4g} mA, {op * 1e3:.4g} mA at the .op, apart by more than {SUPPLY_AGREEMENT:.0%}"
    return None


def cmstep(folder: Path, record: Record) -> Outcome:
    ip_vectors = {side: device_vector(record, label) for side, label in IP_LABELS.items()}
    run = read_run("cmstep", folder, list(ip_vectors.values()))
    tran, time = run.tran, run.tran["time"]
    small, recovery = run.edges
    end = float(time[-1])
    outcome = Outcome()

    # Check both gates
    window = WINDOW_NS * 1e-9
    reasons = [
        outside_supplies(run.op, np.arange(1)),
        outside_supplies(tran, np.arange(run.up, len(time))),
        supply_gate(run, small.time - window, small.time),
    ]
    reasons = [f"cmstep: nothing printed: {reason}" for reason in reasons if reason]
    if reasons:
        outcome.notes += reasons
        return outcome

    common = (tran["v(outp)"] + tran["v(outn)"]) / 2

    # Measure the small step and Ip through it
    response = step_response(time, common, small.time, recovery.time)
    during = (time >= small.time) & (time <= recovery.time)
    ip_max = record.levels.ip_max
    ip_pct = {side: np.abs(tran[vector][during]) / ip_max * 100 for side, vector in ip_vectors.items()}
    extreme_side = max(ip_pct, key=lambda side: np.abs(ip_pct[side] - 50).max())
    extreme = ip_pct[extreme_side][np.argmax(np.abs(ip_pct[extreme_side] - 50))]
    low, high = IP_RANGE_PCT
    ip_inside = all(values.min() >= low and values.max() <= high for values in ip_pct.values())
    if _step_happened(response, small, "small step", outcome):
        if response.settle_ns is None:
            outcome.notes.append("cmstep: no cm_overshoot_pct or cm_settle_ns: the output CM does not settle inside the small step's record")
        elif ip_inside:
            outcome.figures += [("cm_overshoot_pct", response.overshoot_pct), ("cm_settle_ns", response.settle_ns)]
        else:
            outcome.notes.append(f"cmstep: no cm_overshoot_pct: Ip of side {extreme_side} reached {extreme:.1f} % of its range, outside {low:g} to {high:g} %")
            outcome.figures.append(("cm_settle_ns", response.settle_ns))
    outcome.figures.append(("ip_peak_pct", float(extreme)))

    # Measure the recovery from the large step
    response = step_response(time, common, recovery.time, end)
    if _step_happened(response, recovery, "recovery step", outcome):
        if response.settle_ns is None:
            outcome.notes.append("cmstep: no cm_recovery_ns: the output CM does not settle inside the record")
        else:
            outcome.figures.append(("cm_recovery_ns", response.settle_ns))
    return outcome


def _step_happened(response: Response, edge: Edge, label: str, outcome: Outcome) -> bool:
    applied = edge.after - edge.before
    low, high = STEP_RATIO
    if low <= response.step / applied <= high:
        return True
    outcome.notes.append(
        f"cmstep: no figure of the {label}: the output CM moved {response.step * 1e3:.4g} mV for a {applied * 1e3:.4g} mV step on vcm"
    )
    return False


def iq_mismatch(folder: Path, record: Record, typical_a: float) -> Outcome:
    vectors = {side: device_vector(record, label) for side, label in OUTPUT_LABELS.items()}
    run = read_run("iq_mismatch", folder, list(vectors.values()))
    tran, time = run.tran, run.tran["time"]
    end = float(time[-1])
    start = end - WINDOW_NS * 1e-9
    outcome = Outcome()

    # Check the transient inside the supplies, and against a physical .op
    reason = outside_supplies(tran, np.arange(run.up, len(time)))
    op_fault = outside_supplies(run.op, np.arange(1))
    if op_fault is None and reason is None:
        reason = supply_gate(run, start, end)
    if reason:
        outcome.notes.append(f"iq_mismatch: nothing printed: {reason}")
        return outcome
    if op_fault:
        outcome.notes.append(f"iq_mismatch: the .op is not physical ({op_fault}), so the supply current is not compared")

    # Average each side's output current and the output CM
    current = {side: window_mean(time, np.abs(tran[vector]), start, end) for side, vector in vectors.items()}
    common = window_mean(time, (tran["v(outp)"] + tran["v(outn)"]) / 2 - tran["v(vcm)"], start, end)
    cm_mv = common * 1e3
    op_current = {side: abs(float(run.op[vector][0])) for side, vector in vectors.items()}
    disagree = op_fault is not None or any(abs(op_current[side] / current[side] - 1) > OP_AGREEMENT for side in current)

    outcome.figures += [("iq_out_p_ua", current["p"] * 1e6), ("iq_out_n_ua", current["n"] * 1e6), ("cm_mv", cm_mv)]
    if abs(cm_mv) <= CM_LIMIT_MV:
        deviation = max(abs(current[side] / typical_a - 1) for side in current)
        outcome.figures.append(("iq_out_mm_pct", deviation * 100))
    else:
        outcome.notes.append(f"iq_mismatch: no iq_out_mm_pct: the output CM is {cm_mv:.1f} mV from vcm, beyond {CM_LIMIT_MV:g} mV")
    outcome.figures.append(("op_disagree", 1.0 if disagree else 0.0))
    return outcome


def last_entry(time: np.ndarray, error: np.ndarray, band: float) -> float | None:
    """The time from which |error| stays within `band` to the record's end; None if the end lies outside."""
    outside = np.flatnonzero(np.abs(error) > band)
    if outside.size == 0:
        return float(time[0])
    if outside[-1] == time.size - 1:
        return None

    # Interpolate the crossing into the band
    last = outside[-1]
    high, low = abs(error[last]), abs(error[last + 1])
    return float(time[last] + (high - band) / (high - low) * (time[last + 1] - time[last]))


def powerup(folder: Path) -> Outcome:
    run = read_run("powerup", folder, [])
    tran, time = run.tran, run.tran["time"]
    end = float(time[-1])
    opened = run.reset_open
    read_at = opened + OPEN_READ_NS * 1e-9
    window = WINDOW_NS * 1e-9
    outcome = Outcome()
    if read_at > end - window:
        raise BenchError(f"{folder / 'tran.raw'}: the record ends at {end * 1e9:g} ns, before {(read_at + window) * 1e9:g} ns")
    if opened < time[run.up]:
        raise BenchError(f"the reset opens at {opened * 1e9:g} ns, before vdd is up at {time[run.up] * 1e9:g} ns")

    # Check the nodes inside the supplies once vdd is up
    reason = outside_supplies(tran, np.arange(run.up, len(time)))
    if reason:
        outcome.notes.append(f"powerup: nothing printed: {reason}")
        return outcome

    # Read the output CM's error at the last sample with the reset closed, 1 us after it opens, and at the end
    error = (tran["v(outp)"] + tran["v(outn)"]) / 2 - tran["v(vcm)"]
    closed = float(error[np.flatnonzero(time < opened)[-1]])
    after = float(np.interp(read_at, time, error))
    final = window_mean(time, error, end - window, end)
    outcome.figures += [
        ("cm_closed_mv", closed * 1e3),
        ("cm_open_mv", after * 1e3),
        ("startup_mv", max(abs(closed), abs(after)) * 1e3),
        ("cm_final_mv", final * 1e3),
    ]
    # Find the CMFB node that still moves most after the reading
    rows = time >= read_at
    drifts = {name: float(np.ptp(tran[name][rows])) for name in tran.variables if name.startswith(CMFB_NODES)}
    if drifts:
        outcome.figures.append(("cmfb_drift_mv", max(drifts.values()) * 1e3))
    else:
        outcome.notes.append("powerup: no cmfb_drift_mv: the record holds no node of the CMFB")

    entered = last_entry(time, error, STARTED_BAND_V)
    if entered is None:
        outcome.notes.append(f"powerup: no startup_us: the output CM is {error[-1] * 1e3:.1f} mV from vcm at the record's end, beyond {STARTED_BAND_V * 1e3:g} mV")
    else:
        outcome.figures.append(("startup_us", entered * 1e6))

    # Compare the supply current at the end with the .op's
    op_fault = outside_supplies(run.op, np.arange(1))
    if op_fault:
        outcome.notes.append(f"powerup: the .op is not physical ({op_fault}), so the supply current is not compared")
    else:
        supply = window_mean(time, -tran["i(vdd)"], end - window, end)
        outcome.figures.append(("supply_vs_op_pct", (supply / float(-run.op["i(vdd)"][0]) - 1) * 100))
    return outcome


def _opened_before(run: Run, start: float, folder: Path):
    if start < run.reset_open + OPEN_BEFORE_NS * 1e-9:
        raise BenchError(f"{folder / 'tran.raw'}: a reading starts at {start * 1e9:g} ns, less than {OPEN_BEFORE_NS:g} ns after the reset opens at {run.reset_open * 1e9:g} ns")


def step(folder: Path) -> Outcome:
    folder = Path(folder)
    run = read_run("step", folder, [])
    tran, time = run.tran, run.tran["time"]
    for name in ("v(inp)", "v(inn)"):
        if name not in tran.variables:
            raise BenchError(f"{folder / 'tran.raw'}: no vector {name}")
    edges = moves(time, tran["v(inp)"] - tran["v(inn)"], run.up)
    if len(edges) != 2:
        raise BenchError(f"{folder / 'tran.raw'}: the differential input steps {len(edges)} times after the supply is up, not twice")
    hold = HOLD_NS * 1e-9
    if edges[0].time + hold > edges[1].time or edges[1].time + hold > time[-1] * (1 + 1e-9):
        raise BenchError(f"{folder / 'tran.raw'}: an edge is not held {HOLD_NS} ns before the next edge or the record's end")
    window = SUPPLY_WINDOW_NS * 1e-9
    _opened_before(run, edges[0].time - window, folder)
    outcome = Outcome()

    # Check the gates
    reasons = [
        outside_supplies(run.op, np.arange(1)),
        outside_supplies(tran, np.arange(run.up, len(time))),
        supply_gate(run, edges[0].time - window, edges[0].time),
    ]
    reasons = [f"step: nothing printed: {reason}" for reason in reasons if reason]
    if reasons:
        outcome.notes += reasons
        return outcome

    # Measure each edge against the value at the end of its hold
    output = tran["v(outp)"] - tran["v(outn)"]
    steps, settles = [], []
    for edge in edges:
        end = edge.time + hold
        initial, final = float(np.interp(edge.time, time, output)), float(np.interp(end, time, output))
        inside = (time >= edge.time) & (time < end)
        times = np.append(time[inside], end)
        error = np.append(output[inside], final) - final
        steps.append(final - initial)
        entered = last_entry(times, error, STEP_BAND_V)
        settles.append(None if entered is None else (entered - edge.time) * 1e9)

    # Print the step farther from its size, and the settling only when both steps happened
    worse = max(steps, key=lambda value: abs(abs(value) - STEP_V))
    outcome.figures.append(("step_v", abs(worse)))
    if abs(abs(worse) - STEP_V) > STEP_TOLERANCE * STEP_V:
        outcome.notes.append(f"step: no settle_ns: an edge moved the output by {abs(worse):.4g} V, not {STEP_V:g} V within {STEP_TOLERANCE:.0%}")
    elif steps[0] * steps[1] >= 0:
        outcome.notes.append("step: no settle_ns: the output did not step up and back")
    else:
        outcome.figures += [("settle_up_ns", settles[0]), ("settle_down_ns", settles[1]), ("settle_ns", max(settles))]
    return outcome


def op(folder: Path) -> Outcome:
    folder = Path(folder)
    run = read_run("op", folder, [])
    tran, time = run.tran, run.tran["time"]
    end = float(time[-1])
    start = end - SUPPLY_WINDOW_NS * 1e-9
    _opened_before(run, start, folder)
    outcome = Outcome()

    # Check the nodes inside the supplies
    reasons = [outside_supplies(run.op, np.arange(1)), outside_supplies(tran, np.arange(run.up, len(time)))]
    reasons = [f"op: nothing printed: {reason}" for reason in reasons if reason]
    if reasons:
        outcome.notes += reasons
        return outcome

    # Compare the supply current at the end with the .op's
    supply = window_mean(time, -tran["i(vdd)"], start, end)
    at_op = float(-run.op["i(vdd)"][0])
    outcome.figures.append(("iq_total_op_ma", at_op * 1e3))
    if abs(supply / at_op - 1) > IQ_AGREEMENT:
        outcome.notes.append(f"op: no iq_total_ma: {supply * 1e3:.4g} mA after power-up, {at_op * 1e3:.4g} mA at the .op, apart by more than {IQ_AGREEMENT:.0%}")
    else:
        outcome.figures.append(("iq_total_ma", supply * 1e3))
    return outcome
