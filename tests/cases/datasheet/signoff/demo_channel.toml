# Test input for tests/test_datasheet.tcl, not a sign-off configuration.
include = "signoff/demo.limits.toml"

[library]
cells = ["tia_core", "bias"]

[[bench]]
name = "ac"
deck = "bench/ac.sp"

[[spec]]
name = "pulse_threshold_8"
figure = "pulse.excess_thr8_ua"
min = -0.6
max = 0.6
unit = "uA"
about = "smallest pulse less 2 uA"

[[spec]]
name = "pulse_threshold_16"
figure = "pulse.excess_thr16_ua"
min = -0.6
max = 0.6
unit = "uA"
about = "smallest pulse less 4 uA"
