# Review table

One row per finding of *Design review of the plan*. Each row gives the test or
run that must show its fix, and the step of the plan's order of work
(*jabsizer: architecture*, 12) that builds it. An open row stays on the
pending list (*jabsizer: architecture*, 3.4) under its key.

Steps: 1 skeleton, technology, templates, first cells; 2 tables; 3 spec file,
DC level plan, equation sizing, netlist, binding benches and cmstep at
schematic level, predictions; 4 optuna refinement; 5 whole-block layout,
binding rows after extraction; 6 Gm matching and its faults; 7 layout faults
and the guard-ring check; 8 Monticelli comparison; 9 views; 10 bootstrapped
switch; 11 stretch rows.

| Id | Finding | Test or run that covers it | Step | State |
|---|---|---|---|---|
| M1 | DC stack does not fit 1.8 V over temperature | first run: the stack from the device tables at the 15 points, beside direct sweeps and the plan's figures (*The DC level plan*, `make stack`); then the level plan's run at the 15 points and both resistor corners, `make levels` at f6536d8 and again at c11efe4 (*The DC level plan*); tests `test_output_pmos_forced_to_pfet_01v8_is_refused` and `test_budget_too_small_is_refused` (a stack that cannot fit, and a budget too small, are refused and the message names the worst point) | 2 tables; 3 DC level plan | covered |
| O1 / L1 | fine-drop sign reversed, follower unbiased | the sign on `level_shifter` and `cmfb` together (see R3): the level plan's bench at the 30 points, `make levels` at f6536d8, at c11efe4 and again before 6b91d84, dV(G)/dVcm_out from +6.7 to +96 in the last (*The DC level plan*), and again in `test_committed_plan_holds_its_sign_and_error_at_every_point`; I_f > Ip,max - In held by the plan (`test_follower_that_could_cut_off_is_refused`); the whole amplifier: cmstep's 20 mV step on vcm moves the output common mode the same way at the 15 points, or no recovery figure is printed (it printed at every point, `signoff sim ... cmstep --schematic` at 8d5b243, *The common-mode loop*) | 3 level plan (sign); 3 benches at schematic level (vcm step) | covered on the schematic |
| O2 | no bench saw the CM loop | schematic part: `cm_pm_deg` (Tian probe in vctrl) and cmstep at the 15 points, side by side with a second-order loop's overshoot for the measured margin (*The common-mode loop*, runs at 8d5b243); still open: `cmstep` on the extracted netlist and both in the datasheet | 3 cmstep at schematic level; 5 extracted; 9 datasheet | schematic part covered; open, `jabsizer:review:O2` |
| O3 / B2 | 1 GOhm across Cf holds a 250 us time constant | `step` and `op` close a reset switch across each Cf through the ramp and open it at least 1 us before any reading (*Loop, step and op benches*); `test_step_deck_with_an_ideal_amplifier_settles_within_a_tenth_of_the_band` runs the step deck around a VCVS of gain 1e6 in ngspice: the step within 0.08 mV of the network's gain and the output within 0.08 mV of its final value through each hold; `test_op_bench_agrees_with_the_op_on_the_schematic` (tt, 27 C) and the op bench at the 15 points, within 0.003 % of `.op` (`signoff sim ... op --schematic` at 62ed1d2) | 3 binding benches | covered |
| O4 / L2 | iqdev unreadable after extraction, blind to common faults | `iqdev` on the extracted netlist at tt prints; a test with a wrong finger count and one with a railed output print nothing | 3 iqdev bench; 5 extracted netlist | open, `jabsizer:review:O4_L2` |
| O5 / B1 | Gm matching planned where Gm has no effect | gm-match run (2.5 kOhm differential load or open loop, signed IM3 phasor); IM3 floor run on a linear model | 6 Gm matching | open, `jabsizer:review:O5_B1` |
| B3 | tool's unity-gain frequency was GBW | the tool predicts \|A\| = 1 from its poles and zeros and GBW apart, and the loop bench prints `ugf_hz` from T / beta with beta read from the network loaded by the amplifier, and `gbw_hz` beside it; `jabsizer check-predictions` at the 15 points compares gain in V/V: within 25 % at all 45 figures, the unity-gain frequency -8.2 to -22.3 % (`make check-predictions` after `make signoff` at 07218f9, *Predictions against ngspice*); the tolerance just inside and past in both signs in `tests/test_check_predictions.py` | 3 predictions against ngspice | covered on the schematic |
| B4 / L3 | planted faults may not leave their rows | each fault's figure predicted at every point before its entry, and signoff's faults check on every run: `no_startup` (`jabsizer startup`, *Start-up*) and `halved_miller` (`jabsizer faults`: predicted 30.47 to 40.12 deg, measured 31.85 to 40.76 deg against the 50 deg row, caught at all 15 points, *Loop, step and op benches*, at 1d2c0f2); still open: the other faults, with their parts | 3 predictions; 5, 6, 7 fault entries with their parts | partly covered; open, `jabsizer:review:B4_L3` |
| B5 | first-cut input pair missed noise and offset | the pair sized from noise at 85 C with its loads, flicker and the local CM resistors, from offset with the 40-sample margin (aim 1.71 mV) and with Cc at the beta of its own input capacitance: `jabsizer size` at edc3ce2 predicts 13.4 nV/rtHz at 85 C and 1.05 to 1.19 mV sigma (*The equation sizing*, *Predictions of the equation sizing*); still open: the measured noise and offset beside them (no noise or offset bench yet) | 3 equation sizing; 11 noise and offset rows | partly covered; open, `jabsizer:review:B5` |
| L4 | refinement on schematic limits; grids returning their edges | refine run record with measured guard bands; a test with the optimum on a search bound, refused; Wn grid edge an error | 4 refinement; 6 Wn grid | open, `jabsizer:review:L4` |
| L5 | offset and settling could read well on a wrong signal | `test_stuck_output_prints_no_settling`, `test_clipped_step_prints_no_settling` and `test_step_size_within_three_percent` (`tests/test_step_op_benches.py`); the three-pole loop at -20 deg, two crossings in both orders and no crossing (`tests/test_loop_bench.py`); still open: the known 5 mV offset source (no offset bench yet) | 3 benches and their measuring code; 11 offset row | partly covered; open, `jabsizer:review:L5` |
| B6 | sign-off run time on 2 cores not measured | the measured `signoff run` times of this step, written with the run in docs/runtimes.md; each step that adds a bench adds its time there | 1 `signoff run` in CI; then each step that adds a bench | covered |

