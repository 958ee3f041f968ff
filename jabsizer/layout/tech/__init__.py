"""jabsizer's own SKY130 technology for laygo2.

Layer map, the named design rules the templates draw to, the placement grid
(a poly pitch by a transistor row) and routing grids on li and met1 to met3
with via templates.  Coordinates are integers in nm.
"""

from .layers import LAYERS, DBU_NM
from .rules import RULES, rule, MANUFACTURING_GRID
from .grids import (TRACK_PITCH, WIRE_W, VIAS, via_shapes, via_pad, placement_grid, routing_grid,
                    snap, snap_up, box, centred)
