"""Common-mode loop model"""

import math
from dataclasses import dataclass, replace

import numpy as np

from jabsizer.amp import input_stage, levels
from jabsizer.amp.devices import NFET, Devices, mim_side, resistor_length, settle
from jabsizer.measure.loop import MeasureError, loop_margin
from jabsizer.record import CmSizes, LevelPlan
from jabsizer.resistors import Resistors

PFET = "pfet_01v8"

# The sweep of the model, as the tool's probe sweeps the amplifier.
START_HZ = 10e3
STOP_HZ = 10e9
POINTS_PER_DECADE = 40

# Margin aimed at every point; the row asks 50 deg.
MARGIN_AIM_DEG = 60.0
# Candidates of the compensation, searched least MIM area first.
DEGENERATION_OHM = (20e3, 30e3, 40e3, 50e3, 60e3, 80e3, 100e3, 130e3, 160e3, 220e3)
FILTER_C_F = (0.5e-12, 1.0e-12, 1.5e-12, 2.0e-12, 3.0e-12)
FILTER_R_OHM = (250e3, 400e3, 600e3, 900e3, 1.3e6, 2.0e6)
RCM_C_F = (0.1e-12, 0.2e-12, 0.3e-12, 0.5e-12)
RESISTOR_W_UM = 0.69
# A poly resistor's capacitance to the substrate (F/um2), half at each end, and the length the
# kit adds for its heads.
POLY_CAP_F_UM2 = 1.06e-16
POLY_HEAD_UM = 2.08
# The output NMOS gates' difference between the sides, from the fine drop's own mismatch (sigma, V).
FINE_DROP_SIGMA_V = 0.010
# The small vcm step moves Ip by at most this share of its range.
STEP_SHARE = 0.1
# Sense capacitors against the gate capacitance of the CMFB's fast pair.
SENSE_CAP_RATIO = 2.0


class CmLoopError(Exception):
    """No compensation in the candidates meets the margin at every point, or the model cannot be built."""


def sense_capacitance(at: Devices, spec, plan: LevelPlan) -> float:
    """Each CM sense capacitor, against the gate capacitance of the CMFB's fast pair at the point of `at`."""
    vgs_fast = at.vgs(NFET, plan.fast_tail, plan.fast_fingers, plan.fast_l, spec.vdd_v / 2)
    c_fast = at.total(NFET, "cgg_w", plan.fast_fingers, plan.fast_l, vgs_fast, spec.vdd_v / 2)
    return round(SENSE_CAP_RATIO * c_fast, 16)


