# The DC level plan

The output PMOS gate sits at VDD - Vsg_p, the output NMOS gate G must sit at
Vgs_n, and the source follower drops Vgs_f from the first to the second.
Whatever Vsg_p + Vgs_f + Vgs_n exceeds 1.8 V by, the level shifter's fine
drop (Ip - In) R must supply at every corner and temperature.  Ip is the
PMOS current into G whose gate is `vctrl`, In the fixed sink on G, and R the
poly resistor from the follower's source S to G, so that
V(G) = V(S) + (Ip - In) R.  The CMFB sets Ip.  It can hold Ip anywhere in
its range only by letting the output common mode depart from vcm, and that
departure is the CM error of the plan.

`python -m jabsizer levels SPEC` (`make levels`) makes the plan from the
device tables and the spec file.  It is the first step of the sizing.

## What the plan decides

The bias currents are mirrors of the spec's reference current (`ibias`,
20 uA), so every device runs at a fixed current density over corners and
temperature.  The plan therefore takes each Vgs at the device's fixed
current, not at a fixed gm/ID.  With the plan's devices at their fixed
currents, the stack spans 0.47 V over the 15 points.  The last section's
stack, at fixed gm/ID and with the densities of the plan's first
measurement, spans 0.97 V.

The plan tries each candidate below, and for each it looks for the least Ip
range that meets every point.

| Choice | Candidates |
|---|---|
| Loads and output PMOS | each PMOS type the spec file allows: `pfet_01v8`, `pfet_01v8_lvt` |
| Follower body | on vss, or on its own source in an isolated p-well |
| R (`res_high_po`, w = 1.41 um) | 10, 12.5, 15, 20 and 30 kOhm |
| Ip,max | 2 to 200 unit currents |
| In | the number of unit currents that centres Ip in its range, at least 2 |

A unit current is one sink finger (`nfet_01v8`, L = 1 um) at ibias / 8 =
2.5 uA.  I_f is set so that I_f + In = Ip,max + 20 uA, so the follower keeps
at least 20 uA with Ip at its greatest.  The output devices sit at gm/ID 10
at 100 uA per side (tt, 27 C), the follower at gm/ID 15 at 50 uA.  These are
the first cut.  `jabsizer size` replaces them, and the plan is then made
again.

A candidate is accepted only if, at each of the 15 points and with R at both
its high and its low corner:

- both level shifters and the CMFB together draw at most 450 uA, 30 % of
  the total quiescent current row's 1.5 mA,
- the CM error is 20 mV or less,
- Ip sits between 5 % and 95 % of its range,
- I_f exceeds Ip,max - In,
- the sinks under S and G and Ip's source keep 50 mV past their vdsat, and
- the pole of R + 1/gm_f with the output NMOS gate's capacitance lies at
  3 times the loop crossover or more.  The crossover, 40 MHz, is the one
  that settles to 0.1 % in 55 % of the settling row's 50 ns.

The least current wins.  A follower in an isolated well is taken only if it
saves 10 % of the current, because the deep n-well costs area and hangs its
capacitance on S.

The CM error comes from the CMFB as drawn.  The CMFB sums two paths into the
diode on `vctrl`, and Ip mirrors that diode with a ratio of 18 to 4.  The
fast path is a degenerated NMOS pair whose sensed side has its drain on
vctrl, so at balance it puts one of its two 5 uA tails into the diode.  The
slow path is an NMOS pair with a PMOS mirror, and the difference of its two
currents enters vctrl.  Its gates sit behind an RC low-pass that carries no
DC current, so at DC they see the output common mode and vcm.  To hold Ip at
a fraction x of its range, the diode must carry x times 10 uA, and the slow
pair must supply that less the fast tail's 5 uA.  The plan reads from the
tables the unbalance Vgs(Ia) - Vgs(30 uA - Ia) of the slow pair that gives
this difference, with Ia the current of its side on vctrl, at its own tail
and at vctrl, and prints it as the CM error.  The fast pair's share of the
difference is left out, which by itself makes the figure read a little high.
The model holds no resistor, so both resistor corners share one error curve,
and their errors differ only because Ip sits at a different place in its
range.  The compensation of the two paths
does not enter the static error, and the sizer chooses it from a model of the
CM loop ([*The common-mode loop*](cm-loop.md)).

## The plan chosen

