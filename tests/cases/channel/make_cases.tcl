#!/usr/bin/env tclsh

namespace eval channel_case {
    variable logic_edge 0.2e-9
    variable wake_bump_half_width 5e-9

    variable column_order {
        time iph avdd iavdd out ref vin dvdd cmp det rst_n cal_en sleep awake det_en
        search cal_done trim_sign trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0 range_low
    }

    variable defaults {
        tstop 9.2e-6
        stop_at {}

        avdd 1.2
        dvdd 1.2

        cal_en_rise 200e-9
        cal_time 1.5e-6
        cal_done_rises 1
        sleep_rise 3.7e-6
        sleep_fall 4.8e-6
        short_sleep_rise 6.1e-6
        short_sleep_fall 6.25e-6
        awake_fall_delay 50e-9
        awake_rise_delay 20e-9

        pulses_before {2.8e-6 strong 3.0e-6 weak 3.2e-6 strong 3.3e-6 mid 3.4e-6 weak}
        pulses_after {5.3e-6 strong 5.5e-6 weak 5.7e-6 strong 5.9e-6 weak}
        pulses_range {7.6e-6 low_strong 7.7e-6 low_weak 8.1e-6 strong 8.6e-6 low_strong 8.75e-6 low_weak}
        strong_current 5e-6
        mid_current 2.6e-6
        weak_current 1e-6
        low_strong_current 30e-6
        low_weak_current 10e-6
        dark_photocurrent 1e-9
        pulse_width 5e-9
        pulse_edge 0.3e-9
        strong_foot {}

        calibration_current 700e-6
        dark_current_start 480e-6
        dark_current_end 520e-6
        active_current 500e-6
        pulse_current 100e-6
        sleep_current_start 2e-6
        sleep_current_end 3e-6
        wake_current_factor 1.0
        low_current 300e-6

        out_quiescent 0.5
        out_tilt 2e-3
        sleep_out 0.05
        wake_spike 0.2
        wake_bumps {50e-9 0.003 75e-9 -0.002 130e-9 0.012}
        short_wake_bumps {40e-9 0.004}
        in_quiescent 0.52
        in_sleep_shift -0.01
        in_sleep_bump {50e-9 -0.025}
        in_wake_bump {50e-9 0.03}
        ref_sleep_bump {40e-9 -0.012}
        ref_wake_bump {40e-9 0.02}
        excursions_before {0.13 0.15}
        excursions_after {0.15 0.17}
        weak_excursion 0.03
        mid_excursion 0.08
        strong_excursion 0.15
        low_strong_excursion 0.15
        low_weak_excursion 0.03
        wake_excursion_factor 1.0

        code_steps {
            250e-9 trim_sign 1 400e-9 trim_mag4 1 700e-9 trim_mag3 1 900e-9 trim_mag3 0
            1100e-9 trim_mag2 1 1300e-9 trim_mag1 1 1500e-9 trim_mag0 1 1600e-9 trim_mag0 0
        }
        code_flips {}

        range_changes {6.5e-6 7.8e-6 8.4e-6}
        low_search {6.55e-6 7.3e-6}
        range_code_steps {
            6.7e-6 trim_mag4 0 7.0e-6 trim_mag3 1 7.81e-6 trim_mag3 0 8.41e-6 trim_mag3 1
        }
        high_bumps {80e-9 0.004}
        range_glitches {}
        low_bumps {70e-9 -0.003}
        missed {}
        weak_hits {}
        late_release {}
        detections {}
        det_glitches {}
        search_glitches {}

        columns {}
        drop_columns {}
        extra_columns {}
        garble {}
        short_row {}
        repeat_every {}
    }
}

proc channel_case::settings {args} {
    variable defaults
    set settings $defaults
    foreach {key value} $args {
        if {![dict exists $defaults $key]} {
            error "unknown setting $key"
        }
        dict set settings $key $value
    }
    return $settings
}

# PULSES

