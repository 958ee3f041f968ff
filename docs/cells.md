# Cells

The amplifier's first central cells and the template test cells, drawn by
`make layout` from the sizing records (`designs/classab_amp.toml`,
`designs/templates.toml`) and judged by `signoff run signoff/classab_amp.toml`.
Figures below come from that run at commit e97f8e2 (SIGNOFF OPEN: drc, lvs,
pex, lock and rebuilt passed; the spec rows open, no bench yet).

| Cell | Devices (per device) | drc | lvs | area, um2 | wiring, fF |
|---|---|---|---|---|---|
| input_pair | 2 x nfet_01v8, 8 fingers of W = 1.75 um, L = 1 um (W x L = 14 um2) | pass | pass | 178.06 | 36.40 |
| load_pair | 2 x pfet_01v8_lvt, 8 fingers of W = 2 um, L = 1 um | pass | pass | 167.87 | 47.36 |
| tpl_nmos | 1 x nfet_01v8, 2 fingers of 1.75 um, L = 0.5 um | pass | pass | 39.68 | 5.12 |
| tpl_pmos | 1 x pfet_01v8, 2 fingers of 2 um, L = 0.5 um | pass | pass | 43.21 | 11.31 |
| tpl_pmos_lvt | 1 x pfet_01v8_lvt, 2 fingers of 2 um, L = 0.5 um | pass | pass | 43.21 | 11.31 |

Area and wiring are signoff's figures (`CELL.area_um2`, `CELL.wiring_fF`,
capacitance only: parasitics = "c").

## input_pair and load_pair

Two rows, ABBA below and BAAB above, each a unit of two fingers, one
diffusion a row with a dummy at each end (D); A and B have one centroid.  A
dummy has gate, source and drain on the pair's source net, so it drops out
of the netlist.  Each net keeps one met1 track along a row: A's drain, the
source, B's drain over the diffusion; A's gate, the source (dummy gates),
B's gate above it.  met2 lines beside the rows join the two rows' tracks, A's
nets on the left, B's on the right, the source on both sides, and leave the
ring to the ports: gates at the top, drains and source at the bottom.  The
input pair sits in a p+ ring tied to vss; the load pair in its n-well in an
n+ ring tied to vdd, which also takes the sources and the dummies.

![input_pair](img/input_pair.png)

![load_pair](img/load_pair.png)

The template test cells, each unit of two fingers between its dummies in its
ring:

![tpl_nmos](img/tpl_nmos.png)
![tpl_pmos](img/tpl_pmos.png)
![tpl_pmos_lvt](img/tpl_pmos_lvt.png)

The pictures are `make images` (KLayout in batch, the kit's layer colours),
with each unit's letter from the generator's placement data.

## The two halves' wiring

From the extracted netlists of the same run
(build/signoff/classab_amp/netlists/), in fF:

| Coupling | A side | B side |
|---|---|---|
| input_pair: drain to tail | da 4.85 | db 5.07 |
| input_pair: drain to own gate | da-ga 0.68 | db-gb 1.06 |
| input_pair: drain to the other gate | da-gb 0.94 | db-ga 1.14 |
| input_pair: drain to vss | da 1.32 | db 0.57 |
| input_pair: gate to tail | ga 5.04 | gb 4.43 |
| input_pair: gate to vss | ga 2.86 | gb 4.56 |
| load_pair: drain to vdd | da 6.55 | db 5.09 |
| load_pair: drain to gate | da-g 1.11 | db-g 2.28 |

Each drain's total is within 1 % of the other's in the input pair (8.03 and
8.08 fF) and within 4 % in the load pair (8.11 and 7.81 fF); da to db is
0.24 fF.  What remains unequal comes from the rows' order in height: A's
drain track is the lowest, next to the ring, and B's gate track the
highest.  Mirroring the upper row would make the stack symmetric top to
bottom; it is not done yet.  The load pair's and the pmos test cells'
`untied_substrate` node is the p-substrate around their n-well, which the
cell alone does not tie; in the block it is vss.
