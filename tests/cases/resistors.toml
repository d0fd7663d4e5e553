include = "signoff/abetrim.limits.toml"

[library]
cells = ["bias"]
schematic = "build/netlist/{cell}.spice"

[[bench]]
name = "resistor_tc"
deck = "tests/cases/resistor_tc.sp"
