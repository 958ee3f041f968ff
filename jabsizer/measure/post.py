"""Figures of one bench run"""

from pathlib import Path

from jabsizer.measure import loop, transient
from jabsizer.measure.gates import BenchError, Outcome
from jabsizer.record import Record


def post(bench: str, folder: Path, record: Record, typical_a: float | None) -> Outcome:
    """The figures of one run of `bench` in `folder`."""
    if bench == "loop":
        return loop.post(folder)
    if record.levels is None:
        raise BenchError(f"{record.path}: levels: no level plan, so no Ip range")
    if bench == "cmstep":
        return transient.cmstep(folder, record)
    if bench == "iq_mismatch":
        if typical_a is None or not typical_a > 0:
            raise BenchError(f"iq_mismatch needs the typical output-stage current, got {typical_a}")
        return transient.iq_mismatch(folder, record, typical_a)
    if bench == "powerup":
        return transient.powerup(folder)
    if bench == "step":
        return transient.step(folder)
    if bench == "op":
        return transient.op(folder)
    raise BenchError(f"no bench {bench!r} ({', '.join(transient.STEP_COUNT)})")


def typical_current(record: Record, given: float | None) -> float | None:
    """The record's [typical] output_current_a, or the command line's while the record has none."""
    recorded = record.typical.output_current_a if record.typical is not None else None
    if recorded is not None and given is not None:
        raise BenchError(f"{record.path}: typical.output_current_a is {recorded} A; give no --output-current-typ")
    return recorded if recorded is not None else given
