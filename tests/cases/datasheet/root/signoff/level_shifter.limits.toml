kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = {vddl = 1.8}

[[corner]]
name = "ss_2v7_hot"
process = "ss"
vdd = 2.7
temp = 125
res = "high"
cap = "high"
params = {vddl = 1.62}

[[spec]]
name = "switching"
about = "output follows the input"
cell = "level_shifter"
figure = "switching.polarity_ok"
min = 1

[[spec]]
name = "switching_mismatch"
about = "switching in every mismatch sample"
cell = "level_shifter"
figure = "switching.polarity_ok"
samples = 3
corners = ["ss_2v7_hot"]
reason = "stand-in"
min = 1

[[spec]]
name = "ioff"
about = "supply current in power-down"
cell = "ota_buffer"
figure = "enable.ioff_na"
max = 100
unit = "nA"

[[spec]]
name = "delay"
about = "input edge to output edge"
cell = "level_shifter"
figure = "switching.delay_ns"
max = 20
unit = "ns"
stretch = true

[[spec]]
name = "area"
about = "layout bounding box"
figure = "level_shifter.area_um2"
max = 1000
unit = "um2"
stretch = true
