* Stand-in blocks for classab_amp with a known common-mode loop (tests/test_probes.py reads the .param lines)
.param cm_gain_in = 10
.param cm_gsense = 1e-3
.param cm_rctrl = 10e3
.param cm_cctrl = 159.15e-12
.param cm_ioffset = 18e-6
.param cm_rload = 20e3
.param cm_gout = 1e-3
.param cm_rout = 10e3

.subckt bias ibias vss
rbias ibias vss 10e3
.ends

.subckt input_stage inp inn outp outn ibias vdd vss
ep outp 0 inp inn {cm_gain_in}
en outn 0 inn inp {cm_gain_in}
.ends

* The gate follows the input and the control voltage alike; the control input loads vctrl
.subckt level_shifter in out ctrl ibias vdd vss
ein mid 0 in 0 1
ectrl out mid ctrl 0 1
rload ctrl 0 {cm_rload}
.ends

.subckt output_stage in gate out vdd vss
gout 0 out gate 0 {cm_gout}
rout out 0 {cm_rout}
.ends

* vctrl falls as the output common mode rises above vcm, with one pole
.subckt cmfb outp outn vcm vctrl cm vbn vdd vss
ecm cm 0 poly(2) outp 0 outn 0 0 0.5 0.5
gsense vctrl 0 cm vcm {cm_gsense}
ioffset 0 vctrl dc {cm_ioffset}
rctrl vctrl 0 {cm_rctrl}
cctrl vctrl 0 {cm_cctrl}
.ends

.subckt compensation xp xn outp outn cm vss
.ends

.subckt startup cm xp xn vdd vss
.ends
