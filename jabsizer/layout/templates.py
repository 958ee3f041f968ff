"""Templates drawn by jabsizer's own code on its SKY130 technology.

`nmos` and `pmos`: a unit of fingers on one diffusion, for abutment in a
transistor row.  The unit's origin is its left source column, so units placed
one after another on the placement grid share their end source columns.
Sources and drains are strapped on met1 tracks that run over the diffusion,
gates on met1 tracks above it; which track each terminal takes is a
parameter, so that one net keeps one track across a row.  A dummy unit has
both diffusion columns on its source track and its gate on the gate track it
is given.

`ptap` and `ntap`: a straight row of tap under li and met1.  `guard_ring`:
four such rows closed into a ring around a rectangle.

Coordinates are nm.  Rule values come from the technology by name.
"""

from dataclasses import dataclass
from functools import cached_property

import numpy as np
from laygo2.object.physical import Pin, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from .tech import rule, snap, snap_up, box, centred, TRACK_PITCH, WIRE_W

NMOS_TYPES = ("nfet_01v8", "nfet_01v8_lvt")
PMOS_TYPES = ("pfet_01v8", "pfet_01v8_lvt")
LVT_TYPES = ("nfet_01v8_lvt", "pfet_01v8_lvt")

LICON = rule("licon.1")
SD_HALF = LICON // 2 + rule("licon.11")          # half a contacted source/drain column
# Diffusion bottom above the row origin: room for the gate end cap (poly.8)
# and the implant (nsd.5a, psd.5a) inside the row.
Y_DIFF = 400
# Poly licon bottom above the diffusion: licon.14 (190), and its npc band
# (licon.15) ends 150 nm above the diffusion, clear of the gates.
POLY_LICON_UP = 250
# First gate track above the diffusion: over the poly head (licon top at 420,
# npc to 520), so that the gate mcons stand on li, not on the licons.
GATE_TRACK_UP = 750
MIN_M1_LEN = snap_up(rule("m1.6") / WIRE_W["met1"])  # a met1 piece of least area (m1.6)


class TemplateError(ValueError):
    """A template was asked for a size it can't draw."""


