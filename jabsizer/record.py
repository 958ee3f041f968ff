"""The sizing record (designs/<block>.toml): its one schema, read by every step.

A record names its kit, one finger width per device type ([finger_w_um]) and its
cells. A cell has its ports in a fixed order, its placement rows of device letters
(e.g. ABBA/BAAB), the fingers each letter in a row stands for, its guard ring and
its devices. Sizes are in the kit's units (um). Dummies are drawn by the layout
templates and are not part of the record. The DC level plan, once `jabsizer
levels` has written it, is the record's last table ([levels]).

`load` checks the whole file and raises one RecordError naming the file and the
key at the first fault.
"""

import math
from dataclasses import dataclass, fields
from pathlib import Path
from types import MappingProxyType
from typing import Any, Mapping

from jabsizer import tomlfile
from jabsizer.kit import Kit, KitError, find_kit

TOP_KEYS = ("kit", "finger_w_um", "cell")
OPTIONAL_TOP_KEYS = ("amp", "cm", "typical", "levels")
FOLLOWER_BODIES = ("vss", "source")
LEVELS_HEADER = "[levels]"
CELL_KEYS = ("ports", "rows", "fingers_per_unit", "ring", "device")
RING_KEYS = ("tap", "net")
DEVICE_KEYS = ("name", "letter", "type", "l_um", "fingers", "d", "g", "s", "b")
TERMINALS = ("d", "g", "s", "b")


class RecordError(Exception):
    """A sizing record that does not follow the schema; the message names file and key."""


@dataclass(frozen=True)
class Device:
    name: str
    letter: str
    type: str
    l_um: float
    fingers: int
    w_um: float  # width of one finger, from [finger_w_um] of the device type
    d: str
    g: str
    s: str
    b: str

    @property
    def total_w_um(self) -> float:
        return self.w_um * self.fingers


@dataclass(frozen=True)
class Ring:
    tap: str
    net: str


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple[str, ...]
    rows: tuple[str, ...]
    fingers_per_unit: int
    ring: Ring
    devices: tuple[Device, ...]


@dataclass(frozen=True)
class LevelPlan:
    """The DC level plan ([levels]): currents in A, resistances in ohm, sizes in um."""

    pmos: str
    output_current: float
    output_pmos_l: float
    output_pmos_fingers: int
    output_nmos_l: float
    output_nmos_fingers: int
    follower_body: str
    follower_l: float
    follower_fingers: int
    unit_current: float
    sink_l: float
    follower_sink_fingers: int  # I_f
    n_sink_fingers: int  # In
    ip_fingers: int  # Ip,max = ip_fingers * unit_current
    ip_l: float
    r_ohm: float
    r_w: float
    r_l: float
    sense_r_ohm: float
    sense_r_w: float
    sense_r_l: float
    fast_l: float  # the CMFB's fast path: a degenerated pair, one tail a side
    fast_fingers: int
    fast_tail_fingers: int
    slow_l: float  # its slow path: a pair with a mirror, behind the filter
    slow_fingers: int
    slow_tail_fingers: int
    mirror_fingers: int
    diode_l: float
    diode_fingers: int

    @property
    def i_f(self) -> float:
        return self.follower_sink_fingers * self.unit_current

    @property
    def i_n(self) -> float:
        return self.n_sink_fingers * self.unit_current

    @property
    def ip_max(self) -> float:
        return self.ip_fingers * self.unit_current

    @property
    def fast_tail(self) -> float:
        """Each of the fast pair's two tails."""
        return self.fast_tail_fingers * self.unit_current

    @property
    def slow_tail(self) -> float:
        return self.slow_tail_fingers * self.unit_current

    @property
    def mirror_ratio(self) -> float:
        """Ip over the current in vctrl's diode."""
        return self.ip_fingers / self.diode_fingers

    def current(self) -> float:
        """Supply current of both level shifters and the CMFB."""
        return 2 * (self.i_f + self.i_n) + 2 * self.fast_tail + self.slow_tail