class Network:
    """A linear network of conductances, capacitances and transconductances; node "0" is ground."""

    def __init__(self):
        self.index = {}
        self.stamps = []  # (row, column, conductance, capacitance)

    def _node(self, name: str):
        if name == "0":
            return None
        return self.index.setdefault(name, len(self.index))

    def _stamp(self, row: str, column: str, g: float, c: float):
        r, k = self._node(row), self._node(column)
        if r is not None and k is not None:
            self.stamps.append((r, k, g, c))

    def branch(self, a: str, b: str, g: float = 0.0, c: float = 0.0):
        for row, column, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            self._stamp(row, column, sign * g, sign * c)

    def vccs(self, a: str, b: str, plus: str, minus: str, gm: float):
        """gm (v(plus) - v(minus)) flowing from node a through the element into node b."""
        for row, column, sign in ((a, plus, 1), (a, minus, -1), (b, plus, -1), (b, minus, 1)):
            self._stamp(row, column, sign * gm, 0.0)

    def mos(self, d: str, g: str, s: str, b: str, values: dict):
        self.vccs(d, s, g, s, values["gm"])
        self.vccs(d, s, b, s, values.get("gmb", 0.0))
        self.branch(d, s, g=values["gds"])
        self.branch(g, s, c=values["cgs"])
        self.branch(g, d, c=values["cgd"])

    def _matrices(self) -> tuple[np.ndarray, np.ndarray]:
        size = len(self.index)
        conductance = np.zeros((size, size))
        capacitance = np.zeros((size, size))
        for r, k, g, c in self.stamps:
            conductance[r, k] += g
            capacitance[r, k] += c
        return conductance, capacitance

    def transfer(self, freqs: np.ndarray, drive: str, probe: str) -> np.ndarray:
        """v(probe) / v(drive) with `drive` held by an ideal source, at every frequency."""
        size = len(self.index)
        conductance, capacitance = self._matrices()
        d, p = self.index[drive], self.index[probe]
        keep = [i for i in range(size) if i != d]
        omega = 2 * np.pi * np.asarray(freqs)[:, None, None]
        matrix = conductance[None] + 1j * omega * capacitance[None]
        reduced = matrix[:, keep][:, :, keep]
        rhs = -matrix[:, keep, d]
        solved = np.linalg.solve(reduced, rhs[..., None])[..., 0]
        return solved[:, keep.index(p)]


    def step(self, drive: str, probes: tuple[str, ...], stop_s: float, dt_s: float) -> tuple[np.ndarray, np.ndarray]:
        """The mean of the probes' voltages after `drive` steps from 0 to 1 at t = 0, by backward Euler."""
        size = len(self.index)
        conductance, capacitance = self._matrices()
        d = self.index[drive]
        keep = [i for i in range(size) if i != d]
        columns = [keep.index(self.index[p]) for p in probes]
        g_rr, c_rr = conductance[np.ix_(keep, keep)], capacitance[np.ix_(keep, keep)]
        g_rd, c_rd = conductance[keep, d], capacitance[keep, d]
        advance = np.linalg.inv(g_rr + c_rr / dt_s)
        steps = int(round(stop_s / dt_s))
        times = np.arange(steps + 1) * dt_s
        found = np.zeros(steps + 1)
        state = np.zeros(len(keep))
        # The first step carries the drive's jump through the capacitors.
        state = advance @ (c_rr @ state / dt_s - g_rd - c_rd / dt_s)
        found[1] = state[columns].mean()
        for n in range(2, steps + 1):
            state = advance @ (c_rr @ state / dt_s - g_rd)
            found[n] = state[columns].mean()
        return times, found

    def dc(self, drive: str, probes: tuple[str, ...]) -> float:
        """The mean of the probes' voltages for a volt held on `drive`."""
        return float(np.mean([self.transfer(np.array([1e-3]), drive, p)[0].real for p in probes]))


@dataclass(frozen=True)
class PointValues:
    """The small-signal values of the CM loop at one point; the compensation is added later."""

    corner: str
    temp: float
    devices: dict  # role -> small-signal values
    resistors: dict  # role -> ohm at this point, as drawn at typical 27 C scaled by the kit
    areas: dict  # role -> drawn area (um2) of each resistor, for its substrate capacitance
    capacitors: dict  # role -> F
    ip: float
    diode_current: float
    res: str
    output_current: float = 0.0


