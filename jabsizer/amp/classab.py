"""Equation sizing of classab_amp"""

import math
from dataclasses import dataclass, replace

from jabsizer.amp import levels
from jabsizer.amp.response import Response, ResponseError, gbw_hz
from jabsizer.lut import LutError, Tables
from jabsizer.record import AmpSizes, Cell, Device, LevelPlan, Record, Ring
from jabsizer.spec import Spec

BOLTZMANN = 1.380649e-23
NFET = "nfet_01v8"

# Input pair: fingers and tail currents searched, least current first.
PAIR_L_CANDIDATES_UM = (0.5, 1.0)
PAIR_FINGER_CANDIDATES = tuple(range(8, 65, 4))
TAIL_UNIT_CANDIDATES = tuple(range(16, 65, 4))
NOISE_AIM = 0.9  # of the noise row's limit
NOISE_TEMP_C = 85
# Headroom of the tail below the pair's sources.
TAIL_MARGIN_V = 0.05

# First-stage loads and their local common-mode resistors.
LOAD_FINGER_STEP = 4
RCM_RATIO = 5.0  # R_cm against the first stage's own output resistance
RCM_W_UM = 0.69
GAIN_MARGIN_DB = 6.0  # for extraction
GAIN_L_CANDIDATES_UM = (0.5, 1.0)

# Miller compensation and nulling resistor.
RZ_W_UM = 1.41
# Sense capacitors against the gate capacitance of the CMFB's fast pair.
SENSE_CAP_RATIO = 2.0

# Start-up: a detector on the output common mode and one pull-down per side.
STARTUP_UNITS = 2
STARTUP_L_UM = 1.0
STARTUP_STRENGTH = 3.0
STARTUP_DETECT_VDS = 0.1
STARTUP_PULL_FINGERS = 1


class SizingError(Exception):
    """Sizing that cannot proceed, or a size that misses what it was sized for."""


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


def crossover_hz(spec: Spec) -> float:
    return levels.crossover_hz(spec)


class _Corner:
    """Look-ups at one corner and temperature."""

    def __init__(self, tables: Tables, widths: dict, corner: str, temp: float):
        self.devices = levels._Devices(tables, widths, corner, temp)
        self.widths = widths

    def vgs(self, device_type, current, fingers, l_um, vds, vsb=0.0):
        return self.devices.vgs(device_type, current, fingers, l_um, vds, vsb)

    def total(self, device_type, quantity, fingers, l_um, vgs, vds, vsb=0.0):
        return self.devices.value(device_type, quantity, l_um, vgs, vds, vsb) * fingers * self.widths[device_type]


def _pair_source(at: _Corner, spec: Spec, current: float, fingers: int, l_um: float, drain: float) -> tuple[float, float]:
    """The pair's common source node and VGS at the input common mode."""
    source = 0.2
    for _ in range(40):
        vgs = at.vgs(NFET, current, fingers, l_um, drain - source, source)
        new = spec.input_cm_v - vgs
        if abs(new - source) < 1e-6:
            return new, vgs
        source = 0.5 * (source + new)
    raise SizingError(f"the pair's source node does not settle at {at.devices.corner} {at.devices.temp} C")


def _stage_one(at: _Corner, spec: Spec, plan: LevelPlan, current: float, pair_fingers: int, pair_l: float, load_fingers: int):
    """Bias and small-signal values of the first stage at one point."""
    vdd = spec.vdd_v
    vsg = at.vgs(plan.pmos, current, load_fingers, plan.output_pmos_l, 0.6)
    vsg = at.vgs(plan.pmos, current, load_fingers, plan.output_pmos_l, vsg)
    drain = vdd - vsg
    source, vgs = _pair_source(at, spec, current, pair_fingers, pair_l, drain)
    pair = dict(l_um=pair_l, vgs=vgs, vds=drain - source, vsb=source)
    load = dict(l_um=plan.output_pmos_l, vgs=vsg, vds=vsg)
    return {
        "vsg": vsg,
        "x": drain,
        "source": source,
        "gm1": at.total(NFET, "gm_w", pair_fingers, **pair),
        "gds1": at.total(NFET, "gds_w", pair_fingers, **pair),
        "cgs1": at.total(NFET, "cgs_w", pair_fingers, **pair),
        "cgd1": at.total(NFET, "cgd_w", pair_fingers, **pair),
        "sth1": at.total(NFET, "sth_w", pair_fingers, **_noise(pair)),
        "sfl1": at.total(NFET, "sfl_w", pair_fingers, **_noise(pair)),
        "gm_load": at.total(plan.pmos, "gm_w", load_fingers, **load),
        "gds_load": at.total(plan.pmos, "gds_w", load_fingers, **load),
        "cgd_load": at.total(plan.pmos, "cgd_w", load_fingers, **load),
        "sth_load": at.total(plan.pmos, "sth_w", load_fingers, **_noise(load)),
        "sfl_load": at.total(plan.pmos, "sfl_w", load_fingers, **_noise(load)),
    }


