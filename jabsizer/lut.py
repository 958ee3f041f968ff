"""Device tables"""

import hashlib
import json
import math
import shutil
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from jabsizer import ngspice
from jabsizer.kit import CORNERS, Kit, KitError
from jabsizer.decks import render
from jabsizer.record import Record

FORMAT = 4
LUT_DIR = Path("build/lut")
BASE_TYPES = ("nfet_01v8", "pfet_01v8")
NOISE_HZ = 1e6

# Quantities read from the model at each DC point, and what the table keeps.
OP_QUANTITIES = (
    "id", "ibd", "gm", "gds", "gbd", "gmbs", "cgg", "cgs", "cgd", "cgso", "cgdo", "cgbo", "vth", "vdsat", "vgs", "vds"
)
UNITS = {
    "id_w": "A/um",
    "gm_w": "S/um",
    "gds_w": "S/um",
    "gmb_w": "S/um",
    "cgg_w": "F/um",
    "cgs_w": "F/um",
    "cgd_w": "F/um",
    "vth": "V",
    "vdsat": "V",
    "sth_w": "A^2/Hz/um",
    "sfl_w": "A^2/Hz/um",
    "gm_id": "1/V",
    "gds_id": "1/V",
    "gmb_id": "1/V",
}
DC_QUANTITIES = ("id_w", "gm_w", "gds_w", "gmb_w", "cgg_w", "cgs_w", "cgd_w", "vth", "vdsat")
NOISE_QUANTITIES = ("sth_w", "sfl_w")
# Noise is interpolated as thermal noise over gm and flicker noise over gm
# squared, which vary far less with bias, times gm from the finer DC grid.
NOISE_OVER_GM = {"sth_w": ("sth_per_gm", 1), "sfl_w": ("sfl_per_gm2", 2)}
RATIOS = {"gm_id": "gm_w", "gds_id": "gds_w", "gmb_id": "gmb_w"}
# Interpolated as a logarithm where every neighbour is positive: they change by
# decades across the weak-inversion part of the VGS axis.
LOG_QUANTITIES = ("id_w", "gm_w", "gds_w", "gmb_w", "sth_w", "sfl_w")
AXES = ("l_um", "vsb", "vds", "vgs")


class LutError(Exception):
    """A table that cannot be built, read or looked up; the message names the cause."""


def steps(start: float, stop: float, step: float) -> tuple[float, ...]:
    count = round((stop - start) / step)
    return tuple(round(start + k * step, 9) for k in range(count + 1))


@dataclass(frozen=True)
class Grid:
    name: str
    l_um: tuple[float, ...]
    vgs: tuple[float, ...]  # uniform, from 0
    vds: tuple[float, ...]  # uniform, from 0
    vsb: tuple[float, ...]
    noise_vgs: tuple[float, ...]
    noise_vds: tuple[float, ...]
    corners: tuple[str, ...]
    temps_c: tuple[int, ...]

    def key(self) -> str:
        return json.dumps(asdict(self), sort_keys=True)


# Declare the grids
FULL = Grid(
    name="full",
    l_um=(0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0),
    vgs=steps(0, 1.8, 0.025),
    vds=steps(0, 1.8, 0.05),
    vsb=steps(0, 1.2, 0.2),
    noise_vgs=steps(0, 1.8, 0.1),
    noise_vds=(0.1, 0.3, 0.6, 0.9, 1.2, 1.5, 1.8),
    corners=CORNERS,
    temps_c=(-40, 27, 85),
)
COARSE = Grid(
    name="coarse",
    l_um=(0.15, 0.35, 0.5, 1.0, 4.0),
    vgs=steps(0, 1.8, 0.05),
    vds=steps(0, 1.8, 0.1),
    vsb=steps(0, 1.2, 0.3),
    noise_vgs=steps(0, 1.8, 0.2),
    noise_vds=(0.3, 0.9, 1.5),
    corners=CORNERS,
    temps_c=(27,),
)


def _check_grid(grid: Grid):
    for axis in ("vgs", "vds"):
        values = np.array(getattr(grid, axis))
        if values[0] != 0 or len(values) < 2 or not np.allclose(np.diff(values), values[1] - values[0]):
            raise LutError(f"grid {grid.name}: {axis} must be uniform from 0, got {getattr(grid, axis)}")
    for axis in ("l_um", "vsb", "noise_vgs", "noise_vds"):
        values = getattr(grid, axis)
        if not values or list(values) != sorted(set(values)):
            raise LutError(f"grid {grid.name}: {axis} must rise strictly, got {values}")
    for axis in ("vgs", "vds"):
        dc = np.array(getattr(grid, axis))
        for value in getattr(grid, f"noise_{axis}"):
            if not np.any(np.isclose(dc, value, rtol=0, atol=1e-9)):
                raise LutError(f"grid {grid.name}: noise_{axis} {value} is not a point of {axis}")
    if not grid.corners or not grid.temps_c:
        raise LutError(f"grid {grid.name}: no corner or no temperature")


