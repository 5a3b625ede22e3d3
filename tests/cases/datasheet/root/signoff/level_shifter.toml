include = "signoff/level_shifter.limits.toml"

[library]
cells = ["level_shifter", "ota_buffer"]
layout = "build/gds/{cell}.gds"
schematic = "cells/{cell}.spice"

[[bench]]
name = "switching"
deck = "benches/switching.sp"
