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

The CM error comes from the CMFB as drawn.  Its preamplifier, a resistor-loaded
`nfet_01v8` pair, compares the sensed output common mode with vcm and drives a
diode-loaded steering pair.  The diode on the steering pair's one side is
`vctrl`, and Ip mirrors it, so Ip is bounded by construction.  To hold Ip at a
fraction x of its range, the steering pair must be unbalanced by
Vgs(x I) - Vgs((1 - x) I).  The plan reads that from the tables, divides it
by the preamplifier's gain at the point (with its load resistors at the
resistor corner), and prints the result as the CM error.  In weak inversion
the unbalance is 2 atanh(2x - 1) n Vt, which is 88 mV at 85 C for x = 0.9.
The preamplifier's gain brings it inside 20 mV.  Read from the tables with
typical load resistors, the gain is 12.7 to 15.9 at the four points checked
(tt 27 C, ss -40 C, tt 85 C and ff 85 C), and the load resistors' corners
scale it by 0.85 to 1.15.

## The plan chosen

Run: `jabsizer levels specs/classab_amp.toml --design
designs/classab_amp.toml --bench --write --jobs 6` (what `make levels` runs)
before 6b91d84, on the full tables, with the preamplifier's loads sized for
a 0.85 V drop.  It wrote the plan into the sizing record's `[levels]` table,
and `make cells` wrote `cells/level_shifter.spice` and `cells/cmfb.spice`
from it.  The earlier runs of `make levels`, at f6536d8 and c11efe4, sized
those loads for 0.7 V (140 kOhm).  The operating point of the whole
amplifier showed the steering pair short of headroom with them (*Operating
point*), and the larger drop changed nothing else of the plan.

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
| CMFB preamplifier | pair of 9 fingers, L = 1 um, tail 10 uA, loads 170 kOhm |
| CMFB steering pair | pair of 9 fingers, L = 1 um, tail 10 uA |
| Current of both level shifters and the CMFB | 150.0 uA |

The candidates, from the same run (current of both level shifters and the
CMFB):

| Loads and output PMOS | Follower body | R (kOhm) | Level shifters and CMFB (uA) | Outcome |
|---|---|---|---|---|
| `pfet_01v8` | vss | 10 |  | with Ip,max = 192.5 uA, the most it allows, ss -40 C, R high: I_f's sink, under S at -0.274 V, is 414 mV short of vdsat + 50 mV |
| `pfet_01v8` | vss | 12.5 |  | with Ip,max = 192.5 uA, the most it allows, ss -40 C, R high: I_f's sink, under S at -0.279 V, is 419 mV short of vdsat + 50 mV |
| `pfet_01v8` | vss | 15 |  | with Ip,max = 192.5 uA, the most it allows, ss -40 C, R high: I_f's sink, under S at -0.279 V, is 420 mV short of vdsat + 50 mV |
| `pfet_01v8` | vss | 20 |  | with Ip,max = 192.5 uA, the most it allows, ss -40 C, R high: I_f's sink, under S at -0.279 V, is 420 mV short of vdsat + 50 mV |
| `pfet_01v8` | vss | 30 |  | gate pole 103 MHz is below 3 x the 40 MHz crossover |
| `pfet_01v8` | source | 10 |  | with Ip,max = 192.5 uA, the most it allows, ss -40 C, R high: I_f's sink, under S at -0.274 V, is 414 mV short of vdsat + 50 mV |
| `pfet_01v8` | source | 12.5 |  | with Ip,max = 192.5 uA, the most it allows, ss -40 C, R high: I_f's sink, under S at -0.279 V, is 419 mV short of vdsat + 50 mV |
| `pfet_01v8` | source | 15 |  | with Ip,max = 192.5 uA, the most it allows, ss -40 C, R high: I_f's sink, under S at -0.279 V, is 420 mV short of vdsat + 50 mV |
| `pfet_01v8` | source | 20 |  | with Ip,max = 192.5 uA, the most it allows, ss -40 C, R high: I_f's sink, under S at -0.279 V, is 420 mV short of vdsat + 50 mV |
| `pfet_01v8` | source | 30 |  | gate pole 103 MHz is below 3 x the 40 MHz crossover |
| `pfet_01v8_lvt` | vss | 10 | 230.0 | accepted |
| `pfet_01v8_lvt` | vss | 12.5 | 200.0 | accepted |
| `pfet_01v8_lvt` | vss | 15 | 175.0 | accepted |
| `pfet_01v8_lvt` | vss | 20 | 150.0 | accepted |
| `pfet_01v8_lvt` | vss | 30 |  | gate pole 103 MHz is below 3 x the 40 MHz crossover |
| `pfet_01v8_lvt` | source | 10 | 215.0 | accepted |
| `pfet_01v8_lvt` | source | 12.5 | 185.0 | accepted |
| `pfet_01v8_lvt` | source | 15 | 170.0 | accepted |
| `pfet_01v8_lvt` | source | 20 | 145.0 | accepted |
| `pfet_01v8_lvt` | source | 30 |  | gate pole 103 MHz is below 3 x the 40 MHz crossover |

