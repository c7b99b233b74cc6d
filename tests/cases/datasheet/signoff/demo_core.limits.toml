# Test input for tests/test_datasheet.tcl: the core's limits.
kind = "analog"

[[corner]]
name = "tt"
process = "tt"

[[corner]]
name = "slow"
process = "ss"

[[corner]]
name = "fast"
process = "ff"

[[spec]]
name = "core_bandwidth"
figure = "core_ac.bw_mhz"
min = 80
unit = "MHz"
about = "bandwidth of the core alone"
