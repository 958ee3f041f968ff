"""GDS export of a laygo2 Design through klayout.db.

The design is written flat into one top cell, shapes merged per layer.  Only
the technology's layer map is written: a shape on any other layer is an
error, and nothing is written.  A Pin becomes a shape on its layer's pin
purpose and a text with its net name on the label purpose.
"""

from pathlib import Path

import klayout.db as kdb
from laygo2.object.physical import Rect, Pin, Text, Instance, VirtualInstance

from .tech import LAYERS, DBU_NM

TRANSFORMS = {"R0": kdb.Trans.R0, "R90": kdb.Trans.R90, "R180": kdb.Trans.R180, "R270": kdb.Trans.R270,
              "MX": kdb.Trans.M0, "MY": kdb.Trans.M90}


class ExportError(ValueError):
    """A design holds something the export can't write."""


def _gds_layer(layer):
    key = (str(layer[0]), str(layer[1]))
    if key not in LAYERS:
        raise ExportError(f"layer {key[0]}/{key[1]} is not in the layer map")
    return LAYERS[key]


def _collect(objects, trans, regions, labels):
    for obj in objects:
        if isinstance(obj, VirtualInstance):
            if obj.transform not in TRANSFORMS:
                raise ExportError(f"instance {obj.name}: transform {obj.transform} is not supported")
            t = trans * kdb.Trans(TRANSFORMS[obj.transform], int(obj.xy[0]), int(obj.xy[1]))
            _collect(obj.native_elements.values(), t, regions, labels)
        elif isinstance(obj, Pin):
            layer = [obj.layer[0], "pin"]
            (x0, y0), (x1, y1) = obj.xy
            regions.setdefault(_gds_layer(layer), kdb.Region()).insert(
                kdb.Box(int(x0), int(y0), int(x1), int(y1)).transformed(trans))
            centre = trans * kdb.Point(int((x0 + x1) // 2), int((y0 + y1) // 2))
            labels.append((_gds_layer([obj.layer[0], "label"]), obj.netname, centre))
        elif isinstance(obj, Rect):
            # A routed wire is its centre line grown by its extensions.
            (x0, y0), (x1, y1) = obj.xy
            x0, x1 = x0 - obj.hextension, x1 + obj.hextension
            y0, y1 = y0 - obj.vextension, y1 + obj.vextension
            if x1 <= x0 or y1 <= y0:
                raise ExportError(f"rectangle {obj.name} on {obj.layer[0]} has no area: {obj.xy.tolist()}")
            regions.setdefault(_gds_layer(obj.layer), kdb.Region()).insert(
                kdb.Box(int(x0), int(y0), int(x1), int(y1)).transformed(trans))
        elif isinstance(obj, Text):
            labels.append((_gds_layer(obj.layer), obj.text,
                           trans * kdb.Point(int(obj.xy[0]), int(obj.xy[1]))))
        elif isinstance(obj, Instance):
            raise ExportError(f"instance {obj.name} of {obj.cellname}: only drawn templates are exported")
        else:
            raise ExportError(f"object {obj!r} can't be exported")


def to_layout(design, cell_name):
    """A klayout.db Layout holding the design flat in one top cell."""
    regions, labels = {}, []
    _collect(list(design.elements.values()), kdb.Trans(), regions, labels)
    layout = kdb.Layout()
    layout.dbu = DBU_NM / 1000  # in um
    top = layout.create_cell(cell_name)
    for (layer, datatype), region in sorted(regions.items()):
        top.shapes(layout.layer(layer, datatype)).insert(region.merged())
    for (layer, datatype), text, point in labels:
        top.shapes(layout.layer(layer, datatype)).insert(kdb.Text(text, kdb.Trans(point)))
    return layout


def write_gds(designs, out_dir):
    """Write each design of {cell name: Design} to <out_dir>/<cell>.gds.

    Every design is converted before any file is written, so a bad shape in
    any of them raises ExportError and writes nothing.
    """
    layouts = {name: to_layout(design, name) for name, design in designs.items()}
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    paths = []
    for name, layout in layouts.items():
        path = out_dir / f"{name}.gds"
        layout.write(str(path))
        paths.append(path)
    return paths
