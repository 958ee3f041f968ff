"""Level shifter and CMFB bench"""

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from jabsizer import ngspice
from jabsizer.amp.levels import BIAS_FINGERS, NFET, LevelPoint, LevelsError
from jabsizer.decks import render
from jabsizer.netlist import level_cells
from jabsizer.spec import Spec

BENCH_SWEEP_V = 0.3
BENCH_FIGURES = ("cm_dev", "fine_drop", "shift", "dg_dvcm", "drop_low", "drop_high", "ip_fraction", "vx")


@dataclass(frozen=True)
class BenchPoint:
    corner: str
    temp: float
    res: str
    values: dict  # BENCH_FIGURES by name

    @property
    def label(self) -> str:
        return f"{self.corner} {self.temp:g} C, R {self.res}"


def bench_deck(spec: Spec, record, corner, temp: float, res: str, cells: str) -> str:
    plan = record.levels
    return render(
        "levels_bench.sp.j2",
        corner=corner.name,
        temp=temp,
        res=res,
        model_lines=record.kit.model_lines(corner.process, res),
        cells=cells,
        vdd=spec.vdd_v,
        vcm=spec.vcm_v,
        ibias=spec.ibias_a,
        bias_fingers=BIAS_FINGERS,
        plan=plan,
        nfet=record.kit.model(NFET),
        pmos=record.kit.model(plan.pmos),
        w_n=record.finger_w_um[NFET],
        w_p=record.finger_w_um[plan.pmos],
        sweep=BENCH_SWEEP_V,
    )


def run_bench(spec: Spec, record, run_dir: Path, jobs: int, cells: str | None = None, points=None, progress=print) -> list[BenchPoint]:
    """The level_shifter and cmfb bench at every point and both resistor corners, `jobs` runs at a time."""
    if record.levels is None:
        raise LevelsError(f"{record.path}: the record holds no level plan")
    if cells is None:
        cells = "\n".join(level_cells(record).values())
    points = points if points is not None else [(c, t, r) for c, t in spec.points() for r in ("high", "low")]

    def run(point) -> BenchPoint:
        corner, temp, res = point
        folder = Path(run_dir) / f"{corner.name}_{temp:g}_{res}"
        log = ngspice.run(bench_deck(spec, record, corner, temp, res, cells), folder)
        found = BenchPoint(corner.name, temp, res, ngspice.read_prints(log, list(BENCH_FIGURES)))
        progress(f"levels bench: {found.label}: dV(G)/dVcm {found.values['dg_dvcm']:+.2f}, CM error {found.values['cm_dev'] * 1e3:+.1f} mV")
        return found

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return list(pool.map(run, points))


def bench_misses(points: list[BenchPoint]) -> list[str]:
    """The loop's sign: a higher output common mode must raise the output NMOS gate at every point."""
    return [
        f"{p.label}: dV(G)/dVcm_out = {p.values['dg_dvcm']:+.3g}, not positive"
        for p in sorted(points, key=lambda p: (p.values["dg_dvcm"], p.corner, p.temp, p.res))
        if not p.values["dg_dvcm"] > 0
    ]


# How closely the bench must agree with the plan where the plan is compared with it
AGREEMENT = {"shift": 0.025, "fine_drop": 0.025, "ip_fraction": 0.06, "cm_dev": 0.002}


def disagreements(planned: list[LevelPoint], measured: list[BenchPoint]) -> list[str]:
    """Each bench figure that is further from the plan than AGREEMENT allows."""
    found = []
    by_point = {(p.corner, p.temp, p.res): p for p in planned}
    for bench in measured:
        plan = by_point.get((bench.corner, bench.temp, bench.res))
        if plan is None:
            raise LevelsError(f"the plan has no figures at {bench.label}")
        expected = {"shift": plan.shift, "fine_drop": plan.fine_drop, "ip_fraction": plan.fraction, "cm_dev": plan.cm_error}
        for name, tolerance in AGREEMENT.items():
            got = bench.values[name]
            if not abs(got - expected[name]) <= tolerance:
                found.append(f"{bench.label}: {name} {got:+.4f} on the bench, {expected[name]:+.4f} in the plan (at most {tolerance:g} apart)")
    return found




def format_bench(planned: list[LevelPoint], measured: list[BenchPoint]) -> str:
    lines = [
        "| Corner | T (C) | R corner | Shift, plan (V) | Shift, bench (V) | Fine drop, plan (V) | bench (V) | Range, bench (V) | Ip in range, plan | bench | CM error, plan (mV) | bench (mV) | dV(G)/dVcm_out |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    found = {(b.corner, b.temp, b.res): b for b in measured}
    for p in planned:
        b = found.get((p.corner, p.temp, p.res))
        if b is None:
            raise LevelsError(f"the bench has no figures at {p.label}")
        v = b.values
        lines.append(
            f"| {p.corner} | {p.temp:g} | {p.res} | {p.shift:.3f} | {v['shift']:.3f} "
            f"| {p.fine_drop:+.3f} | {v['fine_drop']:+.3f} | {v['drop_low']:+.3f} to {v['drop_high']:+.3f} "
            f"| {p.fraction * 100:.0f} % | {v['ip_fraction'] * 100:.0f} % | {p.cm_error * 1e3:+.1f} | {v['cm_dev'] * 1e3:+.1f} | {v['dg_dvcm']:+.2f} |"
        )
    return "\n".join(lines)
