# NMOS mirrors of ota_rlcmfb, rows given both as patterns and as [[row]] tables.
cell = "mirror_nmos"
kit = "sky130"
kind = "nmos"
ports = ["nb", "t", "d", "vo", "vss"]
ring = "vss"
off = "vss"
bulk = "vss"
finger_w = 5.0
l = 1.0
rows = ["DTTBTTD", "DEFFED"]

[[row]]
pattern = "DTTBTTD"

[[row]]
pattern = "DEFFED"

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
w = 20.0

[devices.F]
name = "M6"
drain = "vo"
gate = "d"
source = "vss"
w = 10.0