def device_types(record: Record) -> tuple[str, ...]:
    """The types to tabulate: nfet_01v8, pfet_01v8 and every type the record's cells use."""
    used = [device.type for cell in record.cells for device in cell.devices]
    types = list(BASE_TYPES) + [t for t in dict.fromkeys(used) if t not in BASE_TYPES]
    for device_type in types:
        if device_type not in record.finger_w_um:
            raise LutError(f"{record.path}: finger_w_um.{device_type}: missing; the tables are built at it")
    return tuple(types)


def _sign(device_type: str) -> int:
    return -1 if device_type.startswith("pfet") else 1


@dataclass(frozen=True)
class _Plan:
    """What one table of one device type is built from."""

    device_type: str
    w_um: float
    l_um: tuple[float, ...]
    folder: Path
    key: str


def _plan(kit: Kit, device_type: str, w_um: float, grid: Grid, out_dir: Path, models_hash: str) -> _Plan:
    low, high = kit.length_range(device_type, w_um)
    lengths = tuple(l for l in grid.l_um if low - 1e-9 <= l <= high + 1e-9)
    if not lengths:
        raise LutError(f"kit {kit.name}: {device_type} at W = {w_um} um has no model for any L of grid {grid.name}")
    template = (Path(__file__).parent / "spice" / "lut_sweep.sp.j2").read_bytes()
    digest = hashlib.sha256()
    for part in (str(FORMAT), models_hash, grid.key(), repr(w_um), device_type, repr(lengths)):
        digest.update(part.encode())
        digest.update(b"\0")
    digest.update(template)
    key = digest.hexdigest()
    return _Plan(device_type, w_um, lengths, out_dir / grid.name / f"{device_type}-{key[:16]}", key)


def _deck(kit: Kit, plan: _Plan, grid: Grid, corner: str, temp: int) -> str:
    devices = [
        {"index": i * len(grid.vsb) + j, "l_um": l, "vsb_index": j}
        for i, l in enumerate(plan.l_um)
        for j in range(len(grid.vsb))
    ]
    noise_points = [{"vds": vds, "vgs": vgs} for vds in grid.noise_vds for vgs in grid.noise_vgs]
    return render(
        "lut_sweep.sp.j2",
        device_type=plan.device_type,
        corner=corner,
        temp=temp,
        models_lib=kit.models_lib,
        model=kit.model(plan.device_type),
        sign=_sign(plan.device_type),
        w_um=plan.w_um,
        vsb_values=grid.vsb,
        devices=devices,
        noise_points=noise_points,
        op_quantities=OP_QUANTITIES,
        vgs_stop=grid.vgs[-1],
        vgs_step=grid.vgs[1] - grid.vgs[0],
        vds_stop=grid.vds[-1],
        vds_step=grid.vds[1] - grid.vds[0],
        noise_hz=NOISE_HZ,
    )


def _series_resistance(external: np.ndarray, internal: np.ndarray, current: np.ndarray, where: str) -> np.ndarray:
    """The linear resistance that drops external - internal, one value a device (L, VSB)."""
    ratio = np.where(current > 0, (external - internal) / np.where(current > 0, current, 1), np.nan)
    strong = current >= 0.1 * current.max(axis=(2, 3), keepdims=True)
    ratio = np.where(strong & np.isfinite(ratio), ratio, np.nan)
    resistance = np.nanmedian(ratio.reshape(ratio.shape[0], ratio.shape[1], -1), axis=2)
    if not np.all(np.isfinite(resistance)) or np.any(resistance < 0):
        raise LutError(f"{where}: cannot read the series resistance from the internal node voltages")
    return resistance[:, :, None, None]


