"""Common-centroid device pairs from the sizing record.

A pair cell holds two devices, A and B, of one type and gate length, whose
sources share a net.  Each row of the record (e.g. ABBA, BAAB) becomes a row
of units on one diffusion, a dummy at each end; every letter is a unit of
`fingers_per_unit` fingers; every other row is mirrored, so that the rows'
gates face each other.  In a row each net keeps one met1 track; vertical met2
lines join the rows' tracks beside them, A's nets on the left, B's on the
right and the shared nets on both sides, so the halves are routed alike.  The
dummies' gates sit on the shared source net; the ring's net meets the guard
ring on met1.  Gate nets leave the cell at the top on met2, source and drain
nets at the bottom, each labelled there.
"""

from dataclasses import dataclass

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin

from .tech import placement_grid, routing_grid, box, via_pad, TRACK_PITCH, WIRE_W
from .templates import TEMPLATES, RowGeometry, NMOS_TYPES, TAP_W, M1_HALF

NM_PER_UM = 1000
LINE_CLEAR = 800    # a row's end column to the first met2 line beside it
RING_CLEAR = 400    # the outermost via pad to the ring's tap (m1.2 to its met1, with room)
ROW_CLEAR = 100     # the rows' bounds to the ring's tap, above and below
EXIT = 600          # met2 beyond the ring's outer edge, to the port
PIN_LEN = 400       # length of a port's pin shape


class CellError(ValueError):
    """A record cell that the pair generator can't draw."""


@dataclass(frozen=True)
class Unit:
    """One placed unit: a device letter or 'dummy', its row, first finger and finger count."""

    kind: str
    row: int
    finger: int
    fingers: int


def _nm(um):
    return int(round(um * NM_PER_UM))


def placement(cell):
    """The units of every row, left to right: a dummy, the row's letters, a dummy."""
    devices = {d.letter: d for d in cell.devices}
    rows = []
    for r, letters in enumerate(cell.rows):
        units, finger = [Unit("dummy", r, 0, 1)], 1
        for letter in letters:
            if letter not in devices:
                raise CellError(f"{cell.name}: row {letters!r} names letter {letter!r}, no device has it")
            units.append(Unit(letter, r, finger, cell.fingers_per_unit))
            finger += cell.fingers_per_unit
        units.append(Unit("dummy", r, finger, 1))
        rows.append(units)
    for letter, dev in devices.items():
        placed = sum(u.fingers for row in rows for u in row if u.kind == letter)
        if placed != dev.fingers:
            raise CellError(f"{cell.name}: device {dev.name} has {dev.fingers} fingers, "
                            f"the rows place {placed}")
    return rows


def _unique(items):
    return list(dict.fromkeys(items))


