"""Start-up sizing"""

import math
from dataclasses import dataclass

from jabsizer.amp.devices import NFET, Devices
from jabsizer.lut import Tables
from jabsizer.record import LevelPlan
from jabsizer.spec import Spec

# A detector on the output common mode and one pull-down per side.
UNITS = 2
L_UM = 1.0
STRENGTH = 3.0
DETECT_VDS = 0.1
PULL_FINGERS = 1


@dataclass(frozen=True)
class Startup:
    r_ohm: float
    detector_fingers: int
    pull_fingers: int
    l_um: float


def size(spec: Spec, tables: Tables, widths: dict, plan: LevelPlan, points) -> Startup:
    """The detector and its resistor, holding the detector's node low at the output common mode at every point."""
    detect_current = UNITS * plan.unit_current
    r_ohm = round(spec.vdd_v / detect_current, -4)
    least = min(Devices(tables, widths, c, t).total(NFET, "id_w", 1, L_UM, spec.vcm_v, DETECT_VDS) for c, t in points)
    return Startup(r_ohm, math.ceil(STRENGTH * detect_current / least), PULL_FINGERS, L_UM)
