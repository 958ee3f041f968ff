"""Netlist writer"""

import shutil
import subprocess
from pathlib import Path

from jabsizer.decks import render
from jabsizer.record import Cell, Record, RecordError, load

LEVEL_CELLS = ("level_shifter", "cmfb")
# The amplifier's own blocks, and the top cell that includes every block's file.
AMP_CELLS = ("bias", "input_stage", "output_stage", "compensation", "startup")
TOP = "classab_amp"
TOP_BLOCKS = ("input_pair", "load_pair", *AMP_CELLS, *LEVEL_CELLS)


def _render(record: Record, cell: Cell) -> str:
    return render("cell.spice.j2", cell=cell, source=record.path, model=record.kit.model)


def level_cells(record: Record) -> dict[str, str]:
    """The level_shifter and cmfb subcircuits of the record's level plan; none without a plan.

    Before `jabsizer size` has written [cm], the CMFB takes the provisional compensation, which
    no DC figure depends on beyond the fast pair's degeneration.
    """
    from jabsizer.amp.cmloop import provisional

    if record.levels is None:
        return {}
    values = {
        "plan": record.levels,
        "cm": record.cm if record.cm is not None else provisional(record.levels),
        "source": record.path,
        "model": record.kit.model,
        "resistor": record.kit.resistor,
        "capacitor": record.kit.capacitor(),
        "widths": dict(record.finger_w_um),
    }
    return {name: render(f"{name}.spice.j2", **values) for name in LEVEL_CELLS}


def amp_cells(record: Record) -> dict[str, str]:
    """The amplifier's blocks and top cell from the record's [amp] table; none without it."""
    if record.amp is None:
        return {}
    if record.levels is None:
        raise RecordError(f"{record.path}: amp: the amplifier needs the level plan ([levels]) as well")
    if record.cm is None:
        raise RecordError(f"{record.path}: amp: the amplifier needs the CM loop's compensation ([cm]) as well")
    for name in ("input_pair", "load_pair"):
        record.cell(name)
    values = {
        "amp": record.amp,
        "cm": record.cm,
        "plan": record.levels,
        "source": record.path,
        "model": record.kit.model,
        "resistor": record.kit.resistor,
        "capacitor": record.kit.capacitor(),
        "widths": dict(record.finger_w_um),
        "blocks": TOP_BLOCKS,
    }
    return {name: render(f"{name}.spice.j2", **values) for name in (*AMP_CELLS, TOP)}


def write_all(record_path: str | Path, out_dir: str | Path) -> list[Path]:
    """Write every cell of the record at record_path to <out_dir>/<cell>.spice."""
    record = load(record_path)
    texts = {cell.name: _render(record, cell) for cell in record.cells}
    for name, text in {**level_cells(record), **amp_cells(record)}.items():
        if name in texts:
            raise RecordError(f"{record.path}: cell.{name}: the level plan or [amp] writes this cell")
        texts[name] = text
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for name, text in texts.items():
        out_path = out_dir / f"{name}.spice"
        out_path.write_text(text)
        written.append(out_path)
    return written


class PatchError(Exception):
    """A fault patch that does not apply to the cells."""


def patched_copy(cells: Path, patch: Path, folder: Path) -> Path:
    """A copy of the cells in `folder` with the patch applied; the cells themselves stay as they are."""
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copytree(cells, folder / "cells")

    # Apply the patch to the copy
    done = subprocess.run(["patch", "-p1", "-i", str(Path(patch).resolve())], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise PatchError(f"{patch} does not apply to a copy of {cells}: {(done.stdout + done.stderr).strip()}")
    return folder / "cells"
