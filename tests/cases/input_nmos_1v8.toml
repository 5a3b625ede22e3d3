# MIN of the level shifter's input inverter as a 1.8 V array: one two-finger unit between dummies,
# p+ ring on vss. Sizes are for the layout tests, not from sizing.
cell = "input_nmos_1v8"
kit = "sky130"
kind = "nmos_1v8"
ports = ["in_b", "in", "vss"]
ring = "vss"
off = "vss"
bulk = "vss"
l = 0.15
finger_w = 1.0
rows = ["DAD"]

[devices.A]
name = "MIN"
drain = "in_b"
gate = "in"
source = "vss"
w = 2.0
