"""Command line of jabsizer: `python -m jabsizer SUBCOMMAND ...` (architecture 4.5)."""

import argparse
import sys
from pathlib import Path

from jabsizer import record as record_mod
from jabsizer.kit import KitError
from jabsizer.layout import cells, export, render
from jabsizer.layout.cells import CellError
from jabsizer.layout.export import ExportError
from jabsizer.layout.templates import TemplateError
from jabsizer.netlist import write_all
from jabsizer.record import RecordError


def _netlist(args):
    for path in write_all(args.design, args.out):
        print(f"wrote {path}")


def _layout(args):
    rec = record_mod.load(args.design)
    # Every cell is drawn before any is written, so a fault writes nothing.
    designs = {c.name: cells.generate(rec, c.name).design for c in rec.cells}
    for path in export.write_gds(designs, args.out):
        print(f"wrote {path}")


def _render(args):
    rec = record_mod.load(args.design)
    for cell in rec.cells:
        png = Path(args.out) / f"{cell.name}.png"
        render.write_png(rec, cell.name, Path(args.gds) / f"{cell.name}.gds", png)
        print(f"wrote {png}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jabsizer", description=__doc__)
    sub = parser.add_subparsers(dest="command", required=True)
    p = sub.add_parser("netlist", help="write each cell's schematic from a sizing record")
    p.add_argument("design")
    p.add_argument("--out", default="cells")
    p.set_defaults(run=_netlist)
    p = sub.add_parser("layout", help="draw each cell of a sizing record to GDS")
    p.add_argument("design")
    p.add_argument("--out", default="build/gds")
    p.set_defaults(run=_layout)
    p = sub.add_parser("render", help="a PNG of each cell's layout, for the docs")
    p.add_argument("design")
    p.add_argument("--gds", default="build/gds")
    p.add_argument("--out", default="docs/img")
    p.set_defaults(run=_render)
    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (RecordError, KitError, CellError, TemplateError, ExportError, FileNotFoundError) as err:
        print(f"jabsizer: {err}", file=sys.stderr)
        return 2
    return 0
