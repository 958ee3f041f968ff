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

## `.ci/run`

On a clean clone where signoff finds the lock, with an empty HOME, pinned to two cores:

    git clone REPOSITORY CLONE && cd CLONE
    time taskset -c 0,1 env CI=true HOME=$(mktemp -d) bash .ci/run

31.8 s wall at commit a1bcaa1 (`nproc` printed 2), ending SIGNOFF OPEN with
lock, drc, lvs, pex and rebuilt passed.  Most of it is the venv's install
from the registry; the tests took 1.9 s and `signoff run` about 4 s.

## Budget

The plan's budget (*jabsizer: architecture*, 10) gives `signoff run` with
its faults 25 minutes on 2 cores; today's run takes 4 s of it.  No bench and
no fault runs yet: each step that adds one measures it on the extracted
netlist and adds its row here.