def point_values(spec, tables, widths, plan: LevelPlan, design, resistors: Resistors, corner, temp: float) -> PointValues:
    """Bias every device of the CM loop at one corner and temperature from the tables."""
    at = Devices(tables, widths, corner.process, temp)
    vdd, vcm = spec.vdd_v, spec.vcm_v
    amp = design.amp
    current, first = input_stage.biased(at, spec, plan, amp.tail_fingers, design.pair_fingers, design.pair_l, design.load_fingers)
    source, x, vsg = first["source"], first["x"], first["vsg"]
    dev = {}

    # Bias the first stage and its tail
    dev["pair"] = at.small_signal(NFET, design.pair_fingers, design.pair_l, spec.input_cm_v - source, x - source, source)
    dev["load"] = at.small_signal(plan.pmos, design.load_fingers, plan.output_pmos_l, vsg, vsg)
    vgs_bias = at.bias_vgs(plan.unit_current, plan.sink_l)
    dev["tail"] = at.small_signal(NFET, amp.tail_fingers, plan.sink_l, vgs_bias, max(source, 0.05))

    # Bias the output stage, the follower and the fine drop
    dev["out_p"] = at.small_signal(plan.pmos, plan.output_pmos_fingers, plan.output_pmos_l, vsg, vdd - vcm)
    output_current = at.total(plan.pmos, "id_w", plan.output_pmos_fingers, plan.output_pmos_l, vsg, vdd - vcm)
    vgs_n, dev["out_n"] = at.at_current(NFET, output_current, plan.output_nmos_fingers, plan.output_nmos_l, vcm)
    follower = levels.follower(at, spec, plan, x, vgs_n, vsg)
    vsb = 0.0 if plan.follower_body == "source" else follower["source"]
    dev["follower"] = at.small_signal(NFET, plan.follower_fingers, plan.follower_l, x - follower["source"], vdd - follower["source"], vsb)
    if plan.follower_body == "source":
        dev["follower"]["gmb"] = 0.0
    dev["follower_sink"] = at.small_signal(NFET, plan.follower_sink_fingers, plan.sink_l, vgs_bias, max(follower["source"], 0.05))
    dev["n_sink"] = at.small_signal(NFET, plan.n_sink_fingers, plan.sink_l, vgs_bias, vgs_n)
    ip = max(follower["ip"], 0.02 * plan.ip_max)
    _, dev["ip"] = at.at_current(PFET, ip, plan.ip_fingers, plan.ip_l, vdd - vgs_n)

    # Bias the CMFB: vctrl's diode carries Ip over the mirror ratio
    diode_current = ip / plan.mirror_ratio
    vsg_d, dev["diode"] = at.diode(PFET, diode_current, plan.diode_fingers, plan.diode_l)
    _, dev["diode_b"] = at.diode(PFET, plan.fast_tail, plan.diode_fingers, plan.diode_l)
    vctrl = vdd - vsg_d
    fast_vgs = settle(
        lambda v: at.vgs(NFET, plan.fast_tail, plan.fast_fingers, plan.fast_l, vctrl - (vcm - v), vcm - v),
        0.6, f"{corner.name} {temp:g} C: the fast pair's source",
    )
    fast_source = vcm - fast_vgs
    dev["fast"] = at.small_signal(NFET, plan.fast_fingers, plan.fast_l, fast_vgs, vctrl - fast_source, fast_source)
    dev["fast_tail"] = at.small_signal(NFET, plan.fast_tail_fingers, plan.sink_l, vgs_bias, fast_source)
    slow = plan.slow_tail
    side_a = min(max(slow / 2 + (diode_current - plan.fast_tail) / 2, 0.05 * slow), 0.95 * slow)
    slow_vgs = settle(
        lambda v: at.vgs(NFET, slow / 2, plan.slow_fingers, plan.slow_l, vctrl - (vcm - v), vcm - v),
        0.6, f"{corner.name} {temp:g} C: the slow pair's source",
    )
    slow_source = vcm - slow_vgs
    _, dev["slow_a"] = at.at_current(NFET, side_a, plan.slow_fingers, plan.slow_l, vctrl - slow_source, slow_source)
    vsg_m, dev["mirror"] = at.diode(PFET, slow - side_a, plan.mirror_fingers, plan.diode_l)
    _, dev["slow_b"] = at.at_current(NFET, slow - side_a, plan.slow_fingers, plan.slow_l, vdd - vsg_m - slow_source, slow_source)
    dev["slow_tail"] = at.small_signal(NFET, plan.slow_tail_fingers, plan.sink_l, vgs_bias, slow_source)

    def ohm(kind: str, value: float) -> float:
        return resistors.value(kind, value, corner.res, temp)

    return PointValues(
        corner=corner.name,
        temp=temp,
        devices=dev,
        resistors={
            "rcm": ohm("sense", amp.rcm_ohm),
            "rz": ohm("shift", amp.rz_ohm),
            "shift": ohm("shift", plan.r_ohm),
            "sense": ohm("sense", plan.sense_r_ohm),
        },
        areas={
            "rcm": amp.rcm_w * (amp.rcm_l + POLY_HEAD_UM),
            "rz": amp.rz_w * (amp.rz_l + POLY_HEAD_UM),
            "shift": plan.r_w * (plan.r_l + POLY_HEAD_UM),
            "sense": plan.sense_r_w * (plan.sense_r_l + POLY_HEAD_UM),
        },
        capacitors={"cc": amp.cc_f, "sense": amp.sense_c_f, "cs": spec.cs_f, "cf": spec.cf_f, "load": spec.cload_f},
        ip=ip,
        diode_current=diode_current,
        res=corner.res,
        output_current=output_current,
    )


