# Input pair in seven rows, one more than an array may hold. Hand-written.
cell = "pair_nmos"
kit = "sky130"
kind = "nmos"
ports = ["a", "b", "inp", "inn", "t", "vss"]
ring = "vss"
off = "vss"
bulk = "vss"
finger_w = 5.0
l = 1.0
rows = ["DABBAD", "DBAABD", "DABBAD", "DBAABD", "DABBAD", "DBAABD", "DABBAD"]

[devices.A]
name = "M1"
drain = "a"
gate = "inp"
source = "t"
w = 140.0

[devices.B]
name = "M2"
drain = "b"
gate = "inn"
source = "t"
w = 140.0
