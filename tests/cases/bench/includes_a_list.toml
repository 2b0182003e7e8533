# A configuration whose include is a list, where signoff reads one file
include = ["signoff/ota.limits.toml"]
