"""Equation sizing of classab_amp"""

import math
from dataclasses import dataclass, replace

from jabsizer.amp import cm_loop, input_stage, levels, startup
from jabsizer.amp.devices import NFET, Devices, SizingError, mim_side, resistor_length
from jabsizer.amp.response import Response, ResponseError, gbw_hz
from jabsizer.lut import LutError, Tables
from jabsizer.record import AmpSizes, Cell, LevelPlan, Record
from jabsizer.resistors import Resistors
from jabsizer.spec import Spec

# The loads' and output PMOS's lengths weighed for the gain row, with a margin for extraction.
GAIN_MARGIN_DB = 6.0
GAIN_L_CANDIDATES_UM = (0.5, 1.0)


@dataclass(frozen=True)
class Design:
    pair_l: float
    pair_fingers: int
    load_fingers: int
    amp: AmpSizes


@dataclass(frozen=True)
class Point:
    """Small-signal figures and predictions at one corner and temperature."""

    corner: str
    temp: float
    gm1: float
    r1: float
    gm_p: float
    gm_n: float
    follower_gain: float
    r2: float
    c1: float
    c2: float
    cc: float
    cin: float
    beta: float
    gate_pole_hz: float
    load_current: float
    output_current: float
    iq_total: float
    noise_v_rthz: float
    offset_sigma_v: float
    response: Response
    gain: float
    unity_hz: float
    gbw_hz: float
    crossover_hz: float
    phase_margin_deg: float

    @property
    def gm2(self) -> float:
        return self.gm_p + self.follower_gain * self.gm_n

    @property
    def gain_db(self) -> float:
        return 20 * math.log10(self.gain)

    @property
    def label(self) -> str:
        return f"{self.corner} {self.temp:g} C"


@dataclass(frozen=True)
class SmallSignal:
    """What the predictions need at one point, so a hand-worked case can feed them directly."""

    gm1: float
    gds1: float
    gds_load: float
    rcm: float
    gm_p: float
    gds_p: float
    gm_n: float
    gds_n: float
    follower_gain: float
    sense_ohm: float
    c1: float
    c2: float
    cc: float
    rz: float
    gate_pole_hz: float
    beta: float


def predict(values: SmallSignal) -> tuple[Response, float, float]:
    """The open-loop response of the two stages, and GBW and beta, from the small-signal values."""
    r1 = 1 / (values.gds1 + values.gds_load + 1 / values.rcm)
    r2 = 1 / (values.gds_p + values.gds_n + 1 / values.sense_ohm)
    gm2 = values.gm_p + values.follower_gain * values.gm_n
    gain = values.gm1 * r1 * gm2 * r2
    c1, c2, cc = values.c1, values.c2, values.cc

    # Place the poles of the Miller-compensated stages and the nulling resistor's pole and zero.
    p1 = 1 / (2 * math.pi * r1 * (c1 + cc * (1 + gm2 * r2)) + 2 * math.pi * r2 * (c2 + cc))
    p2 = gm2 * cc / (2 * math.pi * (c1 * c2 + cc * (c1 + c2)))
    p3 = 1 / (2 * math.pi * values.rz * c1)
    zero = 1 / (2 * math.pi * cc * (values.rz - 1 / gm2))

    # Add the NMOS path's gate pole, a doublet with the PMOS path in parallel.
    gate = values.gate_pole_hz
    gate_zero = gate * gm2 / values.gm_p
    response = Response(gain, (p1, p2, p3, gate), (zero, gate_zero))
    return response, gbw_hz(values.gm1, cc), values.beta