def _biased(at: _Corner, spec: Spec, plan: LevelPlan, tail_fingers: int, pair_fingers: int, pair_l: float, load_fingers: int):
    """Each side's current and the first stage, with the tail's current taken at its own VDS."""
    vgs_bias = _bias_vgs(at, plan)
    current = tail_fingers * plan.unit_current / 2
    first = _stage_one(at, spec, plan, current, pair_fingers, pair_l, load_fingers)
    for _ in range(3):
        current = at.total(NFET, "id_w", tail_fingers, plan.sink_l, vgs_bias, first["source"]) / 2
        first = _stage_one(at, spec, plan, current, pair_fingers, pair_l, load_fingers)
    return current, first


def _noise(bias: dict) -> dict:
    # Keep VDS on the full noise grid, which starts at 0.1 V; noise moves little with VDS in saturation.
    return dict(bias, vds=max(bias["vds"], 0.1))


def input_noise(first: dict, rcm: float, temp_c: float) -> float:
    """Input-referred differential noise density (V/rtHz) at the tables' noise frequency."""
    resistor = 4 * BOLTZMANN * (temp_c + 273.15) / rcm
    per_side = first["sth1"] + first["sfl1"] + first["sth_load"] + first["sfl_load"] + resistor
    return math.sqrt(2 * per_side) / first["gm1"]


def offset_sigma(kit, plan: LevelPlan, widths: dict, first: dict, pair_fingers: int, pair_l: float, load_fingers: int) -> float:
    """Input offset sigma (V) from the threshold mismatch of the pair and its loads."""
    pair = kit.vth_mismatch(NFET) / math.sqrt(pair_fingers * widths[NFET] * pair_l)
    load = kit.vth_mismatch(plan.pmos) / math.sqrt(load_fingers * widths[plan.pmos] * plan.output_pmos_l)
    return math.sqrt(2) * math.hypot(pair, load * first["gm_load"] / first["gm1"])


def offset_aim(spec: Spec) -> float:
    """The offset row's limit less the spread of a sigma estimated from its sample count (V)."""
    row = spec.row("offset_sigma")
    spread = 1 / math.sqrt(2 * (row.samples - 1))
    return row.max * 1e-3 / (1 + 1.5 * spread)


def load_fingers_for(at: _Corner, spec: Spec, plan: LevelPlan, current: float) -> int:
    """Load fingers whose mirror gives the output stage its planned current at tt 27 C."""
    vsg = at.vgs(plan.pmos, plan.output_current, plan.output_pmos_fingers, plan.output_pmos_l, spec.vdd_v - spec.vcm_v)
    per_finger_diode = at.total(plan.pmos, "id_w", 1, plan.output_pmos_l, vsg, vsg)
    fingers = current / per_finger_diode
    return max(LOAD_FINGER_STEP, LOAD_FINGER_STEP * round(fingers / LOAD_FINGER_STEP))


def _tail_margin(at: _Corner, plan: LevelPlan, source: float) -> float:
    """The tail sink's VDS less its VDSAT, mirrored from the bias diode."""
    return source - at.devices.value(NFET, "vdsat", plan.sink_l, _bias_vgs(at, plan), max(source, 0.05), 0.0)


def _bias_vgs(at: _Corner, plan: LevelPlan) -> float:
    """The VGS of the bias diode, which every sink mirrors, at one unit current a finger."""
    vgs = at.vgs(NFET, plan.unit_current, 1, plan.sink_l, 0.6)
    return at.vgs(NFET, plan.unit_current, 1, plan.sink_l, vgs)


def mim_side(kit, capacitance: float) -> float:
    """The side (um) of a square cap_mim_m3_1 of `capacitance`, to 0.01 um."""
    density, grow = kit.mim_capacitance()
    return round(math.sqrt(capacitance / density) - grow, 2)


def resistor(resistors: levels.Resistors, kind: str, ohm: float) -> float:
    length = resistors.length_um(kind, ohm)
    if length <= 0:
        raise SizingError(f"a {kind} resistor of {ohm:.0f} ohm is shorter than its contacts")
    return length


