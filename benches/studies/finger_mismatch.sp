Study: offset sigma of an nfet_01v8 pair against the way its fingers are written
* Six pairs, each side of W = 1.75 um, L = 1 um fingers, with 2 or 8 fingers
* written three ways:
*   m:    one X line a side with m=N
*   mult: one X line a side with mult=N beside m=N
*   each: one X line a finger (N lines a side)
* Every source is on vss, every drain at 0.9 V and gate A at 0.75 V. A behavioural source
* moves gate B until both drain currents are equal, so v(gb) - v(ga) is the
* pair's input offset. The tail current source is left out on purpose: with
* the gate held, the drain current shows the width each form really draws.
* The lone finger xref gives the current of one finger.
* Ideal sources and the balancing source are study-bench elements.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.temp 27

.param finger_w=1.75 finger_l=1

vss   vss 0   0
vdrn  d   vss 0.9
vgate ga  vss 0.75

* reference finger
vd_ref d d_ref 0
xref d_ref ga vss vss sky130_fd_pr__nfet_01v8 l=finger_l w=finger_w

* 8 fingers, m only
vda_m8 d da_m8 0
vdb_m8 d db_m8 0
xma_m8 da_m8 ga    vss vss sky130_fd_pr__nfet_01v8 l=finger_l w=finger_w m=8
xmb_m8 db_m8 gb_m8 vss vss sky130_fd_pr__nfet_01v8 l=finger_l w=finger_w m=8
bbal_m8 gb_m8 ga v = 1e7 * (i(vda_m8) - i(vdb_m8))

* 2 fingers, m only
vda_m2 d da_m2 0
vdb_m2 d db_m2 0
xma_m2 da_m2 ga    vss vss sky130_fd_pr__nfet_01v8 l=finger_l w=finger_w m=2
xmb_m2 db_m2 gb_m2 vss vss sky130_fd_pr__nfet_01v8 l=finger_l w=finger_w m=2
bbal_m2 gb_m2 ga v = 1e7 * (i(vda_m2) - i(vdb_m2))

* 8 fingers, mult beside m
vda_mult8 d da_mult8 0
vdb_mult8 d db_mult8 0
xma_mult8 da_mult8 ga       vss vss sky130_fd_pr__nfet_01v8 l=finger_l w=finger_w mult=8 m=8
xmb_mult8 db_mult8 gb_mult8 vss vss sky130_fd_pr__nfet_01v8 l=finger_l w=finger_w mult=8 m=8
bbal_mult8 gb_mult8 ga v = 1e7 * (i(vda_mult8) - i(vdb_mult8))

* 2 fingers, mult beside m
vda_mult2 d da_mult2 0
vdb_mult2 d db_mult2 0
xma_mult2 da_mult2 ga       vss vss sky130_fd_pr__nfet_01v8 l=finger_l w=finger_w mult=2 m=2
xmb_mult2 db_mult2 gb_mult2 vss vss sky130_fd_pr__nfet_01v8 l=finger_l w=finger_w mult=2 m=2
bbal_mult2 gb_mult2 ga v = 1e7 * (i(vda_mult2) - i(vdb_mult2))