## Review of the changed plan

Rows R1 to R3 and R5 of *Design review of the plan*, part "Review of the
changed plan".

| Id | Finding | Test or run that covers it | Step | State |
|---|---|---|---|---|
| R1 | the Ip window ignored the CMFB's own static error | the level plan computes the CM error at each point and resistor corner from the CMFB as drawn and refuses a plan past 20 mV: `test_error_just_past_the_budget_at_one_resistor_corner_is_refused` (20.1 mV at one corner refused, 19.9 mV accepted); the plan run, `make levels` at f6536d8, at c11efe4 and again before 6b91d84, worst +7.3 mV (plan) and +11.3 mV (bench) at ss, -40 C, R low in the last; with the CMFB shaped in frequency, `jabsizer levels --bench` at d19f2c2, worst +12.8 mV (plan) and +15.6 mV (bench) at the same point (*The DC level plan*); the whole amplifier's `.op` at the 15 points, output common mode within +6.0 mV of vcm (`jabsizer op` at 989fefe, *Operating point*) | 3 DC level plan | covered |
| R2 | the level plan paired each process corner with its own resistor corner only | every point at both resistor corners in the plan and its bench (`make levels` at f6536d8 and again at c11efe4); `test_plan_that_fits_only_the_matched_resistor_corner_is_refused` | 3 DC level plan | covered |
| R3 | dV(G)/dIp > 0 could not fail | the sign on `level_shifter` and `cmfb` together: dV(G)/dVcm_out at the 30 points of the plan's bench, +20.7 to +31.6 (`jabsizer levels --bench` at d19f2c2, *The DC level plan*); `test_swapped_cmfb_inputs_fail_the_sign_check` applies the deliberate test bug `tests/cases/levels/swapped_cmfb_inputs.patch`, which swaps the CMFB's inputs in both paths (the fast pair's gates and the slow pair's filter), and the check fails on it (-22.7 at tt, 27 C, at e3d54d2) | 3 DC level plan | covered |
| R4 | check-predictions could not find the unity-gain frequency | `jabsizer check-predictions` reads the gain and the current from signoff's spec/values.csv and takes the unity-gain frequency from its own runs of `benches/loop.sp` at the 15 points, in a run folder it names with its commit (build/predictions at 07218f9, *Predictions against ngspice*); a point missing from either file fails (`tests/test_check_predictions.py`) | 3 predictions against ngspice | covered |
| R5 | the start-up patch test passed whatever happened | `no_startup` is a `[[fault]]` with fails = "spec:startup", run by signoff's faults check on every run; its outcome was predicted by `jabsizer startup` from operating points, with criteria fixed before the bench's figures were read (the 0 V state at all 15 points) and the bench missed the row without the device at 11 of them (*Start-up*, runs at 55b275c) | 3 | covered |

