"""DC level plan"""

import math
from dataclasses import dataclass, replace

import numpy as np

from jabsizer.amp.devices import NFET, BiasError, Devices, fingers_for, settle
from jabsizer.lut import LutError, Tables
from jabsizer.record import LevelPlan as Plan
from jabsizer.resistors import Resistors
from jabsizer.spec import Spec

IP_PMOS = "pfet_01v8"
SHIFT_RESISTOR = "res_high_po"
SENSE_RESISTOR = "res_xhigh_po"
BODIES = ("vss", "source")

# Output stage, first cut
OUTPUT_CURRENT_A = 100e-6
OUTPUT_GM_ID = 10.0
OUTPUT_PMOS_L_UM = 1.0
OUTPUT_NMOS_L_UM = 0.5

# Level shifter
FOLLOWER_GM_ID = 15.0
FOLLOWER_L_UM = 0.5
FOLLOWER_MIN_UNITS = 8
# In keeps a sink of its own, so that G sits below S when the CMFB cuts Ip off.
MIN_N_UNITS = 2
# The follower is sized at gm/ID FOLLOWER_GM_ID for this current, whatever Ip's range.
FOLLOWER_DESIGN_UNITS = 20
SHIFT_R_CANDIDATES_OHM = (10e3, 12.5e3, 15e3, 20e3, 30e3)
SHIFT_R_W_UM = 1.41
IP_L_UM = 1.0

# Bias: ibias runs through this many sink fingers, and every sink finger carries that unit current.
BIAS_FINGERS = 8
SINK_L_UM = 1.0

# CMFB: a degenerated pair as the fast path and a pair with a PMOS mirror as the slow path, both
# on vctrl's diode.  The fast tails together carry the diode's share at the middle of Ip's range.
SENSE_R_OHM = 200e3
SENSE_R_W_UM = 0.69
# The resistor kinds that the tables measure: the fine drop's and the CM sense's, by model and width.
RESISTORS = {"shift": (SHIFT_RESISTOR, SHIFT_R_W_UM), "sense": (SENSE_RESISTOR, SENSE_R_W_UM)}
FAST_GM_ID = 20.0
FAST_L_UM = 1.0
SLOW_TAIL_UNITS = 12
SLOW_GM_ID = 20.0
SLOW_L_UM = 1.0
MIRROR_GM_ID = 10.0
DIODE_FINGERS = 4
# The diode mirrors into Ip, so it has Ip's length.
DIODE_L_UM = IP_L_UM

CM_ERROR_BUDGET_V = 0.020
# Ip keeps this share of its range to spare at each end.
FRACTION_MARGIN = 0.05
# The follower's body goes on its own source, in an isolated well, only if that saves this share of current.
ISOLATED_WELL_SAVING = 0.10
# The output NMOS gate's pole, R with the gate's capacitance, lies this far above the loop crossover,
# which leaves this share of the settling time to linear settling.
GATE_POLE_RATIO = 3.0
LINEAR_SHARE = 0.55
# Share of the total quiescent current row that the level shifters and the CMFB may take.
LEVELS_SHARE = 0.3
HEADROOM_V = 0.05
IP_MAX_UNITS = 200


class LevelsError(Exception):
    """The level plan cannot be computed (missing table, point off the grid, failed run)."""


class LevelsRefused(Exception):
    """No plan meets every point; the message names the worst point, `best` holds the closest plan."""

    def __init__(self, message: str, best=None):
        super().__init__(message)
        self.best = best


@dataclass(frozen=True)
class Candidate:
    pmos: str
    body: str
    r_ohm: float


