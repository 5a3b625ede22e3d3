[[spec]]
name = "gain"
min = 50
unit = "dB"

[[spec]]
name = "iq"
max = 12
unit = "uA"

[[spec]]
name = "offset_sigma"
max = 3
unit = "mV"
stretch = true
