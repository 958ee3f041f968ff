"""Spec file of a chip"""

import math
import re
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path
from typing import Any

from jabsizer import tomlfile
from jabsizer.kit import Kit, KitError, find_kit

TOPOLOGIES = ("classab_sf", "classab_monticelli", "bootswitch")
PARASITIC_LEVELS = ("typ", "low", "high")
TOP_KEYS = ("kit", "topology", "devices", "supply", "corner", "feedback", "signals", "bias", "row")
SUPPLY_KEYS = ("vdd", "temperatures")
CORNER_KEYS = ("name", "process", "res", "cap")
FEEDBACK_KEYS = ("factor", "cs", "cf", "cload", "vcm", "input_cm")
SIGNAL_KEYS = ("step", "sine", "sine_frequency", "settle_band")
BIAS_KEYS = ("ibias",)
ROW_KEYS = ("name", "figure", "min", "max", "unit", "binds", "temps", "samples", "statistic", "about")
ROW_OPTIONAL_KEYS = ("min", "max", "temps", "samples", "statistic")
PREFIXES = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "k": 3, "M": 6, "G": 9}
# Degrees and percent take no SI prefix: "1 mC" or "1 k%" is a typing slip.
PREFIXED_UNITS = ("V", "F", "A", "Hz")
NUMBER = re.compile(r"[-+]?(\d+(\.\d*)?|\.\d+)([eE][-+]?\d+)?")
ABSOLUTE_ZERO_C = -273.15