@dataclass(frozen=True)
class CmSizes:
    """The CM loop's compensation ([cm]): ohm, F, um and V."""

    degeneration_ohm: float  # between the fast pair's sources
    degeneration_w: float
    degeneration_l: float
    filter_r_ohm: float  # in series with each gate of the slow pair
    filter_r_w: float
    filter_r_l: float
    filter_c_f: float  # between the slow pair's gates, a square MIM
    filter_c_side: float
    rcm_c_f: float  # across each local CM resistor of the first stage, a square MIM
    rcm_c_side: float
    vcm_step_v: float  # the cmstep bench's small step


# The CMFB's compensation before `jabsizer size` has chosen one.  No DC figure depends on it
# beyond the fast pair's degeneration.
PROVISIONAL_CM = {"degeneration_ohm": 50e3, "filter_r_ohm": 1e6, "filter_c_f": 1e-12, "rcm_c_f": 0.2e-12}


def provisional_cm(plan: LevelPlan) -> CmSizes:
    """Compensation for DC benches run before the sizer has chosen one.

    Lengths are scaled from the sense resistor, which has the same type and width.
    """
    per_ohm = plan.sense_r_l / plan.sense_r_ohm
    side = {c: round(math.sqrt(PROVISIONAL_CM[c] / 2e-15), 2) for c in ("filter_c_f", "rcm_c_f")}
    return CmSizes(
        degeneration_ohm=PROVISIONAL_CM["degeneration_ohm"],
        degeneration_w=plan.sense_r_w,
        degeneration_l=round(PROVISIONAL_CM["degeneration_ohm"] * per_ohm, 2),
        filter_r_ohm=PROVISIONAL_CM["filter_r_ohm"],
        filter_r_w=plan.sense_r_w,
        filter_r_l=round(PROVISIONAL_CM["filter_r_ohm"] * per_ohm, 2),
        filter_c_f=PROVISIONAL_CM["filter_c_f"],
        filter_c_side=side["filter_c_f"],
        rcm_c_f=PROVISIONAL_CM["rcm_c_f"],
        rcm_c_side=side["rcm_c_f"],
        vcm_step_v=2e-3,
    )


@dataclass(frozen=True)
class Typical:
    """The output stage's typical current ([typical]) and the run that made it."""

    output_current_a: float
    run: str


@dataclass(frozen=True)
class AmpSizes:
    """The amplifier's blocks beyond its laid-out cells and the level plan ([amp]): ohm, F and um."""

    tail_fingers: int
    rcm_ohm: float  # local common-mode resistors of the first stage
    rcm_w: float
    rcm_l: float
    cc_f: float  # Miller capacitor, a square MIM of side cc_side
    cc_side: float
    rz_ohm: float  # nulling resistor
    rz_w: float
    rz_l: float
    sense_c_f: float  # across each CM sense resistor, a square MIM
    sense_c_side: float
    startup_r_ohm: float
    startup_r_w: float
    startup_r_l: float
    startup_l: float
    startup_detector_fingers: int
    startup_pull_fingers: int
    bias_fingers: int


@dataclass(frozen=True)
class Record:
    path: Path  # as given to load(); generated files name it
    kit: Kit
    finger_w_um: Mapping[str, float]
    cells: tuple[Cell, ...]
    levels: LevelPlan | None = None
    amp: AmpSizes | None = None
    cm: CmSizes | None = None
    typical: Typical | None = None

    def cells_cm(self) -> CmSizes:
        """The [cm] that the CMFB's cells are drawn with: the record's own, else the provisional one."""
        if self.levels is None:
            raise RecordError(f"{self.path}: levels: no level plan, so no CMFB to compensate")
        return self.cm if self.cm is not None else provisional_cm(self.levels)

    def cell(self, name: str) -> Cell:
        for cell in self.cells:
            if cell.name == name:
                return cell
        raise RecordError(f"{self.path}: cell.{name}: no such cell (cells: {_names(self.cells)})")