@dataclass(frozen=True)
class LevelPoint:
    corner: str
    temp: float
    res: str
    crossed: bool  # the spec pairs this process corner with the other resistor corner
    r_ohm: float
    vsg_p: float
    vgs_f: float
    vgs_n: float
    fine_drop: float  # stack less the supply: what (Ip - In) R must be
    range_low: float  # -In R
    range_high: float  # (Ip,max - In) R
    ip: float
    fraction: float  # Ip / Ip,max
    follower_current: float
    v_source: float
    cm_error: float  # output common mode less vcm that holds Ip there
    headroom: float  # least margin of a sink or source past its vdsat and HEADROOM_V
    headroom_device: str
    # Ip would lie past the span searched, so ip and fraction are that span's end
    beyond: bool = False

    @property
    def stack(self) -> float:
        return self.vsg_p + self.vgs_f + self.vgs_n

    @property
    def shift(self) -> float:
        """V(X) - V(G): the follower's drop less the fine drop."""
        return self.v_source + self.vgs_f - self.vgs_n

    @property
    def label(self) -> str:
        return f"{self.corner} {self.temp:g} C, R {self.res}"


def size(spec: Spec, tables: Tables, widths: dict, resistors: Resistors, candidate: Candidate, ip_units: int, n_units: int) -> Plan:
    """The plan's devices for one candidate, Ip,max and In (in unit currents)."""
    unit = spec.ibias_a / BIAS_FINGERS
    vdd = spec.vdd_v
    follower_design = FOLLOWER_DESIGN_UNITS * unit
    fast_tail_units = DIODE_FINGERS // 2
    return Plan(
        pmos=candidate.pmos,
        output_current=OUTPUT_CURRENT_A,
        output_pmos_l=OUTPUT_PMOS_L_UM,
        output_pmos_fingers=fingers_for(tables, widths, candidate.pmos, OUTPUT_GM_ID, OUTPUT_CURRENT_A, OUTPUT_PMOS_L_UM, vdd - spec.vcm_v),
        output_nmos_l=OUTPUT_NMOS_L_UM,
        output_nmos_fingers=fingers_for(tables, widths, NFET, OUTPUT_GM_ID, OUTPUT_CURRENT_A, OUTPUT_NMOS_L_UM, spec.vcm_v),
        follower_body=candidate.body,
        follower_l=FOLLOWER_L_UM,
        follower_fingers=fingers_for(tables, widths, NFET, FOLLOWER_GM_ID, follower_design, FOLLOWER_L_UM, vdd / 2, 0.0),
        unit_current=unit,
        sink_l=SINK_L_UM,
        follower_sink_fingers=ip_units + FOLLOWER_MIN_UNITS - n_units,
        n_sink_fingers=n_units,
        ip_fingers=ip_units,
        ip_l=IP_L_UM,
        r_ohm=candidate.r_ohm,
        r_w=SHIFT_R_W_UM,
        r_l=resistors.length_um("shift", candidate.r_ohm),
        sense_r_ohm=SENSE_R_OHM,
        sense_r_w=SENSE_R_W_UM,
        sense_r_l=resistors.length_um("sense", SENSE_R_OHM),
        fast_l=FAST_L_UM,
        fast_fingers=fingers_for(tables, widths, NFET, FAST_GM_ID, fast_tail_units * unit, FAST_L_UM, vdd / 2),
        fast_tail_fingers=fast_tail_units,
        slow_l=SLOW_L_UM,
        slow_fingers=fingers_for(tables, widths, NFET, SLOW_GM_ID, SLOW_TAIL_UNITS * unit / 2, SLOW_L_UM, vdd / 2),
        slow_tail_fingers=SLOW_TAIL_UNITS,
        mirror_fingers=fingers_for(tables, widths, IP_PMOS, MIRROR_GM_ID, SLOW_TAIL_UNITS * unit / 2, DIODE_L_UM, vdd / 2),
        diode_l=DIODE_L_UM,
        diode_fingers=DIODE_FINGERS,
    )


