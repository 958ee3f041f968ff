"""Layout generators: centroid order from the placed design, GDS layers, template limits."""

import klayout.db as kdb
import numpy as np
import pytest
from laygo2.object.database import Design
from laygo2.object.physical import Rect

from jabsizer import record
from jabsizer.layout import cells, export
from jabsizer.layout.tech import LAYERS
from jabsizer.layout.templates import RowGeometry, TemplateError

RECORD = "designs/classab_amp.toml"
PAIRS = ("input_pair", "load_pair")


def placed_order(pair):
    """Each row's units left to right, as letters, read back from the placed laygo2 instances."""
    drain_letter = {d.d: d.letter for d in pair.cell.devices}
    h = pair.geom.height
    rows = {}
    for inst in pair.design.virtual_instances.values():
        p = inst.params or {}
        if "nf" not in p:
            continue  # vias and the guard ring
        # A mirrored row is placed at its top edge.
        row = (int(inst.xy[1]) - (h if inst.transform == "MX" else 0)) // h
        sd_nets, _ = pair.row_nets(row)
        letter = "D" if p.get("dummy") else drain_letter[sd_nets[p["d_track"]]]
        rows.setdefault(row, []).append((int(inst.xy[0]), letter, p["nf"]))
    return [sorted(rows[r]) for r in sorted(rows)]


def centroid_faults(pair):
    """What is wrong with the placed order against the record's claim; empty when all holds."""
    faults = []
    order = placed_order(pair)
    if len(order) != len(pair.cell.rows):
        return [f"{len(order)} rows placed, the record has {len(pair.cell.rows)}"]
    for claim, row in zip(pair.cell.rows, order):
        letters = "".join(letter for _, letter, _ in row)
        if letters != "D" + claim + "D":
            faults.append(f"row placed {letters}, claimed D{claim}D")
    # Common centroid: A's and B's finger centres coincide over the whole cell.
    centre = {}
    for row_index, row in enumerate(order):
        for x, letter, nf in row:
            if letter != "D":
                centre.setdefault(letter, []).append((x + nf * pair.geom.pitch / 2, row_index, nf))
    means = {k: (sum(x * n for x, _, n in v) / sum(n for *_, n in v),
                 sum(r * n for _, r, n in v) / sum(n for *_, n in v)) for k, v in centre.items()}
    if len(means) == 2 and not np.allclose(means["A"], means["B"]):
        faults.append(f"centroids differ: A at {means['A']}, B at {means['B']}")
    return faults


@pytest.fixture(scope="module")
def rec():
    return record.load(RECORD)


@pytest.mark.parametrize("name", PAIRS)
def test_centroid_order_is_what_the_record_claims(rec, name):
    pair = cells.generate(rec, name)
    assert list(pair.cell.rows) == list(rec.cell(name).rows)
    assert all({a, b} == {"A", "B"} for a, b in zip(*pair.cell.rows))
    assert centroid_faults(pair) == []


@pytest.mark.parametrize("name", PAIRS)
def test_patched_order_fails(rec, name, monkeypatch):
    # A patch on the generator (not a switch in it): row 0 placed with every A before every B.
    real = cells.placement
    half = len(rec.cell(name).rows[0]) // 2

    def patched(cell):
        rows = real(cell)
        units = rows[0]
        kinds = ["dummy"] + ["A"] * half + ["B"] * half + ["dummy"]
        rows[0] = [cells.Unit(k, u.row, u.finger, u.fingers) for k, u in zip(kinds, units)]
        return rows

    monkeypatch.setattr(cells, "placement", patched)
    faults = centroid_faults(cells.generate(rec, name))
    claimed = "D" + rec.cell(name).rows[0] + "D"
    assert any(f"row placed D{'A' * half}{'B' * half}D, claimed {claimed}" in f for f in faults)
    assert any("centroids differ" in f for f in faults)


def test_dummies_at_both_ends_of_every_row(rec):
    for name in PAIRS:
        for row in placed_order(cells.generate(rec, name)):
            assert row[0][1] == "D" and row[-1][1] == "D"
            assert all(letter != "D" for _, letter, _ in row[1:-1])


@pytest.mark.parametrize("name", PAIRS)
def test_gds_holds_only_mapped_layers(rec, name, tmp_path):
    [path] = export.write_gds({name: cells.generate(rec, name).design}, tmp_path)
    layout = kdb.Layout()
    layout.read(str(path))
    used = {(info.layer, info.datatype) for info in layout.layer_infos()}
    assert used <= set(LAYERS.values())
    assert {(68, 16), (69, 16), (69, 5)} <= used  # pins and labels on metal


def test_shape_on_unmapped_layer_fails_and_writes_nothing(tmp_path):
    dsn = Design(name="bad", libname="jabsizer")
    dsn.append(Rect(xy=np.array([[0, 0], [500, 500]]), layer=["met1", "drawing"]))
    dsn.append(Rect(xy=np.array([[0, 0], [500, 500]]), layer=["met9", "drawing"]))
    good = Design(name="good", libname="jabsizer")
    good.append(Rect(xy=np.array([[0, 0], [500, 500]]), layer=["met1", "drawing"]))
    with pytest.raises(export.ExportError, match="met9/drawing is not in the layer map"):
        export.write_gds({"good": good, "bad": dsn}, tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_template_sizes_at_and_just_past_their_limits():
    RowGeometry(1000, 270)           # the least gate whose head holds its licon (licon.8)
    with pytest.raises(TemplateError, match="licon.8"):
        RowGeometry(1000, 265)
    RowGeometry(290, 500)            # the least finger that holds a contact (licon.5c)
    with pytest.raises(TemplateError, match="licon.5c"):
        RowGeometry(285, 500)
    with pytest.raises(TemplateError, match="5 nm grid"):
        RowGeometry(1752, 500)


def test_render_of_a_missing_layout_fails(rec, tmp_path):
    from jabsizer.layout import render
    with pytest.raises(FileNotFoundError, match="no layout"):
        render.write_png(rec, "input_pair", tmp_path / "absent.gds", tmp_path / "absent.png")
    assert not (tmp_path / "absent.png").exists()


@pytest.mark.parametrize("grid_name, layers", [
    ("route_li_m1", {(67, 20), (67, 44), (68, 20)}),
    ("route_m1_m2", {(68, 20), (68, 44), (69, 20)}),
    ("route_m2_m3", {(69, 20), (69, 44), (70, 20)}),
])
def test_routing_grids_route_with_their_vias(grid_name, layers, tmp_path):
    from jabsizer.layout.tech import routing_grid
    grid = routing_grid(grid_name)
    dsn = Design(name="route", libname="jabsizer")
    dsn.route(grid=grid, mn=[[0, 0], [4, 0]], via_tag=[True, True])    # horizontal, vias at both ends
    dsn.route(grid=grid, mn=[[4, 0], [4, 3]], via_tag=[False, True])   # vertical
    [path] = export.write_gds({"route": dsn}, tmp_path)
    layout = kdb.Layout()
    layout.read(str(path))
    used = {(info.layer, info.datatype) for info in layout.layer_infos()
            if not layout.top_cell().shapes(layout.layer(info)).is_empty()}
    assert used == layers