Run: `jabsizer levels specs/classab_amp.toml --design <a copy of the sizing
record> --bench --jobs 3 --runs build/levels_docs` at d19f2c2, on the full
tables.  The plan it printed equals the sizing record's `[levels]` table, and
`make cells` writes `cells/level_shifter.spice` and `cells/cmfb.spice` from
that table.

| Part | Plan |
|---|---|
| Loads and output PMOS | `pfet_01v8_lvt`, L = 1 um, 69 fingers at 100 uA |
| Output NMOS | `nfet_01v8`, L = 0.5 um, 7 fingers at 100 uA |
| Follower | `nfet_01v8`, L = 0.5 um, 10 fingers, body on vss |
| Unit current (one sink finger) | 2.5 uA, L = 1 um |
| I_f | 60 uA (24 fingers) |
| In | 5 uA (2 fingers) |
| Ip range | 0 to 45 uA (`pfet_01v8`, 18 fingers, L = 1 um, mirrors the CMFB diode of 4 fingers) |
| R | 20 kOhm `res_high_po`, w = 1.41 um, l = 85.63 um |
| CMFB sense resistors | 200 kOhm each, `res_xhigh_po`, w = 0.69 um, l = 63.4 um |
| CMFB fast pair | 9 fingers a side, L = 1 um, two tails of 5 uA |
| CMFB slow pair | 26 fingers a side, L = 1 um, tail 30 uA, mirror of 7 fingers |
| Current of both level shifters and the CMFB | 170.0 uA |

The candidates, from the same run (current of both level shifters and the
CMFB):

| Loads and output PMOS | Follower body | R (kOhm) | Level shifters and CMFB (uA) | Outcome |
|---|---|---|---|---|
| `pfet_01v8` | vss | 10 |  | with Ip,max = 182.5 uA, the most it allows, ss -40 C, R high: I_f's sink, under S at -0.267 V, is 407 mV short of vdsat + 50 mV |
| `pfet_01v8` | vss | 12.5 |  | with Ip,max = 182.5 uA, the most it allows, ss -40 C, R high: I_f's sink, under S at -0.275 V, is 416 mV short of vdsat + 50 mV |
| `pfet_01v8` | vss | 15 |  | with Ip,max = 182.5 uA, the most it allows, ss -40 C, R high: I_f's sink, under S at -0.276 V, is 417 mV short of vdsat + 50 mV |
| `pfet_01v8` | vss | 20 |  | with Ip,max = 182.5 uA, the most it allows, ss -40 C, R high: I_f's sink, under S at -0.276 V, is 416 mV short of vdsat + 50 mV |
| `pfet_01v8` | vss | 30 |  | gate pole 103 MHz is below 3 x the 40 MHz crossover |
| `pfet_01v8` | source | 10 |  | with Ip,max = 182.5 uA, the most it allows, ss -40 C, R high: I_f's sink, under S at -0.267 V, is 407 mV short of vdsat + 50 mV |
| `pfet_01v8` | source | 12.5 |  | with Ip,max = 182.5 uA, the most it allows, ss -40 C, R high: I_f's sink, under S at -0.275 V, is 416 mV short of vdsat + 50 mV |
| `pfet_01v8` | source | 15 |  | with Ip,max = 182.5 uA, the most it allows, ss -40 C, R high: I_f's sink, under S at -0.276 V, is 417 mV short of vdsat + 50 mV |
| `pfet_01v8` | source | 20 |  | with Ip,max = 182.5 uA, the most it allows, ss -40 C, R high: I_f's sink, under S at -0.276 V, is 416 mV short of vdsat + 50 mV |
| `pfet_01v8` | source | 30 |  | gate pole 103 MHz is below 3 x the 40 MHz crossover |
| `pfet_01v8_lvt` | vss | 10 | 250.0 | accepted |
| `pfet_01v8_lvt` | vss | 12.5 | 220.0 | accepted |
| `pfet_01v8_lvt` | vss | 15 | 195.0 | accepted |
| `pfet_01v8_lvt` | vss | 20 | 170.0 | accepted |
| `pfet_01v8_lvt` | vss | 30 |  | gate pole 103 MHz is below 3 x the 40 MHz crossover |
| `pfet_01v8_lvt` | source | 10 | 235.0 | accepted |
| `pfet_01v8_lvt` | source | 12.5 | 205.0 | accepted |
| `pfet_01v8_lvt` | source | 15 | 190.0 | accepted |
| `pfet_01v8_lvt` | source | 20 | 165.0 | accepted |
| `pfet_01v8_lvt` | source | 30 |  | gate pole 103 MHz is below 3 x the 40 MHz crossover |