def _sweep(kit: Kit, plan: _Plan, grid: Grid, corner: str, temp: int, run_dir: Path, executable: str) -> dict:
    """Run one corner and temperature of one device type; return its arrays."""
    where = f"{plan.device_type} {corner} {temp} C"
    ngspice.run(_deck(kit, plan, grid, corner, temp), run_dir, executable)
    model = kit.model(plan.device_type)
    n_l, n_b = len(plan.l_um), len(grid.vsb)

    # Read the DC sweep: VGS varies fastest, then VDS
    plots = ngspice.read_raw(run_dir / "dc.raw")
    if len(plots) != 1:
        raise LutError(f"{where}: dc.raw holds {len(plots)} plots, expected 1")
    dc = plots[0]
    n_d, n_g = len(grid.vds), len(grid.vgs)
    if dc.data.shape[0] != n_d * n_g:
        raise LutError(f"{where}: dc.raw holds {dc.data.shape[0]} points, the grid has {n_d * n_g}")
    sign = _sign(plan.device_type)
    vg = sign * dc["v(g)"].reshape(n_d, n_g)
    vd = sign * dc["v(d)"].reshape(n_d, n_g)
    on_grid = np.allclose(vg, np.array(grid.vgs)[None, :], atol=1e-6)
    on_grid &= np.allclose(vd, np.array(grid.vds)[:, None], atol=1e-6)
    if not on_grid:
        raise LutError(f"{where}: the swept gate and drain voltages are not the grid's")

    raw = {}
    for quantity in OP_QUANTITIES:
        columns = [dc[f"@m.x{i}.m{model}[{quantity}]"] for i in range(n_l * n_b)]
        raw[quantity] = np.stack(columns).reshape(n_l, n_b, n_d, n_g)
    w = plan.w_um
    current = raw["id"]
    # Terminal small-signal values: the model's gm, gds and gmbs act on its inner
    # nodes, behind the diffusion resistances Rs and Rd.
    vgs_ext = np.broadcast_to(np.array(grid.vgs)[None, None, None, :], current.shape)
    vds_ext = np.broadcast_to(np.array(grid.vds)[None, None, :, None], current.shape)
    r_s = _series_resistance(vgs_ext, raw["vgs"], current, where)
    r_sd = _series_resistance(vds_ext, raw["vds"], current, where)
    r_d = np.maximum(r_sd - r_s, 0)
    gm, gds, gmb = raw["gm"], raw["gds"], raw["gmbs"]
    degeneration = 1 + (gm + gds + gmb) * r_s + gds * r_d
    # The drain junction, with ngspice's gmin across it, adds its current and
    # conductance at the drain terminal; it shows in deep weak inversion only,
    # where it can make gmb at the drain negative.
    id_w = (current - raw["ibd"]) / w
    # At VDS = 0 the model returns rounding noise of about 1e-40 A: the current is zero.
    id_w[:, :, np.array(grid.vds) == 0, :] = 0
    arrays = {
        "id_w": id_w,
        "gm_w": gm / degeneration / w,
        "gds_w": (gds / degeneration + raw["gbd"]) / w,
        "gmb_w": (gmb / degeneration - raw["gbd"]) / w,
        # The model's cgs and cgd are derivatives of the gate charge, so negative;
        # the overlap capacitances come on top.
        "cgg_w": (raw["cgg"] + raw["cgso"] + raw["cgdo"] + raw["cgbo"]) / w,
        "cgs_w": (-raw["cgs"] + raw["cgso"]) / w,
        "cgd_w": (-raw["cgd"] + raw["cgdo"]) / w,
        "vth": raw["vth"],
        "vdsat": raw["vdsat"],
        "r_s": r_s[:, :, 0, 0],
        "r_d": r_d[:, :, 0, 0],
    }

    # Read the noise: one plot a point, VGS fastest
    plots = ngspice.read_raw(run_dir / "noise.raw")
    n_nd, n_ng = len(grid.noise_vds), len(grid.noise_vgs)
    if len(plots) != n_nd * n_ng:
        raise LutError(f"{where}: noise.raw holds {len(plots)} plots, the noise grid has {n_nd * n_ng}")
    total = np.empty((n_l * n_b, n_nd * n_ng))
    flicker = np.empty_like(total)
    for p, plot in enumerate(plots):
        for i in range(n_l * n_b):
            total[i, p] = plot[f"onoise.m.x{i}.m{model}"][0] ** 2
            flicker[i, p] = plot[f"onoise.m.x{i}.m{model}.1overf"][0] ** 2
    arrays["sth_w"] = np.maximum(total - flicker, 0).reshape(n_l, n_b, n_nd, n_ng) / w
    arrays["sfl_w"] = flicker.reshape(n_l, n_b, n_nd, n_ng) / w

    for name, values in arrays.items():
        if not np.all(np.isfinite(values)):
            raise LutError(f"{where}: {name} is not finite everywhere")
    for raw_file in ("dc.raw", "noise.raw"):
        (run_dir / raw_file).unlink()
    return arrays