def _source_node(dev: Devices, plan: Plan, vx: float, vdd: float, current: float) -> tuple[float, float]:
    """V(S) and Vgs_f of the follower at `current`, its drain on the supply."""

    def vgs_at(vs: float) -> float:
        clipped = min(max(vs, 0.0), vdd)
        vsb = clipped if plan.follower_body == "vss" else 0.0
        return dev.vgs(NFET, current, plan.follower_fingers, plan.follower_l, vdd - clipped, vsb)

    what = f"{dev.corner} {dev.temp} C: the follower's source at {current * 1e6:.1f} uA"
    vs = settle(lambda v: vx - vgs_at(v), vx - 0.6, what)
    return vs, vx - vs


def _sink_vdsat(dev: Devices, plan: Plan) -> float:
    """vdsat of a bias sink finger at the unit current, its gate at the bias diode's voltage."""
    vgs = dev.vgs(NFET, plan.unit_current, 1, plan.sink_l, 0.5, 0.0)
    vgs = dev.vgs(NFET, plan.unit_current, 1, plan.sink_l, vgs, 0.0)
    return dev.value(NFET, "vdsat", plan.sink_l, vgs, vgs, 0.0)


def _slow_inputs(dev: Devices, plan: Plan, spec: Spec, fractions: np.ndarray) -> np.ndarray:
    """The slow pair's differential input that holds Ip at each fraction of its range.

    vctrl's diode carries one fast tail, plus the slow pair's difference through its mirror.
    The fast path's own share of the difference is left out, which overstates the error a little.
    """
    vdd = spec.vdd_v
    slow = plan.slow_tail
    diode = fractions * plan.diode_fingers * plan.unit_current
    side_a = slow / 2 + (diode - plan.fast_tail) / 2
    vctrl = vdd - dev.vgs(IP_PMOS, plan.fast_tail, plan.diode_fingers, plan.diode_l, 0.6, 0.0)

    def vgs_at(tail: float) -> float:
        return dev.vgs(NFET, slow / 2, plan.slow_fingers, plan.slow_l, vctrl - tail, tail)

    tail = settle(lambda t: spec.vcm_v - vgs_at(t), spec.vcm_v - 0.6, f"{dev.corner} {dev.temp} C: the slow pair's tail")
    vds = vctrl - tail
    found = []
    for a in side_a:
        if not 0 < a < slow:
            found.append(math.copysign(math.inf, a - slow / 2))
            continue
        found.append(
            dev.vgs(NFET, a, plan.slow_fingers, plan.slow_l, vds, tail)
            - dev.vgs(NFET, slow - a, plan.slow_fingers, plan.slow_l, vds, tail)
        )
    return np.array(found)


FRACTIONS = np.linspace(0.01, 0.99, 99)


@dataclass
class _PointCurves:
    """What a point's figures need that does not depend on Ip,max or In."""

    corner: object
    temp: float
    vsg_p: float
    vgs_n: float
    sink_vdsat: float
    ip_vdsat: float
    follower_currents: np.ndarray  # rising
    v_source: np.ndarray
    vgs_f: np.ndarray
    cm_error: dict  # resistor corner -> CM error along FRACTIONS


def _curves(spec: Spec, tables: Tables, widths: dict, resistors: Resistors, plan: Plan, corner, temp: float) -> _PointCurves:
    vdd = spec.vdd_v
    dev = Devices(tables, widths, corner.process, temp)
    vsg_p = dev.vgs(plan.pmos, plan.output_current, plan.output_pmos_fingers, plan.output_pmos_l, vdd - spec.vcm_v, 0.0)
    vgs_n = dev.vgs(NFET, plan.output_current, plan.output_nmos_fingers, plan.output_nmos_l, spec.vcm_v, 0.0)
    ip_vgs = dev.vgs(IP_PMOS, plan.unit_current, 1, plan.ip_l, vdd - vgs_n, 0.0)
    ip_vdsat = dev.value(IP_PMOS, "vdsat", plan.ip_l, ip_vgs, vdd - vgs_n, 0.0)
    currents = plan.unit_current * np.geomspace(0.25, 2 * IP_MAX_UNITS, 120)
    solved = [_source_node(dev, plan, vdd - vsg_p, vdd, float(i)) for i in currents]
    # The CMFB holds no resistor in its DC path, so both resistor corners share its error.
    slow = _slow_inputs(dev, plan, spec, FRACTIONS)
    cm_error = {"high": slow, "low": slow}
    return _PointCurves(
        corner, temp, vsg_p, vgs_n, _sink_vdsat(dev, plan), ip_vdsat,
        currents, np.array([v for v, _ in solved]), np.array([g for _, g in solved]), cm_error,
    )


