# The output stage's DC stack

The output PMOS gate sits at VDD - Vsg_p and the output NMOS gate at Vgs_n,
and the source follower drops Vgs_f from one to the other.  Whatever
Vsg_p + Vgs_f + Vgs_n exceeds 1.8 V by, the level shifter's fine drop
(Ip - In) R must supply at every corner and temperature.  This page gives
that excess from the device tables, at the conditions under which the plan
first measured it.

| Device | Role | gm/ID | L | VDS | VSB |
|---|---|---|---|---|---|
| `nfet_01v8` | output NMOS, Vgs_n | 12 /V | 0.5 um | 0.9 V | 0 |
| `nfet_01v8` | follower, Vgs_f | 20 /V | 0.5 um | 1.8 V - Vgs_n | 0 (body on source) |
| `pfet_01v8` or `pfet_01v8_lvt` | output PMOS, Vsg_p | 12 /V | 0.5 um | 0.9 V | 0 |

The tables are built at the sizing record's finger widths: 1.75 um for
`nfet_01v8` and 2 um for both PMOS types.  The plan measured single devices
of W = 5 um.

## The stack from the tables

Run: `make stack`, that is `jabsizer lut designs/classab_amp.toml --stack
--direct`, on the full tables, at commit f203bb8.  "Excess" is Vsg_p + Vgs_f + Vgs_n - 1.8 V.

| Corner | T (C) | Vgs_n (V) | Vgs_f (V) | Vsg_p pfet_01v8 (V) | Vsg_p pfet_01v8_lvt (V) | excess, pfet_01v8 (V) | excess, pfet_01v8_lvt (V) |
|---|---|---|---|---|---|---|---|
| tt | -40 | 0.825 | 0.720 | 1.200 | 0.611 | +0.946 | +0.357 |
| tt | 27 | 0.766 | 0.631 | 1.060 | 0.440 | +0.657 | +0.037 |
| tt | 85 | 0.720 | 0.453 | 0.925 | 0.303 | +0.298 | -0.324 |
| ss | -40 | 0.843 | 0.738 | 1.216 | 0.715 | +0.998 | +0.496 |
| ss | 27 | 0.784 | 0.649 | 1.076 | 0.545 | +0.709 | +0.178 |
| ss | 85 | 0.738 | 0.474 | 0.942 | 0.408 | +0.354 | -0.179 |
| ff | -40 | 0.807 | 0.702 | 1.185 | 0.507 | +0.895 | +0.216 |
| ff | 27 | 0.748 | 0.612 | 1.044 | 0.335 | +0.604 | -0.105 |
| ff | 85 | 0.702 | 0.431 | 0.909 | 0.197 | +0.242 | -0.470 |
| sf | -40 | 0.790 | 0.685 | 1.255 | 0.776 | +0.930 | +0.451 |
| sf | 27 | 0.731 | 0.595 | 1.114 | 0.607 | +0.641 | +0.133 |
| sf | 85 | 0.685 | 0.417 | 0.980 | 0.471 | +0.282 | -0.227 |
| fs | -40 | 0.861 | 0.756 | 1.146 | 0.437 | +0.963 | +0.253 |
| fs | 27 | 0.801 | 0.666 | 1.006 | 0.265 | +0.673 | -0.068 |
| fs | 85 | 0.755 | 0.488 | 0.871 | 0.128 | +0.315 | -0.428 |

With `pfet_01v8` the stack never fits: the fine drop would have to supply
+0.24 to +1.00 V.  With `pfet_01v8_lvt` the excess runs from -0.470 V (ff,
85 C) to +0.496 V (ss, -40 C), a spread of 0.97 V, and is +0.037 V at tt,
27 C.  Temperature moves it most: from -40 to 85 C the excess falls by
0.68 V at tt, and the five corners at one temperature span 0.29 V or less.
Note that the kit's `sf` corner is the one with the slow PMOS (see *Device
tables*), so `sf` and `ss` give the largest excess with the lvt PMOS.

## Against a direct simulation and the plan

The same run also finds each drop by a direct DC sweep of one device of each
type in 1 mV steps, gm/ID taken from the derivative of the terminal current
(`jabsizer/spice/stack_check.sp.j2`).  It does so once at the finger widths
and once at W = 5 um for every device.