def _header(kit: Kit, plan: _Plan, grid: Grid, models_hash: str) -> dict:
    return {
        "format": FORMAT,
        "generated_by": "jabsizer lut",
        "kit": kit.name,
        "models_hash": models_hash,
        "device_type": plan.device_type,
        "model": kit.model(plan.device_type),
        "finger_w_um": plan.w_um,
        "grid": asdict(grid),
        "l_um": list(plan.l_um),
        "units": UNITS,
        "axes": "each DC array is [L, VSB, VDS, VGS]; each noise array is [L, VSB, noise VDS, noise VGS]",
        "bias": "VGS, VDS and VSB are magnitudes; a PMOS is biased with the opposite signs",
        "noise": f"sth_w (all but flicker) and sfl_w (flicker) are drain current densities at {NOISE_HZ:g} Hz "
        "on the coarser noise grid (noise_vgs, noise_vds)",
        "small_signal": "gm, gds and gmb are at the terminals: the model's values divided by "
        "1 + (gm + gds + gmb) Rs + gds Rd, with Rs and Rd (r_s, r_d) read from its inner node voltages; "
        "id, gds and gmb include the drain junction's current and conductance",
        "key": plan.key,
    }


@dataclass
class BuildReport:
    folders: dict[str, Path]
    built: tuple[str, ...]
    reused: tuple[str, ...]
    ngspice_runs: int


def build(
    record: Record,
    grid: Grid = FULL,
    out_dir: Path = LUT_DIR,
    jobs: int | None = None,
    executable: str = "ngspice",
) -> BuildReport:
    """Build (or reuse) the table of every device type of the record on `grid`."""
    _check_grid(grid)
    kit = record.kit
    for corner in grid.corners:
        if corner not in kit.corners:
            raise LutError(f"grid {grid.name}: corner {corner!r} is not one of kit {kit.name}'s")
    try:
        models_hash = kit.models_hash(grid.corners)
    except KitError as err:
        raise LutError(str(err)) from err
    out_dir = Path(out_dir)
    plans = [
        _plan(kit, t, record.finger_w_um[t], grid, out_dir, models_hash) for t in device_types(record)
    ]
    todo = [plan for plan in plans if not _current(plan)]
    runs_before = ngspice.runs()
    folders = {plan.device_type: plan.folder for plan in plans}
    reused = tuple(plan.device_type for plan in plans if plan not in todo)
    for device_type in reused:
        print(f"lut: {device_type} on grid {grid.name} is current: {folders[device_type]}", flush=True)
    if todo:
        _build(kit, todo, grid, out_dir, models_hash, jobs or ngspice.cores(), executable)
    return BuildReport(folders, tuple(p.device_type for p in todo), reused, ngspice.runs() - runs_before)


def _current(plan: _Plan) -> bool:
    header = plan.folder / "header.json"
    if not header.is_file():
        return False
    try:
        return json.loads(header.read_text()).get("key") == plan.key
    except json.JSONDecodeError:
        return False


def _build(kit: Kit, plans: list[_Plan], grid: Grid, out_dir: Path, models_hash: str, jobs: int, executable: str):
    partial = {plan.device_type: plan.folder.with_name(plan.folder.name + ".partial") for plan in plans}
    for folder in partial.values():
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
    tasks = [(plan, corner, temp) for plan in plans for corner in grid.corners for temp in grid.temps_c]
    start = time.monotonic()
    print(f"lut: {len(tasks)} sweeps on grid {grid.name}, {jobs} at a time", flush=True)
    done = 0
    try:
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            futures = {
                pool.submit(
                    _sweep, kit, plan, grid, corner, temp,
                    out_dir / grid.name / "runs" / f"{plan.device_type}_{corner}_{temp}", executable,
                ): (plan, corner, temp)
                for plan, corner, temp in tasks
            }
            pending = set(futures)
            while pending:
                finished, pending = wait(pending, return_when=FIRST_COMPLETED)
                for future in finished:
                    plan, corner, temp = futures[future]
                    try:
                        arrays = future.result()
                    except Exception:
                        for other in pending:
                            other.cancel()
                        raise
                    np.savez(partial[plan.device_type] / f"{corner}_{temp}.npz", **arrays)
                    done += 1
                    print(
                        f"lut: {done}/{len(tasks)} {plan.device_type} {corner} {temp} C, "
                        f"{time.monotonic() - start:.0f} s",
                        flush=True,
                    )
        for plan in plans:
            (partial[plan.device_type] / "header.json").write_text(
                json.dumps(_header(kit, plan, grid, models_hash), indent=1) + "\n"
            )
            for stale in plan.folder.parent.glob(f"{plan.device_type}-*"):
                if stale.is_dir() and stale != partial[plan.device_type]:
                    shutil.rmtree(stale)
            partial[plan.device_type].rename(plan.folder)
    except BaseException:
        for folder in partial.values():
            shutil.rmtree(folder, ignore_errors=True)
        raise