def _key(plan: Plan) -> tuple:
    """The parts of a plan that the point curves depend on."""
    return (plan.pmos, plan.output_pmos_fingers, plan.output_nmos_fingers, plan.follower_body, plan.follower_fingers,
            plan.fast_tail_fingers, plan.slow_fingers, plan.slow_tail_fingers, plan.diode_fingers, plan.unit_current)


class Evaluator:
    """The plan at every point of the spec and both resistor corners, with each point's curves kept."""

    def __init__(self, spec: Spec, tables: Tables, widths: dict, resistors: Resistors):
        self.spec = spec
        self.tables = tables
        self.widths = widths
        self.resistors = resistors
        self._cache = {}

    def curves(self, plan: Plan) -> list[_PointCurves]:
        key = _key(plan)
        if key not in self._cache:
            self._cache[key] = [
                _curves(self.spec, self.tables, self.widths, self.resistors, plan, corner, temp)
                for corner, temp in self.spec.points()
            ]
        return self._cache[key]

    def __call__(self, plan: Plan) -> list[LevelPoint]:
        vdd = self.spec.vdd_v
        points = []
        for c in self.curves(plan):
            for res in ("high", "low"):
                r = self.resistors.value("shift", plan.r_ohm, res, c.temp)
                points.append(_balance(c, plan, res, r, vdd))
        return points


def _balance(c: _PointCurves, plan: Plan, res: str, r: float, vdd: float) -> LevelPoint:
    """Where Ip settles so that the output NMOS gate sits at its Vgs."""
    top = plan.i_f + plan.i_n
    ips = np.linspace(-0.5, 1.5, 401) * plan.ip_max
    ips = ips[(top - ips >= c.follower_currents[0]) & (top - ips <= c.follower_currents[-1])]
    log_currents = np.log(c.follower_currents)
    v_source = np.interp(np.log(top - ips), log_currents, c.v_source)
    gate = v_source + (ips - plan.i_n) * r
    beyond = not gate[0] <= c.vgs_n <= gate[-1]
    if c.vgs_n < gate[0]:
        ip = float(ips[0])
    elif c.vgs_n > gate[-1]:
        ip = float(ips[-1])
    else:
        ip = float(np.interp(c.vgs_n, gate, ips))
    follower = top - ip
    vs = float(np.interp(math.log(follower), log_currents, c.v_source))
    vgs_f = float(np.interp(math.log(follower), log_currents, c.vgs_f))
    fraction = ip / plan.ip_max
    if 0 < fraction < 1:
        cm_error = float(np.interp(fraction, FRACTIONS, c.cm_error[res]))
    else:
        cm_error = math.copysign(math.inf, fraction - 0.5)
    if not math.isfinite(cm_error):
        cm_error = math.copysign(math.inf, fraction - 0.5)
    margins = {
        f"I_f's sink, under S at {vs:.3f} V,": vs - c.sink_vdsat,
        f"In's sink, under G at {c.vgs_n:.3f} V,": c.vgs_n - c.sink_vdsat,
        f"Ip's source, above G at {c.vgs_n:.3f} V,": vdd - c.vgs_n - c.ip_vdsat,
    }
    headroom_device = min(margins, key=lambda k: (margins[k], k))
    return LevelPoint(
        corner=c.corner.name,
        temp=c.temp,
        res=res,
        crossed=(c.corner.res not in ("typ", res)),
        r_ohm=r,
        vsg_p=c.vsg_p,
        vgs_f=vgs_f,
        vgs_n=c.vgs_n,
        fine_drop=c.vsg_p + vgs_f + c.vgs_n - vdd,
        range_low=-plan.i_n * r,
        range_high=(plan.ip_max - plan.i_n) * r,
        ip=ip,
        fraction=fraction,
        follower_current=follower,
        v_source=vs,
        cm_error=cm_error,
        headroom=margins[headroom_device] - HEADROOM_V,
        headroom_device=headroom_device,
        beyond=beyond,
    )


