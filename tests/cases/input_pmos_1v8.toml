# MIP of the level shifter's input inverter as a 1.8 V array: one two-finger unit between dummies,
# n+ ring and n-well on vddl. Sizes are for the layout tests, not from sizing.
cell = "input_pmos_1v8"
kit = "sky130"
kind = "pmos_1v8"
ports = ["in_b", "in", "vddl"]
ring = "vddl"
off = "vddl"
bulk = "vddl"
l = 0.15
finger_w = 2.0
rows = ["DAD"]

[devices.A]
name = "MIP"
drain = "in_b"
gate = "in"
source = "vddl"
w = 4.0
