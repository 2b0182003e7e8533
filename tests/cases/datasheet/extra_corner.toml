# A configuration that adds one corner of its own beside the two of two.limits.toml
include = "two.limits.toml"

[[corner]]
name = "ss_extra"
process = "ss"
vdd = 1.98
temp = 85
res = "low"
cap = "low"