## Second review of the plan

Two cases of a second review of the plan, read from the plan and the specification. A case may be wrong, so each
was to be checked by the shortest simulation that would show it.

### Case 1: power-up lock with both outputs at 0 V

The case: at ff, 85 C, the amplifier can power up and stay with both outputs
at 0 V. The input pair is off, the first-stage outputs sit near vdd, and the
output PMOS are off. The CMFB sees the output common mode far below vcm and
cuts Ip to 0, so the output NMOS stay on and hold the outputs at 0 V. A slow
supply ramp gives nothing that would kick it out. Read against the plan
(*jabsizer: architecture*, 2.1 and 3.2), the state is self-consistent. The
reset switches tie the summing nodes to the outputs during the ramp. With the
outputs at 0 V, the pair's gates are at 0 V and the pair stays off. Each link
in the case's chain then holds the next, and nothing in the plan breaks the
loop.

Simulation: none. `classab_amp` is not built, so there is nothing to power
up.

Rule now carried: a start-up circuit that forces first-stage current while
the output common mode is near vss, and lets go once it rises. It is tested
by a power-up bench at all 15 points (five corners x -40, 27, 85 C) with a slow
vdd ramp, the outputs and summing nodes starting at 0 V and the input sources
static. The bench must end with the output common mode at vcm.

Simulation, once `classab_amp` was built: the power-up bench at the 15
points, with the start-up cell and with its pull-downs removed (*Start-up*,
`signoff sim signoff/classab_amp.toml powerup --schematic` at 55b275c). The
case holds. Without the pull-downs the amplifier ends at 0 V at 10 of the 15
points, ff 85 C among them, and at tt -40 C it is still swinging 1 us after
the reset opens. With them it starts at every point, within 12.79 mV of vcm.
The case's chain is not quite the one seen in the runs: the outputs first
follow vdd up, and the CM loop drops them into the 0 V state late in the
ramp.

| Id | Finding | Test or run that covers it | Step | State |
|---|---|---|---|---|
| S1 | the amplifier can power up locked with both outputs at 0 V | the `startup` cell; the row `startup` on the power-up bench, met at the 15 points (12.79 mV at worst, fs 85 C); the fault `no_startup` (`tests/faults/no_startup.patch`, the pull-downs removed), predicted by `jabsizer startup` from operating points and caught by signoff's faults check, the row missed at 11 points; `test_powerup.py` holds the bench's figures to stored waveforms that reach vcm, stay at 0 V or lack a column | 3 | covered on the schematic; the extracted netlist waits for the layout |

### Case 2: the switch's p-well on its source destroys the held sample

The case: the plan puts the bootstrapped switch in an isolated p-well with
its bulk on its source (*jabsizer: architecture*, 9). Sample 0 V and turn the
switch off. When the input then moves to 1.2 V, the well goes with it, and
the well to held n+ junction conducts and pulls the sample up.

