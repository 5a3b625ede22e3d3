# Rs is moved down, so that its stub of vo meets the stub of d from mirror_nmos.
# Copy of designs/ota_rlcmfb_floorplan.toml with one change, for tests/test_placer.py.
cell = "ota_rlcmfb"
kit = "sky130"
circuit = "designs/ota_rlcmfb.toml"
supplies = ["vdd", "vss"]
space = 3.0

# ARRAYS
[[array]]
cell = "mirror_nmos"
at = [50.0, 3.0]

[[array]]
cell = "pair_nmos"
at = [0.0, 57.8]

[[array]]
cell = "mirror_pmos"
at = [0.0, 78.8]

[[array]]
cell = "triode_resistor"
at = [0.0, 95.1]

[[array]]
cell = "poly_resistor"
at = [-31.0, 46.48]

[[array]]
cell = "bias_nmos"
at = [63.0, 57.8]

[[array]]
cell = "replica_pmos"
at = [53.3, 93.1]

[[array]]
cell = "supply_pmos"
at = [31.2, 96.1]

# A AND B
# Mirrored about the axis. The trunk of b sits 0.465 um nearer the axis, because the pair has one more
# edge column on its left and b's track in the triode array lies 0.7 um higher than a's.
[[route]]
net = "a"
trunk = -16.5
taps = ["pair_nmos left 0", "mirror_pmos left 1", "triode_resistor left 0"]

[[route]]
net = "b"
trunk = 16.035
taps = ["pair_nmos right 0", "mirror_pmos right 1", "triode_resistor right 0"]

# LEFT CHANNEL
# t runs nearest the stack and d furthest out. The stubs of vo and d from the M5/M6 row cross t, and
# Rs sits just above mirror_nmos, so that the trunk of vo stays short.
[[route]]
net = "t"
trunk = -21.0
taps = ["mirror_nmos left 2", "pair_nmos left 1"]

[[route]]
net = "vo"
trunk = -22.4
taps = ["mirror_nmos left", "mirror_pmos left", "poly_resistor right 0"]

[[route]]
net = "d"
trunk = -23.8
taps = ["mirror_nmos left", "mirror_pmos left"]

[[route]]
net = "vout"
trunk = -37.0
taps = ["poly_resistor left"]

[[route]]
net = "inp"
trunk = -14.0
taps = ["pair_nmos left"]

[[route]]
net = "inn"
trunk = 14.0
taps = ["pair_nmos right"]

# RIGHT CHANNEL
[[route]]
net = "c"
trunk = 17.4
taps = ["mirror_pmos right", "triode_resistor right", "supply_pmos left"]

[[route]]
net = "d"
trunk = 18.8
taps = ["mirror_pmos right", "bias_nmos left"]

[[route]]
net = "vbr"
trunk = 20.2
taps = ["triode_resistor right", "replica_pmos left", "bias_nmos left"]

[[route]]
net = "en"
trunk = 21.6
taps = ["supply_pmos left", "bias_nmos left"]

[[route]]
net = "en_b"
trunk = 23.0
taps = ["supply_pmos left", "bias_nmos left 1"]

# the replica sits lower than the supply switches, so that its vbr stub passes beneath them
[[route]]
net = "cr"
trunk = 40.25
taps = ["supply_pmos right", "replica_pmos left"]

[[route]]
net = "nb"
trunk = 120.5
taps = ["bias_nmos right 1", "mirror_nmos right"]

[[route]]
net = "ibias"
trunk = 100.3
taps = ["bias_nmos right"]
