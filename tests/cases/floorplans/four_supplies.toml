# A fourth supply is named.
# Copy of designs/level_shifter_floorplan.toml with one change, for tests/test_placer.py.
cell = "level_shifter"
kit = "sky130"
circuit = "designs/level_shifter.toml"
supplies = ["vdd", "vss", "vddl", "in"]
space = 0.5

# ARRAYS
# The 1.8 V arrays sit left of the thick NMOS, 5.4 um from its HVI marker and so about 5.6 um from
# its ring (checks/hvi_spacing.py), and more than 25 um from the n-well of the thick PMOS.
[[array]]
cell = "shifter_pmos_1v8"
at = [-16.44, 17.0]

[[array]]
cell = "shifter_nmos_1v8"
at = [-16.19, 9.9]

[[array]]
cell = "shifter_nmos"
at = [0.0, 0.0]

[[array]]
cell = "shifter_pmos"
at = [30.0, 2.3]

# INPUT CHANNEL
[[route]]
net = "in"
trunk = -12.3
taps = ["shifter_pmos_1v8 right", "shifter_nmos_1v8 right", "shifter_nmos left"]

[[route]]
net = "in_b"
trunk = -11.6
taps = ["shifter_pmos_1v8 right", "shifter_nmos_1v8 right", "shifter_nmos left"]

# LATCH AND OUTPUT CHANNEL
# x and xb take the tracks of the two arrays that face each other across the channel, so their trunks
# stay short; the latch PMOS is weak and every femtofarad on x and xb adds to the delay.
[[route]]
net = "out_b"
trunk = 12.3
taps = ["shifter_nmos right", "shifter_pmos left"]

[[route]]
net = "out"
trunk = 13.0
taps = ["shifter_nmos right", "shifter_pmos left"]

[[route]]
net = "xb"
trunk = 13.7
taps = ["shifter_nmos right 0", "shifter_pmos left 2"]

[[route]]
net = "x"
trunk = 14.4
taps = ["shifter_nmos right 1", "shifter_pmos left 2"]