def _nodes(axis: np.ndarray, x: float) -> list[tuple[int, float]]:
    """The grid nodes either side of x on one axis with their weights; a node of zero weight is left out."""
    if len(axis) == 1:
        return [(0, 1.0)]
    i = min(max(int(np.searchsorted(axis, x, side="right")) - 1, 0), len(axis) - 2)
    t = (x - axis[i]) / (axis[i + 1] - axis[i])
    return [(j, w) for j, w in ((i, 1 - t), (i + 1, t)) if w != 0]


def _multilinear(axes: list[np.ndarray], values: np.ndarray, point: list[float]) -> float:
    """Linear interpolation in every axis; a node of zero weight, nan or not, takes no part."""
    nodes = [_nodes(axis, x) for axis, x in zip(axes, point)]
    total = 0.0
    for corner in np.ndindex(*[len(n) for n in nodes]):
        weight = 1.0
        index = []
        for n, k in zip(nodes, corner):
            index.append(n[k][0])
            weight *= n[k][1]
        total += weight * values[tuple(index)]
    return float(total)


class Table:
    """One device type at one corner and temperature: look-ups on its grid."""

    def __init__(self, header: dict, arrays: dict, corner: str, temp: int):
        self.device_type = header["device_type"]
        self.corner = corner
        self.temp = temp
        grid = header["grid"]
        self.axes = {
            "l_um": np.array(header["l_um"]),
            "vsb": np.array(grid["vsb"]),
            "vds": np.array(grid["vds"]),
            "vgs": np.array(grid["vgs"]),
        }
        self.noise_axes = {
            "l_um": self.axes["l_um"],
            "vsb": self.axes["vsb"],
            "vds": np.array(grid["noise_vds"]),
            "vgs": np.array(grid["noise_vgs"]),
        }
        self.arrays = dict(arrays)
        for quantity in DC_QUANTITIES + NOISE_QUANTITIES:
            if quantity not in self.arrays:
                raise LutError(f"table {self.device_type} {corner} {temp} C has no {quantity}")
        current = self.arrays["id_w"]
        for ratio, quantity in RATIOS.items():
            self.arrays[ratio] = np.where(current > 0, self.arrays[quantity] / np.where(current > 0, current, 1), np.nan)
        at_noise = []
        for axis in ("vds", "vgs"):
            index = np.searchsorted(self.axes[axis], self.noise_axes[axis] - 1e-9)
            if np.any(index >= len(self.axes[axis])) or not np.allclose(self.axes[axis][index], self.noise_axes[axis]):
                raise LutError(f"table {self._where()}: the noise grid's {axis} is not on the DC grid")
            at_noise.append(index)
        gm = self.arrays["gm_w"][:, :, at_noise[0], :][:, :, :, at_noise[1]]
        for quantity, (name, power) in NOISE_OVER_GM.items():
            scale = np.where(gm > 0, gm, np.nan) ** power
            self.arrays[name] = self.arrays[quantity] / scale
        self._log_cache = {}

    def _where(self) -> str:
        return f"{self.device_type} {self.corner} {self.temp} C"

    def _values(self, quantity: str, log: bool) -> np.ndarray:
        key = (quantity, log)
        if key not in self._log_cache:
            values = self.arrays[quantity]
            if log:
                with np.errstate(divide="ignore", invalid="ignore"):
                    values = np.where(values > 0, np.log(np.where(values > 0, values, 1)), np.nan)
            self._log_cache[key] = values
        return self._log_cache[key]

    def _interpolate(self, quantity: str, log: bool, point: dict) -> float:
        noise = quantity in NOISE_QUANTITIES or quantity in dict(NOISE_OVER_GM.values())
        axes = self.noise_axes if noise else self.axes
        return _multilinear([axes[a] for a in AXES], self._values(quantity, log), [point[a] for a in AXES])

    def value(self, quantity: str, l_um: float, vgs: float, vds: float, vsb: float) -> float:
        """A quantity at a bias point, interpolated on the grid; a point off the grid is an error."""
        if quantity not in UNITS:
            raise LutError(f"no quantity {quantity!r} in the tables (known: {', '.join(UNITS)})")
        axes = self.noise_axes if quantity in NOISE_QUANTITIES else self.axes
        point = {"l_um": l_um, "vsb": vsb, "vds": vds, "vgs": vgs}
        lengths = axes["l_um"]
        if not (isinstance(l_um, (int, float)) and np.any(np.isclose(lengths, l_um, rtol=0, atol=1e-9))):
            raise LutError(
                f"{self._where()}: l_um = {l_um} is not a length of the table "
                f"({', '.join(f'{l:g}' for l in lengths)}); lengths are not interpolated"
            )
        for axis, value in point.items():
            low, high = axes[axis][0], axes[axis][-1]
            if not (isinstance(value, (int, float)) and math.isfinite(value)) or not low - 1e-12 <= value <= high + 1e-12:
                raise LutError(
                    f"{self._where()}: {axis} = {value} is outside the {'noise ' if quantity in NOISE_QUANTITIES else ''}"
                    f"grid ({low:g} to {high:g})"
                )
            point[axis] = min(max(value, low), high)
        result = math.nan
        if quantity in NOISE_OVER_GM:
            name, power = NOISE_OVER_GM[quantity]
            result = math.exp(self._interpolate(name, True, point)) * self.value("gm_w", l_um, vgs, vds, vsb) ** power
        if quantity in LOG_QUANTITIES and not math.isfinite(result):
            result = math.exp(self._interpolate(quantity, True, point))
        if not math.isfinite(result):
            result = self._interpolate(quantity, False, point)
        if not math.isfinite(result):
            raise LutError(
                f"{self._where()}: {quantity} is undefined at L = {l_um}, VGS = {vgs}, VDS = {vds}, VSB = {vsb} "
                "(no drain current on a neighbouring grid point)"
            )
        return result

    def vgs_for_gm_id(self, gm_id: float, l_um: float, vds: float, vsb: float) -> float:
        """The VGS at which gm/ID is `gm_id`, on the side of the gm/ID peak towards strong inversion."""
        vgs_axis = self.axes["vgs"]
        # A point off the grid fails here; gm/ID itself is nan where there is no current.
        self.value("vth", l_um, float(vgs_axis[0]), vds, vsb)
        curve = np.array(
            [self._interpolate("gm_id", False, {"l_um": l_um, "vsb": vsb, "vds": vds, "vgs": v}) for v in vgs_axis]
        )
        if not np.any(np.isfinite(curve)):
            raise LutError(f"{self._where()}: gm/ID is undefined everywhere at L = {l_um}, VDS = {vds}, VSB = {vsb}")
        peak = int(np.nanargmax(curve))
        greatest, least = curve[peak], np.nanmin(curve[peak:])
        where = f"{self._where()}, L = {l_um}, VDS = {vds}, VSB = {vsb}"
        if gm_id > greatest:
            raise LutError(f"{where}: gm/ID = {gm_id} is above the table's greatest, {greatest:.4g}")
        if gm_id < least:
            raise LutError(f"{where}: gm/ID = {gm_id} is below the table's least, {least:.4g}")
        crossings = []
        for k in range(peak, len(curve) - 1):
            high, low = curve[k], curve[k + 1]
            if high == gm_id:
                crossings.append(float(vgs_axis[k]))
            elif min(high, low) < gm_id < max(high, low) or (low == gm_id and k + 1 == len(curve) - 1):
                crossings.append(float(vgs_axis[k] + (high - gm_id) / (high - low) * (vgs_axis[k + 1] - vgs_axis[k])))
        if len(crossings) != 1:
            found = ", ".join(f"{v:.4f}" for v in crossings) or "none"
            raise LutError(
                f"{where}: gm/ID = {gm_id} is reached at {len(crossings)} values of VGS past the peak ({found})"
            )
        return crossings[0]

    def curve(self, quantity: str, l_um: float, vds: float, vsb: float) -> np.ndarray:
        """A DC quantity along the whole VGS axis at one L, VDS and VSB (nan where it is undefined)."""
        # A point off the grid fails here.
        self.value("vth", l_um, float(self.axes["vgs"][0]), vds, vsb)
        log = quantity in LOG_QUANTITIES
        values = self._values(quantity, log)
        index_l = int(np.argmin(np.abs(self.axes["l_um"] - l_um)))
        total = np.zeros(len(self.axes["vgs"]))
        for i, wi in _nodes(self.axes["vsb"], vsb):
            for j, wj in _nodes(self.axes["vds"], vds):
                total = total + wi * wj * values[index_l, i, j, :]
        return np.exp(total) if log else total

    def vgs_for_id_w(self, id_w: float, l_um: float, vds: float, vsb: float) -> float:
        """The VGS at which ID/W is `id_w` (A/um), the current interpolated as its logarithm."""
        where = f"{self._where()}, L = {l_um}, VDS = {vds}, VSB = {vsb}"
        if not (isinstance(id_w, (int, float)) and math.isfinite(id_w) and id_w > 0):
            raise LutError(f"{where}: ID/W = {id_w} is not a positive current")
        vgs_axis = self.axes["vgs"]
        with np.errstate(divide="ignore", invalid="ignore"):
            curve = np.log(self.curve("id_w", l_um, vds, vsb))
        target = math.log(id_w)
        usable = np.isfinite(curve)
        if not np.any(usable) or target < np.nanmin(curve) or target > np.nanmax(curve):
            low, high = (math.exp(np.nanmin(curve)), math.exp(np.nanmax(curve))) if np.any(usable) else (0, 0)
            raise LutError(f"{where}: ID/W = {id_w:.4g} A/um is outside the table ({low:.3g} to {high:.3g})")
        for k in range(len(curve) - 1):
            low, high = curve[k], curve[k + 1]
            if np.isfinite(low) and np.isfinite(high) and low <= target <= high and high > low:
                return float(vgs_axis[k] + (target - low) / (high - low) * (vgs_axis[k + 1] - vgs_axis[k]))
        raise LutError(f"{where}: ID/W = {id_w:.4g} A/um is not reached on a rising part of the curve")

    def id_w_for_gm_id(self, gm_id: float, l_um: float, vds: float, vsb: float) -> float:
        """ID/W (A/um) at the VGS where gm/ID is `gm_id`."""
        return self.value("id_w", l_um, self.vgs_for_gm_id(gm_id, l_um, vds, vsb), vds, vsb)


