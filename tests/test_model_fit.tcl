source [file join [file dirname [info script]] testlib.tcl]
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model fit.tcl]
set pi [expr {acos(-1)}]

proc fails {script} {
    expr {[catch {uplevel 1 $script}] == 1}
}

# LINE AND MINIMIZER
lassign [fit::line {1 2 3 4} {5 3 1 -1}] slope intercept
check line_slope [within $slope -2.0 1e-12] $slope
check line_intercept [within $intercept 7.0 1e-12] $intercept
check line_one_point_fails [fails {fit::line {1} {2}}]
check line_same_x_fails [fails {fit::line {2 2} {1 3}}]

proc bowl {point} {
    lassign $point x y
    expr {($x - 3.0) ** 2 + 10.0 * ($y + 1.5) ** 2}
}
lassign [fit::minimize bowl {0.0 0.0} {1.0 1.0}] best cost
check minimum_x [within [lindex $best 0] 3.0 1e-3] $best
check minimum_y [within [lindex $best 1] -1.5 1e-3] $best

# LOOP GAIN
# T = a0 / prod(1 + j f / pole) / (1 + j 2 pi f Rf Cin), as the loop deck measures it.
proc synthetic_loop {a0 poles resistance capacitance} {
    global pi
    set frequencies {}
    set reals {}
    set imaginaries {}
    for {set index 0} {$index <= 300} {incr index} {
        set frequency [expr {1e4 * 10.0 ** ($index / 50.0)}]
        set re $a0
        set im 0.0
        foreach pole $poles {
            set x [expr {$frequency / $pole}]
            set new_re [expr {($re + $im * $x) / (1.0 + $x * $x)}]
            set im [expr {($im - $re * $x) / (1.0 + $x * $x)}]
            set re $new_re
        }
        set x [expr {2.0 * $pi * $frequency * $resistance * $capacitance}]
        set new_re [expr {($re + $im * $x) / (1.0 + $x * $x)}]
        set im [expr {($im - $re * $x) / (1.0 + $x * $x)}]
        lappend frequencies $frequency
        lappend reals $new_re
        lappend imaginaries $im
    }
    list $frequencies $reals $imaginaries
}

lassign [synthetic_loop 11.5 {300e6 2e9} 20e3 0.75e-12] frequencies reals imaginaries
set fitted [fit::loop_gain $frequencies $reals $imaginaries 20e3 0.75e-12 3]
lassign [dict get $fitted poles] pole1 pole2 pole3
check loop_a0 [within [dict get $fitted a0] 11.5 {relative 0.002}] [dict get $fitted a0]
check loop_first_pole [within $pole1 300e6 {relative 0.03}] $pole1
check loop_second_pole [within $pole2 2e9 {relative 0.1}] $pole2
check loop_unseen_pole_at_limit [expr {$pole3 > 2e10}] $pole3
check loop_fit_error_small [expr {[dict get $fitted error] < 0.01}] [dict get $fitted error]

# The input pole is divided out: with Cin read twice too large the first pole moves.
set doubled [fit::loop_gain $frequencies $reals $imaginaries 20e3 1.5e-12 3]
check loop_input_pole_divided [expr {![within [lindex [dict get $doubled poles] 0] 300e6 {relative 0.1}]}] \
    [dict get $doubled poles]

lassign [synthetic_loop 1.8 {60e6} 20e3 0.8e-12] frequencies reals imaginaries
set fitted [fit::loop_gain $frequencies $reals $imaginaries 20e3 0.8e-12 1]
check sleep_a0 [within [dict get $fitted a0] 1.8 {relative 0.002}] [dict get $fitted a0]
check sleep_pole [within [lindex [dict get $fitted poles] 0] 60e6 {relative 0.02}] [dict get $fitted poles]

lassign [synthetic_loop 0.8 {60e6} 20e3 0.8e-12] frequencies reals imaginaries
check loop_below_unity_fails [fails {fit::loop_gain $frequencies $reals $imaginaries 20e3 0.8e-12 1}]
lassign [synthetic_loop -11.5 {300e6} 20e3 0.75e-12] frequencies reals imaginaries
check loop_negative_fails [fails {fit::loop_gain $frequencies $reals $imaginaries 20e3 0.75e-12 1}]
check loop_short_lists_fail [fails {fit::loop_gain $frequencies [lrange $reals 1 end] $imaginaries 20e3 0.75e-12 1}]
check loop_no_resistance_fails [fails {fit::loop_gain $frequencies $reals $imaginaries 0 0.75e-12 1}]

# LEVELS
# Rf = 20 kOhm, gain 11.5, trip 0.53 V: in = trip - Rf i / (1 + gain), out = in + Rf i.
set currents {-2.0 0.0 2.0 4.0 6.0}
set ins {}
set outs {}
foreach current $currents {
    set in [expr {0.53 - 20e3 * $current * 1e-6 / 12.5}]
    lappend ins $in
    lappend outs [expr {$in + 20e3 * $current * 1e-6}]
}
set fitted [fit::levels $ins $outs $currents 11.5]
check levels_resistance [within [dict get $fitted resistance] 20e3 {relative 1e-6}] $fitted
check levels_trip [within [dict get $fitted trip] 0.53 1e-9] $fitted
check levels_swapped_nodes_fail [fails {fit::levels $outs $ins $currents 11.5}]
check levels_negated_currents_fail [fails {fit::levels $ins $outs [lmap c $currents {expr {-$c}}] 11.5}]
check levels_count_mismatch_fails [fails {fit::levels $ins [lrange $outs 1 end] $currents 11.5}]

