# Two corners and one row of each kind that the datasheet shows
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40

[[spec]]
name = "gain"
figure = "loop.gain_db"
min = 70
unit = "dB"

[[spec]]
name = "noise"
figure = "noise.en_1k_nv"
max = 150
unit = "nV/rtHz"

[[spec]]
name = "offset"
figure = "offset.vos_mv"
samples = 30
statistic = "sigma"
max = 1
unit = "mV"

[[spec]]
name = "weak_inversion"
figure = "op.gmid_min"
min = 20
corners = ["tt"]

[[spec]]
name = "width"
figure = "ota.width_um"
max = 34
stretch = true
