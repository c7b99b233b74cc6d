#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
source [file join $here testlib.tcl]
source [file join $here cases channel make_cases.tcl]
set script [file join [file dirname $here] bench channel_figures.tcl]
if {[llength $argv] > 0} {
    set script [file normalize [lindex $argv 0]]
}
figure_script $script channel_figures 120

set stop 9.2e-6
set threshold_ua 2.0
set low_threshold_ua 16.0
set measured_names {
    cal_time_us awake_mw sleep_mw low_mw wake_error_mv long_wake_error_mv short_wake_error_mv
    in_sleep_mv ref_sleep_mv in_wake_mv ref_wake_mv range_error_mv
}
set count_names {
    missed_pulses false_hits det_episodes searches_after_wake code_changes
    low_search_faults repeated_searches range_settle_faults
    sleep_current_faults wake_current_faults wake_excursion_faults
}
set tolerances {
    cal_time_us {absolute 1e-4}
    awake_mw {relative 1e-4}
    sleep_mw {relative 1e-4}
    low_mw {relative 1e-4}
    range_error_mv {absolute 1e-3}
    wake_error_mv {absolute 2e-3}
    long_wake_error_mv {absolute 2e-3}
    short_wake_error_mv {absolute 2e-3}
    in_sleep_mv {absolute 1e-3}
    ref_sleep_mv {absolute 1e-3}
    in_wake_mv {absolute 1e-3}
    ref_wake_mv {absolute 1e-3}
}

set scratch [scratch]
set testlib::keep_on_failure 1

# HARNESS

# Writes the data set of a case and returns the arguments to run it with.
# Settings "none" writes nothing.
proc case_arguments {name settings arguments} {
    global scratch stop threshold_ua low_threshold_ua
    set path [file join $scratch $name.dat]
    if {$settings ne "none"} {
        channel_case::write $path {*}$settings
    }
    if {[llength $arguments] == 0} {
        set arguments [list --stop $stop --threshold-ua $threshold_ua --low-threshold-ua $low_threshold_ua $path]
    }
    return $arguments
}

# The arguments of a run with a table of its own name, for cases that change them.
proc arguments_for {name args} {
    global scratch stop threshold_ua low_threshold_ua
    set arguments [dict create --stop $stop --threshold-ua $threshold_ua --low-threshold-ua $low_threshold_ua]
    foreach {option value} $args {
        if {$value eq ""} {
            dict unset arguments $option
        } else {
            dict set arguments $option $value
        }
    }
    concat [dict get $arguments] [list [file join $scratch $name.dat]]
}

# Checks a run that must print figures. Counts not named are expected to be
# zero, and errors is their sum. Approximate holds {name value tolerance}
# for worked-out values that guard the generator's own answers.
proc check_figures {name settings counts {approximate {}} {arguments {}}} {
    global measured_names count_names tolerances
    if {[catch {case_arguments $name $settings $arguments} arguments]} {
        check $name 0 "generator failed: $arguments"
        return
    }
    lassign [run_figures $arguments] status figures
    if {$status ne "ok"} {
        check $name 0 $figures
        return
    }

    set problems {}
    set expected [channel_case::expected [channel_case::settings {*}$settings]]
    set total 0
    foreach count $count_names {
        set value [expr {[dict exists $counts $count] ? [dict get $counts $count] : 0}]
        dict set expected $count $value
        incr total $value
    }
    dict set expected errors $total
    set wanted [lsort [dict keys $expected]]
    if {[lsort [dict keys $figures]] ne $wanted} {
        lappend problems "printed [lsort [dict keys $figures]], expected $wanted"
    }
    dict for {figure value} $expected {
        if {![dict exists $figures $figure]} {
            continue
        }
        set printed [dict get $figures $figure]
        if {$figure in $measured_names} {
            if {![within $printed $value [dict get $tolerances $figure]]} {
                lappend problems "$figure = $printed, expected [format %.6g $value]"
            }
        } elseif {$printed ne $value} {
            lappend problems "$figure = $printed, expected $value"
        }
    }
    foreach {figure value tolerance} $approximate {
        if {[dict exists $figures $figure] && ![within [dict get $figures $figure] $value $tolerance]} {
            lappend problems "$figure = [dict get $figures $figure], worked out as $value"
        }
    }
    verdict $name $problems
}