`pfet_01v8` never fits.  Its stack puts S below vss at ss, -40 C, whatever R
is.  With `pfet_01v8_lvt` every R up to 20 kOhm fits.  30 kOhm puts the
gate's pole at 103 MHz, below the 120 MHz asked for.  R = 20 kOhm with the
follower's body on vss takes 170 uA.  The isolated well would save 5 uA, which
is 3 %.

## Why gain ahead of vctrl

The plan may hold the CM error down in three ways.  It may give the CMFB gain
ahead of vctrl, derive In and the Ip range from a copy of R, or give In a
designed temperature coefficient.  This plan uses only the gain.

- At fixed bias currents, temperature moves the stack by about 0.25 V from
  -40 to 85 C, and the process corners move it by 0.21 to 0.22 V at one
  temperature.  So a designed temperature coefficient of In would remove at
  most half of the range.  It would also need a reference that moves with
  temperature, and the spec's bias is one fixed current.
- The resistor corners scale the fine-drop range.  At the low corner it is
  0.75 of its value at the high corner, and the plan covers both with a range
  of 45 uA.  A copy of R in the bias would save about a quarter of the range,
  about 11 uA a side.  But it needs a voltage reference and an amplifier
  to turn a voltage across R into a current.
- With the slow pair's gain at DC, the CM error stays within 12.8 mV at every
  point and resistor corner in the plan's figures, and within 15.6 mV on the
  bench, with Ip between 26 % and 93 % of its range in the plan.  The CMFB
  costs 40 uA (two fast tails of 5 uA and a slow tail of 30 uA).

## The plan at the 15 points

From the run above.  The stack is Vsg_p + Vgs_f + Vgs_n, the fine drop
needed is the stack less 1.8 V, and the range offered is -In R to
(Ip,max - In) R.  "Crossed" marks a resistor corner that the specification
does not pair with that process corner.  The specification pairs tt with the
typical resistors, which lie between the two rows.

