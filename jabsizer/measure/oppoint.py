"""Operating-point checks"""

from dataclasses import dataclass

from jabsizer import ngspice

QUANTITIES = ("vds", "vdsat", "id")


class OpError(Exception):
    """An operating point that cannot be read or checked."""


@dataclass(frozen=True)
class DevicePoint:
    label: str
    vds: float
    vdsat: float
    current: float

    @property
    def margin(self) -> float:
        # Take magnitudes, because a PMOS prints a negative vds and a vdsat of either sign.
        return abs(self.vds) - abs(self.vdsat)


@dataclass(frozen=True)
class Miss:
    point: str
    label: str
    margin: float


def read_devices(log: str, labels: list[str]) -> dict[str, DevicePoint]:
    """The vds, vdsat and id lines of every label in a `.op` log.

    A missing, unparsed or non-finite line raises OpError naming the label, with the SimError as its cause.
    """
    if not labels:
        raise OpError("no devices to read")

    # Read each label on its own, so that a fault names it
    devices = {}
    for label in labels:
        names = [f"{label}.{quantity}" for quantity in QUANTITIES]
        try:
            values = ngspice.read_prints(log, names)
        except ngspice.SimError as err:
            raise OpError(f"{label}: {err}") from err
        devices[label] = DevicePoint(label, *(values[name] for name in names))
    return devices


def _ranked(points: dict[str, dict[str, DevicePoint]]) -> list[Miss]:
    # Sort on margin, then point and label, so that ties do not follow dict order
    every = [
        Miss(point, label, device.margin)
        for point, devices in points.items()
        for label, device in devices.items()
    ]
    return sorted(every, key=lambda miss: (miss.margin, miss.point, miss.label))


def saturation_misses(points: dict[str, dict[str, DevicePoint]], least_margin: float) -> list[Miss]:
    """Every device whose margin lies below `least_margin` at some point, worst first."""
    return [miss for miss in _ranked(points) if miss.margin < least_margin]


def worst(points: dict[str, dict[str, DevicePoint]]) -> Miss:
    """The least margin over every point and device, whether it passes or not."""
    ranked = _ranked(points)
    if not ranked:
        raise OpError("no operating points to rank")
    return ranked[0]
