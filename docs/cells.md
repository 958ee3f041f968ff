# Cells

The amplifier's first central cells and the template test cells, drawn by
`make layout` from the sizing records (`designs/classab_amp.toml`,
`designs/templates.toml`) and judged by `signoff run signoff/classab_amp.toml`.
The pair and load figures below come from `signoff run
signoff/classab_amp.toml --only drc,lvs,pex,rebuilt` at commit 3d4da27, after
`jabsizer size` resized both cells (drc, lvs, pex and rebuilt passed); the
template cells' figures come from the whole run at commit f52505a.

| Cell | Devices (per device) | drc | lvs | area, um2 | wiring, fF |
|---|---|---|---|---|---|
| input_pair | 2 x nfet_01v8, 60 fingers of W = 1.75 um, L = 1 um (W x L = 105 um2) | pass | pass | 840.72 | 185.17 |
| load_pair | 2 x pfet_01v8_lvt, 32 fingers of W = 2 um, L = 1 um | pass | pass | 464.17 | 137.96 |
| tpl_nmos | 1 x nfet_01v8, 2 fingers of 1.75 um, L = 0.5 um | pass | pass | 39.68 | 5.12 |
| tpl_pmos | 1 x pfet_01v8, 2 fingers of 2 um, L = 0.5 um | pass | pass | 43.21 | 11.31 |
| tpl_pmos_lvt | 1 x pfet_01v8_lvt, 2 fingers of 2 um, L = 0.5 um | pass | pass | 43.21 | 11.31 |

Area and wiring are signoff's figures (`CELL.area_um2`, `CELL.wiring_fF`,
capacitance only: parasitics = "c").

## input_pair and load_pair

Two rows, ABBAABBA... below and BAABBAAB... above (the sizing writes them,
30 letters a row in input_pair and 16 in load_pair), each letter a unit of
two fingers, so every column holds one A and one B, one
diffusion a row with a dummy at each end (D); A and B have one centroid.  A
dummy has gate, source and drain on the pair's source net, so it drops out
of the netlist.  The upper row is mirrored, so that the two rows' gates face
each other.  Each net keeps one met1 track along a row: over the diffusion
A's drain, the source and B's drain, and beside it A's gate, the source
(dummy gates) and B's gate, counted from the diffusion outward; the mirrored
row takes B's nets first, so over the whole stack A's and B's tracks lie
alike.  met2 lines beside the rows join the rows' tracks, the source nearest
the rows on both sides, then A's nets on the left and B's on the right, and
leave the ring to the ports: gates at the top, drains and source at the
bottom.  The input pair sits in a p+ ring tied to vss; the load pair in its
n-well in an n+ ring tied to vdd, which also takes the sources and the
dummies.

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
| input_pair: drain to tail | da 5.13 | db 5.14 |
| input_pair: drain to own gate | da-ga 1.24 | db-gb 1.25 |
| input_pair: drain to the other gate | da-gb 0.65 | db-ga 0.65 |
| input_pair: drain to vss | da 1.44 | db 1.49 |
| input_pair: gate to tail | ga 4.43 | gb 4.40 |
| input_pair: gate to vss | ga 3.13 | gb 3.07 |
| load_pair: drain to vdd | da 6.09 | db 6.14 |
| load_pair: drain to gate | da-g 1.88 | db-g 1.97 |

Each drain's total wiring capacitance is within 1 % of the other's in the
input pair (8.68 and 8.75 fF) and within 2 % in the load pair (8.48 and
8.64 fF); da to db is 0.22 fF.  Before the upper row was mirrored and the
shared met2 lines moved nearest the rows (commit e97f8e2), the same run gave
da to vss 1.32 against db 0.57 fF and ga to vss 2.86 against gb 4.56 fF.
The load pair's and the pmos test cells' `untied_substrate` node is the
p-substrate around their n-well, which the cell alone does not tie; in the
block it is vss.