* 8 fingers, one line each
vda_each8 d da_each8 0
vdb_each8 d db_each8 0
xma_each8_1 da_each8 ga vss vss sky130_fd_pr__nfet_01v8 l=finger_l w=finger_w
xma_each8_2 da_each8 ga vss vss sky130_fd_pr__nfet_01v8 l=finger_l w=finger_w
xma_each8_3 da_each8 ga vss vss sky130_fd_pr__nfet_01v8 l=finger_l w=finger_w
xma_each8_4 da_each8 ga vss vss sky130_fd_pr__nfet_01v8 l=finger_l w=finger_w
xma_each8_5 da_each8 ga vss vss sky130_fd_pr__nfet_01v8 l=finger_l w=finger_w
xma_each8_6 da_each8 ga vss vss sky130_fd_pr__nfet_01v8 l=finger_l w=finger_w
xma_each8_7 da_each8 ga vss vss sky130_fd_pr__nfet_01v8 l=finger_l w=finger_w
xma_each8_8 da_each8 ga vss vss sky130_fd_pr__nfet_01v8 l=finger_l w=finger_w
xmb_each8_1 db_each8 gb_each8 vss vss sky130_fd_pr__nfet_01v8 l=finger_l w=finger_w
xmb_each8_2 db_each8 gb_each8 vss vss sky130_fd_pr__nfet_01v8 l=finger_l w=finger_w
xmb_each8_3 db_each8 gb_each8 vss vss sky130_fd_pr__nfet_01v8 l=finger_l w=finger_w
xmb_each8_4 db_each8 gb_each8 vss vss sky130_fd_pr__nfet_01v8 l=finger_l w=finger_w
xmb_each8_5 db_each8 gb_each8 vss vss sky130_fd_pr__nfet_01v8 l=finger_l w=finger_w
xmb_each8_6 db_each8 gb_each8 vss vss sky130_fd_pr__nfet_01v8 l=finger_l w=finger_w
xmb_each8_7 db_each8 gb_each8 vss vss sky130_fd_pr__nfet_01v8 l=finger_l w=finger_w
xmb_each8_8 db_each8 gb_each8 vss vss sky130_fd_pr__nfet_01v8 l=finger_l w=finger_w
bbal_each8 gb_each8 ga v = 1e7 * (i(vda_each8) - i(vdb_each8))

* 2 fingers, one line each
vda_each2 d da_each2 0
vdb_each2 d db_each2 0
xma_each2_1 da_each2 ga vss vss sky130_fd_pr__nfet_01v8 l=finger_l w=finger_w
xma_each2_2 da_each2 ga vss vss sky130_fd_pr__nfet_01v8 l=finger_l w=finger_w
xmb_each2_1 db_each2 gb_each2 vss vss sky130_fd_pr__nfet_01v8 l=finger_l w=finger_w
xmb_each2_2 db_each2 gb_each2 vss vss sky130_fd_pr__nfet_01v8 l=finger_l w=finger_w
bbal_each2 gb_each2 ga v = 1e7 * (i(vda_each2) - i(vdb_each2))

.control
set num_threads=1
* seed with setseed, because set rndseed inside .control did not repeat a run (tried)
setseed 11
let samples = 40
let sample = 0
set forms = ( m8 m2 mult8 mult2 each8 each2 )

* keep the samples in a plot of their own
setplot new
set store = $curplot
let i_ref = vector(samples)
foreach form $forms
  let offset_{$form} = vector(samples)
  let current_{$form} = vector(samples)
end

* draw each sample and balance every pair
dowhile sample < samples
  mc_source
  op
  set result = $curplot
  setplot $store
  let i_ref[sample] = {$result}.i(vd_ref)
  foreach form $forms
    let offset_{$form}[sample] = {$result}.v(gb_{$form}) - {$result}.v(ga)
    let current_{$form}[sample] = {$result}.i(vda_{$form})
  end
  destroy $result
  let sample = sample + 1
end

* report sigma and mean offset in mV, mean side current in uA
let ref_ua = mean(i_ref) * 1e6
echo "samples = $&samples"
echo "finger_current_ua = $&ref_ua"
foreach form $forms
  let centred = offset_{$form} - mean(offset_{$form})
  let sigma_mv = sqrt(mean(centred * centred) * samples / (samples - 1)) * 1e3
  let mean_mv = mean(offset_{$form}) * 1e3
  let current_ua = mean(current_{$form}) * 1e6
  let fingers_drawn = current_ua / ref_ua
  echo "sigma_{$form}_mv = $&sigma_mv"
  echo "mean_{$form}_mv = $&mean_mv"
  echo "current_{$form}_ua = $&current_ua"
  echo "fingers_drawn_{$form} = $&fingers_drawn"
end
.endc
.end