# Checks a run that must stop with its own one-line reason and no figure.
proc check_failure {name settings reason {arguments {}}} {
    if {[catch {case_arguments $name $settings $arguments} arguments]} {
        check $name 0 "generator failed: $arguments"
        return
    }
    testlib::check_failure $name $arguments $reason
}

# CLEAN RUNS

check_figures clean {} {} {
    cal_time_us 1.5 1e-4
    awake_mw 0.600917 2e-6
    sleep_mw 0.00305579 2e-8
    long_wake_error_mv 3.08637 1e-4
    short_wake_error_mv 4.08637 1e-4
    wake_error_mv 4.08637 1e-4
    in_sleep_mv 35.0 1e-6
    in_wake_mv 30.0 1e-6
    ref_sleep_mv 12.0 1e-6
    ref_wake_mv 20.0 1e-6
    low_mw 0.36 1e-6
    range_error_mv 4.0 1e-6
}
check_figures columns_reordered_with_extras {
    columns {
        trim_mag0 out iph det avdd iavdd ref vin time dvdd cmp rst_n cal_en sleep range_low
        awake det_en search cal_done trim_sign trim_mag4 trim_mag3 trim_mag2 trim_mag1
    }
    extra_columns {v(in) 0.5 i(vdd) -1e-3}
} {}
check_figures slow_supplies {avdd 1.08 dvdd 1.08} {} {awake_mw 0.540826 2e-6}
check_figures logic_threshold_follows_dvdd {
    avdd 1.32 dvdd 1.32
    det_glitches {{2.3e-6 5e-9 0.63} {2.5e-6 5e-9 0.70}}
} {det_episodes 1}
check_figures repeated_time_points {repeat_every 3} {}
check_figures strong_pulses_with_a_foot {strong_foot {1e-6 1e-9}} {}
check_figures stop_within_slack [list stop_at [expr {$stop - 0.5e-12}]] {}

# DETECTION ERRORS

check_figures missed_strong_pulse_before_sleep {missed 3.2e-6} {missed_pulses 1}
check_figures missed_strong_pulse_after_wake {missed 5.7e-6} {missed_pulses 1}
check_figures missed_pulse_just_above_threshold {missed 3.3e-6} {missed_pulses 1}
check_figures mid_pulse_below_a_high_threshold {} {false_hits 1} {} \
    [arguments_for mid_pulse_below_a_high_threshold --threshold-ua 3.5]
check_figures weak_pulse_hit {weak_hits 5.5e-6} {false_hits 1}
check_figures det_in_dark {det_glitches {{2.3e-6 5e-9}}} {det_episodes 1}
check_figures det_at_sleep {det_glitches {{3.73e-6 10e-9}}} {det_episodes 1}
check_figures det_at_wake {det_glitches {{4.83e-6 10e-9}}} {det_episodes 1}
check_figures det_held_past_pulse_window {late_release {3.2e-6 60e-9}} {det_episodes 1}
check_figures det_late_inside_pulse_window {detections {3.2e-6 {33e-9 35e-9}}} {}
check_figures det_during_calibration {det_glitches {{1.0e-6 5e-9}}} {}
check_figures two_errors_add_up {missed 5.3e-6 det_glitches {{2.3e-6 5e-9}}} {missed_pulses 1 det_episodes 1}

# LOGIC ERRORS

check_figures search_after_wake {search_glitches {{4.95e-6 20e-9}}} {searches_after_wake 1}
check_figures code_change_in_sleep {code_flips {{4.2e-6 trim_mag0}}} {code_changes 1}
check_figures code_change_after_wake {code_flips {{5.1e-6 trim_sign}}} {code_changes 1}
check_figures code_change_before_sleep {code_flips {{3.6e-6 trim_mag2}}} {}