class PairLayout:
    """The layout of one pair cell of the record; `design` is the laygo2 Design."""

    def __init__(self, record, cell_name):
        self.cell = cell = record.cell(cell_name)
        devs = cell.devices
        first = devs[0]
        for d in devs[1:]:
            for attr in ("type", "l_um", "w_um", "s", "b"):
                if getattr(d, attr) != getattr(first, attr):
                    raise CellError(f"{cell.name}: devices differ in {attr}; a pair shares it")
        if first.b != cell.ring.net:
            raise CellError(f"{cell.name}: the ring is tied to {cell.ring.net}, the bodies to {first.b}")
        want_tap = "ptap" if first.type in NMOS_TYPES else "ntap"
        if cell.ring.tap != want_tap:
            raise CellError(f"{cell.name}: {first.type} wants a {want_tap} ring, the record has {cell.ring.tap}")
        self.type, self.rail = first.type, cell.ring.net
        self.rows = placement(cell)
        self.source = first.s
        self.sd_nets, self.g_nets = self.row_nets(0)
        self.geom = RowGeometry(_nm(first.w_um), _nm(first.l_um), len(self.g_nets))
        if len(self.sd_nets) > len(self.geom.sd_tracks):
            raise CellError(f"{cell.name}: {len(self.sd_nets)} source/drain nets need as many tracks; "
                            f"a {first.w_um} um finger holds {len(self.geom.sd_tracks)}")
        self.sides = {}
        for net in self.sd_nets + self.g_nets:
            users = {d.letter for d in devs if net in (d.d, d.g, d.s)}
            self.sides[net] = {"A": ("L",), "B": ("R",)}.get("".join(sorted(users)), ("L", "R"))
        self.design = Design(name=cell.name, libname="jabsizer")
        self._draw()

    def row_nets(self, r):
        """The source/drain and the gate nets of row r, in track order from its diffusion outward.

        A's net, the shared source, B's net: each drain (and each gate) has
        the source's track beside it.  Odd rows are mirrored and take B's net
        first, so that A's and B's tracks lie alike over the whole stack, and
        each half sees the same wiring.  Dummy gates sit on the source net: a
        dummy has all its terminals on one net and drops out of the netlist.
        """
        devs = sorted(self.cell.devices, key=lambda d: d.letter)
        if r % 2:
            devs = devs[::-1]
        sd = _unique([devs[0].d, self.source] + [d.d for d in devs[1:]])
        gates = _unique([devs[0].g, self.source] + [d.g for d in devs[1:]])
        return sd, gates

    def row_origin(self, r):
        """(y of the row's placement point, transform): odd rows are mirrored about their middle."""
        h = self.geom.height
        return ((r + 1) * h, "MX") if r % 2 else (r * h, "R0")

    def row_y(self, r, y):
        """The cell's y of a height y within row r."""
        y0, transform = self.row_origin(r)
        return y0 - y if transform == "MX" else y0 + y

    def _tracks(self, r):
        """(net, the cell's y) of every met1 track row r uses."""
        g = self.geom
        sd, gates = self.row_nets(r)
        return ([(n, self.row_y(r, g.sd_tracks[i])) for i, n in enumerate(sd)]
                + [(n, self.row_y(r, g.g_tracks[i])) for i, n in enumerate(gates)])

    def _draw(self):
        g, cell = self.geom, self.cell
        dsn = self.design
        template = TEMPLATES["nmos" if self.type in NMOS_TYPES else "pmos"]
        pgrid = placement_grid(f"{cell.name}_place", g.pitch, g.height)
        devs = {d.letter: d for d in cell.devices}
        for row in self.rows:
            sd, gates = self.row_nets(row[0].row)
            y0, transform = self.row_origin(row[0].row)
            for u in row:
                params = {"type": self.type, "w": g.w, "l": g.l, "nf": u.fingers,
                          "gate_tracks": len(gates), "s_track": sd.index(self.source)}
                if u.kind == "dummy":
                    params.update(dummy=True, g_track=gates.index(self.source))
                else:
                    d = devs[u.kind]
                    params.update(d_track=sd.index(d.d), g_track=gates.index(d.g))
                inst = template.generate(name=f"{u.kind}_r{u.row}_f{u.finger}", params=params,
                                         transform=transform)
                dsn.place(inst=inst, grid=pgrid, mn=[u.finger, y0 // g.height])

        width = max(u.finger + u.fingers for u in self.rows[0]) * g.pitch
        tracks = [self._tracks(r) for r in range(len(self.rows))]
        # One routing grid over the whole stack: its tracks are every row's.
        y_tracks = sorted(y for row in tracks for _, y in row)
        rgrid = routing_grid("route_m1_m2", y_tracks=y_tracks, y_period=len(self.rows) * g.height)
        # met2 line columns (grid index m, 400 nm apart), A's side and B's
        # side: the shared nets nearest the rows, so that the sides mirror.
        nets = _unique(n for n, _ in tracks[0] if n != self.rail)
        lines, left, right = {}, [], []
        for net in sorted(nets, key=lambda n: len(self.sides[n]) == 1):
            lines[net] = {}
            if "L" in self.sides[net]:
                left.append(net)
                lines[net]["L"] = -(LINE_CLEAR // TRACK_PITCH) - len(left) + 1
            if "R" in self.sides[net]:
                right.append(net)
                lines[net]["R"] = -(-(width + LINE_CLEAR) // TRACK_PITCH) + len(right) - 1
        m_row_left = -1
        m_row_right = -(-width // TRACK_PITCH) + 1
        # The ring's inside: clear of the outermost via pads, and of the rows.
        pad = via_pad("via_m1_m2", "met1")[0] // 2
        m_out_l = min([m for v in lines.values() for s, m in v.items() if s == "L"], default=m_row_left)
        m_out_r = max([m for v in lines.values() for s, m in v.items() if s == "R"], default=m_row_right)
        xi0 = m_out_l * TRACK_PITCH - pad - RING_CLEAR
        xi1 = m_out_r * TRACK_PITCH + pad + RING_CLEAR
        yi0 = -ROW_CLEAR
        yi1 = len(self.rows) * g.height + ROW_CLEAR

        met2_span = {}
        for row in tracks:
            for net, y_abs in row:
                n = y_tracks.index(y_abs)
                if net == self.rail:
                    # Rail tracks run into the ring's met1 on both sides.
                    dsn.append(box(xi0 - TAP_W // 2, y_abs - WIRE_W["met1"] // 2,
                                   xi1 + TAP_W // 2, y_abs + WIRE_W["met1"] // 2, "met1", netname=net))
                    continue
                ends = lines[net]
                m0 = ends.get("L", m_row_left)
                m1 = ends.get("R", m_row_right)
                dsn.route(grid=rgrid, mn=[[m0, n], [m1, n]])
                for side, m in ends.items():
                    dsn.via(grid=rgrid, mn=[[m, n]])
                    met2_span.setdefault((net, side), []).append((m, y_abs))

        # met2 lines: through every via of their net and out of the ring to the port.
        t = TAP_W
        bottom, top = yi0 - t - EXIT, yi1 + t + EXIT
        half = WIRE_W["met2"] // 2
        v_ext = via_pad("via_m1_m2", "met2")[1] // 2
        for (net, side), points in met2_span.items():
            m = points[0][0]
            x = m * TRACK_PITCH
            ys = [y for _, y in points]
            gate = net not in self.sd_nets
            y0, y1 = (min(ys) - v_ext, top) if gate else (bottom, max(ys) + v_ext)
            dsn.append(box(x - half, y0, x + half, y1, "met2", netname=net))
            py0, py1 = (top - PIN_LEN, top) if gate else (bottom, bottom + PIN_LEN)
            dsn.append(Pin(xy=np.array([[x - half, py0], [x + half, py1]]), layer=["met2", "pin"],
                           netname=net, name=f"{net}_{side}"))
        # The guard ring, tied to the rail, labelled on its left side.
        ring = TEMPLATES["guard_ring"].generate(
            name="ring", params={"width": xi1 - xi0, "height": yi1 - yi0, "kind": cell.ring.tap})
        ring.xy = np.array([xi0, yi0])
        dsn.append(ring)
        cx = xi0 - t // 2
        dsn.append(Pin(xy=np.array([[cx - M1_HALF, yi0], [cx + M1_HALF, yi0 + PIN_LEN]]), layer=["met1", "pin"],
                       netname=self.rail, name=self.rail))


def generate(record, cell_name):
    """The PairLayout of one cell of the record."""
    return PairLayout(record, cell_name)
