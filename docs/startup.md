# Start-up

`classab_amp` has a second DC state with every node near 0 V. The input pair
is off, the first-stage outputs xp and xn sit near vdd, and the output PMOS
are off. The CMFB sees the output common mode far below vcm and cuts Ip to
0, so the level shifters hold the output NMOS on and they keep the outputs
at 0 V. The `startup` cell breaks that state.

| Device | Role | Size |
|---|---|---|
| XMD | detector, gate on the sensed common mode `cm`, drain on `on` | 2 fingers, W 1.75 um, L 1 um |
| XRU | pull-up from vdd to `on` | res_xhigh_po, 360 kOhm |
| XMSP, XMSN | pull-downs on xp and xn, gates on `on` | 1 finger each, W 1.75 um, L 1 um |

While the output common mode sits at vcm, the detector sinks more than the
pull-up's 5 uA and holds `on` within a few tens of mV of ground, so the
pull-downs are off. When the common mode falls below the detector's
threshold, `on` rises to vdd and each pull-down sinks a few hundred uA from
its first-stage output. The output PMOS then turn on and lift the outputs,
and the summing nodes follow them through the reset switches, which turns
the pair on.

## The power-up bench

`benches/powerup.sp` is written by `make benches` on the shared transient
conditions. vdd and the bias current ramp from 0 over 100 us, while vcm and
both inputs hold 0.9 V from the start. The outputs and the summing nodes start
at 0 V (`.ic`, without `uic`). The reset switches across Cf stay closed
through the ramp and open at 100 us, because without a DC path the summing
nodes float near 0.16 V whether or not the start-up device is there. The
record runs to 140 us, five time constants of the CMFB's filter past the
reset. `jabsizer post powerup` reads the run and prints:

| Figure | Meaning |
|---|---|
| `cm_closed_mv` | output common mode less vcm at the last sample with the reset closed (the end of the ramp) |
| `cm_open_mv` | the same, 1 us after the reset opens |
| `startup_mv` | the larger magnitude of the two, judged by the row `startup` (at most 50 mV) |
| `cm_final_mv` | the mean over the last 2.5 us of the record |
| `cmfb_drift_mv` | the largest swing of any CMFB node from 1 us after the reset opens to the end |
| `startup_us` | the time from which the output common mode stays within 20 mV of vcm to the end; not printed if it ends outside |
| `supply_vs_op_pct` | the supply current over the last 2.5 us against the `.op`'s; not printed if the `.op` is not physical |

The nodes-inside-the-supplies gate applies only once vdd has reached its
value, since the static 0.9 V sources sit above vdd early in the ramp. The
supply current is printed, not gated, because a lock is exactly a supply
current far from the `.op`'s. A run that stays at 0 V therefore prints its
figures, and the row fails on them.

Your run at the 15 points is:

    signoff sim signoff/classab_amp.toml powerup --schematic -j 3

## Results

Runs: `signoff sim signoff/classab_amp.toml powerup --schematic -j 3` at
55b275c, and the same on a copy of 55b275c with the deliberate test bug
`tests/faults/no_startup.patch` applied, which removes XMSP and XMSN. Figures
in mV except `startup_us`.