@dataclass(frozen=True)
class RowGeometry:
    """The fixed geometry of a transistor row of finger width w and gate length l (nm)."""

    w: int
    l: int
    gate_tracks: int = 3

    def __post_init__(self):
        if self.l < LICON + 2 * rule("licon.8"):
            raise TemplateError(f"gate length {self.l} nm: the gate head holds its poly licon "
                                f"only for L >= {LICON + 2 * rule('licon.8')} nm (licon.8)")
        if self.w < LICON + 2 * rule("licon.5c"):
            raise TemplateError(f"finger width {self.w} nm: a contact needs "
                                f">= {LICON + 2 * rule('licon.5c')} nm (licon.5c)")
        if self.w % 5 or self.l % 5:
            raise TemplateError(f"w {self.w} nm and l {self.l} nm must lie on the 5 nm grid")

    @cached_property
    def pitch(self):
        """Poly pitch: a gate and one contacted column (licon.1, licon.11 both sides)."""
        return self.l + 2 * SD_HALF

    @cached_property
    def contacts(self):
        """Licon centres (y, from the diffusion bottom) in one source/drain column."""
        step = LICON + rule("licon.2")
        n = (self.w - 2 * rule("licon.5c") + rule("licon.2")) // step
        first = snap((self.w - (n * step - rule("licon.2"))) / 2) + LICON // 2
        return [first + i * step for i in range(n)]

    @cached_property
    def li_span(self):
        """y extent of a source/drain li column (li.5 beyond the end contacts)."""
        c = self.contacts
        return (c[0] - LICON // 2 - rule("li.5"), c[-1] + LICON // 2 + rule("li.5"))

    @cached_property
    def sd_tracks(self):
        """Centres (y, from the row origin) of the met1 tracks over the diffusion."""
        lo, hi = self.li_span
        half = WIRE_W["met1"] // 2
        ys, y = [], lo + half
        while y + rule("ct.1") // 2 <= hi:
            ys.append(Y_DIFF + y)
            y += TRACK_PITCH
        return ys

    @cached_property
    def g_tracks(self):
        """Centres (y, from the row origin) of the gate met1 tracks above the diffusion."""
        return [Y_DIFF + self.w + GATE_TRACK_UP + k * TRACK_PITCH for k in range(self.gate_tracks)]

    @cached_property
    def height(self):
        """Row height: the placement grid's vertical pitch."""
        top = self.g_tracks[-1] + WIRE_W["met1"] // 2 + rule("m1.2")
        return -(-top // 10) * 10


def _m1_piece(x0, x1, y, net):
    """A met1 track piece from x0 to x1 at y, lengthened to met1's least area (m1.6)."""
    if x1 - x0 < MIN_M1_LEN:
        mid = (x0 + x1) // 2
        x0, x1 = mid - MIN_M1_LEN // 2, mid + MIN_M1_LEN // 2
    return box(x0, y - WIRE_W["met1"] // 2, x1, y + WIRE_W["met1"] // 2, "met1", netname=net)


def _mos_params(params, kinds):
    p = dict(params)
    if p["type"] not in kinds:
        raise TemplateError(f"device type {p['type']!r} is not one of {kinds}")
    if p["nf"] < 1 or (not p.get("dummy") and p["nf"] % 2):
        raise TemplateError(f"fingers {p['nf']}: a device unit has an even number, a dummy one or more")
    return p


def _mos_shapes(p):
    """All shapes and pins of one unit, in unit coordinates."""
    g = RowGeometry(p["w"], p["l"], p.get("gate_tracks", 3))
    nf, pitch, w = p["nf"], g.pitch, g.w
    x_end = nf * pitch
    pmos = p["type"] in PMOS_TYPES
    y_s, y_d = g.sd_tracks[p["s_track"]], g.sd_tracks[p.get("d_track", p["s_track"])]
    y_g = g.g_tracks[p["g_track"]]
    shapes = [box(-SD_HALF, Y_DIFF, x_end + SD_HALF, Y_DIFF + w, "diff")]
    implant = rule("psd.5a") if pmos else rule("nsd.5a")
    shapes.append(box(-SD_HALF - implant, Y_DIFF - implant, x_end + SD_HALF + implant,
                      Y_DIFF + w + implant, "psdm" if pmos else "nsdm"))
    if pmos:
        well = rule("difftap.8")
        shapes.append(box(-SD_HALF - well, Y_DIFF - well, x_end + SD_HALF + well,
                          Y_DIFF + w + well, "nwell"))
    if p["type"] in LVT_TYPES:
        m = rule("lvtn.4b")
        shapes.append(box(-SD_HALF - m, Y_DIFF - m, x_end + SD_HALF + m, Y_DIFF + w + m, "lvtn"))
    # Source/drain columns: licons, li, and an mcon onto the column's own track.
    li0, li1 = g.li_span
    for i in range(nf + 1):
        x = i * pitch
        on_source = p.get("dummy") or i % 2 == 0
        shapes += [centred(x, Y_DIFF + y, LICON, LICON, "licon") for y in g.contacts]
        shapes.append(box(x - LICON // 2, Y_DIFF + li0, x + LICON // 2, Y_DIFF + li1, "li"))
        shapes.append(centred(x, y_s if on_source else y_d, rule("ct.1"), rule("ct.1"), "mcon"))
    # Gates: poly with an end cap below (poly.8) and a contacted head above.
    y_licon = Y_DIFF + w + POLY_LICON_UP
    for k in range(nf):
        x = k * pitch + pitch // 2
        shapes.append(box(x - g.l // 2, Y_DIFF - rule("poly.8"), x + g.l // 2,
                          y_licon + LICON + rule("licon.8a"), "poly"))
        shapes.append(box(x - LICON // 2, y_licon, x + LICON // 2, y_licon + LICON, "licon"))
        shapes.append(box(x - LICON // 2, y_licon - rule("li.5"), x + LICON // 2,
                          y_g + rule("ct.1") // 2 + rule("li.5"), "li"))
        shapes.append(centred(x, y_g, rule("ct.1"), rule("ct.1"), "mcon"))
    npc = rule("licon.15")
    shapes.append(box(0, y_licon - npc, x_end, y_licon + LICON + npc, "npc"))
    # met1 pieces, one per terminal, which are also the unit's pins.
    edge = rule("ct.1") // 2 + rule("m1.5")
    pins = {"S": _m1_piece(-edge, x_end + edge, y_s, "S"),
            "G": _m1_piece(pitch // 2 - edge, x_end - pitch // 2 + edge, y_g, "G")}
    if not p.get("dummy"):
        pins["D"] = _m1_piece(pitch - edge, x_end - pitch + edge, y_d, "D")
    return shapes, pins


def _mos_template(name, kinds):
    def bbox(params):
        p = _mos_params(params, kinds)
        g = RowGeometry(p["w"], p["l"], p.get("gate_tracks", 3))
        return np.array([[0, 0], [p["nf"] * g.pitch, g.height]])

    def pins(params):
        p = _mos_params(params, kinds)
        return {n: Pin(xy=r.xy, layer=["met1", "pin"], netname=n, name=n)
                for n, r in _mos_shapes(p)[1].items()}

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        p = _mos_params(params, kinds)
        shapes, pin_rects = _mos_shapes(p)
        elements = {f"s{i}": s for i, s in enumerate(shapes)}
        elements.update({f"pin_{n}": r for n, r in pin_rects.items()})
        b = bbox(params)
        return VirtualInstance(name=name, libname="jabsizer", cellname=name or "mos",
                               xy=np.array([0, 0]), native_elements=elements, shape=shape,
                               pitch=pitch, transform=transform, unit_size=b[1] - b[0],
                               pins=pins(params), params=p)

    return UserDefinedTemplate(name=name, bbox_func=bbox, pins_func=pins, generate_func=generate)


# ---- taps and the guard ring ----

TAP_W = LICON + 2 * rule("licon.5c")   # tap row width across
TAP_STEP = 400                           # contact pitch along a row (licon.2, ct.2)
TAP_END = 200                            # row end to its first contact (>= licon.7)
M1_HALF = rule("ct.1") // 2 + rule("m1.4")
# n-well beyond an ntap row: difftap.10, and wide enough across for nwell.1.
NTAP_WELL = max(rule("difftap.10"), snap_up((rule("nwell.1") - TAP_W) / 2))


def _tap_shapes(length, kind, end_clear):
    """A horizontal row of tap, [0, length] x [0, TAP_W], contacted under li and met1.

    Contacts keep end_clear from both ends; an ntap row draws its n-well
    (NTAP_WELL beyond the tap).
    """
    shapes = [box(0, 0, length, TAP_W, "tap")]
    implant = rule("psd.5a") if kind == "ptap" else rule("nsd.5a")
    shapes.append(box(-implant, -implant, length + implant, TAP_W + implant,
                      "psdm" if kind == "ptap" else "nsdm"))
    n = (length - 2 * end_clear - LICON) // TAP_STEP + 1
    if n < 1:
        raise TemplateError(f"tap row of {length} nm holds no contact {end_clear} nm from its ends (licon.7)")
    start = snap((length - (n - 1) * TAP_STEP) / 2)
    cy = TAP_W // 2
    for i in range(n):
        shapes.append(centred(start + i * TAP_STEP, cy, LICON, LICON, "licon"))
        shapes.append(centred(start + i * TAP_STEP, cy, rule("ct.1"), rule("ct.1"), "mcon"))
    shapes.append(box(0, cy - LICON // 2, length, cy + LICON // 2, "li"))
    shapes.append(box(0, cy - M1_HALF, length, cy + M1_HALF, "met1"))
    if kind == "ntap":
        shapes.append(box(-NTAP_WELL, -NTAP_WELL, length + NTAP_WELL, TAP_W + NTAP_WELL, "nwell"))
    return shapes


def _tap_row_template(kind):
    """A row of ptap or ntap; params: length (nm), optional end_clear (nm)."""
    def bbox(params):
        return np.array([[0, 0], [params["length"], TAP_W]])

    def pins(params):
        xy = np.array([[0, TAP_W // 2 - M1_HALF], [params["length"], TAP_W // 2 + M1_HALF]])
        return {"T": Pin(xy=xy, layer=["met1", "pin"], netname="T", name="T")}

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        shapes = _tap_shapes(params["length"], kind, params.get("end_clear", TAP_END))
        b = bbox(params)
        return VirtualInstance(name=name, libname="jabsizer", cellname=kind, xy=np.array([0, 0]),
                               native_elements={f"s{i}": s for i, s in enumerate(shapes)},
                               shape=shape, pitch=pitch, transform=transform,
                               unit_size=b[1] - b[0], pins=pins(params), params=dict(params))

    return UserDefinedTemplate(name=kind, bbox_func=bbox, pins_func=pins, generate_func=generate)


def _guard_ring_template():
    """Four tap rows closed into a ring whose inside is [0, width] x [0, height].

    params: width, height (nm), kind ('ptap' or 'ntap').  The top and bottom
    rows span the outside width; the side rows, turned, span the outside
    height and cross them at the corners, where only the top and bottom rows
    hold contacts (ct.2, licon.2).  An ntap ring draws the n-well over its
    whole outline, which holds the devices it guards.
    """
    t = TAP_W

    def bbox(params):
        return np.array([[-t, -t], [params["width"] + t, params["height"] + t]])

    def pins(params):
        xy = np.array([[-t // 2 - M1_HALF, -t], [-t // 2 + M1_HALF, params["height"] + t]])
        return {"RING": Pin(xy=xy, layer=["met1", "pin"], netname="RING", name="RING")}

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        w, h, kind = params["width"], params["height"], params["kind"]
        row = TEMPLATES[kind]
        across, along = {"length": w + 2 * t}, {"length": h + 2 * t, "end_clear": t + TAP_END}
        sides = [("bottom", across, "R0", (-t, -t)), ("top", across, "R0", (-t, h)),
                 ("left", along, "R90", (0, -t)), ("right", along, "R90", (w + t, -t))]
        elements = {}
        for side, p, tr, xy in sides:
            inst = row.generate(name=f"{name}_{side}", params=p, transform=tr)
            inst.xy = np.array(xy)
            elements[side] = inst
        if kind == "ntap":
            elements["well"] = box(-t - NTAP_WELL, -t - NTAP_WELL, w + t + NTAP_WELL, h + t + NTAP_WELL, "nwell")
        b = bbox(params)
        return VirtualInstance(name=name, libname="jabsizer", cellname="guard_ring", xy=np.array([0, 0]),
                               native_elements=elements, shape=shape, pitch=pitch, transform=transform,
                               unit_size=b[1] - b[0], pins=pins(params), params=dict(params))

    return UserDefinedTemplate(name="guard_ring", bbox_func=bbox, pins_func=pins, generate_func=generate)


TEMPLATES = {
    "nmos": _mos_template("nmos", NMOS_TYPES),
    "pmos": _mos_template("pmos", PMOS_TYPES),
    "ptap": _tap_row_template("ptap"),
    "ntap": _tap_row_template("ntap"),
    "guard_ring": _guard_ring_template(),
}
