# A resistor array is placed in the way of the trunk of d.
# Copy of designs/ota_conventional_floorplan.toml with one change, for tests/test_placer.py.
cell = "ota_conventional"
kit = "sky130"
circuit = "designs/ota_conventional.toml"
supplies = ["vdd", "vss"]
space = 3.0

# ARRAYS
[[array]]
cell = "mirror_nmos"
at = [50.0, 3.0]
nets = { nb = "ibias" }

[[array]]
cell = "pair_nmos"
at = [0.0, 57.8]

[[array]]
cell = "poly_resistor"
at = [-27.3, 55.0]
nets = { vo = "spare_top", vout = "spare_bottom" }

[[array]]
cell = "mirror_pmos_diode"
at = [0.0, 78.8]

# A AND B
# The pair has one more edge column on its left, so the trunk of b sits 0.35 um nearer the axis
# to give b the length of a.
[[route]]
net = "a"
trunk = -17.0
taps = ["pair_nmos left 0", "mirror_pmos_diode left 1"]

[[route]]
net = "b"
trunk = 16.65
taps = ["pair_nmos right 0", "mirror_pmos_diode right 1"]

# LEFT CHANNEL
[[route]]
net = "t"
trunk = -21.0
taps = ["mirror_nmos left 2", "pair_nmos left 1"]

[[route]]
net = "vo"
trunk = -22.4
taps = ["mirror_nmos left", "mirror_pmos_diode left"]

[[route]]
net = "d"
trunk = -23.8
taps = ["mirror_nmos left", "mirror_pmos_diode left"]

[[route]]
net = "inp"
trunk = -14.0
taps = ["pair_nmos left"]

[[route]]
net = "inn"
trunk = 14.0
taps = ["pair_nmos right"]

# BIAS
[[route]]
net = "ibias"
trunk = 120.5
taps = ["mirror_nmos right"]
