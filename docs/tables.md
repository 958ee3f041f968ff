# Device tables

jabsizer sizes from tables that it builds itself from ngspice sweeps of the
kit's models.  Every later step reads them: the DC level plan, the equation
sizing, the Gm-matching prediction and the switch.

    make lut          # the full grid, build/lut/full/
    make lut-coarse   # the coarse grid that the tests read, build/lut/coarse/
    make lut-check    # the full tables against direct simulations
    make stack        # the output stage's DC stack at the 15 points
    make gmid-plot    # docs/img/gmid.png

`make lut LUT_JOBS=2` limits the ngspice runs at a time, to share the cores
with a flow that runs beside it.

## What is tabulated

One table is built for each device type, at that type's finger width in the
sizing record, so the model bin of every finger is the tabulated one.  The
types are `nfet_01v8` and `pfet_01v8`, and every other type that the record's
cells use (today `pfet_01v8_lvt`).

| Quantity | Unit | Meaning |
|---|---|---|
| `id_w` | A/um | drain current per um of width |
| `gm_w`, `gds_w`, `gmb_w` | S/um | transconductance, output and body conductance at the terminals |
| `gm_id`, `gds_id`, `gmb_id` | 1/V | the same over the drain current |
| `cgg_w`, `cgs_w`, `cgd_w` | F/um | gate capacitance, total and to source and drain, overlap included |
| `vth`, `vdsat` | V | the model's threshold and saturation voltage |
| `sth_w`, `sfl_w` | A²/Hz/um | drain current noise at 1 MHz: all but flicker, and flicker |

Bias is given as magnitudes (VGS, VDS and VSB from 0 up), for a PMOS as well.
Widths are drawn widths, so a device of n fingers carries n times the
finger's figure.

The model's own gm, gds and gmbs act on its inner nodes, behind the diffusion
resistances of source and drain (about 40 Ω a finger for `nfet_01v8` at
1.75 um).  The tables divide them by 1 + (gm + gds + gmb) Rs + gds Rd, with
Rs and Rd read from the model's inner node voltages, so that they hold what
the terminals see; at moderate inversion on L = 0.5 um this is about 1 % of
gm.  The drain junction's current and conductance, with ngspice's gmin across
it, are added to `id_w`, `gds_w` and `gmb_w`.  They matter only in deep
weak inversion, where a channel conductance of tens of pS meets the
junction's 1 pS, and there `gmb_w` can be negative.  The model reports the intrinsic gate-charge derivatives cgs and cgd
with a negative sign and its overlap capacitances apart, so the tables flip
the sign and add the overlap terms.

## Grids

Both grids are declared in `jabsizer/lut.py`.

| Axis | Full | Coarse |
|---|---|---|
| L (um) | 0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4 | 0.15, 0.35, 0.5, 1, 4 |
| VGS (V) | 0 to 1.8 in 25 mV | 0 to 1.8 in 50 mV |
| VDS (V) | 0 to 1.8 in 50 mV | 0 to 1.8 in 100 mV |
| VSB (V) | 0 to 1.2 in 0.2 V | 0 to 1.2 in 0.3 V |
| noise VGS (V) | 0 to 1.8 in 0.1 V | 0 to 1.8 in 0.2 V |
| noise VDS (V) | 0.1, 0.3, 0.6, 0.9, 1.2, 1.5, 1.8 | 0.3, 0.9, 1.5 |
| corners | tt, ss, ff, sf, fs | tt, ss, ff, sf, fs |
| temperature (C) | -40, 27, 85 | 27 |

The kit has no `pfet_01v8_lvt` model below L = 0.35 um, so that type's table
starts there.  The lengths that a type's model bins cover at its finger width
are read from the kit, and a table holds only those.

Noise runs on its own, coarser grid, as each of its points needs an analysis
of its own.  The table's header (`header.json`) says so, and gives the units
and the grid.

## How the tables are built

Each corner and temperature of a device type is one ngspice run, written from
a jinja2 template (`jabsizer/spice/lut_sweep.sp.j2`).  The run holds one
device for each L and VSB of the grid, all on one gate and one drain source.
It sweeps VGS and VDS in one nested DC sweep, then runs one `.noise` analysis
at each point of the noise grid, reading each device's own contribution.
Runs go in a pool of at most `nproc` workers, one thread each, each in its
own folder under `build/lut/GRID/runs/`, and print a line as each one ends.
Convergence limits are iteration counts.

A table lives in `build/lut/GRID/TYPE-KEY/`, one file for each corner and
temperature plus its header.  The key hashes the contents of every model file
that the corners' `.lib` sections read, the grid, the finger width, the type,
the lengths that the kit allows and the sweep template.  A current table is
reused.  A table whose key has changed is rebuilt, and the old folder is
removed once the new one is complete.  A table appears only after all of its
runs have succeeded, so a failed build leaves none behind.

## Look-ups

```python
from jabsizer import lut, record

rec = record.load("designs/classab_amp.toml")
tables = lut.Tables.load(rec)                 # the full grid; lut.COARSE for the coarse one
nfet = tables("nfet_01v8", "tt", 27)
nfet.value("gm_id", l_um=0.5, vgs=0.8, vds=0.9, vsb=0.0)
nfet.vgs_for_gm_id(12, l_um=0.5, vds=0.9, vsb=0.0)
nfet.id_w_for_gm_id(12, l_um=0.5, vds=0.9, vsb=0.0)
```