class Tables:
    """The tables of one grid, read from their folders as they are asked for."""

    def __init__(self, folders: dict[str, Path]):
        self.headers = {}
        self.folders = {}
        for device_type, folder in folders.items():
            header_path = Path(folder) / "header.json"
            try:
                self.headers[device_type] = json.loads(header_path.read_text())
            except (OSError, json.JSONDecodeError) as err:
                raise LutError(f"{header_path}: cannot read the table header: {err}") from err
            self.folders[device_type] = Path(folder)
        self._tables = {}

    @classmethod
    def load(cls, record: Record, grid: Grid = FULL, out_dir: Path = LUT_DIR) -> "Tables":
        """The current tables of the record's types on `grid`; a missing or stale one is an error."""
        models_hash = record.kit.models_hash(grid.corners)
        folders = {}
        for device_type in device_types(record):
            plan = _plan(record.kit, device_type, record.finger_w_um[device_type], grid, Path(out_dir), models_hash)
            if not _current(plan):
                raise LutError(f"no current {grid.name} table of {device_type} in {out_dir}: run `jabsizer lut`")
            folders[device_type] = plan.folder
        return cls(folders)

    def __call__(self, device_type: str, corner: str, temp: int) -> Table:
        if device_type not in self.headers:
            raise LutError(f"no table of device type {device_type!r} (tables: {', '.join(self.headers)})")
        grid = self.headers[device_type]["grid"]
        if corner not in grid["corners"]:
            raise LutError(f"{device_type}: corner {corner!r} is not in the tables ({', '.join(grid['corners'])})")
        if temp not in grid["temps_c"]:
            raise LutError(f"{device_type}: temp = {temp} C is not in the tables ({', '.join(map(str, grid['temps_c']))})")
        key = (device_type, corner, temp)
        if key not in self._tables:
            path = self.folders[device_type] / f"{corner}_{temp}.npz"
            try:
                with np.load(path) as stored:
                    arrays = {name: stored[name] for name in stored.files}
            except (OSError, ValueError) as err:
                raise LutError(f"{path}: cannot read the table: {err}") from err
            self._tables[key] = Table(self.headers[device_type], arrays, corner, temp)
        return self._tables[key]

    def value(self, device_type, corner, temp, quantity, l_um, vgs, vds, vsb) -> float:
        return self(device_type, corner, temp).value(quantity, l_um, vgs, vds, vsb)


