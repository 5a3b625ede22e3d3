# Input pair M1/M2 of ota_rlcmfb, common-centroid ABBA over BAAB.
# An inner dummy between two strips of t, which the array writer refuses.
cell = "pair_nmos"
kit = "sky130"
kind = "nmos"
ports = ["a", "b", "inp", "inn", "t", "vss"]
ring = "vss"
off = "vss"
bulk = "vss"
finger_w = 5.0
l = 1.0
rows = ["DABDBAD", "DBAABD"]

[devices.A]
name = "M1"
drain = "a"
gate = "inp"
source = "t"
w = 40.0

[devices.B]
name = "M2"
drain = "b"
gate = "inn"
source = "t"
w = 40.0