def misses(points: list[LevelPoint], plan: Plan, cm_budget: float, current_budget: float) -> list[tuple[float, str]]:
    """What fails, each with a badness that orders the worst first."""
    found = []
    if plan.current() > current_budget:
        found.append((math.inf, f"current {plan.current() * 1e6:.1f} uA is above the budget {current_budget * 1e6:.1f} uA"))
    if not plan.i_f > plan.ip_max - plan.i_n:
        found.append((math.inf, f"I_f {plan.i_f * 1e6:.1f} uA does not exceed Ip,max - In = {(plan.ip_max - plan.i_n) * 1e6:.1f} uA"))
    for p in points:
        if not FRACTION_MARGIN <= p.fraction <= 1 - FRACTION_MARGIN:
            where = "outside" if not 0 < p.fraction < 1 else f"within {FRACTION_MARGIN * 100:.0f} % of an end of"
            at = f"{'beyond' if p.beyond else 'at'} {p.fraction * 100:.0f} %"
            found.append((1e6 + abs(p.fraction - 0.5), f"{p.label}: Ip would be {at} of its range, {where} it"))
        elif abs(p.cm_error) > cm_budget:
            found.append((abs(p.cm_error) / cm_budget, f"{p.label}: CM error {p.cm_error * 1e3:+.1f} mV is past {cm_budget * 1e3:.1f} mV (Ip at {p.fraction * 100:.0f} %)"))
        if p.headroom < 0:
            found.append((1 - p.headroom, f"{p.label}: {p.headroom_device} is {-p.headroom * 1e3:.0f} mV short of vdsat + {HEADROOM_V * 1e3:.0f} mV"))
    return found


def worst(points: list[LevelPoint]) -> LevelPoint:
    """The point of greatest CM error; the same whatever order the points come in."""
    return max(points, key=lambda p: (abs(p.cm_error), p.corner, p.temp, p.res))


def judge(points: list[LevelPoint], plan: Plan, cm_budget: float, current_budget: float):
    """Refuse a plan that misses anywhere, naming its worst miss first."""
    found = misses(points, plan, cm_budget, current_budget)
    if found:
        found.sort(key=lambda item: (-item[0], item[1]))
        lines = "\n".join(f"  {text}" for _, text in found[:8])
        more = f"\n  and {len(found) - 8} more" if len(found) > 8 else ""
        raise LevelsRefused(f"level plan refused, {len(found)} misses; worst first:\n{lines}{more}", plan)


@dataclass(frozen=True)
class Outcome:
    plan: Plan
    points: list
    candidates: list  # (Candidate, current in A or None, reason)


