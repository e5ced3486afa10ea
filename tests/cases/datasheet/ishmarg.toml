# Datasheet test configuration: a few rows of the macro's, with their corners
name = "ishmarg"
include = "tests/cases/datasheet/ishmarg.limits.toml"

[library]
cells = ["ishmarg_bitcell", "ishmarg_sa_slice"]
schematic = "build/xschem/{cell}.spice"

[[cell]]
name = "ishmarg_sa_slice"
layout = "build/layout/ishmarg_sa_slice.gds"

[[bench]]
name = "long_high"
deck = "tests/cases/datasheet/long_high.sp"
