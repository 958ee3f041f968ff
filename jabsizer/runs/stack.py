"""DC stack of the output stage"""

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from jabsizer import ngspice
from jabsizer.decks import render
from jabsizer.kit import Kit
from jabsizer.lut import Tables

SUPPLY_V = 1.8
L_UM = 0.5
GM_ID_OUTPUT = 12.0
GM_ID_FOLLOWER = 20.0
VDS_OUTPUT = 0.9
# Width of the stack's first measurement, single devices, for comparison.
PLAN_W_UM = 5.0
NFET = "nfet_01v8"
PFETS = ("pfet_01v8", "pfet_01v8_lvt")


@dataclass(frozen=True)
class StackPoint:
    corner: str
    temp: int
    vgs_n: float
    vgs_f: float
    vsg_p: dict[str, float]  # by output PMOS type

    def excess(self, pfet: str) -> float:
        """Vsg_p + Vgs_f + Vgs_n - VDD: what the fine drop must supply."""
        return self.vsg_p[pfet] + self.vgs_f + self.vgs_n - SUPPLY_V


def stack_point(tables: Tables, corner: str, temp: int) -> StackPoint:
    """The stack at one corner and temperature, from the tables."""
    nfet = tables(NFET, corner, temp)
    vgs_n = nfet.vgs_for_gm_id(GM_ID_OUTPUT, L_UM, VDS_OUTPUT, 0.0)
    # The follower's source sits near the output NMOS gate and its body is on its source.
    vgs_f = nfet.vgs_for_gm_id(GM_ID_FOLLOWER, L_UM, SUPPLY_V - vgs_n, 0.0)
    vsg_p = {p: tables(p, corner, temp).vgs_for_gm_id(GM_ID_OUTPUT, L_UM, VDS_OUTPUT, 0.0) for p in PFETS}
    return StackPoint(corner, temp, vgs_n, vgs_f, vsg_p)


def direct_point(kit: Kit, corner: str, temp: int, widths: dict[str, float], run_dir: Path) -> StackPoint:
    """The same stack from a direct DC sweep of one device of each type at its width, in 1 mV steps."""
    deck = render(
        "stack_check.sp.j2",
        corner=corner,
        temp=temp,
        models_lib=kit.models_lib,
        nfet=kit.model(NFET),
        pfet=kit.model(PFETS[0]),
        pfet_lvt=kit.model(PFETS[1]),
        w_n=widths[NFET],
        w_p=widths[PFETS[0]],
        w_lvt=widths[PFETS[1]],
        l_um=L_UM,
        vds_output=VDS_OUTPUT,
        supply_v=SUPPLY_V,
        gm_id_output=GM_ID_OUTPUT,
        gm_id_follower=GM_ID_FOLLOWER,
    )
    values = ngspice.read_prints(ngspice.run(deck, run_dir), ["vgs_n", "vgs_f", "vsg_p", "vsg_lvt"])
    return StackPoint(
        corner, temp, values["vgs_n"], values["vgs_f"], {PFETS[0]: values["vsg_p"], PFETS[1]: values["vsg_lvt"]}
    )


def stack_table(tables: Tables, corners, temps) -> list[StackPoint]:
    return [stack_point(tables, corner, temp) for corner in corners for temp in temps]


def format_stack(points: list[StackPoint]) -> str:
    lines = [
        "| Corner | T (C) | Vgs_n (V) | Vgs_f (V) | Vsg_p pfet_01v8 (V) | Vsg_p pfet_01v8_lvt (V) "
        "| excess, pfet_01v8 (V) | excess, pfet_01v8_lvt (V) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for p in points:
        lines.append(
            f"| {p.corner} | {p.temp} | {p.vgs_n:.3f} | {p.vgs_f:.3f} | {p.vsg_p['pfet_01v8']:.3f} "
            f"| {p.vsg_p['pfet_01v8_lvt']:.3f} | {p.excess('pfet_01v8'):+.3f} | {p.excess('pfet_01v8_lvt'):+.3f} |"
        )
    return "\n".join(lines)


def direct_table(kit: Kit, corners, temps, widths: dict[str, float], run_dir: Path, jobs: int) -> list[StackPoint]:
    """direct_point at every corner and temperature, `jobs` ngspice runs at a time."""
    label = "_".join(f"{widths[t]:g}" for t in (NFET,) + PFETS)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [
            pool.submit(direct_point, kit, corner, temp, widths, Path(run_dir) / f"{label}_{corner}_{temp}")
            for corner in corners
            for temp in temps
        ]
        return [future.result() for future in futures]


def format_comparison(tables: list[StackPoint], finger: list[StackPoint], wide: list[StackPoint]) -> str:
    lines = [
        "| Corner | T (C) | pfet_01v8: tables | direct, finger W | direct, W = 5 um "
        "| pfet_01v8_lvt: tables | direct, finger W | direct, W = 5 um |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for t, f, w in zip(tables, finger, wide):
        cells = []
        for pfet in PFETS:
            cells += [f"{t.excess(pfet):+.3f}", f"{f.excess(pfet):+.3f}", f"{w.excess(pfet):+.3f}"]
        lines.append(f"| {t.corner} | {t.temp} | " + " | ".join(cells) + " |")
    return "\n".join(lines)