def evaluate(spec: Spec, tables: Tables, widths: dict, kit, plan: LevelPlan, design: Design, corner: str, temp: float) -> Point:
    """Bias, small-signal values and predictions at one corner and temperature."""
    at = Devices(tables, widths, corner, temp)
    vdd, vcm = spec.vdd_v, spec.vcm_v
    amp = design.amp
    current, first = input_stage.biased(at, spec, plan, amp.tail_fingers, design.pair_fingers, design.pair_l, design.load_fingers)

    # Mirror the load into the output PMOS; the NMOS carries the same current.
    vsg = first["vsg"]
    out_p = dict(l_um=plan.output_pmos_l, vgs=vsg, vds=vdd - vcm)
    output_current = at.total(plan.pmos, "id_w", plan.output_pmos_fingers, **out_p)
    vgs_n = at.vgs(NFET, output_current, plan.output_nmos_fingers, plan.output_nmos_l, vcm)
    out_n = dict(l_um=plan.output_nmos_l, vgs=vgs_n, vds=vcm)
    gm_p = at.total(plan.pmos, "gm_w", plan.output_pmos_fingers, **out_p)
    gm_n = at.total(NFET, "gm_w", plan.output_nmos_fingers, **out_n)
    follower = levels.follower(at, spec, plan, first["x"], vgs_n, vsg)

    # Sum the capacitances of the first-stage output, the output and the NMOS gate.
    cin, beta = input_stage.feedback(spec, first)
    c1 = (
        at.total(plan.pmos, "cgs_w", plan.output_pmos_fingers, **out_p)
        + first["cgd1"]
        + first["cgd_load"]
        + follower["cgd"]
        + follower["cgs"] * (1 - follower["gain"])
    )
    cgd_n = at.total(NFET, "cgd_w", plan.output_nmos_fingers, **out_n)
    c2 = spec.cload_f + spec.cf_f * (spec.cs_f + cin) / (spec.cf_f + spec.cs_f + cin) + cgd_n + amp.sense_c_f
    cc = amp.cc_f + at.total(plan.pmos, "cgd_w", plan.output_pmos_fingers, **out_p)
    miller = gm_n / (2 * math.pi * levels.crossover_hz(spec) * c2)
    c_gate = at.total(NFET, "cgg_w", plan.output_nmos_fingers, **out_n) + cgd_n * miller
    gate_pole = 1 / (2 * math.pi * (plan.r_ohm + 1 / follower["gm"]) * c_gate)

    values = SmallSignal(
        gm1=first["gm1"],
        gds1=first["gds1"],
        gds_load=first["gds_load"],
        rcm=amp.rcm_ohm,
        gm_p=gm_p,
        gds_p=at.total(plan.pmos, "gds_w", plan.output_pmos_fingers, **out_p),
        gm_n=gm_n,
        gds_n=at.total(NFET, "gds_w", plan.output_nmos_fingers, **out_n),
        follower_gain=follower["gain"],
        sense_ohm=plan.sense_r_ohm,
        c1=c1,
        c2=c2,
        cc=cc,
        rz=amp.rz_ohm,
        gate_pole_hz=gate_pole,
        beta=beta,
    )
    response, gbw, beta = predict(values)
    try:
        unity = response.unity_hz()
        margin = response.phase_margin_deg(beta)
        crossing = response.crossover_hz(beta)
    except ResponseError as err:
        raise SizingError(f"{corner} {temp:g} C: {err}") from err

    startup = vdd / amp.startup_r_ohm
    iq = 2 * current + 2 * output_current + plan.current() + startup + spec.ibias_a
    return Point(
        corner=corner,
        temp=temp,
        gm1=first["gm1"],
        r1=1 / (values.gds1 + values.gds_load + 1 / values.rcm),
        gm_p=gm_p,
        gm_n=gm_n,
        follower_gain=follower["gain"],
        r2=1 / (values.gds_p + values.gds_n + 1 / values.sense_ohm),
        c1=c1,
        c2=c2,
        cc=cc,
        cin=cin,
        beta=beta,
        gate_pole_hz=gate_pole,
        load_current=current,
        output_current=output_current,
        iq_total=iq,
        noise_v_rthz=input_stage.input_noise(first, amp.rcm_ohm, temp),
        offset_sigma_v=input_stage.offset_sigma(kit, plan, widths, first, design.pair_fingers, design.pair_l, design.load_fingers),
        response=response,
        gain=response.gain,
        unity_hz=unity,
        gbw_hz=gbw,
        crossover_hz=crossing,
        phase_margin_deg=margin,
    )


@dataclass(frozen=True)
class Sizing:
    design: Design
    pair: input_stage.PairChoice
    points: list[Point]
    gain_by_l: dict  # worst predicted gain (dB) of the loads and output PMOS at each length tried
    notes: list[str]
    cm: cm_loop.Design | None = None


def _corner_points(spec: Spec) -> list[tuple[str, float]]:
    return [(corner.process, temp) for corner, temp in spec.points()]