def network(values: PointValues, cm: CmSizes, resistors: Resistors, closed: bool = False) -> Network:
    """Both halves of the amplifier in its closed-loop bench, the CM loop broken at vctrl.

    The level shifters' Ip gates sit on vcl, driven from outside; vctrl carries a copy of their
    capacitance, so the CMFB sees the load it has when the loop is closed.  Closed, the gates sit
    on vctrl itself and vcm is a node of its own, to be driven.
    """
    control = "vctrl" if closed else "vcl"
    reference = "vcm" if closed else "0"
    dev, r, c = values.devices, values.resistors, values.capacitors

    def ohm(value: float) -> float:
        return resistors.value("sense", value, values.res, values.temp)

    net = Network()

    def poly(a: str, b: str, value: float, area: float):
        net.branch(a, b, g=1 / value)
        net.branch(a, "0", c=POLY_CAP_F_UM2 * area / 2)
        net.branch(b, "0", c=POLY_CAP_F_UM2 * area / 2)

    def area(w: float, l: float) -> float:
        return w * (l + POLY_HEAD_UM)

    for side, other in (("p", "n"), ("n", "p")):
        x, s, g, out, summing, z = (f"{name}_{side}" for name in ("x", "s", "g", "out", "sum", "z"))

        # Place the feedback network and the load
        net.branch(summing, "0", c=c["cs"])
        net.branch(summing, f"out_{other}", g=1e-9, c=c["cf"])
        net.branch(out, "0", c=c["load"])

        # Place the first stage
        net.mos(x, summing, "tail", "0", dev["pair"])
        net.mos(x, "gl", "0", "0", dev["load"])
        poly(x, "gl", r["rcm"], values.areas["rcm"])
        net.branch(x, "gl", c=cm.rcm_c_f)

        # Place the Miller path and the output stage
        net.branch(x, z, c=c["cc"])
        poly(z, out, r["rz"], values.areas["rz"])
        net.mos(out, x, "0", "0", dev["out_p"])
        net.mos(out, g, "0", "0", dev["out_n"])

        # Place the level shifter
        net.mos("0", x, s, "0", dev["follower"])
        net.branch(s, "0", g=dev["follower_sink"]["gds"])
        poly(s, g, r["shift"], values.areas["shift"])
        net.branch(g, "0", g=dev["n_sink"]["gds"])
        net.mos(g, control, "0", "0", dev["ip"])

        # Sense the output common mode
        poly(out, "cm", r["sense"], values.areas["sense"])
        net.branch(out, "cm", c=c["sense"])
    net.branch("tail", "0", g=dev["tail"]["gds"])

    # Place the CMFB's fast path
    net.mos("vctrl", "cm", "sa", "0", dev["fast"])
    net.mos("o2", reference, "sb", "0", dev["fast"])
    net.branch("sa", "0", g=dev["fast_tail"]["gds"])
    net.branch("sb", "0", g=dev["fast_tail"]["gds"])
    poly("sa", "sb", ohm(cm.degeneration_ohm), area(cm.degeneration_w, cm.degeneration_l))
    net.branch("o2", "0", g=dev["diode_b"]["gm"] + dev["diode_b"]["gds"], c=dev["diode_b"]["cgg"])

    # Place its slow path behind the filter
    poly("cm", "fa", ohm(cm.filter_r_ohm), area(cm.filter_r_w, cm.filter_r_l))
    poly("fb", reference, ohm(cm.filter_r_ohm), area(cm.filter_r_w, cm.filter_r_l))
    net.branch("fa", "fb", c=cm.filter_c_f)
    net.mos("vctrl", "fa", "ts", "0", dev["slow_a"])
    net.mos("ms", "fb", "ts", "0", dev["slow_b"])
    net.branch("ts", "0", g=dev["slow_tail"]["gds"])
    net.branch("ms", "0", g=dev["mirror"]["gm"] + dev["mirror"]["gds"], c=2 * dev["mirror"]["cgg"])
    net.mos("vctrl", "ms", "0", "0", dict(dev["mirror"], cgs=0.0, cgd=0.0))

    # Load vctrl with its diode and, broken, the Ip gates' copy
    net.branch("vctrl", "0", g=dev["diode"]["gm"] + dev["diode"]["gds"], c=dev["diode"]["cgg"])
    if not closed:
        net.branch("vctrl", "0", c=2 * (dev["ip"]["cgs"] + dev["ip"]["cgd"]))
    return net


