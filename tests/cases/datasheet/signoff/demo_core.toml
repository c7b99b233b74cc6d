# Test input for tests/test_datasheet.tcl, not a sign-off configuration.
include = "signoff/demo_core.limits.toml"
