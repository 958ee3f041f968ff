# The common-mode loop

The amplifier's output common mode is held at vcm by a loop that runs from
the outputs through the sense resistors to the CMFB, from the CMFB's output
vctrl through Ip of each level shifter to the output NMOS gates, and back to
the outputs. Its plant is not a simple two-pole plant: the output node and the
NMOS gate give two poles near 0.3 to 2 MHz, the first stage's CM node x turns
inductive through its local CM resistors, and the tail's output resistance
closes a second, positive loop through Cf (*Design review of the plan*, C1 to
C3). A flat CMFB cannot be both stable and accurate here, because the plant
from Ip to the output common mode stays near 24 kOhm from 20 to 100 MHz
(E2). So the CMFB is shaped in frequency, and the sizer chooses its shape
from a model of the whole loop.

## The design

The CMFB sums two paths into the diode on vctrl, which Ip of each level
shifter mirrors with a ratio of 18 to 4.

| Part | What it does | Size (sizing record) |
|---|---|---|
| Sense resistors | average the outputs into `cm` | 200 kOhm `res_xhigh_po` each, with 156 fF MIM across each |
| Fast path | a degenerated NMOS pair, `cm` against vcm, its `cm` side's drain on vctrl | 9 fingers a side, L = 1 um, two tails of 5 uA, 130 kOhm `res_xhigh_po` between the sources |
| Slow path | an NMOS pair with a PMOS mirror, so that the difference of its two currents enters vctrl | 26 fingers a side, L = 1 um, tail 30 uA, mirror of 7 fingers |
| Filter | a differential RC low-pass ahead of the slow pair's gates | 2 MOhm `res_xhigh_po` in series with each gate, 2 pF MIM between the gates |
| vctrl's diode | sets Ip through the level shifters' PMOS | 4 fingers of `pfet_01v8`, L = 1 um |
| Local CM capacitors | a MIM across each local CM resistor of the first stage, which removes the resonance of x's CM impedance | 0.2 pF each |

At DC the two paths give 1.24 to 1.59 mS from the output common mode to
Ip, which holds the static CM error within 12 mV at every point. Above the
filter's pole it fades, and the fast path alone, 36 to 57 times weaker (from
the tables at the 15 points), sets
the crossover near 10 to 14 MHz. The zero where the two paths meet lies well
below the crossover, so the loop crosses once with a single-pole slope.

The level plan (*The DC level plan*) fixes the CMFB's devices and currents
and checks the static error at every point and both resistor corners from the
slow pair's steering. The sizer (`jabsizer size`) then chooses the fast
path's degeneration, the filter's resistors and capacitor and the local CM
capacitors. It searches a grid of these four, least MIM area first, and takes
the candidate with the greatest least margin among those that reach, at every
one of the 15 points, one crossing, 60 deg of margin and at most 8 % overshoot
of the model's own vcm step. The record's `[cm]` table holds the result and
the small step of the cmstep bench, sized so that Ip moves by at most 10 % of
its range at the strongest point.

Compared with the CMFB it replaces (a preamplifier ahead of a steering pair),
the CMFB takes 20 uA more (40 uA in all at tt, 27 C) and adds about 1200 um2
of MIM (the 2 pF filter and the two 0.2 pF capacitors) and about 900 um2 of
`res_xhigh_po`, most of it the filter's resistors.

## The plan's four rules

| Rule | Figure | Run | Held |
|---|---|---|---|
| The output NMOS gates' difference between the sides, from the fine drop's own mismatch, at most 10 mV sigma by Pelgrom | 9.5 mV at tt, 27 C, 14.9 mV at ss, -40 C | `jabsizer size` at 906e103 | no, at 6 of the 15 points |
| No CMFB node below 1 uA | least branch vctrl's diode, Ip over 4.5: 3.1 uA at ff, 85 C | `jabsizer op` at 8d5b243 | yes |
| The CMFB's own offset inside the 20 mV CM budget | output CM -1.99 to +4.39 mV over 40 samples at tt, 27 C, static error at most 11.8 mV at the 15 points | `signoff sim` and `jabsizer op` at 8d5b243 | yes at tt, 27 C; other points not run under mismatch |
| The level shifter's gain flat within 3 % from DC to 10 MHz with the CM plan's capacitance on G | at most 0.43 % (ss, 85 C); the plan puts no capacitor on G, so G carries the output NMOS alone | `jabsizer op --probe` at eb281ef | yes |