@dataclass(frozen=True)
class BiasPoint:
    device_type: str
    l_um: float
    vgs: float
    vds: float
    vsb: float


CHECKED = {
    "id_w": "id", "gm_w": "gm", "gds_w": "gds", "gmb_w": "gmb", "cgg_w": "cgg", "sth_w": "sth", "sfl_w": "sfl"
}


def second_simulation(
    tables: Tables, record: Record, corner: str, temp: int, points: list[BiasPoint], run_dir: Path,
    executable: str = "ngspice",
) -> list[dict]:
    """Each point's table values beside a direct .op and .ac of the same device, per width."""
    kit = record.kit
    rendered = [
        {
            "index": i,
            "model": kit.model(p.device_type),
            "sign": _sign(p.device_type),
            "w_um": record.finger_w_um[p.device_type],
            **asdict(p),
        }
        for i, p in enumerate(points)
    ]
    deck = render(
        "lut_check.sp.j2", corner=corner, temp=temp, models_lib=kit.models_lib, points=rendered, noise_hz=NOISE_HZ
    )
    log = ngspice.run(deck, run_dir, executable)
    names = [f"{name}_{i}" for i in range(len(points)) for name in CHECKED.values()]
    direct = ngspice.read_prints(log, names)
    rows = []
    for i, p in enumerate(points):
        table = tables(p.device_type, corner, temp)
        w = record.finger_w_um[p.device_type]
        for quantity, name in CHECKED.items():
            expected = direct[f"{name}_{i}"] / w
            got = table.value(quantity, p.l_um, p.vgs, p.vds, p.vsb)
            rows.append(
                {"point": p, "quantity": quantity, "table": got, "direct": expected,
                 "error": got / expected - 1 if expected else math.inf}
            )
    return rows