@dataclass(frozen=True)
class PairChoice:
    l_um: float
    fingers: int
    tail_units: int
    load_fingers: int
    noise: float
    offset: float
    tail_margin: float


def choose_pair(spec: Spec, tables: Tables, widths: dict, kit, plan: LevelPlan, points) -> PairChoice:
    """The least tail current, then the least pair area, that meets noise, offset and tail headroom."""
    noise_aim = NOISE_AIM * spec.row("input_noise").max * 1e-9
    aim = offset_aim(spec)
    typical = _Corner(tables, widths, "tt", 27)
    hot = [(c, t) for c, t in points if t == NOISE_TEMP_C]
    points = [(c, t) for c, t in points]
    for tail_units in TAIL_UNIT_CANDIDATES:
        nominal = tail_units * plan.unit_current / 2
        for l_um in PAIR_L_CANDIDATES_UM:
            for fingers in PAIR_FINGER_CANDIDATES:
                # Mirror the loads from the tail's own current, then bias the stage with them.
                load = load_fingers_for(typical, spec, plan, nominal)
                current = _biased(typical, spec, plan, tail_units, fingers, l_um, load)[0]
                load = load_fingers_for(typical, spec, plan, current)
                current, first = _biased(typical, spec, plan, tail_units, fingers, l_um, load)
                rcm = rcm_for(first)
                offset = offset_sigma(kit, plan, widths, first, fingers, l_um, load)
                if offset > aim:
                    continue
                noise = max(
                    input_noise(_biased(_Corner(tables, widths, c, t), spec, plan, tail_units, fingers, l_um, load)[1], rcm, t)
                    for c, t in hot
                )
                if noise > noise_aim:
                    continue
                margin = min(
                    _tail_margin(at, plan, _biased(at, spec, plan, tail_units, fingers, l_um, load)[1]["source"])
                    for at in (_Corner(tables, widths, c, t) for c, t in points)
                )
                if margin < TAIL_MARGIN_V:
                    continue
                return PairChoice(l_um, fingers, tail_units, load, noise, offset, margin)
    raise SizingError(
        f"no input pair meets noise {noise_aim * 1e9:.1f} nV/rtHz, offset {aim * 1e3:.2f} mV and a tail margin of "
        f"{TAIL_MARGIN_V * 1e3:.0f} mV within the candidates searched"
    )


def rcm_for(first: dict) -> float:
    """Local common-mode resistors RCM_RATIO times the first stage's own output resistance, to 10 kohm."""
    return round(RCM_RATIO / (first["gds1"] + first["gds_load"]), -4)


def _follower(at: _Corner, spec: Spec, plan: LevelPlan, x: float, vgs_n: float, vsg: float) -> dict:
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


def evaluate(spec: Spec, tables: Tables, widths: dict, kit, plan: LevelPlan, design: Design, corner: str, temp: float) -> Point:
    """Bias, small-signal values and predictions at one corner and temperature."""
    at = _Corner(tables, widths, corner, temp)
    vdd, vcm = spec.vdd_v, spec.vcm_v
    amp = design.amp
    current, first = _biased(at, spec, plan, amp.tail_fingers, design.pair_fingers, design.pair_l, design.load_fingers)

    # Mirror the load into the output PMOS; the NMOS carries the same current.
    vsg = first["vsg"]
    out_p = dict(l_um=plan.output_pmos_l, vgs=vsg, vds=vdd - vcm)
    output_current = at.total(plan.pmos, "id_w", plan.output_pmos_fingers, **out_p)
    vgs_n = at.vgs(NFET, output_current, plan.output_nmos_fingers, plan.output_nmos_l, vcm)
    out_n = dict(l_um=plan.output_nmos_l, vgs=vgs_n, vds=vcm)
    gm_p = at.total(plan.pmos, "gm_w", plan.output_pmos_fingers, **out_p)
    gm_n = at.total(NFET, "gm_w", plan.output_nmos_fingers, **out_n)
    follower = _follower(at, spec, plan, first["x"], vgs_n, vsg)

    # Sum the capacitances of the first-stage output, the output and the NMOS gate.
    cin = first["cgs1"] + 2 * first["cgd1"]
    beta = spec.cf_f / (spec.cf_f + spec.cs_f + cin)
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
    miller = gm_n / (2 * math.pi * crossover_hz(spec) * c2)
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
        noise_v_rthz=input_noise(first, amp.rcm_ohm, temp),
        offset_sigma_v=offset_sigma(kit, plan, widths, first, design.pair_fingers, design.pair_l, design.load_fingers),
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
    pair: PairChoice
    points: list[Point]
    gain_by_l: dict  # worst predicted gain (dB) of the loads and output PMOS at each length tried
    notes: list[str]
    cm: object = None  # cmloop.Design