def load(path: str | Path) -> Record:
    """Read and check the sizing record at `path`."""
    path = Path(path)
    return _Reader(path).record(tomlfile.read(path, RecordError))


def _names(items) -> str:
    return ", ".join(item.name for item in items)


class _Reader(tomlfile.Checker):
    """Checks one record file."""

    error = RecordError

    def positive(self, value: Any, key: str, kind: type) -> float | int:
        # bool is an int in Python but never a size.
        allowed = (int,) if kind is int else (int, float)
        if isinstance(value, bool) or not isinstance(value, allowed):
            self.fail(key, f"must be {'an integer' if kind is int else 'a number'}, got {value!r}")
        if not value > 0:
            self.fail(key, f"must be > 0, got {value!r}")
        return kind(value)

    def record(self, raw: dict) -> Record:
        self.table(raw, "", TOP_KEYS, OPTIONAL_TOP_KEYS)
        kit_name = self.name(raw["kit"], "kit")
        try:
            kit = find_kit(kit_name)
        except KitError as err:
            self.fail("kit", str(err))

        widths = raw["finger_w_um"]
        if not isinstance(widths, dict):
            self.fail("finger_w_um", f"must be a table, got {type(widths).__name__}")
        for device_type, width in widths.items():
            key = f"finger_w_um.{device_type}"
            if device_type not in kit.device_types:
                self.fail(key, f"not a device type of kit {kit.name} ({', '.join(kit.device_types)})")
            self.positive(width, key, float)
        finger_w_um = MappingProxyType({t: float(w) for t, w in widths.items()})

        cells = raw["cell"]
        if not isinstance(cells, dict) or not cells:
            self.fail("cell", "must hold at least one [cell.NAME] table")
        return Record(
            path=self.path,
            kit=kit,
            finger_w_um=finger_w_um,
            cells=tuple(self.cell(name, value, kit, finger_w_um) for name, value in cells.items()),
            levels=self.levels(raw["levels"], kit, finger_w_um) if "levels" in raw else None,
            amp=self.amp(raw["amp"]) if "amp" in raw else None,
            cm=self.cm(raw["cm"]) if "cm" in raw else None,
            typical=self.typical(raw["typical"]) if "typical" in raw else None,
        )

    def amp(self, raw: Any) -> AmpSizes:
        self.table(raw, "amp", tuple(f.name for f in fields(AmpSizes)))
        return AmpSizes(**{f.name: self.positive(raw[f.name], f"amp.{f.name}", f.type) for f in fields(AmpSizes)})

    def cm(self, raw: Any) -> CmSizes:
        self.table(raw, "cm", tuple(f.name for f in fields(CmSizes)))
        return CmSizes(**{f.name: self.positive(raw[f.name], f"cm.{f.name}", f.type) for f in fields(CmSizes)})

    def typical(self, raw: Any) -> Typical:
        self.table(raw, "typical", tuple(f.name for f in fields(Typical)))
        run = raw["run"]
        if not isinstance(run, str) or not run.strip():
            self.fail("typical.run", f"must name the run that made the figure, got {run!r}")
        return Typical(self.positive(raw["output_current_a"], "typical.output_current_a", float), run)

    def levels(self, raw: Any, kit: Kit, finger_w_um: Mapping[str, float]) -> LevelPlan:
        names = tuple(f.name for f in fields(LevelPlan))
        self.table(raw, "levels", names)
        values = {}
        for field in fields(LevelPlan):
            key = f"levels.{field.name}"
            if field.type is str:
                values[field.name] = self.name(raw[field.name], key)
            elif field.type is int:
                values[field.name] = self.positive(raw[field.name], key, int)
            else:
                values[field.name] = self.positive(raw[field.name], key, float)
        if values["pmos"] not in kit.device_types or values["pmos"] not in finger_w_um:
            self.fail("levels.pmos", f"{values['pmos']!r} is not a device type with a finger width in [finger_w_um]")
        if values["follower_body"] not in FOLLOWER_BODIES:
            self.fail("levels.follower_body", f"must be one of {', '.join(FOLLOWER_BODIES)}, got {values['follower_body']!r}")
        return LevelPlan(**values)

    def cell(self, name: str, raw: Any, kit: Kit, finger_w_um: Mapping[str, float]) -> Cell:
        key = f"cell.{name}"
        self.name(name, key)
        self.table(raw, key, CELL_KEYS)
        ports = self.names(raw["ports"], f"{key}.ports")
        if len(set(ports)) != len(ports):
            self.fail(f"{key}.ports", f"names a net twice: {list(ports)}")
        rows = self.names(raw["rows"], f"{key}.rows")
        fingers_per_unit = self.positive(raw["fingers_per_unit"], f"{key}.fingers_per_unit", int)

        ring_raw = self.table(raw["ring"], f"{key}.ring", RING_KEYS)
        ring = Ring(
            tap=self.name(ring_raw["tap"], f"{key}.ring.tap"),
            net=self.name(ring_raw["net"], f"{key}.ring.net"),
        )
        if ring.net not in ports:
            self.fail(f"{key}.ring.net", f"{ring.net!r} is not a port of {name} ({', '.join(ports)})")

        devices_raw = raw["device"]
        if not isinstance(devices_raw, list) or not devices_raw:
            self.fail(f"{key}.device", "must hold at least one [[cell.NAME.device]] table")
        devices = tuple(
            self.device(value, f"{key}.device[{i}]", name, ports, rows, kit, finger_w_um)
            for i, value in enumerate(devices_raw)
        )
        self.unique_names(devices, f"{key}.device", "device")
        return Cell(name, ports, rows, fingers_per_unit, ring, devices)

    def device(
        self,
        raw: Any,
        key: str,
        cell_name: str,
        ports: tuple[str, ...],
        rows: tuple[str, ...],
        kit: Kit,
        finger_w_um: Mapping[str, float],
    ) -> Device:
        self.table(raw, key, DEVICE_KEYS)
        name = self.name(raw["name"], f"{key}.name")
        letter = self.name(raw["letter"], f"{key}.letter")
        if len(letter) != 1 or letter not in "".join(rows):
            self.fail(f"{key}.letter", f"{letter!r} is not a letter of the rows {list(rows)}")

        device_type = self.name(raw["type"], f"{key}.type")
        if device_type not in kit.device_types:
            self.fail(
                f"{key}.type",
                f"{device_type!r} is not a device type of kit {kit.name} ({', '.join(kit.device_types)})",
            )
        if device_type not in finger_w_um:
            self.fail(f"{key}.type", f"{device_type!r} has no finger width in [finger_w_um]")

        terminals = {}
        for terminal in TERMINALS:
            net = self.name(raw[terminal], f"{key}.{terminal}")
            if net not in ports:
                self.fail(f"{key}.{terminal}", f"{net!r} is not a port of {cell_name} ({', '.join(ports)})")
            terminals[terminal] = net

        return Device(
            name=name,
            letter=letter,
            type=device_type,
            l_um=self.positive(raw["l_um"], f"{key}.l_um", float),
            fingers=self.positive(raw["fingers"], f"{key}.fingers", int),
            w_um=finger_w_um[device_type],
            **terminals,
        )


