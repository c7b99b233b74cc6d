source [file join [file dirname [info script]] testlib.tcl]
set root [file normalize [file join [file dirname [info script]] ..]]
set work [scratch]
set cases [file join $root tests cases model]
set parameters [file join $cases simple_params.txt]

# BUILD
set image [file join $work probe.vvp]
if {[catch {exec iverilog -g2012 -o $image [file join $root model lodtrim_model.sv] \
        [file join $cases probe_tb.sv]} message]} {
    check model_compiles 0 $message
    finish
}
check model_compiles 1

# Returns {status figures-or-text}: ok with the name = value lines as a dict, or
# error with the first line of the output.
proc probe {arguments} {
    global image
    if {[catch {exec vvp -n $image {*}$arguments 2>@1} output]} {
        return [list error [lindex [split [string trim $output] \n] 0]]
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    list ok $figures
}

proc probe_case {name arguments checks} {
    lassign [probe $arguments] status figures
    if {$status ne "ok"} {
        check $name 0 $figures
        return
    }
    set problems {}
    foreach {figure expected tolerance} $checks {
        set value [dict get $figures $figure]
        if {![within $value $expected $tolerance]} {
            lappend problems "$figure = $value, not $expected"
        }
    }
    verdict $name $problems
}

proc probe_fails {name arguments reason} {
    lassign [probe $arguments] status text
    check $name [expr {$status eq "error" && [string first $reason $text] >= 0}] "$status: $text"
}

# DC LEVELS
# Rf = 10 kOhm and A0 = 9, so Z0 = 9 kOhm about the 0.5 V trip point. Code 40 draws
# 3 uA from in: out = 0.5 + 9k x 3 uA = 0.527 V and in = out - 30 mV.
set base [list +model_params=$parameters]
probe_case dark_code_40 [list {*}$base +code=40] {out_v 0.527 1e-5 in_v 0.497 1e-5 ref_v 0.45 1e-9}

# 5 uA of light leaves 2 uA into in, which pulls out down to 0.482 V.
probe_case light_pulls_out_down [list {*}$base +code=40 +light_ua=5] {out_v 0.482 1e-5}

# The search cell sources its default 0.125 uA into in: out = 0.5 + 9k x 2.875 uA.
probe_case search_sources [list {*}$base +code=40 +search=1] {out_v 0.525875 1e-5}

# Codes 63 and 0 draw 11 uA and source 10 uA.
probe_case code_63 [list {*}$base +code=63] {out_v 0.599 1e-5}
probe_case code_0 [list {*}$base +code=0] {out_v 0.41 1e-5}

# Asleep, A3 alone with gain 1.8 about 0.49 V: out = 0.49 + 1.8 / 2.8 x 30 mV.
probe_case sleep_level [list {*}$base +code=40 +awake=0] {out_v 0.5092857 1e-5}

# COMPARATOR
# cmp is high while out is below ref + 2 mV = 0.452 V. 8 uA of light puts out at
# 0.455 V and 8.5 uA at 0.4505 V.
probe_case cmp_low_above [list {*}$base +code=40 +light_ua=8] {cmp 0 0 det 0 0}
probe_case cmp_high_below [list {*}$base +code=40 +light_ua=8.5] {cmp 1 0 det 1 0}
probe_case det_masked [list {*}$base +code=40 +light_ua=8.5 +det_en=0] {cmp 1 0 det 0 0}

# DC TRIP
# cmp switches where out = 0.452 V, 5.333 uA into in, so 8.333 uA of light at code 40.
# The search cell's 0.125 uA and a 1 uA mismatch each take their share off, and the
# transient agrees on the side of the trip that the mismatch puts 7.5 uA.
probe_case trip_code_40 [list {*}$base +code=40 +wait_ns=1] {trip_ua 8.333333 1e-5}
probe_case trip_search [list {*}$base +code=40 +search=1 +wait_ns=1] {trip_ua 8.208333 1e-5}
probe_case trip_mismatch [list {*}$base +code=40 +mismatch_ua=1 +light_ua=7.5] {trip_ua 7.333333 1e-5 cmp 1 0}
probe_case trip_mismatch_below [list {*}$base +code=40 +mismatch_ua=1 +light_ua=7.2] {cmp 0 0}

# FIGURES
# 20 log10(9 kOhm) = 79.085 dBOhm. With Cin negligible, Z falls with the closed-loop
# pole at 10 MHz x (1 + 9) = 100 MHz. LSB = (11 + 10) uA / 63.
probe_case figures [list {*}$base +wait_ns=1] {tz_dbohm 79.0849 0.001 bw_mhz 100.0 0.5 lsb_ua 0.333333 1e-5}

# Defaults with no file, the typical design values.
probe_case defaults [list +wait_ns=1] {lsb_ua 0.25 1e-9}

# LOW RANGE
# Rf parallel Rf2 = 4 kOhm and a3 = 1.5, so Z0 = 2.4 kOhm about the 0.48 V trip point.
# Code 40 of the coarse DAC draws 24 uA: out = 0.48 + 2.4k x 24 uA = 0.5376 V and
# in = out - 4k x 24 uA.
probe_case low_dark_code_40 [list {*}$base +low_gain=1 +code=40] {out_v 0.5376 1e-5 in_v 0.4416 1e-5 ref_v 0.45 1e-9}

# A3 alone holds the loop in this range, so awake changes nothing.
probe_case low_ignores_awake [list {*}$base +low_gain=1 +code=40 +awake=0] {out_v 0.5376 1e-5}

# The coarse search cell sources 1 uA, the fine one nothing here.
probe_case low_search_sources [list {*}$base +low_gain=1 +code=40 +search=1] {out_v 0.5352 1e-5}

# Codes 63 and 0 draw 88 uA and source 80 uA. Code 20 keeps its typical level,
# (20 - 31.5) x 2 uA with the fine DAC's 0.125 uA at code 32: -22.875 uA.
probe_case low_code_63 [list {*}$base +low_gain=1 +code=63] {out_v 0.6912 1e-5}
probe_case low_code_0 [list {*}$base +low_gain=1 +code=0] {out_v 0.288 1e-5}
probe_case low_code_20_typical [list {*}$base +low_gain=1 +code=20] {out_v 0.4251 1e-5}

# cmp switches where out = 0.452 V, 11.667 uA into in, so 35.667 uA of light at code 40.
probe_case low_trip_code_40 [list {*}$base +code=40 +wait_ns=1] {low_trip_ua 35.666667 1e-5 trip_ua 8.333333 1e-5}
probe_case low_trip_search [list {*}$base +code=40 +search=1 +mismatch_ua=2 +wait_ns=1] {low_trip_ua 32.666667 1e-5}
probe_case low_cmp_low_above [list {*}$base +low_gain=1 +code=40 +light_ua=35.3] {cmp 0 0}
probe_case low_cmp_high_below [list {*}$base +low_gain=1 +code=40 +light_ua=36] {cmp 1 0 det 1 0}

# 20 log10(2.4 kOhm) = 67.604 dBOhm. With Cin negligible, the closed loop is A3's
# 40 MHz pole times (1 + 1.5) = 100 MHz. LSB = (88 + 80) uA / 63.
probe_case low_figures [list {*}$base +wait_ns=1] {low_tz_dbohm 67.6042 0.001 low_bw_mhz 100.0 0.5 low_lsb_ua 2.666667 1e-5}

# Typical low range: 3.11 kOhm x 3.65 / 4.65 = 2.441 kOhm, 67.752 dBOhm, and a 2 uA LSB.
# With 1.06 pF at the input and A3's pole at 331 MHz, |Z| = R A / (1 + A + s R C) with
# A = 3.65 / (1 + s / p) falls by 3 dB at 277.0 MHz (solved outside the model).
probe_case low_defaults [list +wait_ns=1] {low_tz_dbohm 67.7520 0.001 low_bw_mhz 277.0 0.1 low_lsb_ua 2.0 1e-9}

# RANGE SWITCHING
# Each range settles to its own level at code 40, whichever range the run starts in.
probe_case switch_to_low [list {*}$base +code=40 +switch=1 +switch_ns=300 +wait_ns=30] {out_v 0.5376 1e-5}
probe_case switch_to_high [list {*}$base +code=40 +low_gain=1 +switch=0 +switch_ns=300 +wait_ns=60] {out_v 0.527 1e-5}
probe_case switch_to_high_asleep [list {*}$base +code=40 +low_gain=1 +awake=0 +switch=0 +switch_ns=300 +wait_ns=60] \
    {out_v 0.5092857 1e-5}

# PULSE AFTER A LONG DARK WAIT
# With the simple parameters each range's closed loop is one pole at 100 MHz, so out
# follows the trapezoid through tau = 1.592 ns, scaled by Z0: 9 kOhm for 5 uA in the
# high range, 2.4 kOhm for 40 uA in the low range. The model has settled into its long
# steps when the pulse comes, and must still follow it.
set pulse_image [file join $work pulse.vvp]
set pulse_built [expr {![catch {exec iverilog -g2012 -o $pulse_image [file join $root model lodtrim_model.sv] \
        [file join $root model pulse_tb.sv]} pulse_message]}]

proc pulse_case {name arguments expected_v} {
    global pulse_image pulse_built pulse_message parameters work
    set path [file join $work $name.dat]
    if {!$pulse_built || [catch {exec vvp -n $pulse_image +model_params=$parameters +model_step_ps=1 +code=40 \
            +out=$path {*}$arguments 2>@1} message]} {
        check $name 0 [expr {$pulse_built ? $message : $pulse_message}]
        return
    }
    set channel [open $path r]
    gets $channel
    set baseline ""
    set lowest ""
    while {[gets $channel line] >= 0} {
        lassign $line time out
        if {$baseline eq ""} { set baseline $out }
        if {$lowest eq "" || $out < $lowest} { set lowest $out }
    }
    close $channel
    if {$baseline eq ""} {
        check $name 0 "no samples in $path"
        return
    }
    set peak [expr {$baseline - $lowest}]
    check $name [within $peak $expected_v {relative 0.01}] "$peak V, not $expected_v V"
}

set tau [expr {1.0 / (2.0 * acos(-1) * 100e6)}]
set level 0.0
set response 0.0
for {set step 0} {$step < 80000} {incr step} {
    set time [expr {$step * 0.1e-12}]
    set drive [expr {$time < 2.5e-9 ? ($time - 2e-9) / 0.5e-9 : $time < 7.5e-9 ? 1.0 : (8e-9 - $time) / 0.5e-9}]
    set drive [expr {max(0.0, $drive)}]
    set level [expr {$level + ($drive - $level) * 0.1e-12 / $tau}]
    set response [expr {max($response, $level)}]
}
pulse_case pulse_known_peak {} [expr {$response * 9e3 * 5e-6}]
pulse_case low_pulse_known_peak {+low_gain=1 +amplitude_ua=40} [expr {$response * 2.4e3 * 40e-6}]

# THRESHOLD BENCH FIGURES
# The model bench's figures in both ranges, as the threshold bench prints them before
# its calibration, with the simple parameters of the figures cases above.
set threshold_image [file join $work threshold.vvp]
if {[catch {exec iverilog -g2012 -o $threshold_image [file join $root model lodtrim_model.sv] \
        [file join $root model threshold_tb.sv] [file join $root rtl lodtrim_cal.sv]} message]
        || [catch {exec vvp -n $threshold_image +model_params=$parameters +model_step_ps=20 +thr=8 2>@1} message]} {
    check threshold_bench_figures 0 $message
} else {
    set problems {}
    foreach {figure expected tolerance} {tz_dbohm 79.0849 0.001 lsb_ua 0.333333 1e-5
            low_tz_dbohm 67.6042 0.001 low_bw_mhz 100.0 0.5 low_lsb_ua 2.666667 1e-5} {
        if {![regexp -line "^$figure = (\\S+)$" $message -> value]} {
            lappend problems "no $figure"
        } elseif {![within $value $expected $tolerance]} {
            lappend problems "$figure = $value, not $expected"
        }
    }
    verdict threshold_bench_figures $problems
}

# PARAMETER FILE
proc parameter_file {name text} {
    global work
    set path [file join $work $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

probe_fails missing_file_fails [list +model_params=[file join $work none.txt]] "cannot open parameter file"
probe_fails unknown_name_fails [list +model_params=[parameter_file unknown.txt "loop_gain 9\nloop_gain_db 19\n"]] \
    "unknown parameter loop_gain_db"
probe_fails code_64_fails [list +model_params=[parameter_file code64.txt "dac_current_ua_64 1\n"]] \
    "unknown parameter dac_current_ua_64"
probe_fails unparsed_value_fails [list +model_params=[parameter_file value.txt "loop_gain nine\n"]] \
    "line 1 of"
probe_fails extra_field_fails [list +model_params=[parameter_file extra.txt "\nloop_gain 9 dB\n"]] \
    "line 2 of"
probe_fails half_ps_step_fails [list +model_step_ps=0.5] "whole number of ps"
probe_fails negative_gain_fails [list +model_params=[parameter_file negative.txt "loop_gain -9\n"]] \
    "not positive"
probe_fails negative_low_pole_fails [list +model_params=[parameter_file low_pole.txt "low_pole_hz -1e9\n"]] \
    "not positive"
probe_fails coarse_code_64_fails [list +model_params=[parameter_file coarse64.txt "coarse_dac_current_ua_64 1\n"]] \
    "unknown parameter coarse_dac_current_ua_64"
probe_fails low_resistance_above_rf_fails \
    [list +model_params=[parameter_file low_rf.txt "feedback_resistance_ohm 10000\nlow_feedback_resistance_ohm 12000\n"]] \
    "must lie below"
probe_fails low_gain_above_loop_gain_fails \
    [list +model_params=[parameter_file low_a.txt "loop_gain 1.2\noutput_stage_gain 1.1\nlow_loop_gain 1.4\n"]] \
    "must lie below"
probe_fails coarse_lsb_below_fine_fails \
    [list +model_params=[parameter_file coarse_lsb.txt "coarse_dac_current_ua_0 -7\ncoarse_dac_current_ua_63 7\n"]] \
    "coarse DAC's LSB"

finish
