"""A PNG of each cell's layout, drawn in batch by KLayout.

Over the GDS the picture writes each unit's letter (A, B, or D for a dummy)
from the generator's own placement data, so a reader sees the centroid, the
dummies and the ring.  The colours come from the kit's KLayout layer
properties, read where the kit lies; nothing of the kit is copied.
"""

from pathlib import Path

import klayout.db as kdb
import klayout.lay as lay

from .cells import generate

PIXELS = (1600, 1000)
NOTE_LAYER = (1000, 0)  # in the picture only, never in a GDS


def layer_properties(kit):
    path = kit.root / "libs.tech/klayout/tech" / f"{kit.name}.lyp"
    if not path.is_file():
        raise FileNotFoundError(f"no KLayout layer properties at {path}")
    return path


def write_png(record, cell_name, gds, png):
    """Draw the cell's GDS with its units' letters to png."""
    if not Path(gds).is_file():
        raise FileNotFoundError(f"no layout at {gds}")
    pair = generate(record, cell_name)
    g = pair.geom
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layer_properties(record.kit)))
    layout = view.cellview(0).layout()
    top = layout.top_cell()
    notes = layout.layer(*NOTE_LAYER)
    font = kdb.TextGenerator.default_generator()
    size_um = g.w / 2 * layout.dbu  # letters half a finger high
    for row in pair.rows:
        for u in row:
            letter = font.text("D" if u.kind == "dummy" else u.kind, layout.dbu, size_um)
            box = letter.bbox()
            x = (u.finger + u.fingers / 2) * g.pitch - box.center().x
            y = pair.row_y(u.row, g.sd_tracks[0]) - box.center().y
            top.shapes(notes).insert(letter.moved(int(x), int(y)))
    props = lay.LayerPropertiesNode()
    props.source = f"{NOTE_LAYER[0]}/{NOTE_LAYER[1]}@1"
    props.frame_color = props.fill_color = 0x000000
    view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), *PIXELS)
