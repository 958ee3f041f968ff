# The code

This page is for you when you change jabsizer itself. It says where each
block of the sizer lives, in which order `jabsizer size` calls them, and which
module to open for a given figure.

## Layers

The package is built in layers. A module imports modules of its own layer or
of a lower one, never of a higher one, and no two modules import each other,
directly or round a circle. Imports inside functions count the same as those
at the top of a file. A name with a leading underscore is used only in its
own module. `tests/test_layers.py` walks every import of the package and fails
on any of these, and also on a module that lies in no layer.

| Layer, lowest first | Modules | What they do |
|---|---|---|
| ground | `tomlfile`, `kit/`, `spec`, `record`, `lut`, `resistors`, `ngspice`, `decks` | the spec file and the sizing record (one schema), the kit, the device tables and the poly resistor tables, the ngspice runner and the jinja2 rendering |
| writers and measure | `netlist`, `benches`, `measure/` | the record in, cells and bench decks out; figures from waveforms and sweeps |
| amp | `amp/` | the sizer's equations, a module a block; no simulator |
| runs | `runs/` | everything that simulates a design |
| layout and views | `layout/`, `views/` | the layout generator and the pictures of the docs |
| cli | `cli`, `__main__` | the command line |

The writers only write: cells and bench decks from the record and the spec
file, and a patched copy of the cells for a fault. `measure/` imports neither
the sizer nor the runs, so a figure is computed the same way whoever asks for
it.
No module of `amp/` imports `ngspice` or `decks`. Where a block's choice needs
a simulation, the block returns its candidates and a module of `runs/` proves
them: the level plan is proved by the level_shifter and cmfb bench in
`runs/levels.py`, for example.

## The blocks of the sizer

| Module | Block | Takes | Returns |
|---|---|---|---|
| `amp/devices.py` | a device biased at a point | the tables, the finger widths, a corner and a temperature | VGS at a current, gm, gds, gmb and the capacitances of a whole device, a diode's VGS, the bias diode's VGS; the fingers for a gm/ID; a square MIM's side and a resistor's length |
| `amp/levels.py` | the DC level plan | the spec, the tables, the resistor tables | the output stage's first cut, the level shifter, the CMFB's DC part, the plan at the 15 points and both resistor corners; the loop crossover from the settling row; the follower's bias at a point |
| `amp/input_stage.py` | the input stage | the spec, the tables, the level plan | the pair, its loads and tail, the local CM resistors, the Miller capacitor and the nulling resistor; the noise and offset predictions |
| `amp/cm_loop.py` | the CM loop | the spec, the tables, the level plan, the design so far | the model of the CM loop, its compensation chosen at every point, the CM sense capacitors |
| `amp/startup.py` | start-up | the spec, the tables, the level plan | the detector, its resistor and the pull-downs |
| `amp/response.py` | poles and zeros | a gain, poles and zeros | the open-loop response, its unity-gain frequency, the loop's crossover and margin |
| `amp/sizer.py` | the whole amplifier | the spec, the tables, the level plan, the resistor tables | every block in turn, the predictions at every point, the sized record and the predictions table |

A block takes the spec and the record's earlier steps and returns its own
sizes. It calls the public functions of an earlier block, never its private
names.

## What `jabsizer levels` and `jabsizer size` call

`jabsizer levels` measures the poly resistors (`resistors.measure`, with the
kinds of `levels.RESISTORS`) and calls `levels.choose`, which sizes each
candidate plan and keeps the least current that meets every point. With
`--bench` it writes the plan into a copy of the record and runs
`runs/levels.py` at every point and both resistor corners. With `--write` it
writes the plan into the record.

`jabsizer size` reads the plan from the record, measures the resistors again
and calls `sizer.size`, which calls, in this order:

1. `input_stage.choose_pair`: the least tail current, then the least pair
   area, that meets the noise aim, the offset aim and the tail's headroom.
2. `input_stage.biased` at tt 27 C, then `input_stage.rcm_for` and
   `input_stage.miller_capacitance` for the crossover of `levels.crossover_hz`.
3. `cm_loop.sense_capacitance`, against the CMFB's fast pair at tt 27 C.
4. `startup.size`, the detector held low at vcm at every point.
5. `sizer.evaluate` of a trial design at tt 27 C, then
   `input_stage.nulling_resistor` on its second pole.
6. `sizer.evaluate` at every point with both lengths of the loads and output
   PMOS, against the gain row; a length other than the plan's is refused.
7. `sizer.evaluate` at every point: the predictions.
8. `cm_loop.choose`: the CM loop's compensation from its model.

`sizer.sized_record` then puts the sizes into the record, and `--write`
writes it and `designs/classab_amp.predictions.csv` beside it.

## Where a figure comes from

| Figure | Module |
|---|---|
| predicted gain, \|A\| = 1, GBW, crossover, phase margin, current | `amp/sizer.py` (`evaluate`), with `amp/response.py` |
| predicted noise and offset sigma | `amp/input_stage.py` |
| the level plan's stack, fine drop, Ip and CM error | `amp/levels.py` |
| the CM loop's model margin and overshoot, the fine drop's sigma | `amp/cm_loop.py` |
| `dc_gain_db`, `pm_deg`, `fc_hz`, `ugf_hz`, `gbw_hz` of the loop bench | `measure/loop.py` |
| `settle_ns`, `step_v`, `iq_total_ma`, `cm_overshoot_pct`, `iq_out_mm_pct`, `startup_mv` of the transient benches | `measure/transient.py` |
| the gates every bench shares (supplies, output CM budget) | `measure/gates.py` |
| saturation margins of an operating point | `measure/oppoint.py` |
| the operating point at the 15 points | `runs/op.py` |
| `cm_pm_deg` and the differential margin of the Tian probes | `runs/probes.py` |
| the level shifter's gain from 10 Hz to 10 MHz | `runs/shifter.py` |
| the level plan against its bench | `runs/levels.py` |
| the start-up prediction | `runs/startup.py` |
| `halved_miller`'s predicted and measured margin | `runs/faults.py` |
| predictions against signoff's figures | `runs/predictions.py` |
| the output stage's DC stack | `runs/stack.py` |
| the poly resistors at their corners | `resistors.py` |
| device tables | `lut.py` |

`jabsizer post BENCH` (`measure/post.py`) is what signoff's configuration
calls after each bench. `runs/benches.py` runs the same decks directly, and
`runs/loop.py` runs the loop deck at every point for check-predictions and
the faults.