def frequencies() -> np.ndarray:
    decades = math.log10(STOP_HZ / START_HZ)
    return np.logspace(math.log10(START_HZ), math.log10(STOP_HZ), int(round(decades * POINTS_PER_DECADE)) + 1)


def loop_gain(values: PointValues, cm: CmSizes, resistors: Resistors) -> tuple[np.ndarray, np.ndarray]:
    """The CM loop gain broken at vctrl: minus the returned voltage over the injected one."""
    freqs = frequencies()
    return freqs, -network(values, cm, resistors).transfer(freqs, "vcl", "vctrl")


STEP_STOP_S = 3e-6
STEP_DT_S = 0.2e-9
# Overshoot aimed at every point; the project's own row asks 20 %.  The model read 7 to 9 points
# below cmstep at the 15 points of the first compensation (11.5 against 18.4 % at tt 27 C).
OVERSHOOT_AIM_PCT = 8.0


def overshoot_pct(values: PointValues, cm: CmSizes, resistors: Resistors) -> float:
    """Overshoot of the output common mode after a step on vcm, in % of its final value."""
    net = network(values, cm, resistors, closed=True)
    outputs = ("out_p", "out_n")
    _, response = net.step("vcm", outputs, STEP_STOP_S, STEP_DT_S)
    final = net.dc("vcm", outputs)
    return max(0.0, 100 * (response.max() - final) / final)


@dataclass(frozen=True)
class CmPoint:
    corner: str
    temp: float
    dc_gain: float
    crossover_hz: float
    margin_deg: float
    crossings: int
    transconductance_s: float  # output CM to Ip at DC, the side's own
    overshoot_pct: float | None = None  # after a step on vcm


def predict(values: PointValues, cm: CmSizes, resistors: Resistors, plan: LevelPlan) -> CmPoint:
    freqs, loop = loop_gain(values, cm, resistors)
    try:
        margin = loop_margin(freqs, loop)
    except MeasureError as err:
        raise CmLoopError(f"{values.corner} {values.temp:g} C: {err}") from err
    return CmPoint(values.corner, values.temp, margin.dc_gain, margin.crossover_hz, margin.margin_deg, margin.crossings,
                   transconductance(values, cm, resistors, plan))


def transconductance(values: PointValues, cm: CmSizes, resistors: Resistors, plan: LevelPlan) -> float:
    """Ip's change a side for a volt of output common mode, at DC: both paths into vctrl's diode, mirrored."""
    dev = values.devices
    fast = 1 / (2 / dev["fast"]["gm"] + resistors.value("sense", cm.degeneration_ohm, values.res, values.temp))
    slow = 2 / (1 / dev["slow_a"]["gm"] + 1 / dev["slow_b"]["gm"])
    return plan.mirror_ratio * (fast + slow)


@dataclass(frozen=True)
class Design:
    cm: CmSizes
    points: list  # CmPoint at every point
    tried: int
    fine_drop_sigma_v: float  # the greatest over the points
    output_spread: float = 0.0  # sigma of a side's output-stage current over typical, at the typical point


def _sized(kit, resistors: Resistors, degeneration: float, filter_r: float, filter_c: float, rcm_c: float, step: float) -> CmSizes:
    return CmSizes(
        degeneration_ohm=degeneration,
        degeneration_w=RESISTOR_W_UM,
        degeneration_l=resistor_length(resistors, "sense", degeneration),
        filter_r_ohm=filter_r,
        filter_r_w=RESISTOR_W_UM,
        filter_r_l=resistor_length(resistors, "sense", filter_r),
        filter_c_f=filter_c,
        filter_c_side=mim_side(kit, filter_c),
        rcm_c_f=rcm_c,
        rcm_c_side=mim_side(kit, rcm_c),
        vcm_step_v=step,
    )