| Corner | T (C) | R corner | R (kOhm) | Stack (V) | Fine drop needed (V) | Range offered (V) | Ip (uA) | Ip in its range | CM error (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | high | 22.13 | 2.321 | +0.521 | -0.111 to +0.885 | 28.5 | 63 % | +3.8 |
| tt | -40 | low | 16.58 | 2.311 | +0.511 | -0.083 to +0.663 | 35.9 | 80 % | +8.5 |
| tt | 27 | high | 22.76 | 2.180 | +0.380 | -0.114 to +0.911 | 21.7 | 48 % | -0.6 |
| tt | 27 | low | 17.05 | 2.173 | +0.373 | -0.085 to +0.682 | 26.9 | 60 % | +3.3 |
| tt | 85 | high | 23.51 | 2.068 | +0.268 | -0.118 to +0.941 | 16.4 | 36 % | -4.9 |
| tt | 85 | low | 17.62 | 2.063 | +0.263 | -0.088 to +0.705 | 19.9 | 44 % | -2.0 |
| ss | -40 | high | 22.13 | 2.427 | +0.627 | -0.111 to +0.885 | 33.3 | 74 % | +7.1 |
| ss | -40 | low (crossed) | 16.58 | 2.413 | +0.613 | -0.083 to +0.663 | 42.0 | 93 % | +12.8 |
| ss | 27 | high | 22.76 | 2.288 | +0.488 | -0.114 to +0.911 | 26.4 | 59 % | +2.8 |
| ss | 27 | low (crossed) | 17.05 | 2.278 | +0.478 | -0.085 to +0.682 | 33.0 | 73 % | +7.7 |
| ss | 85 | high | 23.51 | 2.177 | +0.377 | -0.118 to +0.941 | 21.0 | 47 % | -1.2 |
| ss | 85 | low (crossed) | 17.62 | 2.170 | +0.370 | -0.088 to +0.705 | 26.0 | 58 % | +2.9 |
| ff | -40 | high (crossed) | 22.13 | 2.215 | +0.415 | -0.111 to +0.885 | 23.7 | 53 % | +0.8 |
| ff | -40 | low | 16.58 | 2.208 | +0.408 | -0.083 to +0.663 | 29.6 | 66 % | +4.7 |
| ff | 27 | high (crossed) | 22.76 | 2.072 | +0.272 | -0.114 to +0.911 | 16.9 | 38 % | -4.1 |
| ff | 27 | low | 17.05 | 2.068 | +0.268 | -0.085 to +0.682 | 20.7 | 46 % | -1.3 |
| ff | 85 | high (crossed) | 23.51 | 1.958 | +0.158 | -0.118 to +0.941 | 11.7 | 26 % | -8.9 |
| ff | 85 | low | 17.62 | 1.956 | +0.156 | -0.088 to +0.705 | 13.8 | 31 % | -7.1 |
| sf | -40 | high (crossed) | 22.13 | 2.372 | +0.572 | -0.111 to +0.885 | 30.8 | 69 % | +5.3 |
| sf | -40 | low | 16.58 | 2.360 | +0.560 | -0.083 to +0.663 | 38.8 | 86 % | +10.4 |
| sf | 27 | high (crossed) | 22.76 | 2.230 | +0.430 | -0.114 to +0.911 | 23.9 | 53 % | +1.1 |
| sf | 27 | low | 17.05 | 2.222 | +0.422 | -0.085 to +0.682 | 29.7 | 66 % | +5.5 |
| sf | 85 | high (crossed) | 23.51 | 2.117 | +0.317 | -0.118 to +0.941 | 18.5 | 41 % | -3.2 |
| sf | 85 | low | 17.62 | 2.112 | +0.312 | -0.088 to +0.705 | 22.7 | 50 % | +0.2 |
| fs | -40 | high | 22.13 | 2.268 | +0.468 | -0.111 to +0.885 | 26.2 | 58 % | +2.3 |
| fs | -40 | low (crossed) | 16.58 | 2.260 | +0.460 | -0.083 to +0.663 | 32.8 | 73 % | +6.5 |
| fs | 27 | high | 22.76 | 2.128 | +0.328 | -0.114 to +0.911 | 19.4 | 43 % | -2.3 |
| fs | 27 | low (crossed) | 17.05 | 2.122 | +0.322 | -0.085 to +0.682 | 23.9 | 53 % | +1.1 |
| fs | 85 | high | 23.51 | 2.015 | +0.215 | -0.118 to +0.941 | 14.2 | 31 % | -6.8 |
| fs | 85 | low (crossed) | 17.62 | 2.012 | +0.212 | -0.088 to +0.705 | 17.0 | 38 % | -4.5 |

Worst CM error: +12.8 mV at ss, -40 C, R low, with Ip at 93 % of its range.

## The bench beside the plan

`jabsizer/spice/levels_bench.sp.j2` holds `cmfb` and two `level_shifter`
cells, the output devices of the plan, a PMOS diode at the output current for
the first-stage level, and the bias diode.  A source forces both outputs
together and sweeps them 0.3 V either side of vcm in 0.5 mV steps.  The
bench reads the following:

| Figure | What it is |
|---|---|
| CM error | where the forcing source carries no current: the closed loop's output common mode, less vcm |
| shift | V(X) - V(G) there |
| fine drop | V(G) - V(S) there |
| range | the least and greatest V(G) - V(S) over the sweep |
| Ip in range | (fine drop - least drop) In / (-least drop x Ip,max).  The least drop is -In R at Ip = 0, so R is read from it.  The CMFB can drive Ip past Ip,max, so the figure can pass 100 % |
| dV(G)/dVcm_out | at the balance: positive when a higher output common mode raises G |

The same run ran the bench at every point and both resistor corners, and the
table below is its output.  The greatest drop on the bench lies past the
plan's range, because the CMFB drives Ip past Ip,max at that end of the
sweep.  The tests run the bench again on the committed record
(`test_committed_plan_holds_its_sign_and_error_at_every_point`) and hold it
to the sign and to 20 mV.

| Corner | T (C) | R corner | Shift, plan (V) | Shift, bench (V) | Fine drop, plan (V) | bench (V) | Range, bench (V) | Ip in range, plan | bench | CM error, plan (mV) | bench (mV) | dV(G)/dVcm_out |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | high | 0.278 | 0.273 | +0.521 | +0.520 | -0.100 to +1.270 | 63 % | 69 % | +3.8 | +5.5 | +31.17 |
| tt | -40 | low | 0.278 | 0.273 | +0.511 | +0.510 | -0.076 to +0.995 | 80 % | 86 % | +8.5 | +10.8 | +24.24 |
| tt | 27 | high | 0.413 | 0.405 | +0.380 | +0.384 | -0.107 to +1.211 | 48 % | 51 % | -0.6 | +0.4 | +28.79 |
| tt | 27 | low | 0.413 | 0.405 | +0.373 | +0.377 | -0.081 to +1.024 | 60 % | 63 % | +3.3 | +4.6 | +22.38 |
| tt | 85 | high | 0.523 | 0.511 | +0.268 | +0.277 | -0.113 to +1.135 | 36 % | 38 % | -4.9 | -4.5 | +26.94 |
| tt | 85 | low | 0.523 | 0.511 | +0.263 | +0.272 | -0.085 to +1.033 | 44 % | 46 % | -2.0 | -1.2 | +20.96 |
| ss | -40 | high | 0.169 | 0.166 | +0.627 | +0.621 | -0.091 to +1.267 | 74 % | 87 % | +7.1 | +9.3 | +30.72 |
| ss | -40 | low | 0.169 | 0.166 | +0.613 | +0.607 | -0.071 to +0.986 | 93 % | 106 % | +12.8 | +15.6 | +24.10 |
| ss | 27 | high | 0.303 | 0.297 | +0.488 | +0.488 | -0.104 to +1.262 | 59 % | 63 % | +2.8 | +4.4 | +28.48 |
| ss | 27 | low | 0.303 | 0.297 | +0.478 | +0.478 | -0.078 to +1.015 | 73 % | 79 % | +7.7 | +9.8 | +22.19 |
| ss | 85 | high | 0.413 | 0.404 | +0.377 | +0.382 | -0.110 to +1.200 | 47 % | 50 % | -1.2 | -0.2 | +26.78 |
| ss | 85 | low | 0.413 | 0.404 | +0.370 | +0.374 | -0.083 to +1.044 | 58 % | 61 % | +2.9 | +4.3 | +20.87 |
| ff | -40 | high | 0.386 | 0.379 | +0.415 | +0.418 | -0.104 to +1.239 | 53 % | 56 % | +0.8 | +1.9 | +31.56 |
| ff | -40 | low | 0.386 | 0.379 | +0.408 | +0.411 | -0.078 to +1.004 | 66 % | 69 % | +4.7 | +6.1 | +24.47 |
| ff | 27 | high | 0.522 | 0.511 | +0.272 | +0.280 | -0.110 to +1.149 | 38 % | 39 % | -4.1 | -3.5 | +28.99 |
| ff | 27 | low | 0.522 | 0.511 | +0.268 | +0.276 | -0.083 to +1.026 | 46 % | 48 % | -1.3 | -0.4 | +22.51 |
| ff | 85 | high | 0.633 | 0.616 | +0.158 | +0.172 | -0.116 to +1.066 | 26 % | 28 % | -8.9 | -8.6 | +26.90 |
| ff | 85 | low | 0.633 | 0.616 | +0.156 | +0.170 | -0.087 to +0.995 | 31 % | 33 % | -7.1 | -6.5 | +20.90 |
| sf | -40 | high | 0.171 | 0.170 | +0.572 | +0.566 | -0.093 to +1.282 | 69 % | 79 % | +5.3 | +6.8 | +31.39 |
| sf | -40 | low | 0.171 | 0.170 | +0.560 | +0.554 | -0.072 to +0.998 | 86 % | 97 % | +10.4 | +12.4 | +24.48 |
| sf | 27 | high | 0.308 | 0.304 | +0.430 | +0.430 | -0.105 to +1.267 | 53 % | 57 % | +1.1 | +1.8 | +29.00 |
| sf | 27 | low | 0.308 | 0.304 | +0.422 | +0.422 | -0.079 to +1.027 | 66 % | 70 % | +5.5 | +6.4 | +22.56 |
| sf | 85 | high | 0.419 | 0.411 | +0.317 | +0.322 | -0.112 to +1.201 | 41 % | 43 % | -3.2 | -3.0 | +27.20 |
| sf | 85 | low | 0.419 | 0.412 | +0.312 | +0.316 | -0.084 to +1.055 | 50 % | 53 % | +0.2 | +0.8 | +21.17 |
| fs | -40 | high | 0.386 | 0.378 | +0.468 | +0.472 | -0.102 to +1.233 | 58 % | 62 % | +2.3 | +4.3 | +30.81 |
| fs | -40 | low | 0.386 | 0.377 | +0.460 | +0.464 | -0.077 to +0.992 | 73 % | 78 % | +6.5 | +9.1 | +23.91 |
| fs | 27 | high | 0.520 | 0.506 | +0.328 | +0.338 | -0.109 to +1.146 | 43 % | 46 % | -2.3 | -1.1 | +28.48 |
| fs | 27 | low | 0.520 | 0.507 | +0.322 | +0.332 | -0.082 to +1.016 | 53 % | 56 % | +1.1 | +2.7 | +22.13 |
| fs | 85 | high | 0.630 | 0.609 | +0.215 | +0.233 | -0.115 to +1.066 | 31 % | 34 % | -6.8 | -5.9 | +26.60 |
| fs | 85 | low | 0.630 | 0.609 | +0.212 | +0.229 | -0.086 to +0.991 | 38 % | 41 % | -4.5 | -3.1 | +20.68 |

dV(G)/dVcm_out is positive at all 30 points (+20.7 to +31.6), so the CM
loop's sign is right.  The plan and the bench agree on the shift within
21 mV and on the fine drop within 18 mV, inside the 25 mV that the tool
allows for each.  They are further apart on Ip's place in its range and on
the CM error.  At every point the bench puts Ip 1 to 13 points higher in its
range than the plan does, and reads the CM error 0.2 to 2.8 mV more positive.
Leaving out the fast pair's share would by itself make the plan's error the
larger in size.  That holds where the plan's error is negative.  Where it is
positive, the bench reads the larger error, by 0.6 to 2.8 mV.  The tool asks
for 6 points and 2 mV, and the run printed these ten figures as "plan and
bench apart":

| Point | Figure | Plan | Bench |
|---|---|---|---|
| tt, -40 C, R low | Ip in range | 79.7 % | 86.1 % |
| tt, -40 C, R low | CM error | +8.5 mV | +10.8 mV |
| ss, -40 C, R high | Ip in range | 74.1 % | 86.8 % |
| ss, -40 C, R high | CM error | +7.1 mV | +9.3 mV |
| ss, -40 C, R low | Ip in range | 93.3 % | 106.3 % |
| ss, -40 C, R low | CM error | +12.8 mV | +15.6 mV |
| ss, 27 C, R low | CM error | +7.7 mV | +9.8 mV |
| sf, -40 C, R high | Ip in range | 68.5 % | 79.0 % |
| sf, -40 C, R low | Ip in range | 86.2 % | 96.8 % |
| fs, -40 C, R low | CM error | +6.5 mV | +9.1 mV |

At ss, -40 C, R low the bench puts Ip at 106 % of its range, past Ip,max and
past the 95 % that the plan holds itself to, where the plan puts it at 93 %.
The bench still balances there, with a CM error of +15.6 mV.  Every bench CM
error is inside 20 mV.  The bench's Ip is furthest above the plan's at ss and
sf, -40 C.  At those four rows the bench's least drop is 82 to 87 % of the
plan's -In R, against 90 to 99 % at the other rows.  The cause was not traced
device by device.  The difference stands on the pending list as
`jabsizer:levels:cm_error_model`.

A patch of the tests (`tests/cases/levels/swapped_cmfb_inputs.patch`) swaps
the CMFB's inputs in both paths: the gates of the fast pair, and the filter
resistors ahead of the slow pair, so that the sensed output common mode
drives the vcm side.  `test_swapped_cmfb_inputs_fail_the_sign_check` applies
it and runs the bench at tt, 27 C, R high on the test's own plan from the
coarse tables.  Run by `pytest tests/test_levels.py -k swapped` at e3d54d2, the
bench read dV(G)/dVcm_out = -22.7 and the sign check failed, as it must.

## The stack at fixed gm/ID

This section gives the stack at the conditions under which the plan first
measured it: the output devices at gm/ID 12 and the follower at gm/ID 20,
at every point, at L = 0.5 um.

| Device | Role | gm/ID | L | VDS | VSB |
|---|---|---|---|---|---|
| `nfet_01v8` | output NMOS, Vgs_n | 12 /V | 0.5 um | 0.9 V | 0 |
| `nfet_01v8` | follower, Vgs_f | 20 /V | 0.5 um | 1.8 V - Vgs_n | 0 (body on source) |
| `pfet_01v8` or `pfet_01v8_lvt` | output PMOS, Vsg_p | 12 /V | 0.5 um | 0.9 V | 0 |

The tables are built at the sizing record's finger widths: 1.75 um for
`nfet_01v8` and 2 um for both PMOS types.  The plan measured single devices
of W = 5 um.

### The stack from the tables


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

### Against a direct simulation and the plan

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
