# the shifter above the OTA, so its vss strap runs down through the OTA
cell = "ota_buffer"
kit = "sky130"
schematic = "cells/ota_buffer.spice"
supplies = ["vdd", "vss", "vddl"]
space = 3.0

[[block]]
cell = "ota_rlcmfb"
at = [0.0, 0.0]

[[block]]
cell = "level_shifter"
at = [0.0, 120.0]
nets = {in = "en_1v8", out = "en", out_b = "en_b"}

[[link]]
net = "en"
track = 108.1
pins = ["level_shifter out", "ota_rlcmfb en"]

[[link]]
net = "en_b"
track = 111.5
pins = ["level_shifter out_b", "ota_rlcmfb en_b"]
