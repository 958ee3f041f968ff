"""Placement and routing grids of jabsizer's SKY130 technology, with via templates.

Routing tracks are 400 nm apart on li, met1 and met2 (a 260 nm wire holds a
via with its enclosures, and 140 nm is left between wires: m1.2, m2.2) and
800 nm apart on met3 (a 330 nm wire, m3.1 and m3.4).  A via template draws the
cut and the least pad of each metal around it; the routes draw the wires.
"""

import numpy as np
import laygo2.object.grid as lgrid
from laygo2.object.grid import CircularMapping, CircularMappingArray
from laygo2.object.physical import Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from .rules import rule, MANUFACTURING_GRID

TRACK_PITCH = 400
M3_PITCH = 800
WIRE_W = {
    "li": rule("li.1"),
    "met1": rule("via.1a") + 2 * rule("via.4a"),
    "met2": rule("via.1a") + 2 * rule("m2.4"),
    "met3": rule("via2.1a") + 2 * rule("m3.4"),
}


def snap(value):
    """Round a length in nm to the kit's manufacturing grid."""
    return int(round(value / MANUFACTURING_GRID)) * MANUFACTURING_GRID


def snap_up(value):
    """A length in nm rounded up to the kit's manufacturing grid, for a least size."""
    return -int(-value // MANUFACTURING_GRID) * MANUFACTURING_GRID


def box(x0, y0, x1, y1, layer, netname=None):
    """A laygo2 rectangle from two corners in nm, on a layer name (drawing purpose)."""
    return Rect(xy=np.array([[x0, y0], [x1, y1]]), layer=[layer, "drawing"], netname=netname)


def centred(cx, cy, w, h, layer):
    return box(cx - w // 2, cy - h // 2, cx + w // 2, cy + h // 2, layer)


# Each via: (cut layer, cut size, lower layer, lower pad (x, y), upper layer, upper pad (x, y)).
# The horizontal-layer pad takes the one-direction enclosure along x, the
# vertical-layer pad along y.
VIA_SHAPES = {
    "via_li_m1": ("mcon", rule("ct.1"),
                  "li", (rule("ct.1"), rule("ct.1") + 2 * rule("li.5")),
                  "met1", (rule("ct.1") + 2 * rule("m1.5"), rule("ct.1") + 2 * rule("m1.4"))),
    "via_m1_m2": ("via1", rule("via.1a"),
                  "met1", (rule("via.1a") + 2 * rule("via.5a"), rule("via.1a") + 2 * rule("via.4a")),
                  "met2", (rule("via.1a") + 2 * rule("m2.4"), rule("via.1a") + 2 * rule("m2.5"))),
    "via_m2_m3": ("via2", rule("via2.1a"),
                  "met2", (rule("via2.1a") + 2 * rule("via2.4"), rule("via2.1a") + 2 * rule("via2.5")),
                  "met3", (rule("via2.1a") + 2 * rule("via2.5"), rule("via2.1a") + 2 * rule("m3.4"))),
}


def via_shapes(kind, cx=0, cy=0):
    """The rectangles of one via centred on (cx, cy)."""
    cut, size, lower, lower_pad, upper, upper_pad = VIA_SHAPES[kind]
    return [centred(cx, cy, size, size, cut),
            centred(cx, cy, *lower_pad, lower),
            centred(cx, cy, *upper_pad, upper)]


def via_pad(kind, layer):
    """The (x, y) pad that a via draws on one of its metals."""
    _, _, lower, lower_pad, upper, upper_pad = VIA_SHAPES[kind]
    return {lower: lower_pad, upper: upper_pad}[layer]


def _via_template(kind):
    half = max(max(VIA_SHAPES[kind][3]), max(VIA_SHAPES[kind][5])) // 2

    def bbox(params):
        return np.array([[-half, -half], [half, half]])

    def pins(params):
        return {}

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        elements = {f"{kind}_{i}": r for i, r in enumerate(via_shapes(kind))}
        return VirtualInstance(name=name, libname="jabsizer_tech", cellname=kind, xy=np.array([0, 0]),
                               native_elements=elements, shape=shape, pitch=pitch,
                               transform=transform, unit_size=bbox(params)[1] - bbox(params)[0],
                               pins={})

    return UserDefinedTemplate(name=kind, bbox_func=bbox, pins_func=pins, generate_func=generate)


VIAS = {kind: _via_template(kind) for kind in VIA_SHAPES}


def placement_grid(name, pitch_x, pitch_y):
    """A placement grid: one column a poly pitch, one row a transistor row's height."""
    gx = lgrid.OneDimGrid(name=name + "_x", scope=[0, pitch_x], elements=[0])
    gy = lgrid.OneDimGrid(name=name + "_y", scope=[0, pitch_y], elements=[0])
    return lgrid.PlacementGrid(name=name, vgrid=gx, hgrid=gy)


# Routing grids: (vertical layer, horizontal layer, via template, x pitch).
ROUTING = {
    "route_li_m1": ("li", "met1", "via_li_m1", TRACK_PITCH),
    "route_m1_m2": ("met2", "met1", "via_m1_m2", TRACK_PITCH),
    "route_m2_m3": ("met2", "met3", "via_m2_m3", TRACK_PITCH),
}


def routing_grid(name, y_tracks=None, y_period=None):
    """A routing grid of the technology.

    Vertical wires sit every x pitch from x = 0.  Horizontal tracks sit at
    y_tracks within each y_period (a cell's rows give them); by default every
    400 nm (800 nm on met3).
    """
    vlayer, hlayer, via, x_pitch = ROUTING[name]
    if y_tracks is None:
        y_period = M3_PITCH if hlayer == "met3" else TRACK_PITCH
        y_tracks = [0]
    n = len(y_tracks)
    gx = lgrid.OneDimGrid(name=name + "_x", scope=[0, x_pitch], elements=[0])
    gy = lgrid.OneDimGrid(name=name + "_y", scope=[0, y_period], elements=list(y_tracks))
    vw, hw = WIRE_W[vlayer], WIRE_W[hlayer]
    vias = VIAS[via]
    # A wire ends where its via's pad on that layer ends.
    vext = via_pad(via, vlayer)[1] // 2
    hext = via_pad(via, hlayer)[0] // 2
    return lgrid.RoutingGrid(
        name=name, vgrid=gx, hgrid=gy,
        vwidth=CircularMapping([vw]), hwidth=CircularMapping([hw] * n),
        vextension=CircularMapping([vext]), hextension=CircularMapping([hext] * n),
        vextension0=CircularMapping([vext]), hextension0=CircularMapping([hext] * n),
        vlayer=CircularMapping([[vlayer, "drawing"]], dtype=object),
        hlayer=CircularMapping([[hlayer, "drawing"]] * n, dtype=object),
        pin_vlayer=CircularMapping([[vlayer, "pin"]], dtype=object),
        pin_hlayer=CircularMapping([[hlayer, "pin"]] * n, dtype=object),
        xcolor=CircularMapping([None], dtype=object),
        ycolor=CircularMapping([None] * n, dtype=object),
        viamap=CircularMappingArray(elements=[[vias] * n], dtype=object),
        primary_grid="horizontal",
    )