# Agreement asked of the table against the direct simulation, by quantity.
TOLERANCE = {"id_w": 0.01, "gm_w": 0.01, "gds_w": 0.01, "gmb_w": 0.01, "cgg_w": 0.02, "sth_w": 0.01, "sfl_w": 0.01}


def disagreements(rows: list[dict]) -> list[str]:
    """The rows of a second simulation whose table value misses its tolerance."""
    return [
        f"{r['point'].device_type} L = {r['point'].l_um} VGS = {r['point'].vgs} VDS = {r['point'].vds} "
        f"VSB = {r['point'].vsb}: {r['quantity']} table {r['table']:.5g}, direct {r['direct']:.5g} "
        f"({100 * r['error']:+.2f} %, tolerance {100 * TOLERANCE[r['quantity']]:g} %)"
        for r in rows
        if not abs(r["error"]) <= TOLERANCE[r["quantity"]]
    ]


def _on(axis: tuple[float, ...], target: float) -> float:
    return min(axis, key=lambda v: abs(v - target))


def check_points(grid: Grid, device_type: str, lengths: tuple[float, ...]) -> dict[str, list[BiasPoint]]:
    """Bias points on the grid and half a step off it in VGS, VDS and VSB, for `lutcheck`."""
    half = {a: (getattr(grid, a)[1] - getattr(grid, a)[0]) / 2 for a in ("vgs", "vds", "vsb")}
    on, off = [], []
    for l_um, vgs, vds, vsb in ((0.5, 0.8, 0.9, 0.0), (0.5, 1.0, 0.6, 0.2), (2.0, 0.7, 1.2, 0.4), (1.0, 1.2, 0.3, 0.0)):
        l_um = _on(lengths, l_um)
        point = (_on(grid.vgs, vgs), _on(grid.vds, vds), _on(grid.vsb, vsb))
        on.append(BiasPoint(device_type, l_um, *point))
        off.append(
            BiasPoint(device_type, l_um, point[0] + half["vgs"], point[1] + half["vds"], point[2] + half["vsb"])
        )
    return {"on the grid": on, "half a step off": off}


def check_tables(tables: Tables, record: Record, grid: Grid, run_dir: Path, jobs: int) -> list[str]:
    """The second simulation at check_points, every corner and temperature, one table each."""
    tasks = []
    for corner in grid.corners:
        for temp in grid.temps_c:
            sets = {}
            for device_type, header in tables.headers.items():
                for name, points in check_points(grid, device_type, tuple(header["l_um"])).items():
                    sets.setdefault(name, []).extend(points)
            tasks += [(corner, temp, name, points) for name, points in sets.items()]

    def run(task):
        corner, temp, name, points = task
        folder = Path(run_dir) / f"{corner}_{temp}_{name.replace(' ', '_')}"
        rows = second_simulation(tables, record, corner, temp, points, folder)
        print(f"lut check: {corner} {temp} C {name} done", flush=True)
        return format_check(rows, f"{corner}, {temp} C, {name}")

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(run, tasks))


def format_check(rows: list[dict], title: str) -> str:
    worst = {}
    for row in rows:
        key = (row["point"].device_type, row["quantity"])
        if key not in worst or abs(row["error"]) > abs(worst[key]["error"]):
            worst[key] = row
    types = list(dict.fromkeys(t for t, _ in worst))
    quantities = list(dict.fromkeys(q for _, q in worst))
    lines = [f"{title}:", "| Type | " + " | ".join(quantities) + " |", "|---" * (len(quantities) + 1) + "|"]
    for t in types:
        lines.append(f"| {t} | " + " | ".join(f"{100 * worst[(t, q)]['error']:+.2f} %" for q in quantities) + " |")
    return "\n".join(lines)
