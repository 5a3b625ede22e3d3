# pair_nmos with a resistor kind, which no MOS array can hold.
cell = "pair_nmos"
kit = "sky130"
kind = "res_high_po"
ports = ["a", "b", "inp", "inn", "t", "vss"]
ring = "vss"
off = "vss"
bulk = "vss"
finger_w = 2.5
l = 1.0
rows = ["DABBAD", "DBAABD"]

[devices.A]
name = "M1"
drain = "a"
gate = "inp"
source = "t"
w = 20.0

[devices.B]
name = "M2"
drain = "b"
gate = "inn"
source = "t"
w = 20.0
