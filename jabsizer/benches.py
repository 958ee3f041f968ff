"""Bench decks of classab_amp"""

from dataclasses import dataclass
from pathlib import Path

from jabsizer.decks import render
from jabsizer.measure import loop, transient
from jabsizer.measure.gates import BenchError
from jabsizer.netlist import devices as device_paths
from jabsizer.record import Record
from jabsizer.spec import Spec

RECOVERY_STEP_V = 0.020


@dataclass(frozen=True)
class Timeline:
    """A bench's events in ns: the power-up ramp, the reset opening, vcm's steps and the end."""

    ramp_ns: int
    reset_open_ns: int
    stop_ns: int
    max_step_ns: int
    edge_ns: int = 1
    step_ns: int | None = None
    recovery_ns: int | None = None
    hold_ns: int | None = None


# The slowest node of the CM loop has a time constant near 2.5 us, so nothing is
# measured before 12.5 us and every step is given 15 us.
CMSTEP = Timeline(ramp_ns=1000, reset_open_ns=10000, step_ns=15000, recovery_ns=30000, stop_ns=45000, max_step_ns=2)
IQ_MISMATCH = Timeline(ramp_ns=1000, reset_open_ns=10000, stop_ns=15000, max_step_ns=5)
# The reset opens as in cmstep, once the CM loop's slow node has settled; each edge of the
# step is held 150 ns, where its final value is read.
STEP = Timeline(ramp_ns=1000, reset_open_ns=10000, step_ns=12500, hold_ns=transient.HOLD_NS, stop_ns=12820, max_step_ns=2)
OP = Timeline(ramp_ns=1000, reset_open_ns=10000, stop_ns=15000, max_step_ns=5)
INPUT_EDGE_NS = 0.1
# The record runs five time constants of the CMFB's filter (2 R C, 8 us) past the reset.
POWERUP = Timeline(ramp_ns=100000, reset_open_ns=100000, stop_ns=140000, max_step_ns=5)


def devices(record: Record) -> list[str]:
    """The ngspice paths under X1 of the level shifters' Ip devices and the output stages."""
    signal, _ = device_paths(record)
    paths = dict(signal)
    return [paths[label] for label in transient.DEVICE_LABELS]


def _values(spec: Spec) -> dict:
    return {
        "vcm": spec.vcm_v,
        "ibias": spec.ibias_a,
        "input_cm": spec.input_cm_v,
        "cs": spec.cs_f,
        "cf": spec.cf_f,
        "cload": spec.cload_f,
    }


def vcm_step(record: Record, given: float | None) -> float:
    """The small vcm step: the record's [cm] vcm_step_v, or the command line's while the record has none."""
    recorded = record.cm.vcm_step_v if record.cm is not None else None
    if recorded is not None and given is not None:
        raise BenchError(f"{record.path}: cm.vcm_step_v is {recorded} V; give no --vcm-step")
    step = recorded if recorded is not None else given
    if step is None:
        raise BenchError(f"{record.path}: no cm.vcm_step_v in the record; give --vcm-step")
    if not 0 < abs(step) < RECOVERY_STEP_V:
        raise BenchError(f"vcm step {step} V: must be nonzero and smaller than the {RECOVERY_STEP_V * 1e3:g} mV recovery step")
    return step


def _deck(template: str, spec: Spec, line: Timeline, command: str, saved: list[str], **more) -> str:
    """A transient deck whose vcm ramps with the supply and then holds, unless `more` gives its points."""
    more.setdefault("vcm_points", [(line.ramp_ns, spec.vcm_v)])
    return render(template, command=command, values=_values(spec), timeline=line, devices=saved, **more)


def cmstep_deck(spec: Spec, record: Record, step_v: float, command: str) -> str:
    line = CMSTEP
    vcm = spec.vcm_v
    points = [
        (line.ramp_ns, vcm),
        (line.step_ns, vcm),
        (line.step_ns + line.edge_ns, round(vcm + step_v, 9)),
        (line.recovery_ns, round(vcm + step_v, 9)),
        (line.recovery_ns + line.edge_ns, round(vcm + step_v + RECOVERY_STEP_V, 9)),
    ]
    return _deck("cmstep.sp.j2", spec, line, command, devices(record), vcm_points=points, step_v=step_v, recovery_step_v=RECOVERY_STEP_V)


def iq_mismatch_deck(spec: Spec, record: Record, command: str) -> str:
    return _deck("iq_mismatch.sp.j2", spec, IQ_MISMATCH, command, devices(record))


def step_deck(spec: Spec, record: Record, command: str) -> str:
    """The differential step: the inputs move through Cs so that the output moves by 0.8 V, then back."""
    line = STEP
    gain = spec.cs_f / spec.cf_f
    half = transient.STEP_V / gain / 2
    low, high = spec.input_cm_v - half, spec.input_cm_v + half
    back = line.step_ns + line.hold_ns
    # Cf ties each summing node to the opposite output, so outp - outn follows inp - inn.
    points = [
        (line.step_ns, spec.input_cm_v, spec.input_cm_v),
        (line.step_ns + INPUT_EDGE_NS, round(high, 9), round(low, 9)),
        (back, round(high, 9), round(low, 9)),
        (back + INPUT_EDGE_NS, spec.input_cm_v, spec.input_cm_v),
    ]
    return _deck("step.sp.j2", spec, line, command, [], input_points=points, step_v=transient.STEP_V)


def op_deck(spec: Spec, record: Record, command: str) -> str:
    return _deck("op_bench.sp.j2", spec, OP, command, [])


def powerup_deck(spec: Spec, record: Record, command: str, saved: tuple[str, ...] = ()) -> str:
    """The slow power-up from 0 V; `saved` adds device paths under X1 whose currents a direct run reads."""
    return _deck("powerup.sp.j2", spec, POWERUP, command, list(saved))


def loop_deck(spec: Spec, command: str) -> str:
    """The loop bench's deck; signoff supplies its models, temperature, vdd and cells."""
    return render(
        "loop.sp.j2",
        command=command,
        spec=spec,
        nodeset=loop.NODESET,
        points=loop.POINTS_PER_DECADE,
        start=loop.START_HZ,
        stop=loop.STOP_HZ,
        file=loop.LOOP_FILE,
    )


def write(spec: Spec, record: Record, out: Path, step_v: float, command: str) -> list[Path]:
    """Every deck into `out`, rendered in full before any is written."""
    decks = {
        "cmstep": cmstep_deck(spec, record, step_v, command),
        "iq_mismatch": iq_mismatch_deck(spec, record, command),
        "powerup": powerup_deck(spec, record, command),
        "step": step_deck(spec, record, command),
        "op": op_deck(spec, record, command),
        "loop": loop_deck(spec, command),
    }
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for name, text in decks.items():
        path = out / f"{name}.sp"
        path.write_text(text)
        written.append(path)
    return written