## The model of the loop

`jabsizer/amp/cm_loop.py` builds both halves of the amplifier in its
closed-loop bench as a linear network of conductances, capacitances and
transconductances, with every device biased from the device tables at the
point: the input pair and tail, the loads with x's CM resistors and their
capacitors, the Miller path, the output devices, the follower with its body
effect, R, In, Ip, the sense network and every device of the CMFB. The poly
resistors carry the kit's capacitance to the substrate at their ends. The
loop is broken at vctrl: the Ip gates are driven, vctrl carries a copy of
their capacitance, and the loop gain is minus the returned voltage over the
driven one. Closed, with vcm driven by a step, the same network gives the
overshoot by backward Euler.

Model against the tool's Tian probe, `jabsizer op specs/classab_amp.toml
--probe` at 8d5b243:

| Point | Model margin (deg) | Probe margin (deg) | Apart (deg) | Model crossover (MHz) | Probe crossover (MHz) | Apart |
|---|---|---|---|---|---|---|
| tt -40 C | 63.8 | 76.0 | -12.2 | 15.9 | 13.2 | +21% |
| tt 27 C | 65.3 | 73.0 | -7.8 | 12.8 | 10.8 | +18% |
| tt 85 C | 64.3 | 69.1 | -4.9 | 11.2 | 9.6 | +16% |
| ss -40 C | 62.5 | 80.2 | -17.7 | 17.3 | 13.3 | +30% |
| ss 27 C | 65.7 | 77.6 | -11.9 | 13.7 | 10.8 | +27% |
| ss 85 C | 65.9 | 74.7 | -8.8 | 11.9 | 9.6 | +24% |
| ff -40 C | 64.2 | 71.7 | -7.5 | 14.6 | 13.1 | +12% |
| ff 27 C | 63.9 | 67.5 | -3.6 | 11.8 | 10.8 | +9% |
| ff 85 C | 60.9 | 61.5 | -0.7 | 10.2 | 9.5 | +8% |
| sf -40 C | 62.8 | 71.6 | -8.8 | 15.7 | 13.7 | +14% |
| sf 27 C | 64.6 | 69.5 | -4.9 | 12.7 | 11.4 | +12% |
| sf 85 C | 63.9 | 66.4 | -2.5 | 11.2 | 10.1 | +10% |
| fs -40 C | 65.4 | 80.7 | -15.3 | 16.4 | 13.0 | +26% |
| fs 27 C | 66.3 | 76.5 | -10.2 | 12.9 | 10.5 | +23% |
| fs 85 C | 64.4 | 71.5 | -7.1 | 11.3 | 9.3 | +21% |

The model reads the margin low and the crossover high at every point, so it
errs on the safe side. At tt, 27 C it is within 10 deg and 25 %, which
`test_model_against_the_probe_at_tt_27` holds on the coarse tables. At ss
-40 C, ss 27 C and fs -40 C it is further apart than that (up to 17.7 deg and
30 %), which stands on the pending list. Its loop gain at low frequency is
about 13 % above the probe's, and between 1 and 3 MHz it falls more slowly
than the probe's. The model does not hold the bias node's impedance, junction
capacitances (the kit's models draw none without ad and as) or the start-up
block, and it takes Ip's current from the level plan's fixed point. The
earlier CMFB (preamplifier and steering pair, -104.1 deg at tt, 27 C) is not
held against the model, because the model knows only the CMFB as drawn now.

## The 15 points

CM and differential margins from `jabsizer op specs/classab_amp.toml
--probe` at 8d5b243; overshoot from `signoff sim signoff/classab_amp.toml
cmstep --schematic` at 8d5b243 (a 2.8 mV step on vcm); the CM error from the
same op run.

| Point | CM margin (deg) | CM crossover (MHz) | Differential margin (deg) | Overshoot (%) | Settling to 1 % (ns) | Ip's level (% of range) | Output CM less vcm (mV) |
|---|---|---|---|---|---|---|---|
| tt -40 C | 76.0 | 13.2 | 72.9 | 1.4 | 755 | 68 | +7.1 |
| tt 27 C | 73.0 | 10.8 | 71.2 | 5.0 | 633 | 52 | +1.4 |
| tt 85 C | 69.1 | 9.6 | 71.0 | 7.8 | 534 | 39 | -3.8 |
| ss -40 C | 80.2 | 13.3 | 78.8 | 0.0 | 1009 | 72 | +8.6 |
| ss 27 C | 77.6 | 10.8 | 77.0 | 0.0 | 864 | 57 | +3.7 |
| ss 85 C | 74.7 | 9.6 | 76.6 | 2.1 | 767 | 46 | -0.9 |
| ff -40 C | 71.7 | 13.1 | 66.4 | 6.9 | 554 | 64 | +5.4 |
| ff 27 C | 67.5 | 10.8 | 65.0 | 10.6 | 444 | 45 | -1.2 |
| ff 85 C | 61.5 | 9.5 | 65.4 | 14.8 | 338 | 30 | -7.2 |
| sf -40 C | 71.6 | 13.7 | 67.9 | 6.9 | 607 | 84 | +11.8 |
| sf 27 C | 69.5 | 11.4 | 66.3 | 9.3 | 551 | 64 | +5.7 |
| sf 85 C | 66.4 | 10.1 | 65.8 | 11.5 | 509 | 49 | +0.1 |
| fs -40 C | 80.7 | 13.0 | 76.5 | 0.0 | 904 | 57 | +3.6 |
| fs 27 C | 76.5 | 10.5 | 75.5 | 0.0 | 699 | 42 | -1.8 |
| fs 85 C | 71.5 | 9.3 | 76.4 | 3.0 | 534 | 31 | -6.7 |

Each loop crosses once at every point. The least CM margin is 61.5 deg at
ff, 85 C, the least differential margin 65.0 deg at ff, 27 C, and the
greatest overshoot 14.8 % at ff, 85 C, inside the 20 % of the row
`cm_overshoot`. The 20 mV step recovers in 338 to 958 ns.

A second-order loop with the measured margin would overshoot less: 7.5 % at
ff, 85 C (61.5 deg, damping 0.64), 2.9 % at ff, 27 C, 0.3 % at tt, 27 C and
none above 75 deg. The measured overshoot is 2 to 17 times that where the
second-order figure is not zero. The cause is the slow path: its pole and the
zero where it meets the fast path form a doublet between about 0.1 and 1 MHz,
and the output's slow tail toward its final value rides on that doublet, not
on the crossover. The same doublet sets the settling time to 1 %, 0.34 to
1.0 us, far longer than the crossover alone would give. The model's own step
shows the doublet too but reads up to 7.5 points lower than the bench (7.3 %
against 14.8 % at ff, 85 C; 0.0 against 5.0 % at tt, 27 C, from `jabsizer
size` at 906e103, whose compensation is the committed one), which is why the
sizer aims at 8 % for a 20 % row.

## Under mismatch

`signoff sim signoff/classab_amp.toml iq_mismatch --schematic --corner tt`
at 8d5b243 ran 40 fixed-seed samples at tt, 27 C. Each sample's figures come
from the power-up transient with the reset closed, and the `.op` is a
cross-check only.

| Figure | Predicted | Measured over 40 samples |
|---|---|---|
| Sigma of one side's output-stage current | 3.7 % of 94.45 uA (the fine drop's mismatch, by Pelgrom) | 3.62 uA (3.8 %) on side p, 3.18 uA (3.4 %) on side n |
| Worse side's deviation from the record's typical, greatest | about 10 % (2.7 sigma over 80 draws) | 11.04 % (sample 15), row at most 35 % |
| Output common mode less vcm | within the 20 mV budget | -1.99 to +4.39 mV |
| Samples whose `.op` disagreed with the transient | | 14 of 40 |

The prediction is `cm_loop.output_spread`: a side's gate moved by dV_G is met
by its first-stage output, so that both output devices still carry one
current, and dI = gm_p gm_n dV_G / (gm_p + a gm_n). The `.op` disagreed in 14
samples, by a non-physical point or by more than 2 % of the output current,
which is why the operating point is taken from the transient.

The Pelgrom estimate of the output NMOS gates' difference between the sides
is 9.5 mV at tt, 27 C and 14.9 mV at ss, -40 C, where Ip runs at 35 uA. The
plan's rule asks at most 10 mV at every point, so that rule is not met; it
stands on the pending list with the attempts made (Ip at L = 2 um with its
diode, and the same with an 8-finger diode; the sizer then found no
compensation with 60 deg at every point).
