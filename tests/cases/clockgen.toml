include = "signoff/abetrim.limits.toml"

[library]
cells = ["sc1", "sc2", "latch", "ota1", "ota2", "clockgen"]
schematic = "build/netlist/{cell}.spice"

[spice]
options = "chgtol=1e-13"

[[bench]]
name = "clock_loads"
deck = "tests/cases/clock_loads.sp"

[[bench]]
name = "clockgen"
deck = "tests/cases/clockgen.sp"
