# Run times

Measured on this machine (`nproc`: 8), at commit f52505a, on the layouts and
netlists that `make netlist layout` had just built: five cells (`input_pair`,
`load_pair`, `tpl_nmos`, `tpl_pmos`, `tpl_pmos_lvt`).  Design review B6 asks
for the sign-off run's time on 2 cores: the 2-core column pins the whole run
to two cores with `taskset -c 0,1`.

## `signoff run signoff/classab_amp.toml`

Each check's seconds are those that signoff writes in
build/signoff/classab_amp/report.json; the whole run's wall time and largest
resident memory come from `/usr/bin/time -f "%e s wall, %M KB max RSS"`.
Three runs each; the table gives the middle one.

    /usr/bin/time -f "%e s wall, %M KB max RSS" signoff run signoff/classab_amp.toml
    /usr/bin/time -f "%e s wall, %M KB max RSS" taskset -c 0,1 signoff run signoff/classab_amp.toml

| Check | 8 cores, s | 2 cores, s | What it ran |
|---|---|---|---|
| lock | 0.0 | 0.0 | the project's copy of the locked limits against the lock |
| drc | 3.0 | 3.5 | Magic full rules and the kit's KLayout deck, five cells |
| lvs | 0.6 | 1.8 | Magic extraction and netgen, five cells |
| pex | 0.6 | 1.8 | the extracted netlists, five cells (shares lvs's extraction) |
| spec | 0.0 | 0.0 | no bench yet: six binding rows open, four stretch rows noted |
| rebuilt | 0.0 | 0.0 | cells/*.spice against build/cells/*.spice |
| lef, goals, faults | 0.0 | 0.0 | nothing to judge yet (N/A) |
| whole run, wall | 3.65 | 3.99 | the checks overlap, so this is less than their sum |
| whole run, max RSS | 412 MB | 412 MB | |

## Device tables

Measured at commit 77f6442, each into an empty output folder, so that every
sweep ran.  The 2-core rows pin the whole process to two cores with
`taskset -c 0,1` and run two sweeps at a time (`--jobs 2`); the 8-core rows
run eight.  Wall time and the largest resident memory of any one process
(the Python process, which holds two to eight sweeps' arrays at once; each
ngspice run peaks at about 170 MB) come from
`/usr/bin/time -f "%e s wall, %M KB max RSS"`.  One run each.

    /usr/bin/time -f "%e s wall, %M KB max RSS" taskset -c 0,1 .venv/bin/python -m jabsizer lut --jobs 2 --out DIR
    /usr/bin/time -f "%e s wall, %M KB max RSS" .venv/bin/python -m jabsizer lut --out DIR
    (the same with --coarse)

| Set | Sweeps | 2 cores, s | 8 cores, s | max RSS, 2 cores | max RSS, 8 cores |
|---|---|---|---|---|---|
| full (`make lut`) | 45 | 294 | 76 | 853 MB | 1160 MB |
| coarse (`make lut-coarse`) | 15 | 38 | 12 | 174 MB | 208 MB |

One full sweep (one device type, corner and temperature: 77 devices, 2701 DC
points, 133 noise points) takes 14 s on one core, of which about 5 s is
ngspice reading the kit's models.  An earlier run of the full set on two
cores, at commit b1cfa8d with the same sweeps, took 321 s, and the coarse set
50 s, so allow about 10 % between runs.  The plan's budgets are 10 minutes for
the full set and 2 minutes for the coarse set, both on 2 cores.

The steps that read the full tables, pinned to two cores:

The level plan's row was measured with `/usr/bin/time -f "%e s wall, %M KB
max RSS" taskset -c 2,3 .venv/bin/python -m jabsizer levels
specs/classab_amp.toml --bench --jobs 2` at f1e1a03 (1.08 GB max RSS), and
with `time` on 8 cores at 695374a, whose plan and bench are the same.  The
plan alone takes about 100 s of it, in one Python process.  The sizing and
the operating point were timed with `/usr/bin/time -f "%e s" taskset -c 6,7`
and `--jobs 2` at f6a4beb (before the pair was resized), and with `time` and `--jobs 6` on 8 cores.

| Step | 2 cores, s | 8 cores, s |
|---|---|---|
| `make stack` (tables, then 30 direct sweeps) | 66 | 32 |
| `make lut-check` (30 direct simulations) | not run on 2 cores | 87 |
| `jabsizer levels specs/classab_amp.toml --bench` (the plan, then 30 bench runs) | 321 | 214 |
| the tests on the coarse set, `pytest -q tests/` (at 77f6442, before the noise check) | 46 | 28 |
| `jabsizer size specs/classab_amp.toml` (three resistor runs, then the equations at the 15 points) | 15 | 8 |
| `jabsizer op specs/classab_amp.toml --probe` (the level plan's Ip, 15 `.op` runs, the CM probe at tt, 27 C) | 35 | 29 |

## The CM loop's runs

Measured at 8d5b243 (the same cells at a748f8d), pinned to two cores with
`taskset -c 6,7`, with `/usr/bin/time -f "%e s wall, %M KB max RSS"`.  One
run each.  Each cmstep run writes a `tran.raw` of about 28 MB in its run
folder, so the 15 points take about 420 MB under build/.

| Run | Command | 2 cores, s | max RSS |
|---|---|---|---|
| cmstep at the 15 points | `signoff sim signoff/classab_amp.toml cmstep --schematic -j 2` | 65 | 206 MB |
| the 40-sample row iq_out_mismatch | `signoff sim signoff/classab_amp.toml iq_mismatch --schematic --corner tt -j 2` | 42 | 155 MB |
| the `.op` and both probes at the 15 points | `jabsizer op specs/classab_amp.toml --probe --jobs 2` (the probes alone: 20 s) | 39 | 1.24 GB |
| the sizing, with the CM loop's search over 780 candidates | `jabsizer size specs/classab_amp.toml --jobs 4`, 8 cores, not pinned (at 906e103) | 259 | not measured |

## The start-up runs

Measured at 55b275c, pinned to two cores with `taskset -c 6,7`, with
`/usr/bin/time -f "%e s wall, %M KB max RSS"`.  One run each.  Each powerup
run writes a `tran.raw` of about 33 MB, so the 15 points take about 460 MB
under build/.

| Run | Command | 2 cores, s | max RSS |
|---|---|---|---|
| powerup at the 15 points | `signoff sim signoff/classab_amp.toml powerup --schematic -j 2` | 91 | 219 MB |
| the fault `no_startup` alone | `signoff run signoff/classab_amp.toml --only faults` | 341 | 219 MB |
| the prediction, the disturbance and both ramps at the 15 points | `jabsizer startup specs/classab_amp.toml --jobs 6 --ramp`, 8 cores, not pinned | 113 | not measured |

Run alone, the faults check first runs the whole clean spec (cmstep,
iq_mismatch and powerup) and then powerup on the patched copy, which is why
it takes longer than the two powerup runs.  One powerup run takes about 12 s
on one core.

## The loop, step and op benches

Measured at 07218f9.  Each bench at tt, 27 C was pinned to two cores with
`taskset -c 2,3` and timed with `/usr/bin/time -f "%e s wall"`; the whole
sign-off run and check-predictions were pinned with `taskset -c 0,1` and
timed the same way, with the largest resident memory of the run.  One run
each.  A step run writes a `tran.raw` of about 8 MB.

| Run | Command | 2 cores, s |
|---|---|---|
| loop at tt, 27 C | `signoff sim signoff/classab_amp.toml loop --schematic --corner tt --at temp=27 -j 1` | 1.7 |
| step at tt, 27 C | the same with `step` | 4.8 |
| op at tt, 27 C | the same with `op` | 2.8 |
| the whole sign-off, after the netlists, decks and layouts | `make signoff` (`signoff run signoff/classab_amp.toml`) | 422 (412 MB max RSS) |
| its spec check | cmstep, the 40 mismatch samples, powerup, loop, step and op at the 15 points | 298 |
| its faults check | powerup at the 15 points on the copy without the start-up device | 117 |
| the predictions against the run's values | `make check-predictions` (15 loop runs) | 15 |

The three new benches add about 40 s to the spec check on two cores.

## `.ci/run`

On a clean clone where signoff finds the lock, with an empty HOME, pinned to two cores:

    git clone REPOSITORY CLONE && cd CLONE
    time taskset -c 0,1 env CI=true HOME=$(mktemp -d) bash .ci/run

1086 s wall at commit 2f9d884 (`nproc` printed 2, pinned with `taskset -c
0,1`), ending SIGNOFF OPEN with lock, drc, lvs, pex, rebuilt and faults
passed, the spec rows open and on signoff/pending, and `make
check-predictions` passing 45 of 45 figures.  The 458 tests took 506 s of
it, the spec check 295 s (cmstep, the 40 mismatch samples, powerup, loop,
step and op at the 15 points) and the faults check 186 s (powerup without
the start-up device and loop with the Miller capacitors halved, each at the
15 points).

An earlier run took 943 s wall at commit 209db5c (`nproc` printed 2, pinned with `taskset -c
0,1`), ending SIGNOFF OPEN with lock, drc, lvs, pex, rebuilt and faults
passed and the spec rows open and on signoff/pending.  The 329 tests took
486 s of it, the spec check 261 s (cmstep, the 40 mismatch samples and
powerup at the 15 points) and the faults check 107 s (powerup at the 15
points on the copy without the start-up device).

An earlier run took 561 s wall at commit d19f2c2 (`nproc` printed 2, pinned with `taskset -c
4,5`), ending SIGNOFF OPEN with lock, drc, lvs, pex and rebuilt passed and
the spec rows open and on signoff/pending.  The 269 tests took 384 s of it
and the spec check 118 s, most of that cmstep at the 15 points and the 40
mismatch samples.

An earlier run took 465 s wall at commit a4bf904 (`nproc` printed 2), ending SIGNOFF OPEN with
lock, drc, lvs, pex and rebuilt passed.  The 214 tests took 370 s of it;
those of the sizing and the operating point add about 10 s, one `.op` of
the whole amplifier among them.

At commit f1e1a03 the run took 539 s, the 142 tests 448 s of it.  The tests
of the level plan, new at that commit, make four plans on the coarse tables
and run the bench on the committed plan at all 30 points.  The 66 tests
before them took 68 s.

An earlier run, 170 s wall at commit 6666f31, ended the same way.  Of that, the coarse device tables
took 52 s, the 66 tests 68 s (the direct simulations that check the tables
take most of it), `signoff run` about 10 s, and the venv's install from the
registry most of the rest.  The run at a1bcaa1, before the tables, took
31.8 s.

## Budget

The plan's budget (*jabsizer: architecture*, 10) gives `signoff run` with
its faults 25 minutes on 2 cores; the run at 2f9d884 takes about 8 minutes
of it, the spec check 295 s and the faults check 186 s.  It gives the tables
10 minutes and the tests 10 minutes: the coarse tables that CI builds take
about 1 minute and the tests about 8.5 minutes (506 s at 2f9d884), close to
their share.  The whole `.ci/run`, check-predictions included, takes 1086 s
of CI's 60 minutes.  The benches so far run on the
schematic only: each step that lays out the block measures them on the
extracted netlist and adds their rows here.
