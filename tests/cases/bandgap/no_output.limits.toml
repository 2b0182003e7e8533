kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "works"
figure = "vref.vref_v"
min = 1.08
max = 1.32