# Returns {edge_start kind excursion} for every pulse in time order. The
# wake excursion factor scales the first strong pulse after wake.
proc channel_case::pulses {settings} {
    dict with settings {}
    set result {}
    set strong_index 0
    foreach {start kind} $pulses_before {
        if {$kind eq "strong"} {
            lappend result [list $start $kind [lindex $excursions_before $strong_index]]
            incr strong_index
        } else {
            lappend result [list $start $kind [set ${kind}_excursion]]
        }
    }
    set strong_index 0
    foreach {start kind} $pulses_after {
        if {$kind eq "strong"} {
            set excursion [lindex $excursions_after $strong_index]
            if {$strong_index == 0} {
                set excursion [expr {$excursion * $wake_excursion_factor}]
            }
            lappend result [list $start $kind $excursion]
            incr strong_index
        } else {
            lappend result [list $start $kind [set ${kind}_excursion]]
        }
    }
    foreach {start kind} $pulses_range {
        lappend result [list $start $kind [set ${kind}_excursion]]
    }
    return $result
}

# True for a time in the low range, between the first two changes or after the third.
proc channel_case::in_low {settings time} {
    lassign [dict get $settings range_changes] to_low to_high to_low_again
    expr {$to_low ne "" && (($time >= $to_low && $time < $to_high) || ($to_low_again ne "" && $time >= $to_low_again))}
}

# A strong pulse with a foot {current duration} first rises to the foot
# current and rests there before it climbs to its peak.
proc channel_case::pulse_crossing {settings start kind} {
    dict with settings {}
    set peak [set ${kind}_current]
    if {$kind eq "strong" && [llength $strong_foot] == 2} {
        set peak [lindex $strong_foot 0]
    }
    expr {$start + $pulse_edge * (0.5e-6 - $dark_photocurrent) / ($peak - $dark_photocurrent)}
}

# EVENTS

# Logic edges are straight ramps of logic_edge, so a crossing of dvdd/2 lies
# at the middle of its ramp.
proc channel_case::events {settings} {
    variable logic_edge
    dict with settings {}
    set half [expr {$logic_edge / 2}]
    set first_before [lindex $pulses_before 0]
    set first_after [lindex $pulses_after 0]
    set cal_done_edge [expr {$cal_en_rise + $cal_time}]
    set asleep_edge [expr {$sleep_rise + $awake_fall_delay}]
    set wake_edge [expr {$sleep_fall + $awake_rise_delay}]
    set short_asleep_edge ""
    set short_wake_edge ""
    set short_wake_cross ""
    if {$short_sleep_rise ne ""} {
        set short_asleep_edge [expr {$short_sleep_rise + $awake_fall_delay}]
        set short_wake_edge [expr {$short_sleep_fall + $awake_rise_delay}]
        set short_wake_cross [expr {$short_wake_edge + $half}]
    }
    dict create \
        cal_en_cross [expr {$cal_en_rise + $half}] \
        cal_done_edge $cal_done_edge \
        cal_done_cross [expr {$cal_done_edge + $half}] \
        asleep_edge $asleep_edge \
        asleep_cross [expr {$asleep_edge + $half}] \
        wake_edge $wake_edge \
        wake_cross [expr {$wake_edge + $half}] \
        short_asleep_edge $short_asleep_edge \
        short_wake_edge $short_wake_edge \
        short_wake_cross $short_wake_cross \
        first_pulse_edge $first_before \
        first_pulse_cross [pulse_crossing $settings $first_before [lindex $pulses_before 1]] \
        wake_pulse_cross [pulse_crossing $settings $first_after [lindex $pulses_after 1]]
}

# SIGNAL SHAPES

# High intervals {rise fall level} to breakpoints. An empty fall keeps the
# signal high to the end.
proc channel_case::logic {intervals} {
    variable logic_edge
    set points {{0.0 0.0}}
    foreach interval [lsort -real -index 0 $intervals] {
        lassign $interval rise fall level
        lappend points [list $rise 0.0] [list [expr {$rise + $logic_edge}] $level]
        if {$fall ne ""} {
            lappend points [list $fall $level] [list [expr {$fall + $logic_edge}] 0.0]
        }
    }
    return $points
}

# Interpolates breakpoints {t v} at every grid time.
proc channel_case::sample {name points grid} {
    set points [lsort -real -index 0 $points]
    set previous ""
    foreach point $points {
        set time [lindex $point 0]
        if {$previous ne "" && $time <= $previous} {
            error "breakpoints of $name are not increasing at $time"
        }
        set previous $time
    }
    set last [expr {[llength $points] - 1}]
    set index 0
    set values {}
    foreach time $grid {
        while {$index < $last && [lindex $points $index+1 0] <= $time} {
            incr index
        }
        lassign [lindex $points $index] time0 value0
        if {$index == $last || $time <= $time0} {
            lappend values $value0
            continue
        }
        lassign [lindex $points $index+1] time1 value1
        lappend values [expr {$value0 + ($value1 - $value0) * ($time - $time0) / ($time1 - $time0)}]
    }
    return $values
}