def _values(table) -> list[str]:
    lines = []
    for field in fields(table):
        value = getattr(table, field.name)
        if field.type is str:
            lines.append(f'{field.name} = "{value}"')
        elif field.type is int:
            lines.append(f"{field.name} = {value}")
        else:
            lines.append(f"{field.name} = {float(value)!r}")
    return lines


def levels_text(plan: LevelPlan, command: str) -> str:
    """The [levels] table of a plan, as the record holds it."""
    lines = [f"# DC level plan: generated by `{command}`; currents in A, resistances in ohm, sizes in um.", LEVELS_HEADER]
    return "\n".join(lines + _values(plan)) + "\n"


def _string_list(items) -> str:
    return "[" + ", ".join(f'"{item}"' for item in items) + "]"


def record_text(record: Record, title: str, levels_command: str) -> str:
    """A whole record as TOML: kit, finger widths, [amp], the cells and the level plan last."""
    lines = [f"# {title}", f'kit = "{record.kit.name}"', "", "[finger_w_um]"]
    lines += [f"{device_type} = {width!r}" for device_type, width in record.finger_w_um.items()]
    if record.amp is not None:
        lines += ["", "# Blocks beyond the laid-out cells: resistances in ohm, capacitances in F, sizes in um.", "[amp]"]
        lines += _values(record.amp)
    if record.cm is not None:
        lines += ["", "# The CM loop's compensation, from the sizer's model of the CM loop: ohm, F, um, V.", "[cm]"]
        lines += _values(record.cm)
    if record.typical is not None:
        lines += ["", "# The output stage's typical current (A) at tt, 27 C, and the run that made it.", "[typical]"]
        lines += _values(record.typical)
    for cell in record.cells:
        lines += ["", f"[cell.{cell.name}]", f"ports = {_string_list(cell.ports)}", f"rows = {_string_list(cell.rows)}"]
        lines += [f"fingers_per_unit = {cell.fingers_per_unit}", f'ring = {{ tap = "{cell.ring.tap}", net = "{cell.ring.net}" }}']
        for device in cell.devices:
            lines += ["", f"[[cell.{cell.name}.device]]", f'name = "{device.name}"', f'letter = "{device.letter}"']
            lines += [f'type = "{device.type}"', f"l_um = {device.l_um!r}", f"fingers = {device.fingers}"]
            lines += [f'{terminal} = "{getattr(device, terminal)}"' for terminal in TERMINALS]
    text = "\n".join(lines) + "\n"
    if record.levels is not None:
        text += "\n" + levels_text(record.levels, levels_command)
    return text


