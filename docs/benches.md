# Loop, step and op benches

Three benches judge the binding rows dc_gain, phase_margin, settling and
iq_total. `make benches` writes them into `benches/` from the sizing record and
the spec file, and signoff runs each one on the `classab_amp` schematic at the
15 points (five corners, -40, 27 and 85 C) as its `ROW/schematic` items, while
the block has no layout. `jabsizer post BENCH` reads each run's files and
prints the figures.

Every bench closes the amplifier in the same network.

| Part | Value |
|---|---|
| Cs, each side | 750 fF from the input source to the summing node |
| Cf, each side | 250 fF from the summing node to the opposite output |
| Load, each side | 1 pF to ground |
| vcm, input common mode | 0.9 V |
| ibias | 20 uA from an ideal source, drawn from vdd |
| DC path across Cf | 1 GOhm in `loop`; a reset switch (1 MOhm closed, 1e15 Ohm open) in `step` and `op` |

Cf ties each summing node to the opposite output, so the differential output
follows the differential input with a gain of Cs/Cf = 3 and the feedback
factor is 1/4 without the amplifier's own input capacitance.

## loop

`benches/loop.sp` breaks both halves of the differential loop between the
amplifier's output pins and the network with Tian's probe, and drives the
halves in antiphase so that the common mode and its loop stay still. The
only path from an output back to the inputs runs through Cf, so one cut a
half opens the differential loop. The sweep runs from 1 Hz to 10 GHz at 40
points a decade. At 1 Hz the 1 GOhm paths hold the feedback factor at 1. At
10 Hz the amplifier's input capacitance beside Cs has already turned the loop
phase by about 10 deg, so the bench also writes the network's feedback factor
beta, read from the voltage-injection run, and the open-loop gain is taken as
A = T / beta.

| Figure | Meaning |
|---|---|
| `dc_gain_db` | \|A\| at 10 Hz |
| `pm_deg` | 180 deg plus the unwrapped phase of T at each unity crossing, the least over all crossings |
| `fc_hz` | the crossing that gave `pm_deg` |
| `loop_crossings` | how many times \|T\| crosses 1 |
| `ugf_hz` | where \|A\| falls through 1 (the highest such fall if there are several) |
| `gbw_hz` | \|A\| times f at fc / 10 |

No figure is printed if a node of the `.op` lies more than 0.1 V outside the
supplies or the output common mode is more than 20 mV from vcm, because the
amplifier has a second DC state near 0 V (*Start-up*). `pm_deg` needs the
unwrapped phase at 1 Hz within 5 deg of 0 and at least one crossing. The
bench starts the summing nodes and outputs at vcm with `.nodeset`.

## step

`benches/step.sp` ramps vdd, the bias, vcm and the inputs together over
1 us with the reset closed, opens the reset at 10 us (the CM loop's slowest
node has a time constant near 2.5 us), and at 12.5 us moves inp up and inn
down by 133.3 mV in 0.1 ns, which moves the differential output by 0.8 V. The
inputs come back 150 ns later and the record ends 170 ns after that. Each
edge's final value is the output at the end of its 150 ns hold, and its
settling time runs from the input edge to the last entry into +-0.8 mV (0.1 %
of the step) around that value.

| Figure | Meaning |
|---|---|
| `step_v` | the measured step of the edge farther from 0.8 V |
| `settle_up_ns`, `settle_down_ns` | each edge's settling time |
| `settle_ns` | the worse of the two |

The settling figures are printed only when both edges move the output by
0.8 V within 3 % and in opposite directions, so a clipped step or a stuck
output gives no figure. Nothing is printed when the supply current over the
microsecond before the step is more than 10 % from the `.op`'s, or when a
node leaves the supplies by more than 0.1 V once vdd is up. A reading less
than 1 us after the reset opens is refused.

The deck sets `.option reltol=1e-6`, because the 0.8 mV band is 0.05 % of
the outputs' level. At tt, 27 C the settling time was 32.27 ns with ngspice's
default tolerance, 31.07 ns at 1e-5, 30.76 ns at 1e-6 and 30.70 ns with the
time step held below 0.1 ns (direct runs of the deck at 62ed1d2, before it
was committed with 1e-6).

## op

`benches/op.sp` powers up as `step` does, opens the reset at 10 us and ends
at 15 us. `iq_total_ma` is the supply current, the bias reference included,
averaged over the last microsecond, and `iq_total_op_ma` is the same current
at the `.op`. `iq_total_ma` is printed only when the two agree within 2 %.

## Results on the schematic

The three benches at the 15 points, from `signoff sim signoff/classab_amp.toml
BENCH --schematic` (step and op at 62ed1d2, loop at b29409e, on the same
cells and record).