def _worst_gain_db(spec, tables, widths, kit, plan, design, points) -> float:
    return min(evaluate(spec, tables, widths, kit, plan, design, c, t).gain_db for c, t in points)


def size(spec: Spec, tables: Tables, widths: dict, kit, plan: LevelPlan, resistors: Resistors, progress=print) -> Sizing:
    """Every block of the amplifier from the spec, the tables and the level plan."""
    points = _corner_points(spec)
    fc = levels.crossover_hz(spec)
    progress(f"size: loop crossover {fc / 1e6:.1f} MHz; choosing the input pair")
    pair = input_stage.choose_pair(spec, tables, widths, kit, plan, points)
    typical = Devices(tables, widths, "tt", 27)
    first = input_stage.biased(typical, spec, plan, pair.tail_units, pair.fingers, pair.l_um, pair.load_fingers)[1]
    rcm = input_stage.rcm_for(first)
    cc = input_stage.miller_capacitance(spec, first, fc)
    sense_c = cm_loop.sense_capacitance(typical, spec, plan)
    detector = startup.size(spec, tables, widths, plan, points)

    def amp_sizes(cc_f: float, rz_ohm: float) -> AmpSizes:
        return AmpSizes(
            tail_fingers=pair.tail_units,
            rcm_ohm=rcm,
            rcm_w=input_stage.RCM_W_UM,
            rcm_l=resistor_length(resistors, "sense", rcm),
            cc_f=cc_f,
            cc_side=mim_side(kit, cc_f),
            rz_ohm=rz_ohm,
            rz_w=input_stage.RZ_W_UM,
            rz_l=resistor_length(resistors, "shift", rz_ohm),
            sense_c_f=sense_c,
            sense_c_side=mim_side(kit, sense_c),
            startup_r_ohm=detector.r_ohm,
            startup_r_w=input_stage.RCM_W_UM,
            startup_r_l=resistor_length(resistors, "sense", detector.r_ohm),
            startup_l=detector.l_um,
            startup_detector_fingers=detector.detector_fingers,
            startup_pull_fingers=detector.pull_fingers,
            bias_fingers=levels.BIAS_FINGERS,
        )

    # Place the nulling resistor's zero on the second pole at tt 27 C
    trial = Design(pair.l_um, pair.fingers, pair.load_fingers, amp_sizes(cc, input_stage.RZ_TRIAL_OHM))
    at = evaluate(spec, tables, widths, kit, plan, trial, "tt", 27)
    rz = input_stage.nulling_resistor(at.c1, at.c2, at.cc, at.gm2)
    design = Design(pair.l_um, pair.fingers, pair.load_fingers, amp_sizes(cc, rz))

    # Weigh the gate length of the loads and output PMOS for the gain row.
    progress("size: weighing the loads' length for the gain row")
    gain_by_l = {}
    for l_um in GAIN_L_CANDIDATES_UM:
        scale = l_um / plan.output_pmos_l
        trial_plan = replace(plan, output_pmos_l=l_um, output_pmos_fingers=max(1, round(plan.output_pmos_fingers * scale)))
        trial_design = replace(design, load_fingers=max(1, round(design.load_fingers * scale)))
        try:
            gain_by_l[l_um] = _worst_gain_db(spec, tables, widths, kit, trial_plan, trial_design, points)
        except (LutError, SizingError) as err:
            gain_by_l[l_um] = math.nan
            progress(f"size: L = {l_um} um not evaluated: {err}")
    needed = spec.row("dc_gain").min + GAIN_MARGIN_DB
    chosen = next((l for l in GAIN_L_CANDIDATES_UM if gain_by_l[l] >= needed), None)
    if chosen is None or chosen != plan.output_pmos_l:
        raise SizingError(
            f"the gain row wants the loads and output PMOS at L = {chosen} um ({needed:.1f} dB with margin), "
            f"but the level plan put them at {plan.output_pmos_l} um: rerun the level plan"
        )

    progress("size: predictions at every point")
    evaluated = [evaluate(spec, tables, widths, kit, plan, design, c, t) for c, t in points]

    # Compensate the CM loop from its model at every point.
    progress("size: the CM loop's compensation from its model")
    try:
        cm = cm_loop.choose(spec, tables, widths, kit, plan, design, resistors, progress)
    except cm_loop.CmLoopError as err:
        raise SizingError(f"CM loop: {err}") from err
    return Sizing(design, pair, evaluated, gain_by_l, [], cm)


