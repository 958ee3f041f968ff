# Wrong on purpose: input_pair device MA has 0 fingers, just past the least (1).
# Units are the kit's: um. Every device type the cells use has one finger width.
kit = "sky130A"

[finger_w_um]
nfet_01v8 = 1.75
pfet_01v8_lvt = 2.0

# Input pair: nfet_01v8, L >= 0.5 um, W x L of 13 to 15 um2 per device (architecture 2.3): 8 fingers x 1.75 um x 1 um = 14 um2.
[cell.input_pair]
ports = ["ga", "gb", "da", "db", "tail", "vss"]
rows = ["ABBA", "BAAB"]
fingers_per_unit = 2
ring = { tap = "ptap", net = "vss" }

[[cell.input_pair.device]]
name = "MA"
letter = "A"
type = "nfet_01v8"
l_um = 1.0
fingers = 0
d = "da"
g = "ga"
s = "tail"
b = "vss"

[[cell.input_pair.device]]
name = "MB"
letter = "B"
type = "nfet_01v8"
l_um = 1.0
fingers = 8
d = "db"
g = "gb"
s = "tail"
b = "vss"

# First-stage loads: pfet_01v8_lvt as the DC level plan expects (architecture 2.2), L >= 0.5 um; gates joined at the local CMFB midpoint.
[cell.load_pair]
ports = ["g", "da", "db", "vdd"]
rows = ["ABBA", "BAAB"]
fingers_per_unit = 2
ring = { tap = "ntap", net = "vdd" }

[[cell.load_pair.device]]
name = "MA"
letter = "A"
type = "pfet_01v8_lvt"
l_um = 1.0
fingers = 8
d = "da"
g = "g"
s = "vdd"
b = "vdd"

[[cell.load_pair.device]]
name = "MB"
letter = "B"
type = "pfet_01v8_lvt"
l_um = 1.0
fingers = 8
d = "db"
g = "g"
s = "vdd"
b = "vdd"
