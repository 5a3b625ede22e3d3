# NMOS mirrors of ota_rlcmfb, the second row shorter than poly.1b.
cell = "mirror_nmos"
kit = "sky130"
kind = "nmos"
ports = ["nb", "t", "d", "vo", "vss"]
ring = "vss"
off = "vss"
bulk = "vss"

[[row]]
pattern = "DTTBTTD"
l = 4.0
finger_w = 5.0

[[row]]
pattern = "DEFFED"
l = 0.4
finger_w = 2.5

[devices.B]
name = "MB"
drain = "nb"
gate = "nb"
source = "vss"
w = 10.0

[devices.T]
name = "MT"
drain = "t"
gate = "nb"
source = "vss"
w = 40.0

[devices.E]
name = "M5"
drain = "d"
gate = "d"
source = "vss"
w = 10.0

[devices.F]
name = "M6"
drain = "vo"
gate = "d"
source = "vss"
w = 10.0
