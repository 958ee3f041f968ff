classab_amp loop gain: a stand-in for benches/loop.sp, never run (the tests stub ngspice)
.control
.endc
.end