# SLEEP AND WAKE FAULTS

check_figures sleep_current_above_half {sleep_current_start 262e-6 sleep_current_end 272e-6} {sleep_current_faults 1}
check_figures sleep_current_below_half {sleep_current_start 228e-6 sleep_current_end 238e-6} {}

check_figures wake_current_high {wake_current_factor 1.2} {wake_current_faults 1}
check_figures wake_current_low {wake_current_factor 0.8} {wake_current_faults 1}
check_figures wake_current_near {wake_current_factor 1.05} {}
check_figures wake_excursion_high {wake_excursion_factor 1.2} {wake_excursion_faults 1}
check_figures wake_excursion_low {wake_excursion_factor 0.8} {wake_excursion_faults 1}
check_figures wake_excursion_near {wake_excursion_factor 1.05} {}

# WAKE ERROR

# The dark mean of out sits 0.086 mV below the quiescent level, so a positive
# bump reads 0.086 mV more than its height and a negative one that much less.
check_figures wake_error_positive_first {wake_bumps {35e-9 0.008 70e-9 -0.005}} {} {wake_error_mv 8.086 1e-3}
check_figures wake_error_negative_first {wake_bumps {35e-9 -0.008 70e-9 0.005}} {} {wake_error_mv 7.914 1e-3}
check_figures wake_error_positive_last {wake_bumps {35e-9 0.005 70e-9 0.008}} {} {wake_error_mv 8.086 1e-3}
check_figures wake_error_negative_last {wake_bumps {35e-9 -0.005 70e-9 -0.008}} {} {wake_error_mv 7.914 1e-3}

# The worse of the two wakes is the row's figure, whichever it is.
check_figures short_wake_worse {short_wake_bumps {40e-9 0.009}} {} {
    wake_error_mv 9.086 1e-3 long_wake_error_mv 3.086 1e-3 short_wake_error_mv 9.086 1e-3
}
check_figures long_wake_worse {wake_bumps {50e-9 0.006} short_wake_bumps {40e-9 0.002}} {} {
    wake_error_mv 6.086 1e-3 long_wake_error_mv 6.086 1e-3 short_wake_error_mv 2.086 1e-3
}
check_figures short_wake_negative {short_wake_bumps {40e-9 -0.009}} {} {short_wake_error_mv 8.914 1e-3}
check_figures short_wake_bump_after_window {short_wake_bumps {110e-9 0.02}} {} {short_wake_error_mv 0.086 1e-3}

# EXCURSIONS OF IN AND REF

check_figures in_sleep_bump_upward {in_sleep_bump {50e-9 0.025}} {} {in_sleep_mv 15.0 1e-6}
# The wake window opens 0.1 ns into in's 30 ns step back from its sleep level.
check_figures in_wake_bump_below_shift {in_wake_bump {50e-9 -0.004}} {} {in_wake_mv 9.96667 1e-5}
check_figures ref_bumps_negative_at_wake {ref_sleep_bump {40e-9 0.007} ref_wake_bump {40e-9 -0.03}} {} {
    ref_sleep_mv 7.0 1e-6 ref_wake_mv 30.0 1e-6
}

# The first pulse after wake comes 60 ns after it, so the wake window ends
# 50 ns after wake and the wake current window reaches back into sleep.
check_figures wake_window_cut_by_pulse {
    pulses_after {4.8801e-6 strong 5.5e-6 weak 5.7e-6 strong 5.9e-6 weak}
    wake_bumps {25e-9 0.002 40e-9 0.004}
    short_wake_bumps {40e-9 0.001}
} {wake_current_faults 1} {long_wake_error_mv 4.086 1e-3 wake_error_mv 4.086 1e-3}

# RANGE CHANGES

