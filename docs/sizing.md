# The equation sizing

`make size` (or `python -m jabsizer size specs/classab_amp.toml --write
--predictions docs/sizing-predictions.md`) sizes every block of `classab_amp` from
the spec file, the full device tables and the level plan that `make levels`
left in the sizing record. It rewrites `designs/classab_amp.toml` whole,
keeping the level plan as its last table, and `make cells` then writes the
schematics. The sizing reads only the tables and three short ngspice runs of
the poly resistors. The run below took 3 min 56 s.

## How each block is sized

| Block | Sized from |
|---|---|
| input pair | The least tail current, then the least area, whose noise at 1 MHz and 85 C (pair, loads and the local CM resistors, thermal and flicker from the tables) is within 90 % of the noise row at every corner, whose offset sigma (the kit's threshold mismatch of the pair and its loads, by Pelgrom) is within the offset row less the spread of a 40-sample estimate (1.71 mV), and whose tail keeps 50 mV past its VDSAT at every point. |
| loads | The output PMOS of the level plan, mirrored: the load's fingers give the planned output current at tt, 27 C with the output at vcm. |
| local CM resistors | Five times the first stage's own output resistance, so they take about a sixth of the first stage's gain. |
| Miller capacitor | Cc = beta gm1 / (2 pi fc), with fc = 40 MHz from the settling row and beta taken with the pair's own input capacitance. |
| nulling resistor | Its zero on the second pole at tt, 27 C. |
| CM sense capacitors | Twice the gate capacitance of the CMFB's fast pair, across each sense resistor, so the sense divider has no pole of its own. |
| CM loop's compensation | The fast pair's degeneration, the slow pair's filter and the capacitors across the local CM resistors, from a linear model of the CM loop at the 15 points (see below). |
| start-up | A detector whose gate is the sensed common mode and whose drain has a 5 uA pull-up; at vcm it sinks three times that at every point, so the pull-downs on the first-stage outputs stay off. |
| loads' and output PMOS's length | The least length whose worst predicted gain over the 15 points is the gain row plus 6 dB for extraction. It must be the level plan's length, otherwise the sizing stops and asks you to rerun the plan. |

The output stage, the level shifters and the CMFB's devices are the level
plan's (*The DC level plan*).

## The sized amplifier

Run: `jabsizer size specs/classab_amp.toml --design <a copy of the sizing
record> --jobs 3` at d19f2c2. The sizes it printed equal those of the sizing
record.

| Block | Part | Size |
|---|---|---|
| bias | MB diode | nfet_01v8 L 1 um, 8 fingers |
| input_stage | pair, each side | nfet_01v8 L 1 um, 60 fingers |
| input_stage | loads, each side | pfet_01v8_lvt L 1 um, 32 fingers |
| input_stage | tail | nfet_01v8 L 1 um, 36 fingers |
| input_stage | local CM resistors | res_xhigh_po 410 kOhm (0.69 x 129.97 um) |
| output_stage | PMOS | pfet_01v8_lvt L 1 um, 69 fingers |
| output_stage | NMOS | nfet_01v8 L 0.5 um, 7 fingers |
| level_shifter | follower, I_f, R, Ip, In | 10 fingers, 60 uA, 20 kOhm, 0 to 45 uA, 5 uA |
| cmfb | fast pair's two tails and slow pair's tail | 5 uA each and 30 uA |
| compensation | Miller capacitor | cap_mim_m3_1 548 fF (16.41 um square) |
| compensation | nulling resistor | res_high_po 3.53 kOhm (1.41 x 14.12 um) |
| compensation | CM sense capacitors | cap_mim_m3_1 156 fF (8.69 um square) |
| startup | detector, pull-downs, resistor | 2 and 1 fingers L 1 um, res_xhigh_po 360 kOhm |

Noise sets the pair. The figures of this paragraph are from the sizing run
at edc3ce2, which chose the same pair. At 85 C its noise at 1 MHz falls from about 22 to
14 nV/rtHz as the pair grows from 16 to 64 fingers at the same current, so
flicker noise is a large part of it. The sizing takes each tail's current at
the tail's own VDS, about 7 % below its mirror ratio. With an 80 uA tail
(32 units) no pair of the list reaches the aim of 13.5 nV/rtHz: 64 fingers
give 14.5 at L = 0.5 um and 13.6 at 1 um. With a 90 uA tail (36 units),
60 fingers at L = 1 um give 13.4, and that is the pair chosen.

| Block | Current at tt, 27 C (uA) |
|---|---|
| input pair tail | 83.6 |
| output stages, both sides | 188.8 |
| level shifters, both sides | 130.0 |
| CMFB | 40.0 |
| start-up detector | 5.0 |
| bias reference | 20.0 |

That is 0.467 mA predicted against the 1.5 mA row. The worst predicted gain
over the 15 points is 53.7 dB with the loads and output PMOS at L = 0.5 um
and 65.5 dB at 1 um, so 1 um stays. The predictions at every point are in
*Predictions of the equation sizing*, which `make size` writes with the table
`designs/classab_amp.predictions.csv` beside the record. The run above
printed the same figures as that page. *Predictions against ngspice* sets the
gain, unity-gain frequency and current beside the benches' figures.

## The CM loop's compensation

The sizer chooses the CMFB's compensation from a linear model of the CM loop
at each of the 15 points. Of the candidates, it takes the least MIM area that
gives one crossing, at least 60 deg of margin and at most 8 % overshoot on a
small vcm step at every point, and among those the greatest least margin.
The design of the loop, its model against the probe and its figures at every
point are in [*The common-mode loop*](cm-loop.md).

From the same run:

| Part | Size |
|---|---|
| fast pair's degeneration | res_xhigh_po 130 kOhm (0.69 x 41.21 um) |
| slow pair's filter resistors | res_xhigh_po 2 MOhm each (0.69 x 634 um) |
| slow pair's filter capacitor | cap_mim_m3_1 2 pF (31.47 um square) |
| across each local CM resistor | cap_mim_m3_1 0.2 pF (9.85 um square) |
| cmstep's small vcm step | 2.8 mV |

The run tried 780 candidates. The model's least margin is 60.9 deg and its
greatest overshoot 7.3 %, both at ff, 85 C. The run also reported one miss.
The output NMOS gates' difference between the sides has a predicted sigma of
14.9 mV at ss, -40 C, past the 10 mV asked, and no compensation can mend it.
The predicted sigma of one side's output-stage current at tt, 27 C is 3.7 %.

## The schematic

`make cells` writes one subcircuit a file into `cells/`. Every device is a
kit device (FETs, `res_high_po`, `res_xhigh_po`, `cap_mim_m3_1`), and no own
subcircuit carries `m=`: the level shifter and output stage are instanced
once a side.

| Cell | Ports |
|---|---|
| classab_amp | inp inn outp outn vcm ibias vdd vss |
| bias | ibias vss |
| input_stage | inp inn xp xn vbn vdd vss |
| level_shifter | in g vctrl vbn vdd vss |
| output_stage | x g out vdd vss |
| cmfb | outp outn vcm vctrl cm vbn vdd vss |
| compensation | xp xn outp outn cm vss |
| startup | cm xp xn vdd vss |

`cells/classab_amp.spice` includes every block's file by a relative
`.include`, so you include only the top file in a bench. `input_stage`
instances the laid-out `input_pair` and `load_pair`.
