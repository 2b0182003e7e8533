# A configuration that includes itself
include = "tests/cases/bench/includes_itself.toml"
