"""Level shifter gain against frequency"""

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from jabsizer import ngspice
from jabsizer.amp.levels import IP_PMOS, NFET, SHIFT_RESISTOR
from jabsizer.decks import render
from jabsizer.record import Record
from jabsizer.spec import Corner, Spec

FLAT_LIMIT_PCT = 3.0
VCTRL_STEP_V = 0.001
R_READ_CURRENT_A = 10e-6
# The vctrl search must put the output NMOS this close to its planned current.
CURRENT_TOLERANCE = 0.01
GAIN_FIGURES = ("a_dc", "a_10meg", "flat_pct")
OP_FIGURES = ("vctrl_v", "g_v", "output_nmos_id", "gm_f", "gmb_f", "gds_f", "gds_sink", "gds_ip", "gds_in", "r_ohm")


@dataclass(frozen=True)
class ShifterPoint:
    corner: str
    temp: float
    values: dict | None  # GAIN_FIGURES and OP_FIGURES by name
    failure: str | None  # why the point printed no figures

    @property
    def label(self) -> str:
        return f"{self.corner} {self.temp:g} C"

    @property
    def follower_gain(self) -> float:
        """gm/(gm + gmb + gds) of the follower alone."""
        v = self.values
        return v["gm_f"] / (v["gm_f"] + v["gmb_f"] + v["gds_f"])

    @property
    def dc_estimate(self) -> float:
        """The gain at DC from the `.op`: the follower on its sink, then R against Ip's and In's gds at G."""
        v = self.values
        source = v["gm_f"] / (v["gm_f"] + v["gmb_f"] + v["gds_f"] + v["gds_sink"])
        return source / (1 + v["r_ohm"] * (v["gds_ip"] + v["gds_in"]))


def deck(spec: Spec, record: Record, cells: Path, corner: Corner, temp: float) -> str:
    plan = record.levels
    return render(
        "shifter_ac.sp.j2",
        corner=corner.name,
        temp=temp,
        res=corner.res,
        model_lines=record.kit.model_lines(corner.process, corner.res),
        cells=Path(cells).resolve(),
        vdd=spec.vdd_v,
        vcm=spec.vcm_v,
        ibias=spec.ibias_a,
        output_current=plan.output_current,
        pmos=record.kit.model(plan.pmos),
        pmos_l=plan.output_pmos_l,
        pmos_w=record.finger_w_um[plan.pmos],
        pmos_fingers=plan.output_pmos_fingers,
        nfet="m" + record.kit.model(NFET),
        ip_pfet="m" + record.kit.model(IP_PMOS),
        vctrl_step=VCTRL_STEP_V,
        resistor=record.kit.resistor(SHIFT_RESISTOR),
        r_w=plan.r_w,
        r_l=plan.r_l,
        r_read_current=R_READ_CURRENT_A,
    )


def read(log: str, record: Record, corner: str, temp: float) -> ShifterPoint:
    """One point's figures from its log; a missing, unparsed or unphysical figure fails."""
    values = ngspice.read_prints(log, list(GAIN_FIGURES + OP_FIGURES))

    # Refuse figures no follower gives
    if not 0 < values["a_dc"] <= 1:
        raise ngspice.SimError(f"a follower's gain at DC of {values['a_dc']:g}")
    if not values["flat_pct"] >= 0:
        raise ngspice.SimError(f"flat_pct of {values['flat_pct']:g} below 0")

    # Check the vctrl search
    planned = record.levels.output_current
    if not abs(values["output_nmos_id"] / planned - 1) <= CURRENT_TOLERANCE:
        raise ngspice.SimError(
            f"the output NMOS carries {values['output_nmos_id'] * 1e6:.2f} uA at vctrl {values['vctrl_v']:.4f} V, "
            f"not the planned {planned * 1e6:.2f} uA"
        )
    return ShifterPoint(corner, temp, values, None)


def run_point(spec: Spec, record: Record, cells: Path, folder: Path, corner: Corner, temp: float) -> ShifterPoint:
    """The gain sweep at one corner and temperature, in its own folder; a failed run is kept as the point's failure."""
    try:
        log = ngspice.run(deck(spec, record, cells, corner, temp), folder)
        return read(log, record, corner.name, temp)
    except (ngspice.SimError, OSError) as err:
        return ShifterPoint(corner.name, temp, None, str(err))


def flatness(spec: Spec, record: Record, cells: Path, run_dir: Path, points=None, jobs: int = 1, progress=print) -> list[ShifterPoint]:
    """The gain sweep at every point given (the spec's 15 by default), `jobs` runs at a time, in order."""
    points = spec.points() if points is None else list(points)

    def one(item):
        corner, temp = item
        return run_point(spec, record, cells, Path(run_dir) / f"{corner.name}_{temp:g}", corner, temp)

    found = []
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        for point in pool.map(one, points):
            found.append(point)
            figure = "failed" if point.values is None else f"flat within {point.values['flat_pct']:.2f} %"
            progress(f"shifter: {len(found)} of {len(points)} points ({point.label}: {figure})")
    return found


def misses(points: list[ShifterPoint], limit_pct: float = FLAT_LIMIT_PCT) -> list[str]:
    """Every point that printed no figure, and every point whose gain moves more than `limit_pct`."""
    wrong = []
    for p in points:
        if p.values is None:
            wrong.append(f"{p.label}: {p.failure}")
        elif not p.values["flat_pct"] <= limit_pct:
            wrong.append(f"{p.label}: the gain moves {p.values['flat_pct']:.2f} % from 10 Hz to 10 MHz (at most {limit_pct:g} %)")
    return wrong


def format_points(points: list[ShifterPoint]) -> str:
    lines = [
        "| Point | a at 10 Hz | a at 10 MHz | Flatness (%) | vctrl (V) | a from the .op |",
        "|---|---|---|---|---|---|",
    ]
    for p in points:
        if p.values is None:
            lines.append(f"| {p.label} | failed: {p.failure} | | | | |")
            continue
        v = p.values
        lines.append(
            f"| {p.label} | {v['a_dc']:.4f} | {v['a_10meg']:.4f} | {v['flat_pct']:.2f} | {v['vctrl_v']:.4f} | {p.dc_estimate:.4f} |"
        )
    return "\n".join(lines)
