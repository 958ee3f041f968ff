"""The process kit under $PDK_ROOT: its device types, model names, models library and corners.

Only sky130A is supported. A kit is accepted only if its models library exists,
defines every corner and its FET models define every supported device type.
"""

import os
import re
from dataclasses import dataclass
from pathlib import Path

SUPPORTED_KIT = "sky130A"
DEVICE_TYPES = ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt")
CORNERS = ("tt", "ss", "ff", "sf", "fs")
MODEL_PREFIX = "sky130_fd_pr__"
MODELS_LIB = Path("libs.tech/combined/sky130.lib.spice")
# The FET subcircuits that every corner of the models library includes.
FET_MODELS = Path("libs.tech/combined/continuous/models_fet.spice")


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
