* Ideal fully differential two-pole amplifier in place of classab_amp (tests/test_loop_bench.py reads the .param lines)
.param loop_gm1 = 1e-3
.param loop_r1 = 10e6
.param loop_c1 = 1.5915e-12
.param loop_gm2 = 1e-3
.param loop_r2 = 1e3
.param loop_c2 = 2.6526e-12
.param loop_rout = 1

.subckt classab_amp inp inn outp outn vcm ibias vdd vss
* Set the first pole
g1 vss n1 inp inn {loop_gm1}
r1 n1 vss {loop_r1}
c1 n1 vss {loop_c1}

* Set the second pole
g2 vss n2 n1 vss {loop_gm2}
r2 n2 vss {loop_r2}
c2 n2 vss {loop_c2}

* Drive each output with half the gain about vcm
* Tian's current injection needs an output resistance: an ideal source would take all of it.
ep dp vcm n2 vss 0.5
en dn vcm n2 vss -0.5
rp dp outp {loop_rout}
rn dn outn {loop_rout}

* Sink the bias reference
rbias ibias vss 10e3
.ends
