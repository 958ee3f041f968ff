"""Input stage sizing"""

import math
from dataclasses import dataclass

from jabsizer.amp.devices import NFET, Devices, SizingError
from jabsizer.lut import Tables
from jabsizer.record import LevelPlan
from jabsizer.spec import Spec

BOLTZMANN = 1.380649e-23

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

# Miller compensation and nulling resistor.
RZ_W_UM = 1.41
RZ_TRIAL_OHM = 2e3


def _pair_source(at: Devices, spec: Spec, current: float, fingers: int, l_um: float, drain: float) -> tuple[float, float]:
    """The pair's common source node and VGS at the input common mode."""
    source = 0.2
    for _ in range(40):
        vgs = at.vgs(NFET, current, fingers, l_um, drain - source, source)
        new = spec.input_cm_v - vgs
        if abs(new - source) < 1e-6:
            return new, vgs
        source = 0.5 * (source + new)
    raise SizingError(f"the pair's source node does not settle at {at.corner} {at.temp} C")


def _stage_one(at: Devices, spec: Spec, plan: LevelPlan, current: float, pair_fingers: int, pair_l: float, load_fingers: int):
    """Bias and small-signal values of the first stage at one point."""
    vdd = spec.vdd_v
    vsg = at.diode_vgs(plan.pmos, current, load_fingers, plan.output_pmos_l)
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


def biased(at: Devices, spec: Spec, plan: LevelPlan, tail_fingers: int, pair_fingers: int, pair_l: float, load_fingers: int):
    """Each side's current and the first stage, with the tail's current taken at its own VDS."""
    vgs_bias = at.bias_vgs(plan.unit_current, plan.sink_l)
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


def load_fingers_for(at: Devices, spec: Spec, plan: LevelPlan, current: float) -> int:
    """Load fingers whose mirror gives the output stage its planned current at tt 27 C."""
    vsg = at.vgs(plan.pmos, plan.output_current, plan.output_pmos_fingers, plan.output_pmos_l, spec.vdd_v - spec.vcm_v)
    per_finger_diode = at.total(plan.pmos, "id_w", 1, plan.output_pmos_l, vsg, vsg)
    fingers = current / per_finger_diode
    return max(LOAD_FINGER_STEP, LOAD_FINGER_STEP * round(fingers / LOAD_FINGER_STEP))


def _tail_margin(at: Devices, plan: LevelPlan, source: float) -> float:
    """The tail sink's VDS less its VDSAT, mirrored from the bias diode."""
    return source - at.value(NFET, "vdsat", plan.sink_l, at.bias_vgs(plan.unit_current, plan.sink_l), max(source, 0.05), 0.0)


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
    typical = Devices(tables, widths, "tt", 27)
    hot = [(c, t) for c, t in points if t == NOISE_TEMP_C]
    points = [(c, t) for c, t in points]
    for tail_units in TAIL_UNIT_CANDIDATES:
        nominal = tail_units * plan.unit_current / 2
        for l_um in PAIR_L_CANDIDATES_UM:
            for fingers in PAIR_FINGER_CANDIDATES:
                # Mirror the loads from the tail's own current, then bias the stage with them.
                load = load_fingers_for(typical, spec, plan, nominal)
                current = biased(typical, spec, plan, tail_units, fingers, l_um, load)[0]
                load = load_fingers_for(typical, spec, plan, current)
                current, first = biased(typical, spec, plan, tail_units, fingers, l_um, load)
                rcm = rcm_for(first)
                offset = offset_sigma(kit, plan, widths, first, fingers, l_um, load)
                if offset > aim:
                    continue
                noise = max(
                    input_noise(biased(Devices(tables, widths, c, t), spec, plan, tail_units, fingers, l_um, load)[1], rcm, t)
                    for c, t in hot
                )
                if noise > noise_aim:
                    continue
                margin = min(
                    _tail_margin(at, plan, biased(at, spec, plan, tail_units, fingers, l_um, load)[1]["source"])
                    for at in (Devices(tables, widths, c, t) for c, t in points)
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


def feedback(spec: Spec, first: dict) -> tuple[float, float]:
    """The pair's input capacitance and the feedback factor it leaves."""
    cin = first["cgs1"] + 2 * first["cgd1"]
    return cin, spec.cf_f / (spec.cf_f + spec.cs_f + cin)


def miller_capacitance(spec: Spec, first: dict, crossover_hz: float) -> float:
    """Cc for the loop crossover at the feedback factor with the pair's own capacitance."""
    _, beta = feedback(spec, first)
    return round(beta * first["gm1"] / (2 * math.pi * crossover_hz), 16)


def nulling_resistor(c1: float, c2: float, cc: float, gm2: float) -> float:
    """The nulling resistor whose zero lies on the second pole, to 10 ohm."""
    rz = (1 + (c1 * c2 + cc * (c1 + c2)) / cc**2) / gm2
    return round(rz, -1)