def recorded_design(record: Record) -> Design:
    """The design as the record holds it: the laid-out pair and loads, and [amp]."""
    pair, load = record.cell("input_pair").devices[0], record.cell("load_pair").devices[0]
    return Design(pair.l_um, pair.fingers, load.fingers, record.amp)


def rows_for(fingers: int, per_unit: int) -> tuple[str, str]:
    """Two common-centroid rows of letters A and B, each column holding one of each."""
    units = fingers // per_unit
    if units * per_unit != fingers or units % 2:
        raise SizingError(f"{fingers} fingers do not fill two rows of {per_unit}-finger units")
    top = "".join("A" if (i + 1) // 2 % 2 == 0 else "B" for i in range(units))
    bottom = top.translate(str.maketrans("AB", "BA"))
    return top, bottom


def sized_record(record: Record, sizing: Sizing) -> Record:
    """The record with the sized pair, loads and [amp]; the level plan kept."""
    plan = record.levels
    design = sizing.design
    # Fail on a record without the laid-out cells, naming the one missing.
    for name in ("input_pair", "load_pair"):
        record.cell(name)

    def resized(cell: Cell, device_type: str, l_um: float, fingers: int) -> Cell:
        devices = tuple(
            replace(d, type=device_type, l_um=l_um, fingers=fingers, w_um=record.finger_w_um[device_type]) for d in cell.devices
        )
        return replace(cell, rows=rows_for(fingers, cell.fingers_per_unit), devices=devices)

    cells = tuple(
        resized(c, NFET, design.pair_l, design.pair_fingers)
        if c.name == "input_pair"
        else resized(c, plan.pmos, plan.output_pmos_l, design.load_fingers)
        if c.name == "load_pair"
        else c
        for c in record.cells
    )
    return replace(record, cells=cells, amp=design.amp, cm=sizing.cm.cm if sizing.cm is not None else record.cm)


def budget(spec: Spec, plan: LevelPlan, design: Design, point: Point) -> list[tuple[str, float]]:
    """Quiescent current by block at one point (A), the bias reference included."""
    return [
        ("input pair tail", 2 * point.load_current),
        ("output stages, both sides", 2 * point.output_current),
        ("level shifters, both sides", 2 * (plan.i_f + plan.i_n)),
        ("CMFB", 2 * plan.fast_tail + plan.slow_tail),
        ("start-up detector", spec.vdd_v / design.amp.startup_r_ohm),
        ("bias reference", spec.ibias_a),
    ]


def format_sizes(record: Record, design: Design) -> str:
    plan, amp = record.levels, design.amp
    n, p = NFET, plan.pmos
    rows = [
        ("bias", "MB diode", f"{n} L {plan.sink_l:g} um, {amp.bias_fingers} fingers"),
        ("input_stage", "pair, each side", f"{n} L {design.pair_l:g} um, {design.pair_fingers} fingers"),
        ("input_stage", "loads, each side", f"{p} L {plan.output_pmos_l:g} um, {design.load_fingers} fingers"),
        ("input_stage", "tail", f"{n} L {plan.sink_l:g} um, {amp.tail_fingers} fingers"),
        ("input_stage", "local CM resistors", f"res_xhigh_po {amp.rcm_ohm / 1e3:.0f} kOhm ({amp.rcm_w:g} x {amp.rcm_l:g} um)"),
        ("output_stage", "PMOS", f"{p} L {plan.output_pmos_l:g} um, {plan.output_pmos_fingers} fingers"),
        ("output_stage", "NMOS", f"{n} L {plan.output_nmos_l:g} um, {plan.output_nmos_fingers} fingers"),
        ("level_shifter", "follower, I_f, R, Ip, In", f"{plan.follower_fingers} fingers, {plan.i_f * 1e6:.0f} uA, {plan.r_ohm / 1e3:.0f} kOhm, 0 to {plan.ip_max * 1e6:.0f} uA, {plan.i_n * 1e6:.0f} uA"),
        ("cmfb", "fast pair's two tails and slow pair's tail", f"{plan.fast_tail * 1e6:.0f} uA each and {plan.slow_tail * 1e6:.0f} uA"),
        ("compensation", "Miller capacitor", f"cap_mim_m3_1 {amp.cc_f * 1e15:.0f} fF ({amp.cc_side:g} um square)"),
        ("compensation", "nulling resistor", f"res_high_po {amp.rz_ohm / 1e3:.2f} kOhm ({amp.rz_w:g} x {amp.rz_l:g} um)"),
        ("compensation", "CM sense capacitors", f"cap_mim_m3_1 {amp.sense_c_f * 1e15:.0f} fF ({amp.sense_c_side:g} um square)"),
        ("startup", "detector, pull-downs, resistor", f"{amp.startup_detector_fingers} and {amp.startup_pull_fingers} fingers L {amp.startup_l:g} um, res_xhigh_po {amp.startup_r_ohm / 1e3:.0f} kOhm"),
    ]
    lines = ["| Block | Part | Size |", "|---|---|---|"]
    lines += [f"| {block} | {part} | {size} |" for block, part, size in rows]
    return "\n".join(lines)


def format_predictions(points: list[Point]) -> str:
    lines = [
        "| Point | Gain (V/V) | Gain (dB) | \\|A\\| = 1 (MHz) | GBW (MHz) | fc (MHz) | PM (deg) | Iq total (mA) | Output stage (uA/side) | Noise at 1 MHz (nV/rtHz) | Offset sigma (mV) |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for p in points:
        lines.append(
            f"| {p.label} | {p.gain:.0f} | {p.gain_db:.1f} | {p.unity_hz / 1e6:.1f} | {p.gbw_hz / 1e6:.1f} | "
            f"{p.crossover_hz / 1e6:.1f} | {p.phase_margin_deg:.1f} | {p.iq_total * 1e3:.3f} | {p.output_current * 1e6:.1f} | "
            f"{p.noise_v_rthz * 1e9:.2f} | {p.offset_sigma_v * 1e3:.2f} |"
        )
    return "\n".join(lines)


def worst_point(points: list[Point], figure: str, least: bool = True) -> Point:
    """The point with the least (or greatest) value of a figure; ties go to the first in spec order."""
    values = [getattr(p, figure) for p in points]
    pick = min(values) if least else max(values)
    return points[values.index(pick)]


PREDICTION_COLUMNS = ("corner", "temp", "gain", "unity_hz", "gbw_hz", "crossover_hz", "pm_deg", "iq_total_a")


def predictions_table(command: str, points: list[Point]) -> str:
    """The predictions at every point as CSV, which check-predictions reads."""
    lines = [f"# Predictions of classab_amp: generated by `{command}`; do not edit", ",".join(PREDICTION_COLUMNS)]
    for p in points:
        values = (p.gain, p.unity_hz, p.gbw_hz, p.crossover_hz, p.phase_margin_deg, p.iq_total)
        lines.append(f"{p.corner},{p.temp:g}," + ",".join(f"{value:.6g}" for value in values))
    return "\n".join(lines) + "\n"


def predictions_page(command: str, sizing: Sizing, page_path: str = "docs/sizing-predictions.md") -> str:
    """The predictions at every point as a page of the docs."""
    worst_pm = worst_point(sizing.points, "phase_margin_deg")
    worst_gain = worst_point(sizing.points, "gain")
    return (
        f"<!-- generated by `{command} --predictions {page_path}`; do not edit -->\n"
        "# Predictions of the equation sizing\n\n"
        f"These are the figures that `{command}` predicts for `classab_amp` from its own poles and zeros, "
        "at every corner and temperature of the spec file. Each is defined as its bench measures it: "
        "the gain at DC, the open-loop frequency where |A| = 1, GBW = gm1 / (2 pi Cc) apart, and the loop "
        "crossover fc and phase margin of beta times A, with beta taken with the amplifier's own input capacitance. "
        "The noise is input-referred at 1 MHz, from the pair, its loads and the local CM resistors. "
        "The offset sigma is from the kit's threshold mismatch of the pair and its loads.\n\n"
        f"{format_predictions(sizing.points)}\n\n"
        f"The least phase margin is {worst_pm.phase_margin_deg:.1f} deg at {worst_pm.label}, and the least gain "
        f"{worst_gain.gain_db:.1f} dB at {worst_gain.label}.\n"
    )