def choose(spec, tables, widths, kit, plan: LevelPlan, design, resistors: Resistors, progress=print) -> Design:
    """The least MIM area, then the greatest least margin, with one crossing, the margin and the overshoot aimed at every point."""
    points = [point_values(spec, tables, widths, plan, design, resistors, corner, temp) for corner, temp in spec.points()]
    candidates = sorted(
        ((rcm_c, filter_c, filter_r, degeneration) for rcm_c in RCM_C_F for filter_c in FILTER_C_F
         for filter_r in FILTER_R_OHM for degeneration in DEGENERATION_OHM),
        key=lambda k: (k[1] + 2 * k[0], k),
    )
    best = None
    tried = 0
    area = None
    for rcm_c, filter_c, filter_r, degeneration in candidates:
        if area is not None and filter_c + 2 * rcm_c > area:
            break
        tried += 1
        cm = _sized(kit, resistors, degeneration, filter_r, filter_c, rcm_c, 1e-3)
        try:
            found = [predict(v, cm, resistors, plan) for v in points]
        except CmLoopError:
            continue
        least = min(p.margin_deg for p in found)
        if any(p.crossings != 1 for p in found) or least < MARGIN_AIM_DEG:
            continue
        if best is not None and least <= min(p.margin_deg for p in best[1]):
            continue
        found = [replace(p, overshoot_pct=overshoot_pct(v, cm, resistors)) for p, v in zip(found, points)]
        if max(p.overshoot_pct for p in found) > OVERSHOOT_AIM_PCT:
            continue
        best = (cm, found)
        area = filter_c + 2 * rcm_c
    if best is None:
        raise CmLoopError(
            f"no compensation among the {tried} candidates gives one crossing with {MARGIN_AIM_DEG:g} deg "
            f"and at most {OVERSHOOT_AIM_PCT:g} % overshoot at every point"
        )
    cm, found = best
    strongest = max(p.transconductance_s for p in found)
    step = math.floor(STEP_SHARE * plan.ip_max / strongest * 1e4) / 1e4
    if step <= 0:
        raise CmLoopError(f"the CMFB's {strongest * 1e3:.2f} mS leaves no vcm step that moves Ip by {STEP_SHARE:.0%} of its range")
    progress(
        f"cm loop: {tried} candidates tried; least margin {min(p.margin_deg for p in found):.1f} deg, "
        f"most overshoot {max(p.overshoot_pct for p in found):.1f} %"
    )

    # Report the fine drop's own mismatch against its rule; no compensation can mend it.
    sigma = max(fine_drop_sigma(kit, widths, plan, v) for v in points)
    if sigma > FINE_DROP_SIGMA_V:
        worst = max(points, key=lambda v: fine_drop_sigma(kit, widths, plan, v))
        progress(
            f"cm loop: miss: the output NMOS gates' difference has a sigma of {sigma * 1e3:.1f} mV at "
            f"{worst.corner} {worst.temp:g} C, past {FINE_DROP_SIGMA_V * 1e3:.0f} mV"
        )
    typical = min(points, key=lambda v: (v.corner != "tt", abs(v.temp - 27)))
    spread = output_spread(kit, widths, plan, typical)
    progress(f"cm loop: predicted sigma of a side's output-stage current at {typical.corner} {typical.temp:g} C: {spread:.1%}")
    return Design(_sized(kit, resistors, cm.degeneration_ohm, cm.filter_r_ohm, cm.filter_c_f, cm.rcm_c_f, step), found, tried, sigma, spread)


def format_points(points: list[CmPoint]) -> str:
    lines = [
        "| Point | Loop gain at 10 kHz | Crossover (MHz) | Margin (deg) | Crossings | Output CM to Ip at DC (mS) | Overshoot (%) |",
        "|---|---|---|---|---|---|---|",
    ]
    for p in points:
        overshoot = "" if p.overshoot_pct is None else f"{p.overshoot_pct:.1f}"
        lines.append(
            f"| {p.corner} {p.temp:g} C | {p.dc_gain:.0f} | {p.crossover_hz / 1e6:.1f} | {p.margin_deg:.1f} | {p.crossings} "
            f"| {p.transconductance_s * 1e3:.2f} | {overshoot} |"
        )
    return "\n".join(lines)