`pfet_01v8` never fits.  Its stack puts S below vss at ss, -40 C, whatever R
is.  With `pfet_01v8_lvt` every R up to 20 kOhm fits.  30 kOhm puts the
gate's pole at 103 MHz, below the 120 MHz asked for.  R = 20 kOhm with the
follower's body on vss takes 150 uA.  The isolated well would save 5 uA, which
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
- With that preamplifier gain, the CM error stays within 7.3 mV at every
  point and resistor corner in the plan's figures, and within 11.3 mV on
  the bench, with Ip between 26 % and 93 % of its range in the plan.  The
  preamplifier costs 10 uA and one pole in the CM loop, which gets its own
  compensation in any case.

## The plan at the 15 points

From the run above.  The stack is Vsg_p + Vgs_f + Vgs_n, the fine drop
needed is the stack less 1.8 V, and the range offered is -In R to
(Ip,max - In) R.  "Crossed" marks a resistor corner that the specification
does not pair with that process corner.  The specification pairs tt with the
typical resistors, which lie between the two rows.

| Corner | T (C) | R corner | R (kOhm) | Stack (V) | Fine drop needed (V) | Range offered (V) | Ip (uA) | Ip in its range | CM error (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | high | 22.13 | 2.321 | +0.521 | -0.111 to +0.885 | 28.5 | 63 % | +1.3 |
| tt | -40 | low | 16.58 | 2.311 | +0.511 | -0.083 to +0.663 | 35.9 | 80 % | +3.9 |
| tt | 27 | high | 22.76 | 2.180 | +0.380 | -0.114 to +0.911 | 21.7 | 48 % | -0.2 |
| tt | 27 | low | 17.05 | 2.173 | +0.373 | -0.085 to +0.682 | 26.9 | 60 % | +1.5 |
| tt | 85 | high | 23.51 | 2.068 | +0.268 | -0.118 to +0.941 | 16.4 | 36 % | -2.0 |
| tt | 85 | low | 17.62 | 2.063 | +0.263 | -0.088 to +0.705 | 19.9 | 44 % | -1.0 |
| ss | -40 | high | 22.13 | 2.427 | +0.627 | -0.111 to +0.885 | 33.3 | 74 % | +2.4 |
| ss | -40 | low (crossed) | 16.58 | 2.413 | +0.613 | -0.083 to +0.663 | 42.0 | 93 % | +7.3 |
| ss | 27 | high | 22.76 | 2.288 | +0.488 | -0.114 to +0.911 | 26.4 | 59 % | +1.0 |
| ss | 27 | low (crossed) | 17.05 | 2.278 | +0.478 | -0.085 to +0.682 | 33.0 | 73 % | +3.8 |
| ss | 85 | high | 23.51 | 2.177 | +0.377 | -0.118 to +0.941 | 21.0 | 47 % | -0.5 |
| ss | 85 | low (crossed) | 17.62 | 2.170 | +0.370 | -0.088 to +0.705 | 26.0 | 58 % | +1.4 |
| ff | -40 | high (crossed) | 22.13 | 2.215 | +0.415 | -0.111 to +0.885 | 23.7 | 53 % | +0.2 |
| ff | -40 | low | 16.58 | 2.208 | +0.408 | -0.083 to +0.663 | 29.6 | 66 % | +1.9 |
| ff | 27 | high (crossed) | 22.76 | 2.072 | +0.272 | -0.114 to +0.911 | 16.9 | 38 % | -1.4 |
| ff | 27 | low | 17.05 | 2.068 | +0.268 | -0.085 to +0.682 | 20.7 | 46 % | -0.6 |
| ff | 85 | high (crossed) | 23.51 | 1.958 | +0.158 | -0.118 to +0.941 | 11.7 | 26 % | -3.6 |
| ff | 85 | low | 17.62 | 1.956 | +0.156 | -0.088 to +0.705 | 13.8 | 31 % | -3.6 |
| sf | -40 | high (crossed) | 22.13 | 2.372 | +0.572 | -0.111 to +0.885 | 30.8 | 69 % | +1.8 |
| sf | -40 | low | 16.58 | 2.360 | +0.560 | -0.083 to +0.663 | 38.8 | 86 % | +5.2 |
| sf | 27 | high (crossed) | 22.76 | 2.230 | +0.430 | -0.114 to +0.911 | 23.9 | 53 % | +0.4 |
| sf | 27 | low | 17.05 | 2.222 | +0.422 | -0.085 to +0.682 | 29.7 | 66 % | +2.5 |
| sf | 85 | high (crossed) | 23.51 | 2.117 | +0.317 | -0.118 to +0.941 | 18.5 | 41 % | -1.3 |
| sf | 85 | low | 17.62 | 2.112 | +0.312 | -0.088 to +0.705 | 22.7 | 50 % | +0.1 |
| fs | -40 | high | 22.13 | 2.268 | +0.468 | -0.111 to +0.885 | 26.2 | 58 % | +0.8 |
| fs | -40 | low (crossed) | 16.58 | 2.260 | +0.460 | -0.083 to +0.663 | 32.8 | 73 % | +2.9 |
| fs | 27 | high | 22.76 | 2.128 | +0.328 | -0.114 to +0.911 | 19.4 | 43 % | -0.8 |
| fs | 27 | low (crossed) | 17.05 | 2.122 | +0.322 | -0.085 to +0.682 | 23.9 | 53 % | +0.5 |
| fs | 85 | high | 23.51 | 2.015 | +0.215 | -0.118 to +0.941 | 14.2 | 31 % | -2.7 |
| fs | 85 | low (crossed) | 17.62 | 2.012 | +0.212 | -0.088 to +0.705 | 17.0 | 38 % | -2.3 |

Worst CM error: +7.3 mV at ss, -40 C, R low, with Ip at 93 % of its range.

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
| Ip in range | the fine drop's place in that range |
| dV(G)/dVcm_out | at the balance: positive when a higher output common mode raises G |

The same run ran the bench at every point and both resistor
corners, and the table below is its output.  The tests run it again
on the committed record (`test_committed_plan_holds_its_sign_and_error_at_every_point`).

| Corner | T (C) | R corner | Shift, plan (V) | Shift, bench (V) | Fine drop, plan (V) | bench (V) | Range, bench (V) | Ip in range, plan | bench | CM error, plan (mV) | bench (mV) | dV(G)/dVcm_out |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | high | 0.278 | 0.273 | +0.521 | +0.520 | -0.100 to +0.839 | 63 % | 66 % | +1.3 | +2.0 | +82.99 |
| tt | -40 | low | 0.278 | 0.273 | +0.511 | +0.510 | -0.076 to +0.636 | 80 % | 82 % | +3.9 | +5.1 | +35.19 |
| tt | 27 | high | 0.413 | 0.406 | +0.380 | +0.383 | -0.107 to +0.872 | 48 % | 50 % | -0.2 | +0.3 | +80.01 |
| tt | 27 | low | 0.413 | 0.405 | +0.373 | +0.377 | -0.081 to +0.663 | 60 % | 62 % | +1.5 | +2.0 | +46.71 |
| tt | 85 | high | 0.523 | 0.511 | +0.268 | +0.277 | -0.113 to +0.897 | 36 % | 39 % | -2.0 | -1.5 | +66.68 |
| tt | 85 | low | 0.523 | 0.511 | +0.263 | +0.272 | -0.085 to +0.690 | 44 % | 46 % | -1.0 | -0.6 | +42.34 |
| ss | -40 | high | 0.169 | 0.166 | +0.627 | +0.621 | -0.091 to +0.834 | 74 % | 77 % | +2.4 | +3.6 | +60.58 |
| ss | -40 | low | 0.169 | 0.166 | +0.613 | +0.607 | -0.071 to +0.631 | 93 % | 97 % | +7.3 | +11.3 | +6.65 |
| ss | 27 | high | 0.303 | 0.298 | +0.488 | +0.487 | -0.104 to +0.867 | 59 % | 61 % | +1.0 | +1.8 | +73.22 |
| ss | 27 | low | 0.303 | 0.297 | +0.478 | +0.478 | -0.078 to +0.659 | 73 % | 75 % | +3.8 | +4.8 | +36.30 |
| ss | 85 | high | 0.413 | 0.404 | +0.377 | +0.381 | -0.110 to +0.897 | 47 % | 49 % | -0.5 | +0.1 | +67.67 |
| ss | 85 | low | 0.413 | 0.404 | +0.370 | +0.374 | -0.083 to +0.686 | 58 % | 59 % | +1.4 | +2.1 | +40.17 |
| ff | -40 | high | 0.386 | 0.381 | +0.415 | +0.416 | -0.104 to +0.845 | 53 % | 55 % | +0.2 | +0.7 | +95.61 |
| ff | -40 | low | 0.386 | 0.379 | +0.408 | +0.411 | -0.078 to +0.641 | 66 % | 68 % | +1.9 | +2.5 | +52.65 |
| ff | 27 | high | 0.522 | 0.511 | +0.272 | +0.280 | -0.110 to +0.874 | 38 % | 40 % | -1.4 | -1.1 | +79.70 |
| ff | 27 | low | 0.522 | 0.511 | +0.268 | +0.275 | -0.083 to +0.668 | 46 % | 48 % | -0.6 | -0.3 | +50.15 |
| ff | 85 | high | 0.633 | 0.617 | +0.158 | +0.172 | -0.116 to +0.891 | 26 % | 29 % | -3.6 | -3.2 | +59.56 |
| ff | 85 | low | 0.633 | 0.616 | +0.156 | +0.169 | -0.087 to +0.694 | 31 % | 33 % | -3.6 | -3.3 | +39.02 |
| sf | -40 | high | 0.171 | 0.170 | +0.572 | +0.566 | -0.093 to +0.840 | 69 % | 71 % | +1.8 | +2.5 | +78.00 |
| sf | -40 | low | 0.171 | 0.170 | +0.560 | +0.554 | -0.072 to +0.636 | 86 % | 88 % | +5.2 | +6.6 | +24.71 |
| sf | 27 | high | 0.308 | 0.304 | +0.430 | +0.429 | -0.105 to +0.874 | 53 % | 55 % | +0.4 | +0.8 | +80.16 |
| sf | 27 | low | 0.308 | 0.303 | +0.422 | +0.422 | -0.079 to +0.664 | 66 % | 67 % | +2.5 | +3.0 | +44.19 |
| sf | 85 | high | 0.419 | 0.412 | +0.317 | +0.321 | -0.112 to +0.905 | 41 % | 43 % | -1.3 | -0.9 | +69.24 |
| sf | 85 | low | 0.419 | 0.412 | +0.312 | +0.316 | -0.084 to +0.692 | 50 % | 52 % | +0.1 | +0.4 | +42.96 |
| fs | -40 | high | 0.386 | 0.378 | +0.468 | +0.472 | -0.102 to +0.838 | 58 % | 61 % | +0.8 | +1.5 | +86.50 |
| fs | -40 | low | 0.386 | 0.378 | +0.460 | +0.464 | -0.077 to +0.636 | 73 % | 76 % | +2.9 | +3.9 | +42.46 |
| fs | 27 | high | 0.520 | 0.507 | +0.328 | +0.337 | -0.109 to +0.867 | 43 % | 46 % | -0.8 | -0.2 | +78.66 |
| fs | 27 | low | 0.520 | 0.507 | +0.322 | +0.331 | -0.082 to +0.662 | 53 % | 56 % | +0.5 | +1.1 | +47.81 |
| fs | 85 | high | 0.630 | 0.609 | +0.215 | +0.233 | -0.115 to +0.884 | 31 % | 35 % | -2.7 | -2.2 | +63.15 |
| fs | 85 | low | 0.630 | 0.609 | +0.212 | +0.229 | -0.086 to +0.688 | 38 % | 41 % | -2.3 | -1.7 | +40.79 |

dV(G)/dVcm_out is positive at all 30 points (+6.7 to +96), so the CM
loop's sign is right.  The plan and the bench agree on the shift within
21 mV and on the fine drop within 18 mV.  Ip's place in its range agrees
within 4 points.  The CM error agrees within 1.4 mV except near the top of
Ip's range.  There the bench reads more than the plan: +11.3 mV against
+7.3 mV at ss, -40 C, R low (Ip at 97 %).  The bench's range is 1.5 to 7 % narrower than the
plan's, which moves Ip closer to the end of its range, where the steering
pair's unbalance grows fastest.  The plan takes every mirrored sink and Ip's
mirror as exact, which is the likely cause of the narrower range.  This was
not checked device by device.  Every bench figure is inside 20 mV.  The
difference stands on the pending list as `jabsizer:levels:cm_error_model`.

A patch of the tests (`tests/cases/levels/swapped_cmfb_inputs.patch`)
swaps the preamplifier's two inputs.  With it, the bench's dV(G)/dVcm_out is
negative and the sign check fails, as it must.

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
