# jabsizer

jabsizer is a Python 3.11 sizing tool for class-AB operational amplifiers on
the SKY130 process's 1.8 V devices: a specification in, a sized, laid-out and
signed-off block out.  It is proven on one amplifier, `classab_amp`: fully
differential, two stages, a common-source class-AB output whose NMOS is driven
through a source-follower level shifter with a CMFB fine drop, the output NMOS
sized for flat Gm.  A Monticelli-biased version is its comparison and a
bootstrapped sampling switch its neighbour.

Today it builds its own device tables from ngspice sweeps of the kit's models
(gm/ID, gds, capacitances and noise of `nfet_01v8`, `pfet_01v8` and
`pfet_01v8_lvt` at five corners and three temperatures; see *Device tables*
in docs/).  It reads the chip's spec file (`specs/classab_amp.toml`), and
from the tables it makes the DC level plan: the level shifter and CMFB whose
fine drop covers the output stage's stack at the 15 points and both resistor
corners, written into the sizing record and drawn as the `level_shifter` and
`cmfb` schematics (*The DC level plan*).  It then sizes every other block by
equations (*The equation sizing*), writes the whole `classab_amp` schematic
from the sizing record, predicts its gain, unity-gain frequency, phase
margin, current, noise and offset at every point (*Predictions of the
equation sizing*), and runs its operating point at the 15 points
(*Operating point*).  The CMFB is shaped in frequency, a fast degenerated
pair beside a slow filtered pair, and the sizer chooses its compensation from
a model of the common-mode loop (*The common-mode loop*).  The loop keeps
61.5 deg of margin or more at the 15 points in `jabsizer op --probe` at
e3d54d2.  It holds its own
SKY130 technology for laygo2 (`jabsizer/layout/tech/`), its own device, tap
and guard-ring templates, and the amplifier's first central cells drawn from
the sizing record: `input_pair` and `load_pair`, each in common centroid
with dummies and a guard ring, and a test cell of each device template
(`designs/templates.toml`).  docs/cells.md shows them with their
figures.  Everything else of the plan stands open on `signoff/pending`.

## What it needs

- `signoff`, the project's tested sign-off: `signoff run signoff/classab_amp.toml`
  judges the lock, DRC, LVS, extraction and the specification's rows.  Only a
  run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means
  that all that failed is on `signoff/pending`.
- ngspice, Magic, Netgen and KLayout on PATH, and the SKY130A kit under
  `PDK_ROOT`.
- Python 3.11 and the package registry: the set-up makes a venv in `.venv`
  with the packages of `pyproject.toml` (numpy, scipy, optuna, jinja2, pytest,
  laygo2, matplotlib and pyyaml, which laygo2 imports without declaring them,
  and klayout).  Every package the plan names is served; none stands in for
  another.

## Two commands

    make demo    # set up, then the main job on the embedded default record:
                 # every layout and netlist from source, and `signoff run`
    make test    # set up, build the coarse device tables, then the tests

`.ci/run` calls `make test`, `make signoff` and `make check-predictions`, and prints `signoff/pending`.

## Steps

| Target | What it does |
|---|---|
| `make setup` | the venv, from the registry |
| `make lut` | the device tables on the full grid into `build/lut/full/` (`LUT_JOBS=N` runs N ngspice at a time) |
| `make lut-coarse` | the same on the coarse grid that the tests read |
| `make lut-check` | the full tables against direct simulations of the same devices |
| `make stack` | the output stage's DC stack at the 15 points, from the tables and from direct sweeps |
| `make levels` | the DC level plan from the spec file and the full tables, its bench at every point, and the plan written into the sizing record |
| `make size` | the equation sizing of every block from the spec file, the tables and the level plan: the sizing record, its predictions table (`designs/classab_amp.predictions.csv`), the schematics and `docs/sizing-predictions.md` |
| `make op` | the sized amplifier's operating point at the 15 points, with its CM and differential loops' margins and the level shifter's gain at each |
| `make startup` | the start-up prediction at the 15 points from operating points with and without the start-up device, and the device's disturbance of the running amplifier (`jabsizer startup --ramp` adds the power-up bench beside it) |
| `make bench-decks` | the decks that signoff runs (`cmstep`, `iq_mismatch`, `powerup`, `step`, `op`, `loop`), written from the record and the spec file into `build/benches/` |
| `make benches` | the same into `benches/`, the committed copies (signoff's `[[rebuilt]]` holds the two equal) |
| `make check-predictions` | the predicted gain, unity-gain frequency and quiescent current against the last signoff run's figures and the tool's own loop runs at the 15 points; fails a figure more than 25 % off that is not on `signoff/pending` (`PAGE=docs/predictions.md` also writes the page) |
| `make faults` | the fault `halved_miller`'s phase margin predicted at the 15 points from the full tables, beside the loop bench on a copy of the cells with the fault's patch |
| `make gmid-plot` | `docs/img/gmid.png`, gm/ID against ID/W at L = 0.5 um |
| `make netlist` | the schematic of every cell of the records into `build/cells/` (jinja2 writer) |
| `make cells` | the same into `cells/`, the committed copies (signoff's `[[rebuilt]]` holds the two equal) |
| `make layout` | every cell of the records to `build/gds/` (laygo2, exported with klayout.db) |
| `make images` | `docs/img/*.png`, a KLayout picture of each cell with its units' letters |
| `make signoff` | `netlist`, `bench-decks`, `layout`, then `signoff run signoff/classab_amp.toml` |

## Where things are

    jabsizer/        in layers (docs/code.md): spec.py record.py kit/ lut.py resistors.py ngspice.py decks.py;
                     netlist.py and benches.py (cells and bench decks from the record), measure/ (figures);
                     amp/ (the sizer's blocks: devices, levels, input_stage, cm_loop, startup, sizer);
                     runs/ (all that simulates a design); layout/ and views/; cli.py; spice/ (templates)
    specs/           the chip's spec file
    designs/         sizing records
    cells/           schematics, generated from designs/ and committed
    signoff/         classab_amp.toml, the locked classab_amp.limits.toml, pending
    tests/           pytest; cases/ own inputs (records, stand-ins for ngspice, test-bug patches); faults/ signoff's fault patches
    docs/            the code's layers, device tables, DC level plan, equation sizing, predictions, operating point,
                     CM loop, start-up, loop, step and op benches, cells, review table, run times,
                     studies, pictures
    benches/         ngspice decks: cmstep, iq_mismatch, powerup, step, op and loop (written by
                     make benches) and studies/
