include = "sweeps/crossings.toml"

[[bench]]
name = "ota1_common_mode"
deck = "tests/cases/ota1_common_mode.sp"

# Device probes, so run it with --schematic
[[bench]]
name = "ota1_common_mode_currents"
deck = "tests/cases/ota1_common_mode_currents.sp"
