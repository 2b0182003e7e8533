kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "output"
figure = "vref.vref_v"
min = "1.176"
max = 1.224
