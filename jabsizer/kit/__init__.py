"""The process kit under $PDK_ROOT: its device types, model names, models library and corners.

Only sky130A is supported. A kit is accepted only if its models library exists,
defines every corner and its FET models define every supported device type.
"""

import hashlib
import os
import re
from dataclasses import dataclass
from pathlib import Path

SUPPORTED_KIT = "sky130A"
DEVICE_TYPES = ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt")
CORNERS = ("tt", "ss", "ff", "sf", "fs")
RESISTOR_TYPES = ("res_high_po", "res_xhigh_po")
RESISTOR_MODELS = Path("libs.tech/combined/continuous/models_resistors.spice")
# Resistor and capacitor corners; the kit moves both together.
PASSIVE_CORNERS = ("typ", "low", "high")
MODEL_PREFIX = "sky130_fd_pr__"
MODELS_LIB = Path("libs.tech/combined/sky130.lib.spice")
# The FET subcircuits that every corner of the models library includes.
FET_MODELS = Path("libs.tech/combined/continuous/models_fet.spice")
CAPACITOR_MODELS = Path("libs.tech/combined/continuous/models_capacitors.spice")
MIM_CAPACITOR = "cap_mim_m3_1"
GLOBAL_PARAMETERS = Path("libs.tech/combined/continuous/models_global.spice")
NOMINAL_CAPACITORS = Path("libs.tech/combined/continuous/parameters_cap_nom.spice")


class KitError(Exception):
    """The kit is missing, unsupported or lacks a device type or corner."""


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path
    models_lib: Path
    device_types: tuple[str, ...]
    corners: tuple[str, ...]

    def model(self, device_type: str) -> str:
        """The SPICE model (subcircuit) name of a device type, e.g. sky130_fd_pr__nfet_01v8."""
        if device_type not in self.device_types:
            raise KitError(
                f"device type {device_type!r} is not in kit {self.name} "
                f"(known: {', '.join(self.device_types)})"
            )
        return MODEL_PREFIX + device_type

    def resistor(self, resistor_type: str) -> str:
        """The subcircuit name of a poly resistor type, checked against the kit's resistor models."""
        if resistor_type not in RESISTOR_TYPES:
            raise KitError(f"resistor type {resistor_type!r} is not supported (known: {', '.join(RESISTOR_TYPES)})")
        return self._subcircuit(RESISTOR_MODELS, MODEL_PREFIX + resistor_type)

    def capacitor(self) -> str:
        """The subcircuit name of the MIM capacitor, checked against the kit's capacitor models."""
        return self._subcircuit(CAPACITOR_MODELS, MODEL_PREFIX + MIM_CAPACITOR)

    def _subcircuit(self, relative: Path, name: str) -> str:
        path = self.root / relative
        if not path.is_file() or not re.search(rf"^\.subckt\s+{re.escape(name)}\s", path.read_text(), re.MULTILINE):
            raise KitError(f"kit {self.name}: {path} defines no {name}")
        return name

    def vth_mismatch(self, device_type: str) -> float:
        """The kit's threshold mismatch of a FET type in V um: the sigma of one device's Vth times sqrt(W L)."""
        name = f"sw_mm_vth0_{self.model(device_type)}"
        return self._number(GLOBAL_PARAMETERS, rf"{re.escape(name)}\s*=\s*([-+0-9.eE]+)", name)

    def mim_capacitance(self) -> tuple[float, float]:
        """Capacitance per area (F/um2) of cap_mim_m3_1 and the amount (um) its model adds to each side."""
        density = self._number(NOMINAL_CAPACITORS, r"sw_cap_mim_ca\s*=\s*\{([0-9.]+e-?[0-9]+)", "sw_cap_mim_ca")
        grow = self._number(NOMINAL_CAPACITORS, r"sw_cap_mim_dw\s*=\s*\{([0-9.]+e-?[0-9]+)", "sw_cap_mim_dw") * 1e6
        return density, grow

    def _number(self, relative: Path, pattern: str, name: str) -> float:
        path = self.root / relative
        found = re.search(pattern, path.read_text()) if path.is_file() else None
        if not found:
            raise KitError(f"kit {self.name}: {path} gives no {name}")
        return float(found.group(1))

    def model_files(self, corner: str) -> list[Path]:
        """Every file that `.lib MODELS_LIB corner` reads, in reading order."""
        if corner not in self.corners:
            raise KitError(f"kit {self.name}: no corner {corner!r} (known: {', '.join(self.corners)})")
        files: list[Path] = []
        _follow(self.models_lib, corner, files, f"corner {corner}")
        return files

    def models_hash(self, corners: tuple[str, ...]) -> str:
        """A hash of the contents of every model file that the corners read."""
        digest = hashlib.sha256()
        seen = set()
        for corner in corners:
            for path in self.model_files(corner):
                if path in seen:
                    continue
                seen.add(path)
                digest.update(str(path.relative_to(self.root)).encode())
                digest.update(path.read_bytes())
        return digest.hexdigest()

    def model_lines(self, corner: str, res: str = "typ") -> list[str]:
        """The cards that load the models at a process corner, with the resistors and capacitors at `res`.

        The kit pairs its low and high passive corners only with typical transistors, so the
        process corner's section is written out here with its passive files swapped.
        """
        if corner not in self.corners:
            raise KitError(f"kit {self.name}: no corner {corner!r} (known: {', '.join(self.corners)})")
        if res not in PASSIVE_CORNERS:
            raise KitError(f"kit {self.name}: no resistor corner {res!r} (known: {', '.join(PASSIVE_CORNERS)})")
        if res == "typ":
            return [f".lib {self.models_lib} {corner}"]
        text = self.models_lib.read_text()
        found = re.search(rf"^\.lib\s+{re.escape(corner)}\s*$(.*?)^\.endl", text, re.MULTILINE | re.DOTALL)
        if not found:
            raise KitError(f"kit {self.name}: {self.models_lib} has no section {corner}")
        lines = []
        swapped = 0
        for line in found.group(1).splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".include":
                name = words[1].strip("\"'")
                passive = name.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{res}")
                passive = passive.replace("res_typical__cap_typical", f"res_{res}__cap_{res}")
                swapped += passive != name
                path = self.models_lib.parent / passive
                if not path.is_file():
                    raise KitError(f"kit {self.name}: {path} ({res} passives of corner {corner}) does not exist")
                lines.append(f".include {path}")
            else:
                lines.append(line.strip())
        if swapped == 0:
            raise KitError(f"kit {self.name}: section {corner} names no passive corner to swap")
        return lines

    def length_range(self, device_type: str, w_um: float) -> tuple[float, float]:
        """The least and greatest L (um) that the model bins of a device type cover at width w_um."""
        model = self.model(device_type)
        text = (self.root / FET_MODELS).read_text()
        found = re.search(
            rf"^\.subckt\s+{re.escape(model)}\s.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE
        )
        if not found:
            raise KitError(f"kit {self.name}: {FET_MODELS} defines no {model}")
        lengths = []
        for card in re.split(r"^\.model\s+", found.group(0), flags=re.MULTILINE)[1:]:
            limits = {}
            for key in ("lmin", "lmax", "wmin", "wmax"):
                value = re.search(rf"\b{key}\s*=\s*([-+0-9.eE]+)", card)
                if value:
                    limits[key] = float(value.group(1)) * 1e6
            if len(limits) == 4 and limits["wmin"] <= w_um * (1 + 1e-9) and w_um <= limits["wmax"] * (1 + 1e-9):
                lengths += [limits["lmin"], limits["lmax"]]
        if not lengths:
            raise KitError(f"kit {self.name}: no model bin of {model} covers W = {w_um} um")
        return round(min(lengths), 6), round(max(lengths), 6)


