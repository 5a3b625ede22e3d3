# Rs is moved up, so that its stub of vo meets the stub of d from the PMOS array.
# Copy of designs/ota_rlcmfb_floorplan.toml with one change, for tests/test_placer.py.
cell = "ota_rlcmfb"
kit = "sky130"
circuit = "designs/ota_rlcmfb.toml"
supplies = ["vdd", "vss"]
space = 3.0

[[array]]
cell = "mirror_nmos"
at = [153.0, 3.0]

[[array]]
cell = "pair_nmos"
at = [0.0, 29.7]

[[array]]
cell = "mirror_pmos"
at = [0.0, 50.7]

[[array]]
cell = "triode_resistor"
at = [0.0, 67.0]

[[array]]
cell = "poly_resistor"
at = [-46.0, 60.0]

[[array]]
cell = "bias_nmos"
at = [80.0, 29.7]

[[array]]
cell = "replica_pmos"
at = [75.0, 65.0]

[[array]]
cell = "supply_pmos"
at = [55.0, 80.6]

[[route]]
net = "a"
trunk = -31.0
taps = ["pair_nmos left 0", "mirror_pmos left 1", "triode_resistor left 0"]

[[route]]
net = "b"
trunk = 31.0
taps = ["pair_nmos right 0", "mirror_pmos right 1", "triode_resistor right 0"]

[[route]]
net = "t"
trunk = -36.0
taps = ["mirror_nmos left", "pair_nmos left 1"]

[[route]]
net = "vo"
trunk = -37.4
taps = ["mirror_nmos left", "mirror_pmos left", "poly_resistor right 0"]

[[route]]
net = "d"
trunk = -38.8
taps = ["mirror_nmos left", "mirror_pmos left"]

[[route]]
net = "vout"
trunk = -52.0
taps = ["poly_resistor left"]

[[route]]
net = "inp"
trunk = -14.0
taps = ["pair_nmos left"]

[[route]]
net = "inn"
trunk = 14.0
taps = ["pair_nmos right"]

[[route]]
net = "c"
trunk = 33.0
taps = ["mirror_pmos right", "triode_resistor right", "supply_pmos left"]

[[route]]
net = "d"
trunk = 34.4
taps = ["mirror_pmos right", "bias_nmos left"]

[[route]]
net = "vbr"
trunk = 35.8
taps = ["triode_resistor right", "replica_pmos left", "bias_nmos left"]

[[route]]
net = "en"
trunk = 37.2
taps = ["supply_pmos left", "bias_nmos left"]

[[route]]
net = "en_b"
trunk = 38.6
taps = ["supply_pmos left", "bias_nmos left 1"]

[[route]]
net = "cr"
trunk = 105.0
taps = ["supply_pmos right", "replica_pmos right"]

[[route]]
net = "nb"
trunk = 345.0
taps = ["bias_nmos right 1", "mirror_nmos right"]

[[route]]
net = "ibias"
trunk = 120.0
taps = ["bias_nmos right"]