| Point | dc_gain_db | pm_deg | fc (MHz) | ugf (MHz) | gbw (MHz) | step_v (V) | settle up (ns) | settle down (ns) | iq_total_ma | iq_total_op_ma |
|---|---|---|---|---|---|---|---|---|---|---|
| tt -40 C | 72.45 | 72.86 | 45.1 | 166.7 | 246.3 | 0.7976 | 27.81 | 27.71 | 0.4495 | 0.4495 |
| tt 27 C | 71.45 | 71.19 | 39.3 | 146.3 | 218.8 | 0.7973 | 30.76 | 30.70 | 0.4612 | 0.4612 |
| tt 85 C | 69.81 | 70.99 | 35.2 | 133.7 | 198.2 | 0.7970 | 32.89 | 32.88 | 0.4692 | 0.4692 |
| ss -40 C | 72.70 | 78.76 | 42.6 | 160.9 | 217.6 | 0.7976 | 37.46 | 37.37 | 0.4415 | 0.4415 |
| ss 27 C | 72.07 | 77.01 | 36.8 | 141.6 | 193.5 | 0.7975 | 39.62 | 39.80 | 0.4541 | 0.4541 |
| ss 85 C | 71.10 | 76.56 | 32.9 | 129.4 | 175.8 | 0.7973 | 36.61 | 36.36 | 0.4622 | 0.4622 |
| ff -40 C | 71.88 | 66.38 | 47.8 | 171.8 | 280.1 | 0.7974 | 25.83 | 25.88 | 0.4571 | 0.4571 |
| ff 27 C | 70.26 | 65.05 | 41.9 | 150.8 | 248.1 | 0.7971 | 23.79 | 23.90 | 0.4684 | 0.4684 |
| ff 85 C | 67.38 | 65.39 | 37.6 | 137.8 | 223.2 | 0.7964 | 22.45 | 22.33 | 0.4773 | 0.4773 |
| sf -40 C | 71.65 | 67.92 | 48.1 | 175.9 | 281.7 | 0.7974 | 25.12 | 25.11 | 0.4487 | 0.4487 |
| sf 27 C | 71.12 | 66.25 | 42.2 | 153.9 | 249.8 | 0.7973 | 20.15 | 20.05 | 0.4607 | 0.4607 |
| sf 85 C | 70.38 | 65.82 | 38.2 | 140.2 | 226.9 | 0.7971 | 22.05 | 21.92 | 0.4684 | 0.4684 |
| fs -40 C | 72.58 | 76.46 | 42.5 | 154.8 | 215.8 | 0.7976 | 38.72 | 38.67 | 0.4495 | 0.4495 |
| fs 27 C | 70.18 | 75.53 | 36.5 | 137.4 | 191.5 | 0.7971 | 33.81 | 33.58 | 0.4622 | 0.4622 |
| fs 85 C | 65.74 | 76.37 | 32.0 | 126.5 | 171.2 | 0.7960 | 37.34 | 37.02 | 0.4733 | 0.4733 |

| Row | Limit | Worst on the schematic | Point |
|---|---|---|---|
| dc_gain | at least 50 dB | 65.74 dB | fs 85 C |
| phase_margin | at least 50 deg | 65.05 deg | ff 27 C |
| settling | at most 50 ns | 39.80 ns | ss 27 C |
| iq_total | at most 1.5 mA | 0.4773 mA | ff 85 C |

Each loop has one crossing. The margins equal the differential probe's of
*Operating point* within 0.1 deg, and the output common mode at each `.op`
equals that page's within 0.1 mV (the loop deck run directly at the 15
points). The transient supply current agrees with the `.op` within 0.003 %
at every point.

## Predictions against the benches

`make check-predictions` holds the tool's predicted gain, unity-gain
frequency and quiescent current to these benches within 25 % at the 15
points. It reads the gain and current from signoff's `spec/values.csv`
(rows only), and runs `benches/loop.sp` itself at each point for `ugf_hz`,
in build/predictions. A miss must stand on the pending list as
`jabsizer:predict:FIGURE/CORNER_TEMP` with both numbers, and a listed row
whose figure is back within 25 % fails the check until the row goes. With
`PAGE=docs/predictions.md` it also writes *Predictions against ngspice*.

That page was written by `make check-predictions PAGE=docs/predictions.md`
right after `make signoff`, both at 07218f9 on two cores. The tree's
uncommitted changes at the time were documents, the pending list and a
fault-prediction command that neither run used. All 45 figures are within
25 %. The gain is within -3.9 to +8.0 %, the current within +0.4 to +2.9 %,
and the unity-gain frequency reads 8 to 22 % low at every point, worst at
ff 85 C (107.0 MHz predicted, 137.7 MHz measured).

## The fault halved_miller

