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

    Before `jabsizer size` has written [cm], the CMFB takes the record's provisional compensation.
    """
    if record.levels is None:
        return {}
    values = {
        "plan": record.levels,
        "cm": record.cells_cm(),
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


def fet(device_type: str) -> str:
    """The ngspice name of a kit transistor inside its subcircuit."""
    return f"msky130_fd_pr__{device_type}"


def devices(record: Record) -> tuple[list[tuple[str, str]], list[tuple[str, str]]]:
    """The signal path's transistors and the current sinks, as (label, ngspice path under X1) pairs."""
    plan = record.levels
    nfet, pmos = fet("nfet_01v8"), fet(plan.pmos)
    pfet = fet("pfet_01v8")
    signal = [
        ("xin.xpair.xma", f"xin.xpair.xma.{nfet}"),
        ("xin.xpair.xmb", f"xin.xpair.xmb.{nfet}"),
        ("xin.xload.xma", f"xin.xload.xma.{pmos}"),
        ("xin.xload.xmb", f"xin.xload.xmb.{pmos}"),
    ]
    sinks = [("xin.xmt", f"xin.xmt.{nfet}")]
    for side in ("p", "n"):
        signal += [
            (f"xls{side}.xmf", f"xls{side}.xmf.{nfet}"),
            (f"xls{side}.xmp", f"xls{side}.xmp.{pfet}"),
            (f"xout{side}.xmp", f"xout{side}.xmp.{pmos}"),
            (f"xout{side}.xmn", f"xout{side}.xmn.{nfet}"),
        ]
        sinks += [(f"xls{side}.xmsf", f"xls{side}.xmsf.{nfet}"), (f"xls{side}.xmn", f"xls{side}.xmn.{nfet}")]
    signal += [(f"xcmfb.{name}", f"xcmfb.{name}.{nfet}") for name in ("xmfa", "xmfb", "xmsa", "xmsb")]
    signal += [("xcmfb.xmmo", f"xcmfb.xmmo.{pfet}")]
    sinks += [(f"xcmfb.{name}", f"xcmfb.{name}.{nfet}") for name in ("xmtfa", "xmtfb", "xmts")]
    return signal, sinks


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
