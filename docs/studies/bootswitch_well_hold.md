# Study: the sampling switch's p-well in hold

Case 2 of the second review of the plan. The plan lets the bootstrapped switch sit in an isolated
p-well with its bulk on its source (*jabsizer: architecture*, 9). The case
says that this ruins the held sample: with 0 V held and the switch off, the
input moving to 1.2 V takes the well with it, and the well to held n+
junction conducts and pulls the sample up.

## What was run

`benches/studies/bootswitch_well_hold.sp`: one `sky130_fd_pr__nfet_01v8`,
W = 10 um, L = 0.15 um, one finger, gate at 0 V (off) for the whole run, one
terminal on an ideal 1 pF hold capacitor that starts at the sample (`.ic`),
the other on an input that moves 10 ns in (1 ns edge). Copies:

- up: sample 0 V, input 0 to 1.2 V; down: sample 1.2 V, input 1.2 to 0 V;
- body on the input (the plan's bulk to source) or on vss;
- the two body-on-input cases again with one finger's junctions as a layout
  draws them (ad = as = 2.9 um2, pd = ps = 20.58 um), since the kit's instance
  default is zero junction area and perimeter.

Each figure is the held node's change from its start, in mV, signed
(positive: the held node rose). The charges are those carried into the
up, body-on-input copy through its body lead and its drain lead.
tt, 27 C, ngspice-45, one thread:

    mkdir -p build/studies/bootswitch_well_hold && cd build/studies/bootswitch_well_hold
    ngspice -b ../../../benches/studies/bootswitch_well_hold.sp > run.log

| Case | Body on | Figure | Value |
|---|---|---|---|
| sample 0 V, input to 1.2 V | input | `droop_well_to_input_mv` | +697.118 mV |
| sample 0 V, input to 1.2 V | vss | `droop_well_to_vss_mv` | +0.000362 mV |
| sample 1.2 V, input to 0 V | input | `droop_reverse_mv` | -2.003 mV |
| the same, at 20 ns | input | `droop_reverse_20ns_mv` | -2.002 mV |
| sample 1.2 V, input to 0 V | vss | `droop_reverse_well_to_vss_mv` | +0.000307 mV |
| sample 0 V, drawn junctions | input | `droop_well_to_input_drawn_mv` | +696.589 mV |
| sample 1.2 V, drawn junctions | input | `droop_reverse_drawn_mv` | -6.123 mV |
| charge in through the body lead | input | `charge_through_well_pc` | 0.705 pC |
| charge in through the drain lead | input | `charge_through_channel_pc` | 0.003 pC |

All nine come from the one run above.

## What it means

- The case holds. With the body on the input, the p-well to held-terminal
  junction is forward biased by 1.2 V once the input moves. It charges the
  1 pF to 0.70 V by 1 us: a 0 V sample reads as 0.7 V.  The case's own
  estimate was about 0.6 V (the well's 1.2 V less a junction drop
  of about 0.6 V); the run's 0.70 V leaves the junction about 0.5 V at the
  small current that still flows at 1 us, which agrees with it well inside
  a factor of 2. The body lead carries
  0.705 pC, the channel 0.003 pC, so the charge comes through the junction,
  not through channel leakage. The model's junction conducts even with the
  kit's default of zero junction area, and the drawn junctions change the
  figure by only 0.5 mV. A diode's voltage moves with the log of its area,
  so no layout of the junction will change the result much.
- The reverse direction doesn't forward bias anything, but it still moves
  the sample by 2.0 mV (6.1 mV with drawn junctions), and all of it happens
  at the input edge (-2.002 mV already at 20 ns). That is charge coupled
  through the held terminal's junction capacitance, about 1.7 fF (5 fF
  drawn), to a well that swings 1.2 V with the input. It depends on the
  signal, and at 6 mV it is larger than the amplifier's 0.8 mV settling band
  (*jabsizer: architecture*, 3.2).
- With the body on vss, both directions stay below 0.001 mV.

Not run: other corners and temperatures. The junction's forward current
rises with temperature, so 85 C is the case to bound. The switch's own
schematic (`bootswitch`) is not built yet.

## The rule now carried for `bootswitch`

- The switch's p-well follows the input only while the switch tracks (gate
  boosted on). In hold it is tied to vss, and it is tied to vss before the gate
  falls. It goes back to the input only after the gate is on again, so it is
  never on the input while the switch is off.
- A hold test both ways, at every corner and -40, 27, 85 C: sample 0 V with the
  input stepping to 1.2 V, and sample 1.2 V with the input stepping to 0 V,
  through the real well switching. The held node may move at most 0.1 mV over a
  1 us hold, an eighth of the 0.8 mV settling band.

It stands on the pending list as `jabsizer:review:second_2_switch_well` and
`jabsizer:switch:hold_droop` until `bootswitch` and its hold bench exist.
