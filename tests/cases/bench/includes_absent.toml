# A configuration whose included specification does not exist
include = "tests/cases/bench/absent.limits.toml"