def format_sizes(cm: CmSizes, sigma: float | None = None) -> str:
    rows = [
        ("fast pair's degeneration", f"res_xhigh_po {cm.degeneration_ohm / 1e3:g} kOhm ({cm.degeneration_w:g} x {cm.degeneration_l:g} um)"),
        ("slow pair's filter resistors", f"res_xhigh_po {cm.filter_r_ohm / 1e3:g} kOhm each ({cm.filter_r_w:g} x {cm.filter_r_l:g} um)"),
        ("slow pair's filter capacitor", f"cap_mim_m3_1 {cm.filter_c_f * 1e15:.0f} fF ({cm.filter_c_side:g} um square)"),
        ("across each local CM resistor", f"cap_mim_m3_1 {cm.rcm_c_f * 1e15:.0f} fF ({cm.rcm_c_side:g} um square)"),
        ("cmstep's small vcm step", f"{cm.vcm_step_v * 1e3:.1f} mV"),
    ]
    if sigma is not None:
        rows.append(("sigma of the output NMOS gates' difference, greatest", f"{sigma * 1e3:.2f} mV (at most {FINE_DROP_SIGMA_V * 1e3:.0f} mV)"))
    return "\n".join(["| Part | Size |", "|---|---|"] + [f"| {a} | {b} |" for a, b in rows])



def fine_drop_sigma(kit, widths: dict, plan: LevelPlan, values: PointValues) -> float:
    """Sigma (V) of the output NMOS gates' difference between the sides, from Ip's and In's devices and the follower.

    A current error in Ip or In flows through R and, through the follower, 1/gm_f.
    """
    dev = values.devices
    ohm = values.resistors["shift"] + 1 / dev["follower"]["gm"]

    def vth(device_type: str, fingers: int, l_um: float) -> float:
        return kit.vth_mismatch(device_type) / math.sqrt(fingers * widths[device_type] * l_um)

    ip = dev["ip"]["gm"] * vth(PFET, plan.ip_fingers, plan.ip_l) * ohm
    n = dev["n_sink"]["gm"] * vth(NFET, plan.n_sink_fingers, plan.sink_l) * ohm
    follower = vth(NFET, plan.follower_fingers, plan.follower_l)
    return math.sqrt(2) * math.sqrt(ip**2 + n**2 + follower**2)


def format_against(model: list[CmPoint], probed: list) -> str:
    """The model's CM margin and crossover beside the probe's, point by point (probes.ProbePoint)."""
    found = {(p.corner, p.temp): p for p in probed}
    lines = [
        "| Point | Model margin (deg) | Probe margin (deg) | Apart (deg) | Model crossover (MHz) | Probe crossover (MHz) | Apart |",
        "|---|---|---|---|---|---|---|",
    ]
    for m in model:
        p = found.get((m.corner, m.temp))
        if p is None or p.cm is None:
            lines.append(f"| {m.corner} {m.temp:g} C | {m.margin_deg:.1f} | no figure | | {m.crossover_hz / 1e6:.1f} | no figure | |")
            continue
        lines.append(
            f"| {m.corner} {m.temp:g} C | {m.margin_deg:.1f} | {p.cm.margin_deg:.1f} | {m.margin_deg - p.cm.margin_deg:+.1f} "
            f"| {m.crossover_hz / 1e6:.1f} | {p.cm.crossover_hz / 1e6:.1f} | {m.crossover_hz / p.cm.crossover_hz - 1:+.0%} |"
        )
    return "\n".join(lines)


def output_spread(kit, widths: dict, plan: LevelPlan, values: PointValues) -> float:
    """Sigma of one side's output-stage current over its typical, from the fine drop's mismatch alone.

    A side's NMOS gate moved by dV_G is met by its first-stage output x, so that the PMOS and the
    NMOS still carry one current: dI = gm_p gm_n dV_G / (gm_p + a gm_n).
    """
    dev = values.devices
    follower = dev["follower"]
    a = follower["gm"] / (follower["gm"] + follower["gmb"] + follower["gds"])
    gm_p, gm_n = dev["out_p"]["gm"], dev["out_n"]["gm"]
    side = fine_drop_sigma(kit, widths, plan, values) / math.sqrt(2)
    return gm_p * gm_n * side / (gm_p + a * gm_n) / values.output_current