Run: `benches/studies/bootswitch_well_hold.sp`, in
build/studies/bootswitch_well_hold, by
`ngspice -b ../../../benches/studies/bootswitch_well_hold.sp > run.log` (tt,
27 C, one `nfet_01v8` W = 10 um, L = 0.15 um, gate at 0 V, ideal 1 pF hold).
The figures and what they mean are in *Study: the sampling switch's p-well
in hold*.

| Figure | Value |
|---|---|
| `droop_well_to_input_mv` (sample 0 V, input to 1.2 V, body on input) | +697.118 mV |
| `droop_well_to_vss_mv` (the same, body on vss) | +0.000362 mV |
| `droop_reverse_mv` (sample 1.2 V, input to 0 V, body on input) | -2.003 mV |

The case holds. The junction, not the channel, charges the hold capacitor
(0.705 pC through the body lead, 0.003 pC through the channel), and a 0 V
sample reads 0.70 V after 1 us. The reverse direction moves the sample by
2.0 mV at the input edge, through the held terminal's capacitance to the
swinging well. With the body on vss, both directions stay below 0.001 mV.

Rule now carried for `bootswitch`: the p-well is on the input only while the
switch tracks, and on vss in hold. It goes to vss before the gate falls, and
back to the input only once the gate is on. A hold test runs both ways
(sample 0 V with the input to 1.2 V, sample 1.2 V with the input to 0 V) at
every corner and temperature, with a droop limit of 0.1 mV over a 1 us hold.
Pending: `jabsizer:review:second_2_switch_well` and
`jabsizer:switch:hold_droop` (bootswitch not built yet).

## First sketch before sizing

Rows F1 to F3 of *Design review of the plan*, part "First sketch before
sizing".

| Id | Finding | Test or run that covers it | Step | State |
|---|---|---|---|---|
| F1 | the CM loop is nearly unstable as first drawn | the CMFB shaped in frequency and compensated by the sizer from its model of the CM loop (*The common-mode loop*); `cm_pm_deg` by the tool's Tian probe at the 15 points, 61.5 to 80.7 deg with one crossing (`jabsizer op --probe` at 8d5b243); cmstep's overshoot, 14.8 % at worst, under the row `cm_overshoot` (`signoff sim ... cmstep --schematic` at 8d5b243), set beside the margin | 3 cmstep at schematic level | covered on the schematic |
| F2 | DC gain has little margin with 0.5 um loads | `jabsizer size` weighs the loads' and output PMOS's length against the gain row plus 6 dB for extraction: at edc3ce2 its worst predicted gain over the 15 points is 53.7 dB at L = 0.5 um and 65.5 dB at 1 um, so 1 um is kept (*The equation sizing*); `test_predictions_against_the_square_law_case` holds the gain equation to a hand-worked case; the loop bench at the 15 points measures 65.74 dB at worst, at fs 85 C (`signoff sim ... loop --schematic` at b29409e, *Loop, step and op benches*) | 3 equation sizing; 3 loop bench | covered on the schematic |
| F3 | a second DC solution with the tail off | the power-up bench shows the state and its way out: without the start-up pull-downs the amplifier ends at 0 V at 10 of 15 points, with them it starts at all 15 (*Start-up*, runs at 55b275c); the transient benches print nothing while a node lies past the supplies or the supply current strays from the `.op`'s; the op bench's current agrees with `.op` within 0.003 % at the 15 points (`signoff sim ... op --schematic` at 62ed1d2) | 3 start-up; 3 op bench | covered on the schematic |

## The measured CM loop

Rows C1 to C6, D1 to D3, D5 and E1 to E3 of *Design review of the plan*, parts "The
measured CM loop", "Review of the CM-loop plan" and "Can the four rules be met
together?".  The runs named are `jabsizer op specs/classab_amp.toml --probe`,
`signoff sim signoff/classab_amp.toml cmstep --schematic` and `signoff sim
signoff/classab_amp.toml iq_mismatch --schematic --corner tt`, each at 8d5b243.