# Output across one sleep: down to its sleep level, a spike at wake and the wake
# bumps {offset amplitude ...} after the awake crossing.
proc channel_case::sleep_points {asleep wake cross bumps quiescent sleep_level spike} {
    variable wake_bump_half_width
    set ns 1e-9
    set points [list [list $asleep $quiescent] \
        [list [expr {$asleep + 50*$ns}] $sleep_level] \
        [list $wake $sleep_level] \
        [list [expr {$cross + 2*$ns}] [expr {$quiescent + $spike}]] \
        [list [expr {$cross + 15*$ns}] $quiescent]]
    foreach {offset amplitude} $bumps {
        set peak [expr {$cross + $offset}]
        lappend points [list [expr {$peak - $wake_bump_half_width}] $quiescent] \
            [list $peak [expr {$quiescent + $amplitude}]] \
            [list [expr {$peak + $wake_bump_half_width}] $quiescent]
    }
    return $points
}

# BUILD

proc channel_case::build {settings} {
    variable logic_edge
    variable wake_bump_half_width
    variable column_order
    set events [events $settings]
    dict with settings {}
    dict with events {}
    set ns 1e-9
    set pulses [pulses $settings]
    set quiet $dark_photocurrent
    set wake_current [expr {$active_current * $wake_current_factor}]

    # supplies
    set signals(avdd) [list {0.0 0.0} [list 100e-9 $avdd]]
    set signals(dvdd) [list {0.0 0.0} [list 100e-9 $dvdd]]
    set points [list {0.0 0.0} [list 100e-9 $out_quiescent]]
    foreach {event bump} [list $asleep_edge $ref_sleep_bump $wake_edge $ref_wake_bump] {
        lassign $bump offset amplitude
        set peak [expr {$event + $offset}]
        lappend points [list [expr {$peak - $wake_bump_half_width}] $out_quiescent] \
            [list $peak [expr {$out_quiescent + $amplitude}]] \
            [list [expr {$peak + $wake_bump_half_width}] $out_quiescent]
    }
    set signals(ref) $points

    # input node, shifted in sleep, with one bump after each transition
    set asleep_level [expr {$in_quiescent + $in_sleep_shift}]
    lassign $in_sleep_bump sleep_offset sleep_amplitude
    lassign $in_wake_bump wake_offset wake_amplitude
    set sleep_peak [expr {$asleep_edge + $sleep_offset}]
    set wake_peak [expr {$wake_edge + $wake_offset}]
    set signals(vin) [list {0.0 0.0} [list 100e-9 $in_quiescent] \
        [list $asleep_edge $in_quiescent] [list [expr {$asleep_edge + 30*$ns}] $asleep_level] \
        [list [expr {$sleep_peak - $wake_bump_half_width}] $asleep_level] \
        [list $sleep_peak [expr {$asleep_level + $sleep_amplitude}]] \
        [list [expr {$sleep_peak + $wake_bump_half_width}] $asleep_level] \
        [list $wake_edge $asleep_level] [list [expr {$wake_edge + 30*$ns}] $in_quiescent] \
        [list [expr {$wake_peak - $wake_bump_half_width}] $in_quiescent] \
        [list $wake_peak [expr {$in_quiescent + $wake_amplitude}]] \
        [list [expr {$wake_peak + $wake_bump_half_width}] $in_quiescent]]

    # photocurrent
    set points [list [list 0.0 $quiet]]
    foreach pulse $pulses {
        lassign $pulse start kind
        set peak [set ${kind}_current]
        lappend points [list $start $quiet]
        if {$kind eq "strong" && [llength $strong_foot] == 2} {
            lassign $strong_foot foot_current foot_time
            lappend points [list [expr {$start + $pulse_edge}] $foot_current] \
                [list [expr {$start + $pulse_edge + $foot_time}] $foot_current] \
                [list [expr {$start + 2*$pulse_edge + $foot_time}] $peak]
        } else {
            lappend points [list [expr {$start + $pulse_edge}] $peak]
        }
        lappend points [list [expr {$start + $pulse_width}] $peak] \
            [list [expr {$start + $pulse_width + $pulse_edge}] $quiet]
    }
    set signals(iph) $points

    # supply current
    set points [list {0.0 0.0} [list 100e-9 300e-6] [list $cal_en_rise 300e-6] \
        [list [expr {$cal_en_rise + 10*$ns}] $calibration_current] \
        [list $cal_done_edge $calibration_current] \
        [list [expr {$cal_done_edge + 50*$ns}] $dark_current_start] \
        [list $first_pulse_edge $dark_current_end] \
        [list $asleep_edge $active_current] \
        [list [expr {$asleep_edge + 100*$ns}] $sleep_current_start] \
        [list $wake_edge $sleep_current_end] \
        [list [expr {$wake_edge + 30*$ns}] $wake_current]]
    foreach {change level} [list [lindex $range_changes 0] $low_current [lindex $range_changes 1] $wake_current \
            [lindex $range_changes 2] $low_current] {
        if {$change ne ""} {
            lappend points [list $change $wake_current] [list [expr {$change + 30*$ns}] $level]
            set wake_current $level
        }
    }
    set wake_current [expr {$active_current * $wake_current_factor}]
    foreach pulse $pulses {
        set start [lindex $pulse 0]
        set base [expr {$start < $sleep_rise ? $active_current : $wake_current}]
        if {[in_low $settings $start]} {
            set base $low_current
        }
        if {$start != $first_pulse_edge} {
            lappend points [list $start $base]
        }
        lappend points [list [expr {$start + $pulse_edge}] [expr {$base + $pulse_current}]] \
            [list [expr {$start + $pulse_width}] [expr {$base + $pulse_current}]] \
            [list [expr {$start + $pulse_width + $pulse_edge}] $base]
    }
    set signals(iavdd) $points

    # output
    set low [expr {$out_quiescent - $out_tilt}]
    set points [list {0.0 0.0} [list 100e-9 0.3] [list $cal_en_rise 0.3] \
        [list $cal_done_edge $out_quiescent] \
        [list [expr {$cal_done_edge + 50*$ns}] [expr {$out_quiescent + $out_tilt}]] \
        [list [expr {$first_pulse_edge - 5*$ns}] $low]]
    foreach pulse $pulses {
        lassign $pulse start kind excursion
        set before [expr {$start == $first_pulse_edge ? $low : $out_quiescent}]
        set bottom [expr {$out_quiescent - $excursion}]
        lappend points [list [expr {$start + 0.5*$ns}] $before] \
            [list [expr {$start + 2*$ns}] $bottom] \
            [list [expr {$start + 6*$ns}] $bottom] \
            [list [expr {$start + 20*$ns}] $out_quiescent]
    }
    lappend points {*}[sleep_points $asleep_edge $wake_edge $wake_cross $wake_bumps \
        $out_quiescent $sleep_out $wake_spike]
    if {$short_sleep_rise ne ""} {
        lappend points {*}[sleep_points $short_asleep_edge $short_wake_edge $short_wake_cross \
            $short_wake_bumps $out_quiescent $sleep_out $wake_spike]
    }
    foreach {change bumps} [list [lindex $range_changes 1] $high_bumps [lindex $range_changes 2] $low_bumps] {
        if {$change eq ""} {
            continue
        }
        foreach {offset amplitude} $bumps {
            set peak [expr {$change + $offset}]
            lappend points [list [expr {$peak - $wake_bump_half_width}] $out_quiescent] \
                [list $peak [expr {$out_quiescent + $amplitude}]] \
                [list [expr {$peak + $wake_bump_half_width}] $out_quiescent]
        }
    }
    set signals(out) $points

    # detector and comparator
    set responses {}
    foreach pulse $pulses {
        lassign $pulse start kind
        set rejected [expr {$kind in {weak low_weak}}]
        if {!$rejected && $start in $missed} {
            continue
        }
        if {$rejected && $start ni $weak_hits} {
            continue
        }
        set rise 2e-9
        set release 15e-9
        if {[dict exists $late_release $start]} {
            set release [dict get $late_release $start]
        }
        if {[dict exists $detections $start]} {
            lassign [dict get $detections $start] rise release
        }
        lappend responses [list [expr {$start + $rise}] [expr {$start + $release}] $dvdd]
    }
    set intervals $responses
    foreach glitch $det_glitches {
        lassign $glitch start width level
        if {$level eq ""} {
            set level $dvdd
        }
        lappend intervals [list $start [expr {$start + $width}] $level]
    }
    set signals(det) [logic $intervals]
    set intervals [list [list 300e-9 350e-9 $dvdd] [list 800e-9 820e-9 $dvdd] [list 1250e-9 1300e-9 $dvdd]]
    foreach response $responses {
        lassign $response rise fall level
        lappend intervals [list [expr {$rise - 0.5*$ns}] [expr {$fall - 0.5*$ns}] $level]
    }
    set signals(cmp) [logic $intervals]

    # bench inputs and logic outputs
    set signals(rst_n) [logic [list [list 150e-9 "" $dvdd]]]
    set signals(cal_en) [logic [list [list $cal_en_rise [expr {$cal_done_edge + 100*$ns}] $dvdd]]]
    set done_runs {}
    if {$cal_done_rises} {
        if {[llength $low_search] == 2} {
            lassign $low_search search_start search_end
            lappend done_runs [list $cal_done_edge $search_start $dvdd] [list $search_end "" $dvdd]
        } else {
            lappend done_runs [list $cal_done_edge "" $dvdd]
        }
    }
    set signals(cal_done) [logic $done_runs]
    set range_runs {}
    lassign $range_changes to_low to_high to_low_again
    if {$to_low ne ""} {
        lappend range_runs [list $to_low $to_high $dvdd]
    }
    if {$to_low_again ne ""} {
        lappend range_runs [list $to_low_again "" $dvdd]
    }
    foreach glitch $range_glitches {
        lassign $glitch start width
        lappend range_runs [list $start [expr {$start + $width}] $dvdd]
    }
    set signals(range_low) [logic $range_runs]
    set sleeps [list [list $sleep_rise $sleep_fall $dvdd]]
    set awake_runs [list [list 120e-9 $asleep_edge $dvdd]]
    set det_en_runs [list [list [expr {$cal_done_edge + 20*$ns}] [expr {$sleep_rise + 20*$ns}] $dvdd]]
    if {$short_sleep_rise ne ""} {
        lappend sleeps [list $short_sleep_rise $short_sleep_fall $dvdd]
        lappend awake_runs [list $wake_edge $short_asleep_edge $dvdd] [list $short_wake_edge "" $dvdd]
        lappend det_en_runs [list [expr {$wake_edge + 30*$ns}] [expr {$short_sleep_rise + 20*$ns}] $dvdd] \
            [list [expr {$short_wake_edge + 30*$ns}] "" $dvdd]
    } else {
        lappend awake_runs [list $wake_edge "" $dvdd]
        lappend det_en_runs [list [expr {$wake_edge + 30*$ns}] "" $dvdd]
    }
    set signals(sleep) [logic $sleeps]
    set signals(awake) [logic $awake_runs]
    set signals(det_en) [logic $det_en_runs]
    set intervals [list [list 210e-9 700e-9 $dvdd] [list 710e-9 [expr {$cal_done_edge - 10*$ns}] $dvdd]]
    if {[llength $low_search] == 2} {
        lassign $low_search search_start search_end
        lappend intervals [list [expr {$search_start + 50*$ns}] [expr {$search_end - 50*$ns}] $dvdd]
    }
    foreach glitch $search_glitches {
        lassign $glitch start width
        lappend intervals [list $start [expr {$start + $width}] $dvdd]
    }
    set signals(search) [logic $intervals]

    # trim code, with flips toggling a bit
    set bits {trim_sign trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0}
    foreach bit $bits {
        set changes($bit) {}
    }
    foreach {time bit state} [concat $code_steps $range_code_steps] {
        lappend changes($bit) [list $time $state]
    }
    foreach flip $code_flips {
        lassign $flip time bit
        lappend changes($bit) [list $time toggle]
    }
    foreach bit $bits {
        set state 0
        set points {{0.0 0.0}}
        foreach change [lsort -real -index 0 $changes($bit)] {
            lassign $change time next
            if {$next eq "toggle"} {
                set next [expr {!$state}]
            }
            if {$next != $state} {
                lappend points [list $time [expr {$state * $dvdd}]] \
                    [list [expr {$time + $logic_edge}] [expr {$next * $dvdd}]]
                set state $next
            }
        }
        set signals($bit) $points
    }

    # uneven time grid, dense in the first part of the dark and sleep windows
    set grid {}
    foreach name [array names signals] {
        foreach point $signals($name) {
            lappend grid [lindex $point 0]
        }
    }
    set steps {3e-9 17e-9 41e-9 9e-9 29e-9}
    set time 0.0
    set count [expr {int($tstop / 3e-9) + 1}]
    for {set index 0} {$index < $count && $time < $tstop} {incr index} {
        lappend grid $time
        set time [expr {$time + [lindex $steps [expr {$index % [llength $steps]}]]}]
    }
    foreach from [list [expr {$cal_done_cross + 100*$ns}] [expr {$asleep_cross + 200*$ns}]] {
        for {set index 0} {$index <= 300} {incr index} {
            lappend grid [expr {$from + $index*$ns}]
        }
    }
    # Times are rounded to the printed digits first, so no two rows print the
    # same time unless repeat_every asks for it.
    set limit [expr {$stop_at eq "" ? $tstop : $stop_at}]
    lappend grid $limit
    set kept {}
    foreach time [lsort -real -unique [lmap time $grid {format %.12e $time}]] {
        if {$time >= 0.0 && $time <= $limit} {
            lappend kept [expr {double($time)}]
        }
    }

    set table [dict create time $kept]
    foreach name [array names signals] {
        dict set table $name [sample $name $signals($name) $kept]
    }
    return $table
}

