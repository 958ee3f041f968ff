* Fully differential two-pole stand-in for classab_amp (tests/test_probes.py reads the .param lines)
.param dm_gm1 = 1e-3
.param dm_r1 = 100e3
.param dm_c1 = 31.831e-12
.param dm_gm2 = 1e-3
.param dm_r2 = 10e3
.param dm_c2 = 530.52e-15
.param dm_rout = 1e3

.subckt classab_amp inp inn outp outn vcm ibias vdd vss
* Set the first pole
g1 0 n1 inp inn {dm_gm1}
r1 n1 0 {dm_r1}
c1 n1 0 {dm_c1}

* Set the second pole
g2 0 n2 n1 0 {dm_gm2}
r2 n2 0 {dm_r2}
c2 n2 0 {dm_c2}

* Drive each output with half the gain about vcm, through its own resistance
ep dp vcm n2 0 0.5
en dn vcm n2 0 -0.5
rp dp outp {dm_rout}
rn dn outn {dm_rout}

* Sink the bias reference
rbias ibias vss 10e3
.ends