def choose(
    spec: Spec,
    tables: Tables,
    widths: dict,
    resistors: Resistors,
    pmos_types=None,
    bodies=BODIES,
    r_candidates=SHIFT_R_CANDIDATES_OHM,
    cm_budget: float = CM_ERROR_BUDGET_V,
    current_budget: float | None = None,
    progress=print,
) -> Outcome:
    """The least-current plan that meets every point, or LevelsRefused with the closest one."""
    if current_budget is None:
        current_budget = LEVELS_SHARE * spec.row("iq_total").max * 1e-3
    if pmos_types is None:
        pmos_types = [t for t in spec.devices if t.startswith("pfet_")]
    evaluator = Evaluator(spec, tables, widths, resistors)
    candidates = [Candidate(p, b, r) for p in pmos_types for b in bodies for r in r_candidates]
    results = []
    fits = {}
    refusals = []
    crossover = crossover_hz(spec)
    for candidate in candidates:
        name = f"{candidate.pmos}, follower body on {candidate.body}, R {candidate.r_ohm / 1e3:g} kOhm"
        try:
            pole = gate_pole_hz(spec, tables, widths, size(spec, tables, widths, resistors, candidate, 2, 0))
        except LutError as err:
            results.append((candidate, None, f"off the tables: {err}"))
            progress(f"levels: {name}: off the tables")
            continue
        if pole < GATE_POLE_RATIO * crossover:
            results.append((candidate, None, f"gate pole {pole / 1e6:.0f} MHz is below {GATE_POLE_RATIO:g} x the {crossover / 1e6:.0f} MHz crossover"))
            progress(f"levels: {name}: refused, {results[-1][2]}")
            continue
        try:
            found = _fit(spec, tables, widths, resistors, evaluator, candidate, cm_budget, current_budget)
        except (LutError, LevelsError, BiasError) as err:
            results.append((candidate, None, f"off the tables: {err}"))
            progress(f"levels: {name}: off the tables")
            continue
        if isinstance(found, LevelsRefused):
            results.append((candidate, None, str(found).splitlines()[1].strip()))
            refusals.append(found)
            progress(f"levels: {name}: refused, {results[-1][2]}")
        else:
            fits[candidate] = found
            results.append((candidate, found[0].current(), "accepted"))
            progress(f"levels: {name}: accepted at {found[0].current() * 1e6:.1f} uA")
    if not fits:
        raise LevelsRefused(
            "no level plan fits; each candidate's worst miss:\n"
            + "\n".join(f"  {c.pmos}, body on {c.body}, R {c.r_ohm / 1e3:g} kOhm: {why}" for c, _, why in results),
            refusals[0].best if refusals else None,
        )
    def cost(c: Candidate) -> float:
        current = fits[c][0].current()
        return current if c.body == "vss" else current / (1 - ISOLATED_WELL_SAVING)

    chosen = min(fits, key=lambda c: (cost(c), candidates.index(c)))
    return Outcome(fits[chosen][0], fits[chosen][1], results)


def crossover_hz(spec: Spec) -> float:
    """The loop crossover that settles to the band in LINEAR_SHARE of the settling row's time."""
    settle_s = spec.row("settling").max * 1e-9
    return math.log(1 / spec.settle_band) / (2 * math.pi * LINEAR_SHARE * settle_s)


def gate_pole_hz(spec: Spec, tables: Tables, widths: dict, plan: Plan) -> float:
    """The pole of R and 1/gm_f with the output NMOS gate's capacitance, at tt 27 C.

    The gate-drain capacitance counts with the output stage's gain at the crossover into
    the load and the feedback network.
    """
    dev = Devices(tables, widths, "tt", 27)
    vdd = spec.vdd_v
    vgs_n = dev.vgs(NFET, plan.output_current, plan.output_nmos_fingers, plan.output_nmos_l, spec.vcm_v, 0.0)
    width_n = plan.output_nmos_fingers * widths[NFET]
    cgg = dev.value(NFET, "cgg_w", plan.output_nmos_l, vgs_n, spec.vcm_v, 0.0) * width_n
    cgd = dev.value(NFET, "cgd_w", plan.output_nmos_l, vgs_n, spec.vcm_v, 0.0) * width_n
    gm_n = dev.value(NFET, "gm_w", plan.output_nmos_l, vgs_n, spec.vcm_v, 0.0) * width_n
    load = spec.cload_f + spec.cs_f * spec.cf_f / (spec.cs_f + spec.cf_f)
    miller = gm_n / (2 * math.pi * crossover_hz(spec) * load)
    follower = FOLLOWER_DESIGN_UNITS * plan.unit_current
    vsb = 0.0 if plan.follower_body == "source" else vgs_n
    vgs_f = dev.vgs(NFET, follower, plan.follower_fingers, plan.follower_l, vdd - vgs_n, vsb)
    gm_f = dev.value(NFET, "gm_w", plan.follower_l, vgs_f, vdd - vgs_n, vsb) * plan.follower_fingers * widths[NFET]
    return 1 / (2 * math.pi * (plan.r_ohm + 1 / gm_f) * (cgg + cgd * miller))