# EXPECTED FIGURES

# Every signal is straight between grid points and every window lies on one
# straight piece of iavdd and out, so these answers are exact. Wake bumps must
# lie wholly inside or wholly outside the wake window for wake_error_mv.
proc channel_case::expected {settings} {
    variable wake_bump_half_width
    variable logic_edge
    set events [events $settings]
    dict with settings {}
    dict with events {}
    set ns 1e-9

    set dark_start [expr {$cal_done_cross + 100*$ns}]
    set dark_end [expr {$first_pulse_cross - 10*$ns}]
    set dark_middle [expr {($dark_start + $dark_end) / 2}]
    set ramp_start [expr {$cal_done_edge + 50*$ns}]
    set dark_current [expr {$dark_current_start + ($dark_current_end - $dark_current_start) \
        * ($dark_middle - $ramp_start) / ($first_pulse_edge - $ramp_start)}]
    set out_mean [expr {$out_quiescent + $out_tilt - 2*$out_tilt \
        * ($dark_middle - $ramp_start) / ($first_pulse_edge - 5*$ns - $ramp_start)}]

    set sleep_start [expr {$asleep_cross + 200*$ns}]
    set sleep_end [expr {$wake_cross - 10*$ns}]
    set sleep_middle [expr {($sleep_start + $sleep_end) / 2}]
    set decay_end [expr {$asleep_edge + 100*$ns}]
    set sleep_current [expr {$sleep_current_start + ($sleep_current_end - $sleep_current_start) \
        * ($sleep_middle - $decay_end) / ($wake_edge - $decay_end)}]

    set wake_start [expr {$wake_cross + 20*$ns}]
    set wake_end [expr {min($wake_cross + 100*$ns, $wake_pulse_cross - 10*$ns)}]
    set long_deviation [bump_deviation $wake_bumps $wake_cross $wake_start $wake_end \
        $out_quiescent $out_mean]
    set short_start [expr {$short_wake_cross + 20*$ns}]
    set short_end [expr {min($short_wake_cross + 100*$ns, $tstop)}]
    set short_deviation [bump_deviation $short_wake_bumps $short_wake_cross $short_start $short_end \
        $out_quiescent $out_mean]

    # Bumps of in and ref lie inside their windows, and in's lies after its 30 ns step.
    set in_sleep [expr {max(abs($in_sleep_shift), abs($in_sleep_shift + [lindex $in_sleep_bump 1]))}]

    # Bumps after the last two range changes count where they peak between 50 ns after
    # the change and 110 ns before the next pulse, where out is flat at its quiescent level.
    set range_error 0.0
    foreach {change bumps} [list [lindex $range_changes 1] $high_bumps [lindex $range_changes 2] $low_bumps] {
        set cross [expr {$change + $logic_edge / 2}]
        set next ""
        foreach pulse [lsort -real -index 0 [pulses $settings]] {
            lassign $pulse start kind
            if {$start > $cross} {
                set next [pulse_crossing $settings $start $kind]
                break
            }
        }
        foreach {offset amplitude} $bumps {
            set peak [expr {$change + $offset}]
            if {$peak >= $cross + 50*$ns && $peak <= $next - 110*$ns} {
                set range_error [expr {max($range_error, abs($amplitude))}]
            }
        }
    }
    set in_wake [expr {max(abs($in_sleep_shift) * (1 - ($wake_cross - $wake_edge) / (30*$ns)),
        abs([lindex $in_wake_bump 1]))}]

    dict create \
        cal_time_us [expr {($cal_done_cross - $cal_en_cross) * 1e6}] \
        awake_mw [expr {$avdd * $dark_current * 1e3}] \
        sleep_mw [expr {$avdd * $sleep_current * 1e3}] \
        wake_error_mv [expr {max($long_deviation, $short_deviation) * 1e3}] \
        long_wake_error_mv [expr {$long_deviation * 1e3}] \
        short_wake_error_mv [expr {$short_deviation * 1e3}] \
        in_sleep_mv [expr {$in_sleep * 1e3}] \
        ref_sleep_mv [expr {abs([lindex $ref_sleep_bump 1]) * 1e3}] \
        in_wake_mv [expr {$in_wake * 1e3}] \
        ref_wake_mv [expr {abs([lindex $ref_wake_bump 1]) * 1e3}] \
        low_mw [expr {$avdd * $low_current * 1e3}] \
        range_error_mv [expr {$range_error * 1e3}]
}

