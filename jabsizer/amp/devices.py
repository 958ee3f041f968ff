"""Devices biased at a point"""

import math

from jabsizer.lut import Tables
from jabsizer.resistors import Resistors

NFET = "nfet_01v8"
SMALL_SIGNAL = ("gm", "gds", "gmb", "cgs", "cgd", "cgg")


class SizingError(Exception):
    """Sizing that cannot proceed, or a size that misses what it was sized for."""


class BiasError(Exception):
    """A bias that cannot be found: a temperature not in the tables, or a fixed point that does not settle."""


def tables_temp(temp: float) -> int:
    if not float(temp).is_integer():
        raise BiasError(f"temperature {temp} C is not a temperature of the tables")
    return int(temp)


def settle(step, start: float, what: str) -> float:
    """The fixed point of `step` from `start`, to 1 uV; one that does not settle is an error."""
    value = start
    for _ in range(40):
        new = step(value)
        if abs(new - value) < 1e-6:
            return new
        value = new
    raise BiasError(f"{what} does not settle")


class Devices:
    """Look-ups of every device type at one process corner and temperature, for whole devices of fingers."""

    def __init__(self, tables: Tables, widths: dict, corner: str, temp: float):
        self.tables = tables
        self.widths = widths
        self.corner = corner
        self.temp = tables_temp(temp)

    def table(self, device_type: str):
        return self.tables(device_type, self.corner, self.temp)

    def vgs(self, device_type: str, current: float, fingers: int, l_um: float, vds: float, vsb: float = 0.0) -> float:
        return self.table(device_type).vgs_for_id_w(current / (fingers * self.widths[device_type]), l_um, vds, vsb)

    def value(self, device_type: str, quantity: str, l_um: float, vgs: float, vds: float, vsb: float = 0.0) -> float:
        """One finger's quantity per um of width, or a voltage."""
        return self.table(device_type).value(quantity, l_um, vgs, vds, vsb)

    def total(self, device_type: str, quantity: str, fingers: int, l_um: float, vgs: float, vds: float, vsb: float = 0.0) -> float:
        return self.value(device_type, quantity, l_um, vgs, vds, vsb) * fingers * self.widths[device_type]

    def small_signal(self, device_type: str, fingers: int, l_um: float, vgs: float, vds: float, vsb: float = 0.0) -> dict:
        """gm, gds, gmb and the gate capacitances of the whole device."""
        return {q: self.total(device_type, f"{q}_w", fingers, l_um, vgs, vds, vsb) for q in SMALL_SIGNAL}

    def at_current(self, device_type: str, current: float, fingers: int, l_um: float, vds: float, vsb: float = 0.0) -> tuple[float, dict]:
        vgs = self.vgs(device_type, current, fingers, l_um, vds, vsb)
        return vgs, self.small_signal(device_type, fingers, l_um, vgs, vds, vsb)

    def diode_vgs(self, device_type: str, current: float, fingers: int, l_um: float) -> float:
        # Set VDS to VGS in two passes from 0.6 V
        vgs = self.vgs(device_type, current, fingers, l_um, 0.6)
        return self.vgs(device_type, current, fingers, l_um, vgs)

    def diode(self, device_type: str, current: float, fingers: int, l_um: float) -> tuple[float, dict]:
        vgs = self.diode_vgs(device_type, current, fingers, l_um)
        return vgs, self.small_signal(device_type, fingers, l_um, vgs, vgs)

    def bias_vgs(self, unit_current: float, sink_l: float) -> float:
        """The VGS of the bias diode, which every sink mirrors, at one unit current a finger."""
        return self.diode_vgs(NFET, unit_current, 1, sink_l)


def fingers_for(tables: Tables, widths: dict, device_type: str, gm_id: float, current: float, l_um: float, vds: float, vsb: float = 0.0) -> int:
    """Fingers that carry `current` at gm/ID `gm_id`, tt 27 C."""
    id_w = tables(device_type, "tt", 27).id_w_for_gm_id(gm_id, l_um, vds, vsb)
    return max(1, round(current / (id_w * widths[device_type])))


def mim_side(kit, capacitance: float) -> float:
    """The side (um) of a square cap_mim_m3_1 of `capacitance`, to 0.01 um."""
    density, grow = kit.mim_capacitance()
    return round(math.sqrt(capacitance / density) - grow, 2)


def resistor_length(resistors: Resistors, kind: str, ohm: float) -> float:
    length = resistors.length_um(kind, ohm)
    if length <= 0:
        raise SizingError(f"a {kind} resistor of {ohm:.0f} ohm is shorter than its contacts")
    return length
