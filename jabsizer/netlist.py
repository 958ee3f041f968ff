"""SPICE subcircuits of a sizing record's cells (cells/<cell>.spice).

One subcircuit a cell, ports in the record's order, one line a device named
X<device name>, terminals d g s b, sized in the kit's units (um): each finger is
one device of the type's finger width and m counts the fingers. Dummies are drawn
by the layout and have no line here. The record is checked and every cell
rendered before any file is written, so a bad record writes nothing.
"""

from pathlib import Path

from jabsizer.decks import render
from jabsizer.record import Cell, Record, RecordError, load

LEVEL_CELLS = ("level_shifter", "cmfb")


def _render(record: Record, cell: Cell) -> str:
    return render("cell.spice.j2", cell=cell, source=record.path, model=record.kit.model)


def level_cells(record: Record) -> dict[str, str]:
    """The level_shifter and cmfb subcircuits of the record's level plan; none without a plan."""
    if record.levels is None:
        return {}
    values = {
        "plan": record.levels,
        "source": record.path,
        "model": record.kit.model,
        "resistor": record.kit.resistor,
        "widths": dict(record.finger_w_um),
    }
    return {name: render(f"{name}.spice.j2", **values) for name in LEVEL_CELLS}


def write_all(record_path: str | Path, out_dir: str | Path) -> list[Path]:
    """Write every cell of the record at record_path to <out_dir>/<cell>.spice."""
    record = load(record_path)
    texts = {cell.name: _render(record, cell) for cell in record.cells}
    for name, text in level_cells(record).items():
        if name in texts:
            raise RecordError(f"{record.path}: cell.{name}: the level plan writes this cell")
        texts[name] = text
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for name, text in texts.items():
        out_path = out_dir / f"{name}.spice"
        out_path.write_text(text)
        written.append(out_path)
    return written
