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
at = [153.0, 3.0]
nets = { nb = "ibias" }

[[array]]
cell = "pair_nmos"
at = [0.0, 29.7]

[[array]]
cell = "mirror_pmos_diode"
at = [0.0, 50.7]

[[array]]
cell = "poly_resistor"
at = [-50.0, 36.0]
nets = { vo = "spare_top", vout = "spare_bottom" }

# A AND B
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
trunk = -36.0
taps = ["mirror_nmos left", "pair_nmos left 1"]

[[route]]
net = "vo"
trunk = -37.4
taps = ["mirror_nmos left", "mirror_pmos_diode left"]

[[route]]
net = "d"
trunk = -50.0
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
trunk = 345.0
taps = ["mirror_nmos right"]