| Id | Finding | Test or run that covers it | Step | State |
|---|---|---|---|---|
| C1 | the CM loop as sized is unstable | the sizer designs the CM loop from its model at every point (`jabsizer/amp/cm_loop.py`); the probe at the 15 points gives 61.5 to 80.7 deg, one crossing each; `test_model_against_the_probe_at_tt_27` holds the model to the probe within 10 deg and 25 % at tt 27 C; the model is further apart at five cold points (`jabsizer:cm_loop:model_apart`) and is not held against the first CMFB (`jabsizer:cm_loop:model_first_cmfb`) | 3 | covered on the schematic; two rows open |
| C2 | the first stage's CM node resonates | 0.2 pF MIM across each local CM resistor, chosen by the sizer; the model holds x's CM impedance with them, and the probe shows one crossing at every point | 3 | covered on the schematic |
| C3 | a second, positive CM loop inside the plant | the model holds the tail's output resistance and Cf with the 1 GOhm paths; the probe starts at 10 kHz, above that loop's corner, and cmstep, a transient with the reset open, settles at every point (0.34 to 1.0 us to 1 %) | 3 | covered on the schematic |
| C4 | CM Miller capacitors broke the output current under mismatch | no capacitor on G; the row `iq_out_mismatch` (40 samples, every sample within 35 %): 11.04 % at worst, with the spread predicted first (3.7 % sigma, measured 3.8 and 3.4 %); the Pelgrom rule on the gates' difference is met at tt 27 C (9.5 mV) but not at ss -40 C (14.9 mV, `jabsizer:cm_loop:fine_drop_sigma`) | 3 | row met on the schematic; rule open |
| C5 | a slow PI CMFB cost area, current and robustness | no node of the CMFB below 1 uA: the least branch is vctrl's diode at Ip over 4.5 (3.1 uA at ff 85 C); the output CM within -1.99 to +4.39 mV in 40 samples (row `iq_out_mismatch_cm`); at power-up no CMFB node moves by more than 0.26 mV after the reading (`cmfb_drift_mv` at the 15 points, *Start-up*, runs at 55b275c) | 3 | covered on the schematic; mismatch at tt 27 C only |
| C6 | an `.op` can return a point no circuit reaches | the transient benches print nothing while a node lies past the supplies by 0.1 V (`test_transient_benches.py`, with a stored `.op` at -0.5 V); the tool's `.op` is rerun from the typical point's nodes on such a branch (`test_op_branch.py`; ff 85 C once put a node past the supplies) | 3 | covered |
| D1 | a 20 mV vcm step measures slewing | the small step is sized in the record so that Ip moves at most 10 % of its range at the strongest point (2.8 mV at 1.59 mS, ff -40 C, in the model of `jabsizer size` at 906e103), checked by `test_small_vcm_step_moves_ip_by_a_tenth_of_its_range_at_most`; cmstep withholds its overshoot when Ip leaves 5 to 95 % (tested at 94 and 96 %); the 20 mV step prints only its recovery | 3 | covered |
| D2 | a row every sample must pass fails on solver artefacts | each sample's point comes from the power-up transient with the reset closed and the `.op` is a cross-check; 14 of 40 samples' `.op` disagreed, and every sample printed | 3 | covered |
| D3 | powerup as worded had no DC path for the summing nodes | the reset stays closed through the ramp and opens at its end; the error is read at the last sample with it closed and 1 us after it opens; the supplies gate applies once vdd is up; the prediction says where the device conducts (all 15 points, borne out by the ramp); the bench and its fault take about 200 s of the CI run on 2 cores (*Start-up*, *Run times*) | 3 | covered |
| D5 | with capacitance on G and a bypass across R, the level shifter's gain moves with frequency | no capacitor on G and no bypass; an `.ac` of `level_shifter` with the output NMOS on G at the 15 points (`jabsizer op --probe` at eb281ef): flat within 0.43 % from 10 Hz to 10 MHz; `test_shifter.py` catches a deliberate test bug that adds 2 pF across R and 0.8 pF on G (35.9 %) | 3 | covered |
| E1 | CM-only capacitors with matched fine-drop devices | not taken: the route chosen puts no capacitor on G | 3 | recorded |
| E2 | the thesis's flat CMFB leaves a large static error | the route chosen keeps its degenerated pair as the fast path and adds the slow path, which holds the static error within 11.8 mV at the 15 points (op at 8d5b243) | 3 | covered |
| E3 | a CMFB shaped in frequency met every rule at the scale checked | the route taken, with sizes from the sizer's model; the 40-sample row is met; start-up, mismatch away from tt 27 C and the crossings are not shown yet | 3 | taken; parts open with other issues |