check_figures missed_strong_pulse_in_low_range {missed 7.6e-6} {missed_pulses 1}
check_figures missed_strong_pulse_in_low_range_again {missed 8.6e-6} {missed_pulses 1}
check_figures missed_strong_pulse_back_in_high_range {missed 8.1e-6} {missed_pulses 1}
check_figures weak_low_range_pulse_hit {weak_hits 8.75e-6} {false_hits 1}
check_figures det_at_range_change {det_glitches {{7.82e-6 10e-9}}} {det_episodes 1}
check_figures second_search_after_high_range {search_glitches {{7.9e-6 100e-9}}} {repeated_searches 1}
check_figures second_search_in_low_range_again {search_glitches {{8.45e-6 100e-9}}} {repeated_searches 1}
check_figures no_search_of_low_range {low_search {}} {low_search_faults 1}
check_figures two_searches_of_low_range {search_glitches {{7.35e-6 20e-9}}} {low_search_faults 1}
check_figures code_changes_at_range_changes_allowed {} {}
# The generator's range edge is at 6.5 us: a bit 1 ns ahead of it is the range's own
# clock edge, one 10 ns ahead is a change in the dark before it.
check_figures code_change_1ns_before_range {code_flips {{6.499e-6 trim_mag1}}} {}
check_figures code_change_10ns_before_range {code_flips {{6.49e-6 trim_mag1}}} {code_changes 1}

# The worse of the two settling errors is taken, in either order and sign.
check_figures range_error_high_worse {high_bumps {80e-9 0.009} low_bumps {70e-9 -0.006}} {} {range_error_mv 9.0 1e-6}
check_figures range_error_low_worse {high_bumps {80e-9 -0.006} low_bumps {70e-9 0.009}} {} {range_error_mv 9.0 1e-6}
check_figures range_error_over_limit {high_bumps {80e-9 0.02}} {range_settle_faults 1} {range_error_mv 20.0 1e-6}
check_figures range_error_over_limit_low {low_bumps {70e-9 -0.017}} {range_settle_faults 1} {range_error_mv 17.0 1e-6}
# A bump 40 ns after the change lies before the 50 ns mark and is not judged.
check_figures range_bump_before_50ns {high_bumps {40e-9 0.03} low_bumps {}} {} {range_error_mv 0.0 1e-6}
check_figures low_range_power {low_current 450e-6} {} {low_mw 0.54 1e-6}

# Crossings while dvdd ramps, before cal_en, are not range changes; one later is.
check_figures range_edges_in_supply_ramp_ignored {range_glitches {{40e-9 10e-9} {70e-9 5e-9}}} {}
check_failure range_changes_again_after_calibration {range_glitches {{3.5e-6 20e-9}}} "5 times after cal_en rises"
check_failure range_never_changes {range_changes {{} {} {}} low_search {} pulses_range {}} "never changes to low"
check_failure range_never_returns {range_changes {6.5e-6 {} {}} pulses_range {7.6e-6 low_strong 7.7e-6 low_weak}} \
    "never changes back to high"
check_failure low_pulse_near_threshold {low_weak_current 14e-6} "within 4.8 uA of the threshold"
check_failure no_weak_pulse_in_low_range {pulses_range {7.6e-6 low_strong 8.1e-6 strong 8.6e-6 low_strong 8.75e-6 low_weak}} \
    "to reject in the low range"
check_failure no_low_range_dark_window {pulses_range {7.35e-6 low_strong 7.7e-6 low_weak 8.1e-6 strong 8.6e-6 low_strong 8.75e-6 low_weak}} \
    "low range dark window"
check_failure no_dark_before_pulse_after_change {pulses_range {7.6e-6 low_strong 7.7e-6 low_weak 7.9e-6 strong 8.6e-6 low_strong 8.75e-6 low_weak}} \
    "leaves no dark window"

# INPUT FAULTS