Values between grid points are interpolated linearly in VSB, VDS and VGS.
The current and the conductances are interpolated as logarithms where all of
a point's neighbours are positive, because they change by decades across weak
inversion.  The noise grid is coarser, so noise is interpolated as thermal
noise over gm and flicker noise over gm squared, which change far less with
bias, and multiplied by gm (or its square) from the finer DC grid.  Every
point of the noise grid must therefore be a point of the DC grid.  L, corner and temperature are never
interpolated: a length that is not one of the table's is an error, because
halfway between two lengths the current of `pfet_01v8` was found 10 % off and
its gds 30 % off.  A point outside the grid is an error that names the axis
and the value.  The ratios are
undefined where the drain current is zero (VDS = 0), and asking for one there
is an error.

`vgs_for_gm_id` searches from the peak of gm/ID towards strong inversion and
inverts the piecewise-linear curve exactly, so a forward look-up at the VGS it
returns gives back the asked gm/ID.  A gm/ID above the curve's greatest or
below its least is an error.

## How far the tables can be trusted

The tests hold the tables to a second simulation and to a hand calculation,
on the coarse grid that CI builds (`tests/test_lut.py`):

- At two bias points for each device type and corner, 27 C, a direct `.op`,
  `.ac` and `.noise` of the same device (`jabsizer/spice/lut_check.sp.j2`)
  give ID, the terminal gm, gds and gmb, and the thermal and flicker noise at
  1 MHz within 1 %, and the gate capacitance within 2 %.  The points lie on
  the coarse DC and noise grids: L = 1 um, VGS = 1 V, VDS = 0.9 V, VSB = 0.6 V,
  and L = 0.5 um, VGS = 1.2 V, VDS = 0.3 V (triode for the NMOS).  A copy of
  the `nfet_01v8` table with gm doubled must fail this check.
- On L = 4 um at 0.2 to 0.4 V of overdrive, gm of `nfet_01v8` and
  `pfet_01v8_lvt` agrees with 2 ID / (VGS - vth) within 25 %.
- The output stage's stack from the tables agrees with direct sweeps of single
  devices in 1 mV steps within 5 mV at every corner.

`make lut-check` runs the same direct simulation on the full tables at every
corner and temperature.  It takes four bias points for each type on the grid,
and the same four moved half a DC grid step up in VGS, VDS and VSB at once:
L = 0.5 um at VGS = 0.8 and 1 V, L = 2 um at 0.7 V (weak inversion) and
L = 1 um at 1.2 V with VDS = 0.3 V (triode).  The worst disagreement over the
15 corners and temperatures, in percent, from that run at commit 3c6092c:

| Type | | id_w | gm_w | gds_w | gmb_w | cgg_w | sth_w | sfl_w |
|---|---|---|---|---|---|---|---|---|
| nfet_01v8 | on the grid | 0.00 | 0.00 | -0.05 | 0.00 | +1.00 | 0.00 | 0.00 |
| nfet_01v8 | half a step off | -1.65 | -2.45 | -2.41 | -2.28 | +1.00 | -4.28 | -4.41 |
| pfet_01v8 | on the grid | 0.00 | 0.00 | -0.01 | 0.00 | +0.36 | 0.00 | 0.00 |
| pfet_01v8 | half a step off | +9.10 | -3.02 | +5.88 | +335 | +0.92 | +99 | -4.89 |
| pfet_01v8_lvt | on the grid | 0.00 | 0.00 | 0.00 | 0.00 | +1.73 | 0.00 | 0.00 |
| pfet_01v8_lvt | half a step off | -1.17 | -2.16 | -1.44 | -2.24 | +1.80 | +4.86 | -4.52 |

Between grid points `nfet_01v8` and `pfet_01v8_lvt` stay within 2.5 % in
current and conductances and within 5 % in noise.  `pfet_01v8` is off by up
to 9 % in current and 6 % in gds, and its gmb, which changes sign there, and
its thermal noise by up to several times, at the L = 2 um, VGS = 0.71 V
point.  There the device is nearly off (about 1 pA/um, the size of the
junction's gmin current), and elsewhere it stays within 6 %.  The
amplifier does not use `pfet_01v8`; a design that does should keep its bias
on the grid's points or build a finer grid.  The gate capacitance, the sum of
the model's reported capacitances, reads 1 to 2 % above the `.ac` figure on
the grid as well; the cause was not looked into.

## Two facts of the kit

The kit's `sf` corner has the fast NMOS and the slow PMOS, and `fs` the
reverse, although the comment in its models library says otherwise.  At 27 C,
W = 5 um, L = 0.5 um and |VGS| = |VDS| = 0.9 V, `nfet_01v8` carries 121 uA at
`sf` and 80 uA at `fs` (100 uA at `tt`), and `pfet_01v8` 0.16 uA at `sf` and
0.89 uA at `fs` (0.37 uA at `tt`).  The project uses the corner names as the
kit and the specification give them.

`pfet_01v8`'s gm/ID has a shoulder near 17 /V between about 0.01 and
0.3 uA/um (see the plot below), where the other types fall smoothly.  A
gm/ID that the curve reaches at more than one VGS is refused by
`vgs_for_gm_id`.

![gm/ID against ID/W at L = 0.5 um, five corners, 27 C](img/gmid.png)
