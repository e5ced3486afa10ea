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

[[bench]]
name = "access"
deck = "benches/access.sp"

[[bench]]
name = "standby"
deck = "benches/standby.sp"

[[bench]]
name = "timing"
deck = "benches/timing.sp"

[[bench]]
name = "hold_snm"
deck = "benches/hold_snm.sp"

[[bench]]
name = "energy"
command = "python3 -m ishmarg.energy"
cell = ["ishmarg_bitcell", "ishmarg_sa_slice"]

[[bench]]
name = "read_margin"
command = "python3 -m ishmarg.margin"
cell = ["ishmarg_bitcell", "ishmarg_sa_slice"]

[[bench]]
name = "model"
command = "python3 -m ishmarg.model bench"
cell = ["ishmarg_bitcell", "ishmarg_sa_slice"]
