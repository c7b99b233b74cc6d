# Test input for tests/test_datasheet.tcl: a short stand-in for copied limits.
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = -40
res = "wcs"
params = { dvdd = 1.08 }

[[corner]]
name = "fast"
process = "ff"
vdd = 1.32
temp = 105
res = "bcs"

[[spec]]
name = "transimpedance"
figure = "ac.tz_dbohm"
min = 83
unit = "dBOhm"
about = "low-frequency transimpedance"

[[spec]]
name = "bandwidth"
figure = "ac.bw_mhz"
min = 80
unit = "MHz"
about = "-3 dB bandwidth"

[[spec]]
name = "noise"
figure = "noise.in_rms_na"
max = 30
unit = "nA rms"
about = "input-referred noise, 1 to 80 MHz"

[[spec]]
name = "offset"
figure = "mc.offset_after_ua"
min = -0.6
max = 0.6
samples = 2
corners = ["tt", "slow", "fast"]
unit = "uA"
about = "offset after calibration"

[[spec]]
name = "offset_tight"
figure = "mc.offset_after_ua"
min = -0.3
max = 0.3
samples = 2
stretch = true
unit = "uA"
about = "offset after calibration, stretch"

[[spec]]
name = "wake"
figure = "channel.wake_error_mv"
max = 15
unit = "mV"
about = "output 20 ns after wake-up"

[[spec]]
name = "cal_time"
figure = "channel.cal_time_us"
max = 1.5
unit = "us"
about = "calibration time"

[[spec]]
name = "awake_power"
figure = "channel.awake_mw"
max = 6
corners = ["tt"]
reason = "typical only"
unit = "mW"
about = "awake power"

[[spec]]
name = "sleep_power"
figure = "channel.sleep_mw"
max = 1.3
stretch = true
unit = "mW"
about = "sleep power"

[[spec]]
name = "model_peak"
figure = "model.peak_error_pct"
max = 10
unit = "%"
about = "model against transistors"

[[spec]]
name = "rtl_bench"
figure = "rtl.failures"
max = 0
corners = ["tt"]
about = "logic bench"

[[spec]]
name = "slack_slow"
figure = "flow.slack_slow_ns"
min = 0
corners = ["tt"]
unit = "ns"
about = "slack at slow"