| Point | `cm_closed_mv` | `cm_open_mv` | `startup_mv` | `startup_us` | `cmfb_drift_mv` | `startup_mv` without the device |
|---|---|---|---|---|---|---|
| tt -40 C | +1.67 | +7.05 | 7.05 | 89.4 | 0.10 | 899.8 |
| tt 27 C | -3.92 | +1.40 | 3.92 | 83.6 | 0.10 | 899.9 |
| tt 85 C | -9.14 | -3.86 | 9.14 | 78.0 | 0.11 | 899.9 |
| ss -40 C | +2.12 | +8.55 | 8.55 | 91.7 | 0.25 | 8.5 |
| ss 27 C | -2.80 | +3.61 | 3.61 | 86.0 | 0.25 | 896.0 |
| ss 85 C | -7.40 | -1.04 | 7.40 | 80.3 | 0.26 | 899.9 |
| ff -40 C | +0.96 | +5.39 | 5.39 | 90.7 | 0.03 | 899.4 |
| ff 27 C | -5.59 | -1.21 | 5.59 | 81.9 | 0.03 | 899.9 |
| ff 85 C | -11.68 | -7.30 | 11.68 | 76.6 | 0.04 | 899.7 |
| sf -40 C | +7.24 | +11.72 | 11.72 | 97.4 | 0.04 | 11.7 |
| sf 27 C | +1.06 | +5.74 | 5.74 | 90.8 | 0.04 | 899.8 |
| sf 85 C | -4.56 | +0.06 | 4.56 | 84.4 | 0.04 | 899.9 |
| fs -40 C | -2.58 | +3.47 | 3.47 | 86.4 | 0.23 | 3.5 |
| fs 27 C | -7.91 | -1.90 | 7.91 | 79.9 | 0.23 | 899.7 |
| fs 85 C | -12.79 | -6.81 | 12.79 | 73.4 | 0.24 | 12.8 |

With the device the row is met at every point, at worst 12.79 mV at fs
85 C. The closed and open errors differ by about 5 mV at every point, which
is the reset's 1 MOhm path loading the summing nodes. No CMFB node moves by
more than 0.26 mV after the reading, so the slowest node, the CMFB's filter
(2 R C, 8 us), has reached its level before the reset opens.

Without the device, 11 of the 15 points miss the row. Ten end locked at
0 V. At tt -40 C the outputs are still swinging 1 us after the reset opens
(-310 mV closed, +900 mV open) and settle 20 mV low by the end. The amplifier
starts without help at ss, sf and fs -40 C and at fs 85 C. signoff's faults
check runs the same patch as the fault `no_startup` and reads it as caught
(`signoff run signoff/classab_amp.toml --only faults` at 3ab4c66).

### How the amplifier comes up

The amplifier does not sit at 0 V through the ramp. From about vdd = 0.6 V
the outputs track vdd with the output PMOS on. Once vdd passes 1.26 to
1.57 V, the CM loop pulls the outputs down from the rail and overshoots into
the 0 V state. With the device in place, the pull-downs then conduct for 2 to
10 us and the output common mode recovers. At ss -40 C the pull-downs are
above 1 % of the first stage's bias from 36.5 us to 90.7 us.

## Prediction

The prediction comes from operating points alone, of the amplifier with
the reset closed, on the product's cells and on a copy without the
pull-downs (`jabsizer startup`). It was written alongside the bench, and its
two criteria below were fixed before the bench's figures at the 15 points
were read and not changed after.

- **held**: the outputs are held at 0 V by sources, which gives the
  pull-downs' current and the output PMOS's current with the amplifier in
  the 0 V state;
- **from 0 V**: the outputs are free, and the `.op` starts with the outputs,
  `cm` and the summing nodes at 0 V and xp, xn at vdd. The amplifier is
  predicted to stay off without the device where this `.op` ends more than
  50 mV from vcm;
- **running**: the normal operating point, used for the disturbance below.

The device is predicted to conduct where its held current exceeds 1 % of
the first stage's bias per side (half the tail current).

Run: `jabsizer startup specs/classab_amp.toml --jobs 6 --ramp` at 55b275c.
The ramp columns come from the same power-up deck, run directly by the tool
with the pull-downs' and the tail's currents saved.

