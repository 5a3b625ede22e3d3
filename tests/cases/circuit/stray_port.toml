# Written by make_cases.py: base.toml with one edit (stray port).
cell = "half"
kit = "sky130"
ports = ["vdd", "vss", "out", "in", "stray"]
iref_ua = 0.25
cl_pf = 2.0

[[device]]
name = "MP"
kind = "pmos"
drain = "out"
gate = "in"
source = "vdd"
bulk = "vdd"
w = 10.0
l = 1.0
finger_w = 5.0
id_ua = 2.5

[[device]]
name = "MN"
kind = "nmos"
drain = "out"
gate = "in"
source = "vss"
bulk = "vss"
w = 10.0
l = 1.0
finger_w = 5.0