The patch `tests/faults/halved_miller.patch`, a deliberate test bug applied
only to a copy of the cells, draws the Miller capacitors XCCP and XCCN
11.56 um square instead of 16.41 um, 274.2 fF instead of 548.5 fF by the
kit's MIM model. signoff's faults check runs the phase_margin row on the
patched schematic and must see it fail. Before the `[[fault]]` entry was
written, `jabsizer faults` predicted the differential loop at every point
from the full tables with the patched capacitance. `make faults` repeats the
prediction and measures the same loop bench on a patched copy of the cells.

The table below is from `jabsizer faults specs/classab_amp.toml --runs
build/faults --measure --jobs 3` at 1d2c0f2.

| Point | PM as sized, predicted (deg) | PM as sized, measured (deg) | PM halved_miller, predicted (deg) | PM halved_miller, measured (deg) | fc halved_miller, predicted (MHz) | fc halved_miller, measured (MHz) | Caught, predicted | Caught, measured |
|---|---|---|---|---|---|---|---|---|
| tt -40 C | 68.30 | 72.86 | 36.33 | 35.85 | 59.1 | 63.0 | yes | yes |
| tt 27 C | 65.36 | 71.19 | 33.49 | 35.71 | 52.1 | 55.2 | yes | yes |
| tt 85 C | 64.08 | 70.99 | 32.58 | 36.47 | 47.3 | 50.0 | yes | yes |
| ss -40 C | 69.96 | 78.76 | 38.53 | 39.80 | 59.3 | 60.4 | yes | yes |
| ss 27 C | 66.45 | 77.01 | 34.88 | 39.60 | 52.4 | 52.8 | yes | yes |
| ss 85 C | 64.96 | 76.56 | 33.66 | 40.14 | 47.5 | 47.8 | yes | yes |
| ff -40 C | 66.66 | 66.38 | 34.29 | 31.85 | 58.4 | 65.6 | yes | yes |
| ff 27 C | 64.11 | 65.05 | 31.97 | 32.03 | 51.7 | 57.6 | yes | yes |
| ff 85 C | 63.30 | 65.39 | 31.72 | 33.34 | 46.8 | 52.2 | yes | yes |
| sf -40 C | 71.35 | 67.93 | 40.12 | 33.38 | 61.6 | 67.0 | yes | yes |
| sf 27 C | 67.70 | 66.25 | 36.26 | 33.09 | 54.0 | 58.7 | yes | yes |
| sf 85 C | 65.98 | 65.82 | 34.71 | 33.41 | 49.1 | 53.4 | yes | yes |
| fs -40 C | 64.75 | 76.46 | 32.20 | 37.48 | 55.6 | 58.9 | yes | yes |
| fs 27 C | 62.62 | 75.53 | 30.47 | 38.26 | 49.6 | 51.5 | yes | yes |
| fs 85 C | 62.33 | 76.37 | 31.01 | 40.76 | 44.7 | 46.3 | yes | yes |

The prediction puts every point 10 to 20 deg below the 50 deg row, and the
bench agrees (31.85 to 40.76 deg), so the row catches the fault at all 15
points. signoff's faults check, run on a scratch clone at 1502db3 with the
fault's files, found the same least margin, 31.85 deg at ff -40 C. Without
the fault the tool's margin reads 8.8 to 14.0 deg below the bench at ss and fs
(62.33 against 76.37 deg at fs 85 C) and 4.6 to 6.9 deg below at tt, which
stands on the pending list as `jabsizer:predict:pm_apart`. At ff and sf it is
within 3.5 deg.

## Checks of the measuring code

| Figure | Held against | Test |
|---|---|---|
| `pm_deg`, `fc_hz`, `ugf_hz`, `dc_gain_db` | an ideal two-pole amplifier in the loop deck through ngspice, against the margin, crossover, \|A\| = 1 and gain worked by hand from its poles: 68.78 against 68.80 deg, fc 23.303 against 23.305 MHz | `tests/test_loop_bench.py` |
| `pm_deg` | a three-pole loop at -20 deg; two crossings with unequal margins in both orders; no crossing; the phase at 1 Hz just inside and past 5 deg | `tests/test_loop_bench.py` |
| `settle_ns` | a first-order response of tau = 5 ns, tau ln(1000) within 2 %; the slower edge in both orders; a clipped step and a stuck output (no figure); each edge's step just inside and past 3 % | `tests/test_step_op_benches.py` |
| the step deck | an ideal amplifier (a VCVS of gain 1e6) in place of `classab_amp` through ngspice: the step within 0.08 mV of the network's gain, the output within 0.08 mV of its final value through each hold | `tests/test_step_op_benches.py` |
| `iq_total_ma` | the op deck on the schematic at tt, 27 C through ngspice (within 2 % of the `.op`); a record 3 % apart and 2 % just past, both signs (no figure) | `tests/test_step_op_benches.py` |

Missing, garbled or short inputs fail in each test file.