| Point | From 0 V without the device, mV | Held pull-down, uA (% of bias) | Held output PMOS without / with the device, uA | Stays off: predicted, measured | Conducts: predicted, measured | Pull-down peak in the ramp, uA (% of bias) |
|---|---|---|---|---|---|---|
| tt -40 C | -900.0 | 271.1 (661 %) | 0.00001 / 623.6 | yes, yes | yes, yes | 190.4 (464 %) |
| tt 27 C | -900.0 | 217.3 (520 %) | 0.0025 / 503.1 | yes, yes | yes, yes | 127.8 (306 %) |
| tt 85 C | -478.9 | 183.9 (435 %) | 0.070 / 429.2 | yes, yes | yes, yes | 90.9 (215 %) |
| ss -40 C | -900.0 | 250.8 (616 %) | 0.000003 / 575.2 | yes, no | yes, yes | 181.5 (446 %) |
| ss 27 C | -900.0 | 201.5 (485 %) | 0.00027 / 464.9 | yes, yes | yes, yes | 123.8 (298 %) |
| ss 85 C | -900.0 | 170.9 (407 %) | 0.011 / 397.0 | yes, yes | yes, yes | 88.5 (211 %) |
| ff -40 C | -472.2 | 291.6 (706 %) | 0.00012 / 672.7 | yes, yes | yes, yes | 225.6 (546 %) |
| ff 27 C | -900.0 | 233.5 (555 %) | 0.023 / 542.9 | yes, yes | yes, yes | 131.6 (313 %) |
| ff 85 C | -899.7 | 197.2 (464 %) | 0.40 / 463.9 | yes, yes | yes, yes | 93.1 (219 %) |
| sf -40 C | -900.0 | 276.7 (665 %) | 0.000003 / 631.5 | yes, no | yes, yes | 249.6 (600 %) |
| sf 27 C | -900.0 | 223.0 (527 %) | 0.00012 / 511.7 | yes, yes | yes, yes | 169.9 (401 %) |
| sf 85 C | -900.0 | 189.4 (443 %) | 0.0047 / 437.3 | yes, yes | yes, yes | 110.9 (259 %) |
| fs -40 C | -900.0 | 260.9 (646 %) | 0.00086 / 604.8 | yes, no | yes, yes | 159.3 (395 %) |
| fs 27 C | -899.8 | 209.0 (507 %) | 0.098 / 489.4 | yes, yes | yes, yes | 102.8 (249 %) |
| fs 85 C | -429.1 | 176.8 (423 %) | 1.2 / 420.7 | yes, no | yes, yes | 71.5 (171 %) |

The 0 V state exists at all 15 points, and the device conducts whenever the
outputs sit at 0 V, so both were predicted at every point. The ramp bore
out the device's conduction at all 15. It bore out the lock at 11. At the
four other points the ramp never ends in the 0 V state, so an operating
point predicts where the lock exists but not whether a ramp falls into
it. That gap is listed as `jabsizer:startup:lock_prediction`. At three
points (tt 85 C, ff -40 C, fs 85 C) the from-0-V `.op` ends near 0.45 V
with the pair barely on, which is still a state that holds the outputs far
from vcm.

A trial with the earlier CMFB saw the pull-downs never conduct at ff 85 C
and tt 27 C with the reset closed. With the CMFB shaped in frequency they
conduct at both, because the CM loop now overshoots into the 0 V state
late in the ramp.

## Disturbance of the running amplifier

At vcm the pull-downs carry at most 8.3 pA, 1.9e-5 % of the first stage's
bias per side (sf 85 C), against a limit of 1 %. At tt 27 C the running
point with and without the device differs by less than ngspice's printed
resolution: 2.8e-11 mV in the differential output (limit 0.1 mV) and
0.0000 % in each output NMOS current (limit 0.1 %). `jabsizer startup`
exits non-zero when any of the three limits is missed. The row
`iq_out_mismatch` is run on the cells with the device in place.

## Simulation notes

The power-up deck limits ngspice's step to 5 ns. With 20 ns, the run
without the device at tt -40 C broke down numerically 11.5 us after the
reset opened. The node `on` went to 11 MV and `cm` to -37 kV, and the post
step printed nothing because of the supplies gate. With 5 ns the same point
runs cleanly. In runs of the uncommitted deck at 20 ns, the product's
figures at the 15 points agreed with those at 5 ns within 0.01 mV.

Without the device, the tool's running `.op` from vcm lands in the 0 V
state or near 0.45 V at 10 of 15 points. It is rerun from the nodes of the
circuit with the device at the same point, and every rerun reached the
running point.

Not shown yet: the bench on the extracted netlist (the block has no
layout), and the crossed corners.