def _corner_points(spec: Spec) -> list[tuple[str, float]]:
    return [(corner.process, temp) for corner, temp in spec.points()]


def _worst_gain_db(spec, tables, widths, kit, plan, design, points) -> float:
    return min(evaluate(spec, tables, widths, kit, plan, design, c, t).gain_db for c, t in points)


def size(spec: Spec, tables: Tables, widths: dict, kit, plan: LevelPlan, resistors: levels.Resistors, progress=print) -> Sizing:
    """Every block of the amplifier from the spec, the tables and the level plan."""
    points = _corner_points(spec)
    fc = crossover_hz(spec)
    progress(f"size: loop crossover {fc / 1e6:.1f} MHz; choosing the input pair")
    pair = choose_pair(spec, tables, widths, kit, plan, points)
    typical = _Corner(tables, widths, "tt", 27)
    first = _biased(typical, spec, plan, pair.tail_units, pair.fingers, pair.l_um, pair.load_fingers)[1]
    rcm = rcm_for(first)

    # Size Cc for the crossover at the feedback factor with the pair's own capacitance.
    cin = first["cgs1"] + 2 * first["cgd1"]
    beta = spec.cf_f / (spec.cf_f + spec.cs_f + cin)
    cc = round(beta * first["gm1"] / (2 * math.pi * fc), 16)

    # Size the CM sense capacitors against the fast pair's gate.
    vgs_fast = typical.vgs(NFET, plan.fast_tail, plan.fast_fingers, plan.fast_l, spec.vdd_v / 2)
    c_fast = typical.total(NFET, "cgg_w", plan.fast_fingers, plan.fast_l, vgs_fast, spec.vdd_v / 2)
    sense_c = round(SENSE_CAP_RATIO * c_fast, 16)

    # Size the start-up detector to hold its node low at the output common mode, every point.
    detect_current = STARTUP_UNITS * plan.unit_current
    startup_r = round(spec.vdd_v / detect_current, -4)
    least = min(
        _Corner(tables, widths, c, t).total(NFET, "id_w", 1, STARTUP_L_UM, spec.vcm_v, STARTUP_DETECT_VDS) for c, t in points
    )
    detector = math.ceil(STARTUP_STRENGTH * detect_current / least)

    def amp_sizes(cc_f: float, rz_ohm: float) -> AmpSizes:
        return AmpSizes(
            tail_fingers=pair.tail_units,
            rcm_ohm=rcm,
            rcm_w=RCM_W_UM,
            rcm_l=resistor(resistors, "sense", rcm),
            cc_f=cc_f,
            cc_side=mim_side(kit, cc_f),
            rz_ohm=rz_ohm,
            rz_w=RZ_W_UM,
            rz_l=resistor(resistors, "shift", rz_ohm),
            sense_c_f=sense_c,
            sense_c_side=mim_side(kit, sense_c),
            startup_r_ohm=startup_r,
            startup_r_w=RCM_W_UM,
            startup_r_l=resistor(resistors, "sense", startup_r),
            startup_l=STARTUP_L_UM,
            startup_detector_fingers=detector,
            startup_pull_fingers=STARTUP_PULL_FINGERS,
            bias_fingers=levels.BIAS_FINGERS,
        )

    # Place the nulling resistor's zero on the second pole at tt 27 C.
    trial = Design(pair.l_um, pair.fingers, pair.load_fingers, amp_sizes(cc, 2e3))
    at = evaluate(spec, tables, widths, kit, plan, trial, "tt", 27)
    rz = (1 + (at.c1 * at.c2 + at.cc * (at.c1 + at.c2)) / at.cc**2) / at.gm2
    design = Design(pair.l_um, pair.fingers, pair.load_fingers, amp_sizes(cc, round(rz, -1)))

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
    from jabsizer.amp import cmloop

    try:
        cm = cmloop.choose(spec, tables, widths, kit, plan, design, resistors, progress)
    except cmloop.CmLoopError as err:
        raise SizingError(f"CM loop: {err}") from err
    return Sizing(design, pair, evaluated, gain_by_l, [], cm)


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