# Largest distance from the dark mean of out over a wake window, with the bumps
# that peak inside it.
proc channel_case::bump_deviation {bumps cross start end quiescent mean} {
    set deviation [expr {abs($quiescent - $mean)}]
    foreach {offset amplitude} $bumps {
        set peak [expr {$cross + $offset}]
        if {$peak >= $start && $peak <= $end} {
            set deviation [expr {max($deviation, abs($quiescent + $amplitude - $mean))}]
        }
    }
    return $deviation
}

# WRITE

proc channel_case::write {path args} {
    variable column_order
    set settings [settings {*}$args]
    set table [build $settings]
    dict with settings {}

    set names [expr {[llength $columns] ? $columns : $column_order}]
    set kept {}
    foreach name $names {
        if {$name ni $drop_columns} {
            lappend kept $name
        }
    }
    set names $kept
    set rows [llength [dict get $table time]]
    foreach {name value} $extra_columns {
        dict set table $name [lrepeat $rows $value]
        lappend names $name
    }

    set channel [open $path w]
    puts $channel [join [lmap name $names {format " %-15s" $name}] ""]
    for {set row 0} {$row < $rows} {incr row} {
        set fields [lmap name $names {format "% .12e" [lindex [dict get $table $name] $row]}]
        if {[llength $garble] == 3 && [lindex $garble 1] == $row} {
            lassign $garble name - text
            lset fields [lsearch -exact $names $name] $text
        }
        if {$short_row ne "" && $short_row == $row} {
            set fields [lrange $fields 0 end-1]
        }
        puts $channel " [join $fields {  }]"
        if {$repeat_every ne "" && $row % $repeat_every == 0} {
            puts $channel " [join $fields {  }]"
        }
    }
    close $channel
}