| Corner | T (C) | pfet_01v8: tables | direct, finger W | direct, W = 5 um | pfet_01v8_lvt: tables | direct, finger W | direct, W = 5 um |
|---|---|---|---|---|---|---|---|
| tt | -40 | +0.946 | +0.946 | +0.958 | +0.357 | +0.357 | +0.381 |
| tt | 27 | +0.657 | +0.657 | +0.670 | +0.037 | +0.037 | +0.060 |
| tt | 85 | +0.298 | +0.298 | +0.336 | -0.324 | -0.324 | -0.283 |
| ss | -40 | +0.998 | +0.998 | +1.007 | +0.496 | +0.496 | +0.514 |
| ss | 27 | +0.709 | +0.709 | +0.719 | +0.178 | +0.178 | +0.194 |
| ss | 85 | +0.354 | +0.354 | +0.386 | -0.179 | -0.179 | -0.147 |
| ff | -40 | +0.895 | +0.894 | +0.909 | +0.216 | +0.216 | +0.247 |
| ff | 27 | +0.604 | +0.605 | +0.620 | -0.105 | -0.104 | -0.076 |
| ff | 85 | +0.242 | +0.242 | +0.285 | -0.470 | -0.470 | -0.420 |
| sf | -40 | +0.930 | +0.930 | +0.946 | +0.451 | +0.451 | +0.478 |
| sf | 27 | +0.641 | +0.641 | +0.658 | +0.133 | +0.134 | +0.158 |
| sf | 85 | +0.282 | +0.282 | +0.324 | -0.227 | -0.227 | -0.184 |
| fs | -40 | +0.963 | +0.962 | +0.970 | +0.253 | +0.253 | +0.275 |
| fs | 27 | +0.673 | +0.673 | +0.682 | -0.068 | -0.067 | -0.046 |
| fs | 85 | +0.315 | +0.315 | +0.348 | -0.428 | -0.428 | -0.389 |

The tables agree with the direct sweeps at the same widths within 2 mV at
every point.  At W = 5 um the direct sweeps give the plan's figures: +0.29
(ff, 85 C) to +1.01 V (ss, -40 C) with `pfet_01v8`, and -0.420 V (ff, 85 C),
+0.060 V (tt, 27 C) and +0.514 V (ss, -40 C) with `pfet_01v8_lvt`, against
the plan's +0.29 to +1.00 V, -0.42, +0.06 and +0.51 V.

| Figure | Plan (W = 5 um) | Tables (finger widths) | Difference |
|---|---|---|---|
| pfet_01v8, least excess (ff, 85 C) | +0.29 V | +0.242 V | -48 mV |
| pfet_01v8, greatest excess (ss, -40 C) | +1.00 V | +0.998 V | -2 mV |
| pfet_01v8_lvt, ff, 85 C | -0.42 V | -0.470 V | -50 mV |
| pfet_01v8_lvt, tt, 27 C | +0.06 V | +0.037 V | -23 mV |
| pfet_01v8_lvt, ss, -40 C | +0.51 V | +0.496 V | -14 mV |

Against the direct sweeps at W = 5 um, which stand for the plan's
measurement at the points it does not quote, the tables' stack is lower by
7 to 50 mV.  It is lower by more than 20 mV at 13 of the 15 points with
`pfet_01v8_lvt` and at 5 with `pfet_01v8`.  The cause is the width alone.  At the same widths the tables
and the direct sweeps agree, and at W = 5 um the direct sweeps reproduce the
plan.  The kit's models make the threshold depend on the drawn width.  Each
width bin has parameters of its own, and W = 5 um sits on the boundary
between two bins.  At the process corners the threshold shift is also scaled
by a factor that grows as the width falls (0.035 x 7/W + 0.965 for
`nfet_01v8`).  Most of the
difference is the PMOS.  At tt, 27 C the lvt PMOS needs 0.440 V at 2 um
fingers against 0.476 V at 5 um, while Vgs_n and Vgs_f move by 7 and 6 mV
the other way.  The gap grows with temperature, to 32 to 50 mV at 85 C.

The level plan sizes from the tables, so it sees the stack of the widths that
are drawn.  At those widths the lvt stack spans -0.470 to +0.496 V, 0.04 V
wider than the plan's 0.93 V, and the fine drop must cover that.