def follower(at: Devices, spec: Spec, plan: Plan, x: float, vgs_n: float, vsg: float) -> dict:
    """The follower's bias with Ip where the fine drop puts it, and its small-signal gain."""
    ip = plan.ip_max / 2
    for _ in range(40):
        current = plan.i_f + plan.i_n - ip
        vsb = 0.0 if plan.follower_body == "source" else None
        source = x - 0.6
        for _ in range(20):
            vgs_f = at.vgs(NFET, current, plan.follower_fingers, plan.follower_l, spec.vdd_v - source, source if vsb is None else 0.0)
            source = x - vgs_f
        drop = vsg + vgs_f + vgs_n - spec.vdd_v
        new = min(max(plan.i_n + drop / plan.r_ohm, 0.0), plan.ip_max)
        if abs(new - ip) < 1e-9:
            break
        ip = 0.5 * (ip + new)
    bias = dict(l_um=plan.follower_l, vgs=vgs_f, vds=spec.vdd_v - source, vsb=source if vsb is None else 0.0)
    gm = at.total(NFET, "gm_w", plan.follower_fingers, **bias)
    gmb = at.total(NFET, "gmb_w", plan.follower_fingers, **bias) if vsb is None else 0.0
    gds = at.total(NFET, "gds_w", plan.follower_fingers, **bias)
    return {
        "ip": ip,
        "current": current,
        "source": source,
        "gm": gm,
        "gmb": gmb,
        "gds": gds,
        "gain": gm / (gm + gmb + gds),
        "cgs": at.total(NFET, "cgs_w", plan.follower_fingers, **bias),
        "cgd": at.total(NFET, "cgd_w", plan.follower_fingers, **bias),
    }


def _fit(spec, tables, widths, resistors, evaluator, candidate, cm_budget, current_budget):
    """The least Ip,max, with In centring Ip, that meets every point; else the last refusal."""
    refusal = None
    for ip_units in range(2, IP_MAX_UNITS + 1):
        trial = size(spec, tables, widths, resistors, candidate, ip_units, 0)
        if trial.current() > current_budget and refusal is not None:
            worst_miss = str(refusal).splitlines()[1].strip()
            return LevelsRefused(
                f"level plan refused by the current budget of {current_budget * 1e6:.1f} uA:\n"
                f"  with Ip,max = {(ip_units - 1) * trial.unit_current * 1e6:g} uA, the most it allows, {worst_miss}",
                refusal.best,
            )
        plan = _centred(evaluator, trial)
        points = evaluator(plan)
        try:
            judge(points, plan, cm_budget, current_budget)
        except LevelsRefused as err:
            refusal = err
            continue
        return plan, points
    return refusal


def with_n(plan: Plan, n_units: int) -> Plan:
    """The plan with In of `n_units`, I_f keeping I_f + In = Ip,max + the follower's least current."""
    return replace(plan, n_sink_fingers=n_units, follower_sink_fingers=plan.ip_fingers + FOLLOWER_MIN_UNITS - n_units)


def _centred(evaluator: Evaluator, plan: Plan) -> Plan:
    """In, in unit currents, that centres the extreme fractions of Ip about one half."""
    best = None
    for n_units in range(MIN_N_UNITS, plan.ip_fingers + FOLLOWER_MIN_UNITS):
        trial = with_n(plan, n_units)
        fractions = [p.fraction for p in evaluator(trial)]
        spread = max(abs(min(fractions) - 0.5), abs(max(fractions) - 0.5))
        if best is None or spread < best[0]:
            best = (spread, n_units)
    return with_n(plan, best[1])