# Writes an ngspice deck that plays every column of a table back through PWL
# sources and writes the vectors again with wrdata, so that the measurement
# also sees ngspice's own time steps and number format.
proc channel_case::replay_deck {table_path deck_path data_path stop} {
    set channel [open $table_path r]
    set names [regexp -all -inline {\S+} [gets $channel]]
    set rows {}
    while {[gets $channel line] >= 0} {
        if {[string trim $line] ne ""} {
            lappend rows [regexp -all -inline {\S+} $line]
        }
    }
    close $channel

    set deck [open $deck_path w]
    puts $deck "* channel table played back through ngspice"
    set vectors {}
    for {set column 1} {$column < [llength $names]} {incr column} {
        set points {}
        foreach row $rows {
            lappend points [lindex $row 0] [lindex $row $column]
        }
        puts $deck "vplay$column play$column 0 pwl("
        foreach {time value} $points {
            puts $deck "+ $time $value"
        }
        puts $deck "+ )"
        lappend vectors "let [lindex $names $column] = v(play$column)"
    }
    puts $deck ".control"
    puts $deck "set num_threads=1"
    puts $deck "tran 1n $stop"
    puts $deck [join $vectors \n]
    puts $deck "set wr_singlescale"
    puts $deck "set wr_vecnames"
    puts $deck "wrdata $data_path [lrange $names 1 end]"
    puts $deck ".endc"
    puts $deck ".end"
    close $deck
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1 || [llength $argv] % 2 != 1} {
        puts stderr "usage: tclsh make_cases.tcl FILE ?setting value ...?"
        exit 2
    }
    channel_case::write {*}$argv
}
