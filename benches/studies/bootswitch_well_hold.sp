Study: bootswitch sampling NMOS in hold, isolated p-well tied to the input or to vss
* Case 2 of the second review of the plan. The switch stays off
* (gate at 0 V) for the whole run; each hold capacitor starts at the sampled
* value (.ic) and the input moves 10 ns later. Held node's change at 1 us:
*   up:   sample 0 V,   input 0 -> 1.2 V
*   down: sample 1.2 V, input 1.2 -> 0 V
* with the switch's body on the input (the plan's "bulk to source") or on vss.
* The kit's instance default is ad = as = pd = ps = 0; the two "drawn" copies
* carry one finger's junctions as a layout draws them (0.29 um of diffusion
* each side), so the figure does not rest on the default.
* The 0 V sources in the body and drain leads of the up, well-to-input copy
* read the charge that each lead carries into the held node.
* Ideal sources and the ideal 1 pF hold capacitors are study-bench elements.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* switches: d g s b, W and L in um (the kit's scale), one finger
xsw_up_well_in    drain_up gate hold_up_well_in    well_up  sky130_fd_pr__nfet_01v8 w=10 l=0.15
xsw_up_well_vss   in_up    gate hold_up_well_vss   vss      sky130_fd_pr__nfet_01v8 w=10 l=0.15
xsw_down_well_in  in_down  gate hold_down_well_in  in_down  sky130_fd_pr__nfet_01v8 w=10 l=0.15
xsw_down_well_vss in_down  gate hold_down_well_vss vss      sky130_fd_pr__nfet_01v8 w=10 l=0.15
xsw_up_drawn      in_up    gate hold_up_drawn      in_up    sky130_fd_pr__nfet_01v8 w=10 l=0.15
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw_down_drawn    in_down  gate hold_down_drawn    in_down  sky130_fd_pr__nfet_01v8 w=10 l=0.15
+ ad=2.9 as=2.9 pd=20.58 ps=20.58

vdrain_up in_up drain_up 0
vwell_up  in_up well_up  0

chold_up_well_in    hold_up_well_in    vss 1p
chold_up_well_vss   hold_up_well_vss   vss 1p
chold_down_well_in  hold_down_well_in  vss 1p
chold_down_well_vss hold_down_well_vss vss 1p
chold_up_drawn      hold_up_drawn      vss 1p
chold_down_drawn    hold_down_drawn    vss 1p

vss      vss     0   0
vgate    gate    vss 0
vin_up   in_up   vss pwl(0 0   10n 0   11n 1.2)
vin_down in_down vss pwl(0 1.2 10n 1.2 11n 0)

.ic v(hold_up_well_in)=0 v(hold_up_well_vss)=0 v(hold_up_drawn)=0
.ic v(hold_down_well_in)=1.2 v(hold_down_well_vss)=1.2 v(hold_down_drawn)=1.2

.control
set num_threads=1
tran 0.1n 1u
* the run ends at 1 us: its last point is the held value there (meas would
* round it to 6 digits, a 1 uV step on 1.2 V)
foreach node hold_up_well_in hold_up_well_vss hold_down_well_in hold_down_well_vss hold_up_drawn hold_down_drawn
  let droop_{$node} = (v($node)[length(time) - 1] - v($node)[0]) * 1e3
end
* when the reverse case moves: at the input edge, or all through the hold
meas tran v_20ns find v(hold_down_well_in) at=20n
let droop_reverse_20ns = (v_20ns - v(hold_down_well_in)[0]) * 1e3
meas tran q_well    integ i(vwell_up)  from=0 to=1u
meas tran q_channel integ i(vdrain_up) from=0 to=1u
let charge_well_pc    = q_well * 1e12
let charge_channel_pc = q_channel * 1e12
echo "droop_well_to_input_mv = $&droop_hold_up_well_in"
echo "droop_well_to_vss_mv = $&droop_hold_up_well_vss"
echo "droop_reverse_mv = $&droop_hold_down_well_in"
echo "droop_reverse_20ns_mv = $&droop_reverse_20ns"
echo "droop_reverse_well_to_vss_mv = $&droop_hold_down_well_vss"
echo "droop_well_to_input_drawn_mv = $&droop_hold_up_drawn"
echo "droop_reverse_drawn_mv = $&droop_hold_down_drawn"
echo "charge_through_well_pc = $&charge_well_pc"
echo "charge_through_channel_pc = $&charge_channel_pc"
.endc
.end
