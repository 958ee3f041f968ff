# Study: how a FET's fingers are written

Every cell netlist gives a FET as one finger's width and a count of fingers.
The kit's FET models (`sky130_fd_pr__nfet_01v8`, `pfet_01v8` and
`pfet_01v8_lvt`) are subcircuits with a `mult` parameter, and their threshold
mismatch term divides by sqrt(l*w*mult). The term is active only when
MC_MM_SWITCH is 1, which the kit's mismatch corners (`tt_mm` and the other
`_mm` corners) set. An `m=` on the instance line multiplies the device's
current but does not set `mult`. A device written with `m=8` alone therefore
draws the mismatch of a single finger. This study measures that and picks
the form that the netlist writer uses.

## What was run

`benches/studies/finger_mismatch.sp` holds six `nfet_01v8` pairs of
W = 1.75 um, L = 1 um fingers, with 2 or 8 fingers a side, each written in
one of three forms:

| Form | Line for one side of 8 fingers |
|---|---|
| `m` | `xma ... w=1.75 l=1 m=8` |
| `mult` | `xma ... w=1.75 l=1 mult=8 m=8` |
| `each` | eight lines `xma_1` to `xma_8`, each `w=1.75 l=1` |

Every source is on vss, every drain at 0.9 V and gate A at 0.75 V. A
behavioural source moves gate B until the two drain currents are equal, so
the pair's input offset is v(gb) - v(ga). The tail source is left out, so
the drain current shows the width that each form really draws. A lone finger
gives the current of one finger. The deck draws 40 mismatch samples
(`mc_source`, one operating point each) in `tt_mm` at 27 C, ngspice-45, one
thread. You run it at commit 6ae3ed1 with:

    mkdir -p build/studies/finger_mismatch && cd build/studies/finger_mismatch
    ngspice -b ../../../benches/studies/finger_mismatch.sp > run.log

The deck seeds with `setseed 11`. A second seed shows how far 40 samples
move the figures:

    mkdir -p build/studies/finger_mismatch_seed23 && cd build/studies/finger_mismatch_seed23
    sed 's/^setseed 11/setseed 23/' ../../../benches/studies/finger_mismatch.sp > deck.sp
    ngspice -b deck.sp > run.log

Note that `set rndseed` inside the `.control` block did not repeat a run
(two runs of a trial deck gave different samples), while `setseed` does.

## Results

Sigma is the sample standard deviation of the offset over the 40 samples.
The current is one side's mean drain current at seed 11, divided by the mean
current of the lone finger (6.142 uA) in the last column. The expected sigma
comes from the model's term for one finger (3.05 mV a device, 4.32 mV a
pair), divided by sqrt(fingers).

| Form | Fingers a side | Sigma, seed 11 | Sigma, seed 23 | Expected sigma | Side current | Fingers drawn |
|---|---|---|---|---|---|---|
| `m` | 2 | 4.509 mV | 4.083 mV | 3.05 mV | 12.28 uA | 2.00 |
| `m` | 8 | 4.003 mV | 5.202 mV | 1.53 mV | 49.29 uA | 8.03 |
| `mult` | 2 | 2.468 mV | 3.508 mV | 3.05 mV | 12.38 uA | 2.02 |
| `mult` | 8 | 1.246 mV | 1.500 mV | 1.53 mV | 49.09 uA | 7.99 |
| `each` | 2 | 3.626 mV | 3.481 mV | 3.05 mV | 12.28 uA | 2.00 |
| `each` | 8 | 1.687 mV | 1.567 mV | 1.53 mV | 49.30 uA | 8.03 |

The ratio of sigma at 2 fingers to sigma at 8 fingers, expected to be 2:

| Form | Seed 11 | Seed 23 |
|---|---|---|
| `m` | 1.13 | 0.78 |
| `mult` | 1.98 | 2.34 |
| `each` | 2.15 | 2.22 |

With `m` alone, sigma stays at a single finger's 4 to 5 mV whatever the
count, so an 8-finger pair reads 2.6 to 3.4 times its expected sigma. Both
`mult` beside `m` and one line a finger follow 1/sqrt(fingers) within the
spread of 40 samples (about 11 % on each sigma). Every form draws the
current of its finger count within 1.2 % at both seeds. In particular `mult=8` with `m=8`
gives 8 fingers' current, not 64 and not 1.

## The form chosen

The netlist writer now gives each FET as one line with `mult=N` beside
`m=N`, for example:

    XMA da ga tail vss sky130_fd_pr__nfet_01v8 L=1 W=1.75 mult=8 m=8

It scales like one line a finger and keeps one line for each device of the
sizing record, under the record's own name. It is also the form that the
kit's xschem symbol of `nfet_01v8` writes for simulation. In the three
models that the cells use, `mult` appears only in the mismatch term, and
MC_MM_SWITCH is 0 outside the `_mm` corners, so outside those corners the
added `mult` changes no term of the models.

## LVS

You check the chosen form at commit 6ae3ed1 with:

    make cells
    make layout
    signoff run signoff/classab_amp.toml --only lvs
    make netlist
    signoff run signoff/classab_amp.toml --only rebuilt

| Check | Cells | Result |
|---|---|---|
| `lvs` | input_pair, load_pair, tpl_nmos, tpl_pmos, tpl_pmos_lvt | PASS, 5 of 5 items |
| `rebuilt` | every file of cells/ | PASS, 7 of 7 items |

One line a finger also passed `lvs` (5 of 5 items) as an uncommitted trial
of the macro at commit ba55d8d, with instances named `XMA_1` to `XMA_8`.

`tests/test_finger_form.py` checks that every FET line carries `mult` equal
to `m` and to the record's fingers, and runs the study deck, asserting that
the `mult` form's sigma ratio lies between 1.5 and 2.7 (about 10 s).

Not covered: the level plan's bench writes its own FET lines with `m=`
alone. It runs only at corners without mismatch, so it is unaffected today,
but a mismatch run of it would need `mult` as well.