# CROSSINGS
set times {0 1 2 3 4 5 6}
set values {0 0 1 2 1 0 0}
check crossing_rise [within [fit::crossing $times $values 1.5 0 rise] 2.5 1e-12]
check crossing_fall [within [fit::crossing $times $values 1.5 0 fall] 3.5 1e-12]
check crossing_after_from [fails {fit::crossing $times $values 1.5 3 rise}]
check crossing_none_fails [fails {fit::crossing $times $values 3.0 0 rise}]
check crossing_direction_checked [fails {fit::crossing $times $values 1.5 0 up}]

# COMPARATOR
# With a sharp steering and an instant edge the delay is lag ln((S + o) / o) + slew:
# 0.5 ns ln 4 + 1 ns = 1.693 ns for S = 30 mV and o = 10 mV.
set delay [fit::comparator_delay 0.5e-9 1e-9 1e-6 0.03 0.01 1e-13 1e-12]
check comparator_known_delay [within $delay 1.693e-9 0.01e-9] $delay
set deeper [fit::comparator_delay 0.5e-9 1e-9 1e-6 0.11 0.01 1e-13 1e-12]
check comparator_standing_slows [within $deeper [expr {0.5e-9 * log(12.0) + 1e-9}] 0.01e-9] $deeper
check comparator_never_trips [expr {[fit::comparator_delay 0.5e-9 1e-9 1e-3 0.03 -0.01 0.1e-9] == 1.0}]

set cases {}
foreach standing {0.034 0.107} {
    foreach overdrive {0.002 0.003 0.005 0.01 0.02 0.04} {
        lappend cases $standing $overdrive [fit::comparator_delay 0.6e-9 0.8e-9 0.005 $standing $overdrive 0.1e-9]
    }
}
set fitted [fit::comparator $cases 0.1e-9]
check comparator_fit_lag [within [dict get $fitted lag] 0.6e-9 {relative 0.1}] $fitted
check comparator_fit_slew [within [dict get $fitted slew] 0.8e-9 {relative 0.1}] $fitted
check comparator_fit_steer [within [dict get $fitted steer] 0.005 {relative 0.1}] $fitted
check comparator_fit_error [expr {[dict get $fitted error] < 0.02}] $fitted
check comparator_too_few_fail [fails {fit::comparator [lrange $cases 0 5] 0.1e-9}]
check comparator_negative_delay_fails [fails {fit::comparator [lreplace $cases 2 2 -1e-9] 0.1e-9}]

# WAKE
# out = 0.56 + 30 mV exp(-(t - 60 ns) / 1.2 ns) after the wake edge at 60 ns, and the
# same below the final level.
proc wake_record {sign tau stop} {
    set times {}
    set outs {}
    for {set time 0.0} {$time <= $stop} {set time [expr {$time + 0.02e-9}]} {
        lappend times $time
        lappend outs [expr {$time < 60e-9 ? 0.55 : 0.56 + $sign * 0.03 * exp(-($time - 60e-9) / $tau)}]
    }
    list $times $outs
}
lassign [wake_record 1 1.2e-9 90e-9] times outs
set tau [fit::wake_time_constant $times $outs 60e-9]
check wake_tau [within $tau 1.2e-9 {relative 0.03}] $tau
lassign [wake_record -1 2.4e-9 90e-9] times outs
set tau [fit::wake_time_constant $times $outs 60e-9]
check wake_tau_below [within $tau 2.4e-9 {relative 0.03}] $tau
lassign [wake_record 1 4e-9 75e-9] times outs
check wake_unsettled_fails [fails {fit::wake_time_constant $times $outs 60e-9}]
check wake_short_record_fails [fails {fit::wake_time_constant [lrange $times 0 3005] [lrange $outs 0 3005] 60e-9}]
set flat [lrepeat [llength $times] 0.55]
check wake_no_excursion_fails [fails {fit::wake_time_constant $times $flat 60e-9}]

# PULSE PEAK
# A 90 mV dip with a 20 mV overshoot, and a 20 mV dip with a 50 mV bump.
set times {0 1e-9 2e-9 3e-9 4e-9 5e-9 6e-9}
check peak_dip [within [fit::peak_excursion $times {0.5 0.5 0.5 0.41 0.52 0.5 0.5} 2e-9] 0.09 1e-12]
check peak_bump [within [fit::peak_excursion $times {0.5 0.5 0.5 0.48 0.55 0.5 0.5} 2e-9] 0.05 1e-12]
check peak_no_baseline_fails [fails {fit::peak_excursion $times {0.5 0.5 0.5 0.41 0.52 0.5 0.5} 0}]

# PARAMETER FILE
set path [file join [scratch] params.txt]
fit::write_parameters $path [dict create loop_gain 11.4668 feedback_resistance_ohm 19907.99]
set channel [open $path r]
set text [read $channel]
close $channel
check parameters_written [expr {$text eq "loop_gain 11.4668\nfeedback_resistance_ohm 19907.99\n"}] $text

finish
