[[spec]]
name = "ugf"
figure = "loop.ugf_khz"
min = "500"
unit = "kHz"