def _follow(path: Path, section: str | None, files: list[Path], reason: str):
    """Add `path` and what it includes to `files`; only the named section of a library file."""
    path = Path(os.path.normpath(path))
    if not path.is_file():
        raise KitError(f"model file {path} ({reason}) does not exist")
    if path not in files:
        files.append(path)
    inside = section is None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if section is not None and head == ".lib" and len(words) == 2:
            inside = words[1] == section
            continue
        if section is not None and head == ".endl":
            inside = False
            continue
        if not inside:
            continue
        if head == ".include" and len(words) >= 2:
            _follow(path.parent / words[1].strip("\"'"), None, files, f"included from {path}")
        elif head == ".lib" and len(words) >= 3:
            _follow(path.parent / words[1].strip("\"'"), words[2], files, f"library section {words[2]} of {path}")


def find_kit(name: str) -> Kit:
    """The kit folder `name` under $PDK_ROOT, checked against its models library."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError(f"PDK_ROOT is not set; cannot look up kit {name!r}")
    root = Path(pdk_root) / name
    if not root.is_dir():
        raise KitError(f"kit {name!r} not found under PDK_ROOT={pdk_root}")
    if name != SUPPORTED_KIT:
        raise KitError(
            f"kit {name!r} under PDK_ROOT={pdk_root} is not supported; "
            f"jabsizer supports {SUPPORTED_KIT} only"
        )
    models_lib = root / MODELS_LIB
    fet_models = root / FET_MODELS
    for required in (models_lib, fet_models):
        if not required.is_file():
            raise KitError(f"kit {name}: models file {required} does not exist")

    corners = set(re.findall(r"^\.lib\s+(\S+)", models_lib.read_text(), re.MULTILINE))
    missing_corners = [corner for corner in CORNERS if corner not in corners]
    if missing_corners:
        raise KitError(f"kit {name}: {models_lib} defines no corner {', '.join(missing_corners)}")

    subcircuits = set(re.findall(r"^\.subckt\s+(\S+)", fet_models.read_text(), re.MULTILINE))
    missing_models = [MODEL_PREFIX + t for t in DEVICE_TYPES if MODEL_PREFIX + t not in subcircuits]
    if missing_models:
        raise KitError(f"kit {name}: {fet_models} defines no {', '.join(missing_models)}")

    return Kit(name, root, models_lib, DEVICE_TYPES, CORNERS)