check_failure early_end {stop_at 9.1e-6} "ended early"
check_failure early_end_by_2ps [list stop_at [expr {$stop - 2e-12}]] "ended early"
check_failure missing_column {drop_columns det} "column det is missing"
check_failure garbled_number {garble {iavdd 500 4.8e-O4}} "not a number"
check_failure two_points_in_a_number {garble {out 200 0.5.1}} "not a number"
check_failure not_a_number {garble {out 300 nan}} "not a number"
check_failure infinite_value {garble {iavdd 300 inf}} "not a number"
check_failure brace_in_a_row {garble {out 250 \{0.5}} "not a number"
check_failure short_row {short_row 400} "fields"
check_failure time_backwards {garble {time 500 1.0e-9}} "backwards"
check_failure missing_cal_done {cal_done_rises 0} "cal_done never rises"
check_failure no_wake {sleep_fall 9.5e-6 short_sleep_rise {} short_sleep_fall {}} "awake never rises"
check_failure empty_dark_window {pulses_before {1.78e-6 strong 3.0e-6 weak 3.2e-6 strong 3.4e-6 weak}} "dark window is empty"
check_failure no_weak_pulse_after_wake {pulses_after {5.3e-6 strong 5.7e-6 strong}} "to reject after wake"
check_failure pulse_near_threshold {mid_current 2.0e-6} "within 0.6 uA of the threshold"
check_failure reference_pulses_differ {pulses_after {5.3e-6 mid 5.5e-6 weak 5.7e-6 mid 5.9e-6 weak}} "differ in height"
check_failure no_short_sleep {short_sleep_rise {} short_sleep_fall {}} "no short sleep"
check_failure nothing_to_reject {} "0 to reject before sleep" [arguments_for nothing_to_reject --threshold-ua 0.3]
check_failure missing_file none "cannot open" [arguments_for absent]
check_failure no_stop_time {} "usage" [arguments_for no_stop_time --stop ""]
check_failure no_threshold {} "usage" [arguments_for no_threshold --threshold-ua ""]
check_failure no_low_threshold {} "usage" [arguments_for no_low_threshold --low-threshold-ua ""]
check_failure stop_with_unit {} "not a positive number" [arguments_for stop_with_unit --stop 6.1u]
check_failure threshold_with_unit {} "not a positive number" [arguments_for threshold_with_unit --threshold-ua 2uA]
check_failure low_threshold_negative {} "not a positive number" [arguments_for low_threshold_negative --low-threshold-ua -16]

set empty [file join $scratch empty.dat]
close [open $empty w]
check_failure empty_file none "empty" [arguments_for empty]

# NGSPICE PLAYBACK

proc check_playback {} {
    global scratch stop threshold_ua
    set name ngspice_playback
    set table [file join $scratch playback_table.dat]
    set deck [file join $scratch playback.sp]
    set data [file join $scratch playback.dat]
    if {[auto_execok ngspice] eq ""} {
        check $name 0 "ngspice not found"
        return
    }
    channel_case::write $table
    channel_case::replay_deck $table $deck $data $stop
    set command [list ngspice -b $deck]
    if {[auto_execok timeout] ne ""} {
        set command [list timeout 120 {*}$command]
    }
    if {[catch {exec {*}$command >[file join $scratch playback.log] 2>@1} message]
            || ![file exists $data]} {
        check $name 0 "ngspice run failed: $message"
        return
    }
    check_figures $name {} {} {} [list --stop $stop --threshold-ua $threshold_ua --low-threshold-ua 16 $data]
}
check_playback

# DEFAULT FILE

set saved [array get env SIGNOFF_DIR]
set env(SIGNOFF_DIR) [file join $scratch default]
file mkdir $env(SIGNOFF_DIR)
channel_case::write [file join $env(SIGNOFF_DIR) channel.dat]
check_figures default_file {} {} {} [list --stop $stop --threshold-ua $threshold_ua --low-threshold-ua 16]
unset env(SIGNOFF_DIR)
check_failure no_signoff_dir none "SIGNOFF_DIR" [list --stop $stop --threshold-ua $threshold_ua --low-threshold-ua 16]
array set env $saved

finish
