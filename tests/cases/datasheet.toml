# datasheet test configuration
include = "tests/cases/datasheet.limits.toml"

[[cell]]
name = "mixer"
layout = "build/layout/mixer.gds"
parasitics = "c"