def write_record(path: str | Path, record: Record, title: str, levels_command: str):
    """Write a whole record to `path`, after checking that the text reads back as the same record."""
    path = Path(path)
    text = record_text(record, title, levels_command)
    again = _read_back(path, text)
    if (again.amp, again.cm, again.typical, again.cells, again.levels) != (record.amp, record.cm, record.typical, record.cells, record.levels):
        raise RecordError(f"{path}: the written record does not read back as the one sized")
    path.write_text(text)


def _read_back(path: Path, text: str) -> Record:
    """The record that `text` holds, read from a file beside `path` before it replaces `path`."""
    check = path.with_name(path.name + ".new")
    check.write_text(text)
    try:
        return load(check)
    finally:
        check.unlink()


def write_levels(path: str | Path, plan: LevelPlan, command: str):
    """Put the plan into the record at `path` as its last table, replacing an earlier plan."""
    path = Path(path)
    text = path.read_text()
    lines = text.splitlines(keepends=True)
    start = next((i for i, line in enumerate(lines) if line.strip() == LEVELS_HEADER), None)
    if start is not None:
        later = [line for line in lines[start + 1 :] if line.lstrip().startswith("[")]
        if later:
            raise RecordError(f"{path}: levels: the [levels] table must be the record's last table")
        if start > 0 and lines[start - 1].startswith("# DC level plan:"):
            start -= 1
        text = "".join(lines[:start])
    new = text.rstrip("\n") + "\n\n" + levels_text(plan, command)
    _read_back(path, new)
    path.write_text(new)


def commit_label() -> str:
    """Where the project's tree stands, as a run names it: "at abc1234", with uncommitted changes if any."""
    import subprocess

    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True).stdout.strip()
    except OSError:
        commit, dirty = "", ""
    if not commit:
        return "at no known commit"
    return f"at {commit}{' with uncommitted changes' if dirty else ''}"