## The whole-block layout, the sizer's layers, the output NMOS width and the layout's parts

Rows G1 to G5, H1 to H3, J1 to J5 and K1 to K5 of *Design review of the
plan*, parts "Review of the whole-block layout and the sizer's layers",
"Measured at review: the output NMOS width", "Review of the flat-Gm change"
and "Review of the layout in six parts". Only G5 is covered so far. Each open
row stands on the pending list as `jabsizer:review:ID`.

| Id | Finding | Test or run that covers it | Step | State |
|---|---|---|---|---|
| G1 | a fault planted only in the schematic is not seen once the cell has a layout | not built: `halved_miller` and `no_startup` still patch `cells/`, which is right while `classab_amp` has no layout; they move to the record or the layout generator with the resistor and MIM templates, and a test then dry-runs every fault patch with no fuzz | 5 whole-block layout | open |
| G2 | an rc extraction breaks the device finder and the CI budget | not built: no extraction of `classab_amp` yet | 5 | open |
| G3 | the device finder finds the output devices in neither netlist form | not built: no iqdev bench and no device finder yet | 3 benches; 5 | open |
| G4 | `doubled_wn_gm` cannot catch a doubled output NMOS | not built: no Gm-flatness check yet | 6 Gm matching | open |
| G5 | one-way layers contradict the CM loop's proof under mismatch | the package in layers (*The code*): the writers are pure functions of the record below `amp/`, everything that simulates is in `runs/` above it, and the level plan is proved by `runs/levels.py`; `tests/test_layers.py` walks every import, file and function level, and fails on an import against the layer order, a circle, a private name used outside its module, a module of `amp/` that imports the simulator, or a module in no layer; it passes on the tree, and each of these planted in a scratch copy of the package is found | 3 | covered |
| H1 | the output NMOS is a gm/ID first cut, not the flat-Gm width | not built: the flat-Gm prediction and both brute forces | 6 | open |
| H2 | the flattest width depends on the corner and on the first stage | not built: the brute force at three points | 6 | open |
| H3 | the level plan's gate pole reads high | not built: the gate pole by `.ac` beside the formula | 6 | open |
| J1 | the prediction's formula leaves out the CMFB | not built: the prediction with the CMFB's condition | 6 | open |
| J2 | Taylor coefficients at the quiescent point cannot stand for the window | not built: the prediction from large-signal curves over the window | 6 | open |
| J3 | a wider output NMOS breaks the gate-pole bound | not built: the width search over W, L, R and the follower's current | 6 | open |
| J4 | the corner report cannot be produced under the end-of-grid rule | not built: the log grid at ss -40 C and ff 85 C | 6 | open |
| J5 | the two brute forces measured different things | not built: one load and one window in the record for both | 6 | open |
| K1 | a cell of blocks that writes its own sizes holds each size twice | not built: no cell of blocks yet | 5 | open |
| K2 | a pair cell for the level shifters renames the Ip devices | not built: no pair cell yet | 5 | open |
| K3 | a fault that removes a device cannot build once its cell is made of blocks | not built: no cell of blocks yet | 5 | open |
| K4 | Magic's extraction makes transients about 9 times slower | not built: no signed-off netlist with merged fingers yet | 5 | open |
| K5 | routes the sizer does not see | not built: no route estimate given to the sizer yet | 5 | open |
