# An .op that no circuit reaches: the outputs, the sense node and the supply
# current are those ngspice returned for one mismatch sample of the committed
# design after it reported gmin stepping completed.  The output devices'
# currents are set here, and every other value is op_typical.toml's.

[node]
"outp" = -1.48
"outn" = 2.81
"x1.cm" = -417.0

[current]
vdd = -0.0558
"xoutp.xmn" = 7e-06
"xoutn.xmn" = 4.11e-04