class SpecError(Exception):
    """A spec file that does not follow the format; the message names file and key."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    res: str
    cap: str


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    min: float | None
    max: float | None
    unit: str
    binds: bool
    temps: tuple[float, ...]  # empty when the row names no temperatures
    samples: int | None
    statistic: str | None
    about: str


@dataclass(frozen=True)
class Spec:
    path: Path
    kit: Kit
    topology: str
    devices: tuple[str, ...]
    vdd_v: float
    temps_c: tuple[float, ...]
    corners: tuple[Corner, ...]
    feedback_factor: float
    cs_f: float
    cf_f: float
    cload_f: float
    vcm_v: float
    input_cm_v: float
    step_vpp_v: float
    sine_vpp_v: float
    sine_hz: float
    settle_band: float  # a fraction: 0.1 % is 0.001
    ibias_a: float
    rows: tuple[Row, ...]

    def row(self, name: str) -> Row:
        for row in self.rows:
            if row.name == name:
                return row
        names = ", ".join(row.name for row in self.rows)
        raise SpecError(f"{self.path}: row: no row named {name!r} (rows: {names})")

    def binding_rows(self) -> tuple[Row, ...]:
        return tuple(row for row in self.rows if row.binds)

    def points(self) -> list[tuple[Corner, float]]:
        """Every (corner, temperature) the spec holds, corners outer, temperatures inner."""
        return [(corner, temp) for corner in self.corners for temp in self.temps_c]


def load(path: str | Path) -> Spec:
    """Read and check the spec file at `path`."""
    path = Path(path)
    return _Reader(path).spec(tomlfile.read(path, SpecError))


class _Reader(tomlfile.Checker):
    """Checks one spec file."""

    error = SpecError

    def tables(self, value: Any, key: str) -> list:
        if not isinstance(value, list) or not value or not all(isinstance(item, dict) for item in value):
            self.fail(key, f"must hold at least one [[{key}]] table")
        return value

    def text(self, value: Any, key: str) -> str:
        if not isinstance(value, str) or not value.strip():
            self.fail(key, f"must be a non-empty string, got {value!r}")
        return value

    def names(self, value: Any, key: str) -> tuple[str, ...]:
        names = super().names(value, key)
        for i, name in enumerate(names):
            if name in names[:i]:
                self.fail(f"{key}[{i}]", f"{name!r} is named twice")
        return names

    def number(self, value: Any, key: str) -> float:
        # bool is an int in Python but never a number here.
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            self.fail(key, f"must be a number, got {value!r}")
        # TOML allows nan and inf.
        if not math.isfinite(value):
            self.fail(key, f"must be a finite number, got {value!r}")
        return float(value)

    def quantity(self, value: Any, key: str, unit: str) -> float:
        """A string "NUMBER UNIT" in SI units; percent comes back as a fraction."""
        # Split number from unit
        if not isinstance(value, str):
            self.fail(key, f'must be a string "NUMBER {unit}", got {value!r}')
        parts = value.split()
        if len(parts) != 2 or not NUMBER.fullmatch(parts[0]):
            self.fail(key, f'must be "NUMBER {unit}", e.g. "1 {unit}", got {value!r}')
        number, written = parts

        # Scale by the prefix
        # Decimal keeps the scaling exact, so "750 fF" is the float nearest 750e-15.
        scaled = Decimal(number)
        if unit in PREFIXED_UNITS and written[1:] == unit and written[0] in PREFIXES:
            scaled = scaled.scaleb(PREFIXES[written[0]])
        elif written != unit:
            allowed = f"{unit} with a prefix {' '.join(PREFIXES)}" if unit in PREFIXED_UNITS else unit
            self.fail(key, f"unit must be {allowed}, got {written!r} in {value!r}")
        # Turn percent into fraction
        if unit == "%":
            scaled = scaled.scaleb(-2)
        return float(scaled)

    def positive(self, value: Any, key: str, unit: str) -> float:
        quantity = self.quantity(value, key, unit)
        if not quantity > 0:
            self.fail(key, f"must be > 0, got {value!r}")
        return quantity

    def spec(self, raw: dict) -> Spec:
        # Check the top-level keys
        self.table(raw, "", TOP_KEYS)

        # Look up the kit
        kit_name = self.name(raw["kit"], "kit")
        try:
            kit = find_kit(kit_name)
        except KitError as err:
            self.fail("kit", str(err))

        # Check topology and devices
        topology = self.name(raw["topology"], "topology")
        if topology not in TOPOLOGIES:
            self.fail("topology", f"{topology!r} is not a known topology ({', '.join(TOPOLOGIES)})")
        devices = self.names(raw["devices"], "devices")
        for i, device_type in enumerate(devices):
            if device_type not in kit.device_types:
                self.fail(
                    f"devices[{i}]",
                    f"{device_type!r} is not a device type of kit {kit.name} ({', '.join(kit.device_types)})",
                )

        # Read supply and temperatures
        supply = self.table(raw["supply"], "supply", SUPPLY_KEYS)
        vdd_v = self.positive(supply["vdd"], "supply.vdd", "V")
        temps_c = self.temperatures(supply["temperatures"], "supply.temperatures")

        # Read the corners
        corners = [self.corner(value, f"corner[{i}]", kit) for i, value in enumerate(self.tables(raw["corner"], "corner"))]
        self.unique_names(corners, "corner", "corner")

        # Read the feedback network
        feedback = self.table(raw["feedback"], "feedback", FEEDBACK_KEYS)
        factor = self.number(feedback["factor"], "feedback.factor")
        if not 0 < factor <= 1:
            self.fail("feedback.factor", f"must be in (0, 1], got {feedback['factor']!r}")
        cs_f = self.positive(feedback["cs"], "feedback.cs", "F")
        cf_f = self.positive(feedback["cf"], "feedback.cf", "F")
        cload_f = self.positive(feedback["cload"], "feedback.cload", "F")
        vcm_v = self.common_mode(feedback["vcm"], "feedback.vcm", vdd_v)
        input_cm_v = self.common_mode(feedback["input_cm"], "feedback.input_cm", vdd_v)

        # Read test signals and bias
        signals = self.table(raw["signals"], "signals", SIGNAL_KEYS)
        step_vpp_v = self.positive(signals["step"], "signals.step", "V")
        sine_vpp_v = self.positive(signals["sine"], "signals.sine", "V")
        sine_hz = self.positive(signals["sine_frequency"], "signals.sine_frequency", "Hz")
        settle_band = self.positive(signals["settle_band"], "signals.settle_band", "%")
        if not settle_band < 1:
            self.fail("signals.settle_band", f"must be below 100 %, got {signals['settle_band']!r}")
        bias = self.table(raw["bias"], "bias", BIAS_KEYS)
        ibias_a = self.positive(bias["ibias"], "bias.ibias", "A")

        # Read and compare rows
        rows = [self.row(value, f"row[{i}]", temps_c) for i, value in enumerate(self.tables(raw["row"], "row"))]
        self.unique_names(rows, "row", "row")
        self.compare_rows(rows)

        return Spec(
            path=self.path,
            kit=kit,
            topology=topology,
            devices=devices,
            vdd_v=vdd_v,
            temps_c=temps_c,
            corners=tuple(corners),
            feedback_factor=factor,
            cs_f=cs_f,
            cf_f=cf_f,
            cload_f=cload_f,
            vcm_v=vcm_v,
            input_cm_v=input_cm_v,
            step_vpp_v=step_vpp_v,
            sine_vpp_v=sine_vpp_v,
            sine_hz=sine_hz,
            settle_band=settle_band,
            ibias_a=ibias_a,
            rows=tuple(rows),
        )

    def temperatures(self, value: Any, key: str) -> tuple[float, ...]:
        if not isinstance(value, list) or not value:
            self.fail(key, f'must be a non-empty array of strings "NUMBER C", got {value!r}')
        temps = tuple(self.quantity(item, f"{key}[{i}]", "C") for i, item in enumerate(value))
        for i, temp in enumerate(temps):
            if temp <= ABSOLUTE_ZERO_C:
                self.fail(f"{key}[{i}]", f"must be above {ABSOLUTE_ZERO_C} C, got {value[i]!r}")
            if temp in temps[:i]:
                self.fail(f"{key}[{i}]", f"{value[i]!r} is named twice")
        return temps

    def common_mode(self, value: Any, key: str, vdd_v: float) -> float:
        voltage = self.quantity(value, key, "V")
        if not 0 < voltage < vdd_v:
            self.fail(key, f"must lie between 0 V and the supply ({vdd_v} V), got {value!r}")
        return voltage

    def corner(self, raw: dict, key: str, kit: Kit) -> Corner:
        # Check process and parasitics
        self.table(raw, key, CORNER_KEYS)
        name = self.name(raw["name"], f"{key}.name")
        process = self.name(raw["process"], f"{key}.process")
        if process not in kit.corners:
            self.fail(f"{key}.process", f"{process!r} is not a corner of kit {kit.name} ({', '.join(kit.corners)})")
        levels = {}
        for part in ("res", "cap"):
            level = self.name(raw[part], f"{key}.{part}")
            if level not in PARASITIC_LEVELS:
                self.fail(f"{key}.{part}", f"{level!r} is not one of {', '.join(PARASITIC_LEVELS)}")
            levels[part] = level
        return Corner(name, process, **levels)

    def row(self, raw: dict, key: str, supply_temps: tuple[float, ...]) -> Row:
        # Read names and text
        self.table(raw, key, ROW_KEYS, ROW_OPTIONAL_KEYS)
        name = self.name(raw["name"], f"{key}.name")
        figure = self.name(raw["figure"], f"{key}.figure")
        unit = self.name(raw["unit"], f"{key}.unit")
        about = self.text(raw["about"], f"{key}.about")
        binds = raw["binds"]
        if not isinstance(binds, bool):
            self.fail(f"{key}.binds", f"must be true or false, got {binds!r}")

        # Check the limits
        low = self.number(raw["min"], f"{key}.min") if "min" in raw else None
        high = self.number(raw["max"], f"{key}.max") if "max" in raw else None
        if low is None and high is None:
            self.fail(key, "needs min, max or both")
        if low is not None and high is not None and not low < high:
            self.fail(f"{key}.max", f"must be above min ({raw['min']!r}), got {raw['max']!r}")

        # Match temps to the supply's
        temps: tuple[float, ...] = ()
        if "temps" in raw:
            if not isinstance(raw["temps"], list) or not raw["temps"]:
                self.fail(f"{key}.temps", f"must be a non-empty array of numbers (C), got {raw['temps']!r}")
            temps = tuple(self.number(item, f"{key}.temps[{i}]") for i, item in enumerate(raw["temps"]))
            for i, temp in enumerate(temps):
                if temp not in supply_temps:
                    self.fail(
                        f"{key}.temps[{i}]",
                        f"{raw['temps'][i]!r} C is not among supply.temperatures "
                        f"({', '.join(f'{t:g}' for t in supply_temps)} C)",
                    )
                if temp in temps[:i]:
                    self.fail(f"{key}.temps[{i}]", f"{raw['temps'][i]!r} is named twice")

        # Pair samples with statistic
        # A statistic is taken over samples; neither makes sense alone.
        if ("samples" in raw) != ("statistic" in raw):
            missing = "statistic" if "samples" in raw else "samples"
            self.fail(f"{key}.{missing}", "missing key (samples and statistic go together)")
        samples = statistic = None
        if "samples" in raw:
            samples = raw["samples"]
            if isinstance(samples, bool) or not isinstance(samples, int) or samples < 2:
                self.fail(f"{key}.samples", f"must be an integer of at least 2, got {samples!r}")
            statistic = self.name(raw["statistic"], f"{key}.statistic")

        return Row(name, figure, low, high, unit, binds, temps, samples, statistic, about)

    def compare_rows(self, rows: list[Row]):
        """Rows of one figure share a unit; a stretch row is at least as tight as a binding row."""
        for i, row in enumerate(rows):
            key = f"row[{i}]"
            for j, other in enumerate(rows):
                if other is row or other.figure != row.figure:
                    continue
                if j < i and other.unit != row.unit:
                    self.fail(f"{key}.unit", f"{row.unit!r} differs from {other.unit!r} of row {other.name}")
                if row.binds or not other.binds:
                    continue
                if row.max is not None and other.max is not None and row.max > other.max:
                    self.fail(f"{key}.max", f"{row.max:g} is looser than max {other.max:g} of binding row {other.name}")
                if row.min is not None and other.min is not None and row.min < other.min:
                    self.fail(f"{key}.min", f"{row.min:g} is looser than min {other.min:g} of binding row {other.name}")