def format_candidates(candidates) -> str:
    lines = ["| Loads and output PMOS | Follower body | R (kOhm) | Level shifters and CMFB (uA) | Outcome |", "|---|---|---|---|---|"]
    for c, current, why in candidates:
        lines.append(f"| `{c.pmos}` | {c.body} | {c.r_ohm / 1e3:g} | {'' if current is None else f'{current * 1e6:.1f}'} | {why} |")
    return "\n".join(lines)


def format_plan(plan: Plan) -> str:
    unit = plan.unit_current
    rows = [
        ("Loads and output PMOS", f"`{plan.pmos}`, L = {plan.output_pmos_l:g} um, {plan.output_pmos_fingers} fingers at {plan.output_current * 1e6:.0f} uA"),
        ("Output NMOS", f"`{NFET}`, L = {plan.output_nmos_l:g} um, {plan.output_nmos_fingers} fingers at {plan.output_current * 1e6:.0f} uA"),
        ("Follower", f"`{NFET}`, L = {plan.follower_l:g} um, {plan.follower_fingers} fingers, body on {plan.follower_body}"),
        ("Unit current (one sink finger)", f"{unit * 1e6:g} uA, L = {plan.sink_l:g} um"),
        ("I_f", f"{plan.i_f * 1e6:g} uA ({plan.follower_sink_fingers} fingers)"),
        ("In", f"{plan.i_n * 1e6:g} uA ({plan.n_sink_fingers} fingers)"),
        ("Ip range", f"0 to {plan.ip_max * 1e6:g} uA (`{IP_PMOS}`, {plan.ip_fingers} fingers, L = {plan.ip_l:g} um, mirrors the CMFB diode of {plan.diode_fingers} fingers)"),
        ("R", f"{plan.r_ohm / 1e3:g} kOhm `{SHIFT_RESISTOR}`, w = {plan.r_w:g} um, l = {plan.r_l:g} um"),
        ("CMFB sense resistors", f"{plan.sense_r_ohm / 1e3:g} kOhm each, `{SENSE_RESISTOR}`, w = {plan.sense_r_w:g} um, l = {plan.sense_r_l:g} um"),
        ("CMFB fast pair", f"{plan.fast_fingers} fingers a side, L = {plan.fast_l:g} um, two tails of {plan.fast_tail * 1e6:g} uA"),
        ("CMFB slow pair", f"{plan.slow_fingers} fingers a side, L = {plan.slow_l:g} um, tail {plan.slow_tail * 1e6:g} uA, mirror of {plan.mirror_fingers} fingers"),
        ("Current of both level shifters and the CMFB", f"{plan.current() * 1e6:.1f} uA"),
    ]
    return "\n".join(["| Part | Plan |", "|---|---|"] + [f"| {a} | {b} |" for a, b in rows])


def format_points(points: list[LevelPoint], spec: Spec) -> str:
    lines = [
        "| Corner | T (C) | R corner | R (kOhm) | Stack (V) | Fine drop needed (V) | Range offered (V) | Ip (uA) | Ip in its range | CM error (mV) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for p in points:
        res = f"{p.res}{' (crossed)' if p.crossed else ''}"
        lines.append(
            f"| {p.corner} | {p.temp:g} | {res} | {p.r_ohm / 1e3:.2f} | {p.stack:.3f} | {p.fine_drop:+.3f} "
            f"| {p.range_low:+.3f} to {p.range_high:+.3f} | {p.ip * 1e6:.1f} | {p.fraction * 100:.0f} % | {p.cm_error * 1e3:+.1f} |"
        )
    w = worst(points)
    lines.append("")
    lines.append(f"Worst CM error: {w.cm_error * 1e3:+.1f} mV at {w.label}, Ip at {w.fraction * 100:.0f} % of its range.")
    return "\n".join(lines)
