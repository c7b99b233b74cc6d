#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

set required_columns {
    time iph avdd iavdd out ref vin dvdd cmp det rst_n cal_en sleep awake det_en
    search cal_done trim_sign trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0 range_low
}
set logic_columns {
    cal_en cal_done sleep awake search det
    trim_sign trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0 range_low
}
set code_columns {trim_sign trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0}
set ns 1e-9
set pulse_threshold 0.5e-6
set detection_margin 0.6e-6   ;# a pulse this far above the threshold must set det, this far below must not
set low_detection_margin 4.8e-6
set range_settle_limit_mv 15.0
set stop_slack 1e-12
set field_index {time 0 power 1 iavdd 2 out 3 vin 4 ref 5}
set row_width [dict size $field_index]
set row_bytes [expr {8 * $row_width}]

proc fail {message} {
    puts stderr "channel_figures: $message"
    exit 1
}

# COMMAND LINE

proc parse_arguments {arguments} {
    if {[catch {wrdata::arguments $arguments {
                --stop "the stop time in seconds"
                --threshold-ua "the detection threshold thr x 0.25 in uA"
                --low-threshold-ua "the low range's detection threshold thr x 2 in uA"
            } "data file" "usage: channel_figures.tcl --stop TSTOP --threshold-ua UA --low-threshold-ua UA ?FILE?"} parsed]} {
        fail $parsed
    }
    lassign $parsed options path
    set stop [dict get $options --stop]
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $stop] || [scan $stop %g] <= 0} {
        fail "stop time '$stop' is not a positive number of seconds"
    }
    set threshold [dict get $options --threshold-ua]
    if {![wrdata::is_number $threshold] || [scan $threshold %g] <= 0} {
        fail "threshold '$threshold' is not a positive number of uA"
    }
    set low_threshold [dict get $options --low-threshold-ua]
    if {![wrdata::is_number $low_threshold] || [scan $low_threshold %g] <= 0} {
        fail "low range threshold '$low_threshold' is not a positive number of uA"
    }
    if {$path eq ""} {
        if {[catch {wrdata::signoff_dir "data file"} folder]} {
            fail $folder
        }
        set path [file join $folder channel.dat]
    }
    list [scan $stop %g] [expr {[scan $threshold %g] * 1e-6}] [expr {[scan $low_threshold %g] * 1e-6}] $path
}

# TABLE

# The reader keeps the required columns packed as doubles. One pass over them
# reduces the logic columns and iph to their crossings, and packs time,
# avdd x iavdd, iavdd, out, vin and ref into a second string for the windows below.
# Keeping every column as Tcl lists took 1.3 GB and 55 s for 400k rows,
# against 90 MB and 5 s this way.
proc read_table {path} {
    global required_columns logic_columns pulse_threshold
    global table count initial_mask final_mask edges pulses
    if {[catch {wrdata::load $path $required_columns} data]} {
        fail $data
    }
    if {[wrdata::count $data] < 2} {
        fail "$path holds fewer than two rows"
    }
    set names [wrdata::columns $data]
    set previous_names [lmap name $names {string cat previous( $name )}]
    foreach name $logic_columns {
        set edges($name) {}
    }
    set pulses {}
    set table ""
    set count 0
    set previous_mask 0
    set in_pulse 0
    set peak 0.0

    for {set first 0} {$first < [wrdata::count $data]} {incr first $wrdata::chunk_rows} {
        foreach $names [wrdata::rows $data $first $wrdata::chunk_rows] {

            # logic levels as one bit each, in the order of logic_columns
            set half [expr {0.5 * $dvdd}]
            set mask [expr {($cal_en > $half) | ($cal_done > $half) << 1 | ($sleep > $half) << 2
                | ($awake > $half) << 3 | ($search > $half) << 4 | ($det > $half) << 5
                | ($trim_sign > $half) << 6 | ($trim_mag4 > $half) << 7 | ($trim_mag3 > $half) << 8
                | ($trim_mag2 > $half) << 9 | ($trim_mag1 > $half) << 10 | ($trim_mag0 > $half) << 11
                | ($range_low > $half) << 12}]
            if {$count == 0} {
                set initial_mask $mask
            } elseif {$mask != $previous_mask} {
                foreach $previous_names [wrdata::rows $data [expr {$count - 1}] 1] break
                set bit 0
                foreach name $logic_columns {
                    if {($mask ^ $previous_mask) >> $bit & 1} {
                        set before [expr {$previous($name) - 0.5 * $previous(dvdd)}]
                        set after [expr {[set $name] - $half}]
                        lappend edges($name) [crossing $previous_time $time $before $after] \
                            [expr {$mask >> $bit & 1 ? "rise" : "fall"}]
                    }
                    incr bit
                }
            }

            # photocurrent pulses as {start end peak}
            if {($iph > $pulse_threshold) != $in_pulse} {
                if {$count == 0} {
                    set pulse_start $time
                } else {
                    set at [crossing $previous_time $time \
                        [expr {$previous_iph - $pulse_threshold}] [expr {$iph - $pulse_threshold}]]
                    if {$in_pulse} {
                        lappend pulses [list $pulse_start $at $peak]
                    } else {
                        set pulse_start $at
                    }
                }
                set in_pulse [expr {!$in_pulse}]
                set peak $iph
            }
            if {$in_pulse && $iph > $peak} {
                set peak $iph
            }

            append table [binary format dddddd $time [expr {$avdd * $iavdd}] $iavdd $out $vin $ref]
            set previous_mask $mask
            set previous_time $time
            set previous_iph $iph
            incr count
        }
    }

    if {$in_pulse} {
        lappend pulses [list $pulse_start $time $peak]
    }
    set final_mask $previous_mask
}

# WAVEFORM ACCESS

proc row_time {row} {
    global table row_bytes
    binary scan $table @[expr {$row_bytes * $row}]d time
    return $time
}

proc start_time {} {
    row_time 0
}

proc end_time {} {
    global count
    row_time [expr {$count - 1}]
}

# Largest row whose time is at or before t, for t inside the table.
proc locate {t} {
    global count
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[row_time $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc value_at {field t} {
    global table field_index row_width row_bytes count
    set row [locate $t]
    if {$row >= $count - 1} {
        set row [expr {$count - 2}]
    }
    binary scan $table @[expr {$row_bytes * $row}]d[expr {2 * $row_width}] pair
    set column [dict get $field_index $field]
    set time0 [lindex $pair 0]
    set time1 [lindex $pair $row_width]
    set value0 [lindex $pair $column]
    set value1 [lindex $pair [expr {$row_width + $column}]]
    if {$time1 <= $time0} {
        return $value1
    }
    expr {$value0 + ($value1 - $value0) * ($t - $time0) / ($time1 - $time0)}
}

# Corner points {t v ...} of the piecewise-linear waveform over [start, end],
# ends interpolated.
proc window_points {label field start end} {
    global table count field_index row_width row_bytes
    if {$end <= $start} {
        fail "the $label window is empty"
    }
    if {$start < [start_time] || $end > [end_time]} {
        fail "the $label window runs outside the data"
    }
    set first [expr {[locate $start] + 1}]
    set last [locate $end]
    set column [dict get $field_index $field]
    set points [list $start [value_at $field $start]]
    if {$last >= $first} {
        binary scan $table @[expr {$row_bytes * $first}]d[expr {$row_width * ($last - $first + 1)}] rows
        for {set index 0} {$index < [llength $rows]} {incr index $row_width} {
            set time [lindex $rows $index]
            if {$time > $start && $time < $end} {
                lappend points $time [lindex $rows [expr {$index + $column}]]
            }
        }
    }
    lappend points $end [value_at $field $end]
}

proc window_mean {label field start end} {
    set area 0.0
    set previous ""
    foreach {time value} [window_points $label $field $start $end] {
        if {$previous ne ""} {
            set area [expr {$area + 0.5 * ($value + $previous_value) * ($time - $previous)}]
        }
        set previous $time
        set previous_value $value
    }
    expr {$area / ($end - $start)}
}

proc window_extremes {label field start end} {
    set points [window_points $label $field $start $end]
    set low [lindex $points 1]
    set high $low
    foreach {time value} $points {
        set low [expr {min($low, $value)}]
        set high [expr {max($high, $value)}]
    }
    list $low $high
}

# Time at which a margin going from before to after crosses zero.
proc crossing {time0 time1 before after} {
    expr {$time0 + ($time1 - $time0) * $before / ($before - $after)}
}

proc edges {name direction} {
    global edges
    set result {}
    foreach {time kind} $edges($name) {
        if {$kind eq $direction} {
            lappend result $time
        }
    }
    return $result
}

# High intervals {start end} of a logic column. One open at either end of the
# table starts or ends there.
proc high_runs {name} {
    global edges logic_columns initial_mask final_mask
    set bit [lsearch -exact $logic_columns $name]
    set result {}
    if {$initial_mask >> $bit & 1} {
        set start [start_time]
    }
    foreach {time kind} $edges($name) {
        if {$kind eq "rise"} {
            set start $time
        } else {
            lappend result [list $start $time]
        }
    }
    if {$final_mask >> $bit & 1} {
        lappend result [list $start [end_time]]
    }
    return $result
}

proc first_after {times after reason} {
    foreach time $times {
        if {$time > $after} {
            return $time
        }
    }
    fail $reason
}

# Length of [start, end] not covered by any of the windows {start end}.
proc uncovered {start end windows} {
    set cursor $start
    set length 0.0
    foreach window [lsort -real -index 0 $windows] {
        lassign $window window_start window_end
        if {$window_end <= $cursor} {
            continue
        }
        if {$window_start >= $end} {
            break
        }
        if {$window_start > $cursor} {
            set length [expr {$length + $window_start - $cursor}]
        }
        set cursor $window_end
        if {$cursor >= $end} {
            break
        }
    }
    if {$cursor < $end} {
        set length [expr {$length + $end - $cursor}]
    }
    return $length
}

proc overlaps {runs start end} {
    foreach run $runs {
        if {[lindex $run 0] <= $end && [lindex $run 1] >= $start} {
            return 1
        }
    }
    return 0
}

proc excursion {pulse} {
    global ns
    lassign $pulse start end
    set baseline [window_mean "pulse baseline" out [expr {$start - 50*$ns}] $start]
    set bottom [lindex [window_extremes pulse out $start [expr {$end + 30*$ns}]] 0]
    expr {$baseline - $bottom}
}

# Largest distance of a field from level over [start, end], in mV.
proc excursion_mv {label field level start end} {
    lassign [window_extremes $label $field $start $end] low high
    expr {max(abs($high - $level), abs($low - $level)) * 1e3}
}

# Strongest pulse of a group. Among peaks within 1 % of the strongest, the last
# one is taken before sleep and the first one after wake, next to the sleep.
proc reference_pulse {group which} {
    set strongest 0.0
    foreach pulse $group {
        set strongest [expr {max($strongest, [lindex $pulse 2])}]
    }
    set near {}
    foreach pulse $group {
        if {[lindex $pulse 2] >= 0.99 * $strongest} {
            lappend near $pulse
        }
    }
    expr {$which eq "last" ? [lindex $near end] : [lindex $near 0]}
}

# Start of the first pulse after t, or end if there is none.
proc next_pulse_start {pulses after end} {
    foreach pulse $pulses {
        if {[lindex $pulse 0] > $after} {
            return [expr {min($end, [lindex $pulse 0])}]
        }
    }
    return $end
}

# MEASUREMENT

lassign [parse_arguments $argv] stop threshold low_threshold path
read_table $path
set end_time [end_time]
if {$end_time < $stop - $stop_slack} {
    fail "the run ended early at $end_time s, before the stop time $stop s"
}

# events
set cal_start [first_after [edges cal_en rise] [expr {[start_time] - 1.0}] "cal_en never rises"]
set cal_done [first_after [edges cal_done rise] $cal_start "cal_done never rises after cal_en"]
set sleep_start [first_after [edges sleep rise] $cal_done "sleep never rises after calibration"]
set asleep [first_after [edges awake fall] $sleep_start "awake never falls after sleep rises"]
set wake [first_after [edges awake rise] $asleep "awake never rises again after sleep"]
set short_sleep_start [first_after [edges sleep rise] $wake "no short sleep follows the wake"]
set short_asleep [first_after [edges awake fall] $short_sleep_start "awake never falls in the short sleep"]
set short_wake [first_after [edges awake rise] $short_asleep "awake never rises after the short sleep"]

# range changes after the short sleep: to the low range, back, and to the low range again
set to_low [first_after [edges range_low rise] $short_wake "the range never changes to low after the short sleep"]
set to_high [first_after [edges range_low fall] $to_low "the range never changes back to high"]
set to_low_again [first_after [edges range_low rise] $to_high "the range never changes to low a second time"]
# While dvdd ramps the range output can sit near dvdd/2 and cross it, so only changes
# after cal_en rises count.
set range_changes 0
foreach edge [concat [edges range_low rise] [edges range_low fall]] {
    if {$edge > $cal_start} {
        incr range_changes
    }
}
if {$range_changes != 3} {
    fail "the range changes $range_changes times after cal_en rises, not three"
}
proc in_low_range {time} {
    global to_low to_high to_low_again
    expr {($time >= $to_low && $time < $to_high) || $time >= $to_low_again}
}

# pulses as {start end peak must}, must being 1 to be detected and 0 to be rejected,
# each against the threshold of the range it falls in
set pulses [lmap pulse $pulses {
    lassign $pulse start end peak
    if {[in_low_range $start]} {
        set level $low_threshold
        set margin $low_detection_margin
    } else {
        set level $threshold
        set margin $detection_margin
    }
    if {$peak >= ($level + $margin) * (1 - 1e-6)} {
        list $start $end $peak 1
    } elseif {$peak <= ($level - $margin) * (1 + 1e-6)} {
        list $start $end $peak 0
    } else {
        fail [format "a pulse of %.3g uA at %.4g us lies within %.3g uA of the threshold" \
            [expr {$peak * 1e6}] [expr {$start * 1e6}] [expr {$margin * 1e6}]]
    }
}]
set before_sleep {}
set after_wake {}
set low_first {}
set high_again {}
set low_second {}
foreach pulse $pulses {
    set start [lindex $pulse 0]
    if {$start > $cal_done && $start < $sleep_start} {
        lappend before_sleep $pulse
    } elseif {$start > $wake && $start < $short_sleep_start} {
        lappend after_wake $pulse
    } elseif {$start > $to_low && $start < $to_high} {
        lappend low_first $pulse
    } elseif {$start > $to_high && $start < $to_low_again} {
        lappend high_again $pulse
    } elseif {$start > $to_low_again} {
        lappend low_second $pulse
    }
}
foreach {group label need_rejected} [list $before_sleep "before sleep" 1 $after_wake "after wake" 1 \
        $low_first "in the low range" 1 $high_again "back in the high range" 0 \
        $low_second "in the low range again" 1] {
    set detected [llength [lsearch -all -exact -index 3 $group 1]]
    set rejected [llength [lsearch -all -exact -index 3 $group 0]]
    if {$detected < 1 || $rejected < $need_rejected} {
        fail "$detected pulses to detect and $rejected to reject $label, at least one to detect\
            [expr {$need_rejected ? "and one to reject are" : "is"}] needed"
    }
}
set first_pulse [lindex $before_sleep 0]

# calibration
set cal_time_us [expr {($cal_done - $cal_start) * 1e6}]

# power
set dark_start [expr {$cal_done + 100*$ns}]
set dark_end [expr {[lindex $first_pulse 0] - 10*$ns}]
set awake_mw [expr {[window_mean dark power $dark_start $dark_end] * 1e3}]
set sleep_mw [expr {[window_mean sleep power [expr {$asleep + 200*$ns}] [expr {$wake - 10*$ns}]] * 1e3}]

# wake error, after the long sleep and after the short one
set out_quiescent [window_mean dark out $dark_start $dark_end]
set wake_end [expr {min($wake + 100*$ns, [next_pulse_start $pulses $wake $end_time] - 10*$ns)}]
set long_wake_error_mv [excursion_mv wake out $out_quiescent [expr {$wake + 20*$ns}] $wake_end]
set short_wake_end [expr {min($short_wake + 100*$ns, [next_pulse_start $pulses $short_wake $end_time] - 10*$ns)}]
set short_wake_error_mv [excursion_mv "short wake" out $out_quiescent \
    [expr {$short_wake + 20*$ns}] $short_wake_end]
set wake_error_mv [expr {max($long_wake_error_mv, $short_wake_error_mv)}]

# excursions of in and ref from their dark levels across the long sleep's transitions
set in_quiescent [window_mean dark vin $dark_start $dark_end]
set ref_quiescent [window_mean dark ref $dark_start $dark_end]
set entry_end [expr {min($asleep + 300*$ns, $wake - 10*$ns)}]
set wake_window_end [expr {min($wake + 300*$ns, [next_pulse_start $pulses $wake $end_time] - 10*$ns)}]
set in_sleep_mv [excursion_mv "sleep entry" vin $in_quiescent $asleep $entry_end]
set ref_sleep_mv [excursion_mv "sleep entry" ref $ref_quiescent $asleep $entry_end]
set in_wake_mv [excursion_mv "wake" vin $in_quiescent $wake $wake_window_end]
set ref_wake_mv [excursion_mv "wake" ref $ref_quiescent $wake $wake_window_end]

# detections
set det_runs [high_runs det]
set missed_pulses 0
set false_hits 0
set pulse_windows {}
foreach pulse $pulses {
    lassign $pulse start end peak must
    set window_end [expr {$end + 30*$ns}]
    lappend pulse_windows [list $start $window_end]
    set hit [overlaps $det_runs $start $window_end]
    if {$must && !$hit} {
        incr missed_pulses
    }
    if {!$must && $hit} {
        incr false_hits
    }
}
set det_episodes 0
foreach run $det_runs {
    lassign $run start end
    set start [expr {max($start, $cal_done)}]
    if {$end > $start && [uncovered $start $end $pulse_windows] > 0} {
        incr det_episodes
    }
}

# One search follows the first change to the low range, none any other change.
set searches_after_wake 0
set low_searches 0
set repeated_searches 0
foreach edge [edges search rise] {
    if {$edge > $cal_done && $edge < $to_low} {
        incr searches_after_wake
    } elseif {$edge > $to_low && $edge < $to_high} {
        incr low_searches
    } elseif {$edge > $to_high} {
        incr repeated_searches
    }
}
set low_search_faults [expr {abs($low_searches - 1)}]

# The code at a sample after the sleep edge differs from the code at the edge
# exactly when a bit crosses dvdd/2 at or after the edge. The range changes load
# other codes, so the check ends at the first of them. The code is read at the logic
# and the range at the core, after its buffer, so a bit that changes on the range's
# clock edge crosses up to a few hundred ps earlier; 2 ns before the range is allowed.
set range_edge_guard 2e-9
set code_changes 0
foreach name $code_columns {
    foreach {time kind} $edges($name) {
        if {$time >= $sleep_start && $time < $to_low - $range_edge_guard} {
            set code_changes 1
        }
    }
}

# out settles within 15 mV of its new dark level 50 ns after each change that loads
# a calibrated code. The dark level is taken over 100 ns before the next pulse.
set range_error_mv 0.0
set range_settle_faults 0
foreach change [list $to_high $to_low_again] {
    set next [next_pulse_start $pulses $change $end_time]
    set level_start [expr {$next - 110*$ns}]
    if {$level_start < $change + 60*$ns} {
        fail [format "the range change at %.4g us leaves no dark window before the next pulse" \
            [expr {$change * 1e6}]]
    }
    set level [window_mean "range dark level" out $level_start [expr {$next - 10*$ns}]]
    set error [excursion_mv "range change" out $level [expr {$change + 50*$ns}] $level_start]
    set range_error_mv [expr {max($range_error_mv, $error)}]
    if {$error > $range_settle_limit_mv} {
        incr range_settle_faults
    }
}

# low range power, dark, after its search
set low_dark_end [expr {[lindex $low_first 0 0] - 10*$ns}]
set low_done $to_low
foreach edge [edges cal_done rise] {
    if {$edge > $to_low && $edge < $low_dark_end} {
        set low_done $edge
    }
}
set low_mw [expr {[window_mean "low range dark" power [expr {$low_done + 100*$ns}] $low_dark_end] * 1e3}]

# core gated in sleep
set dark_current [window_mean dark iavdd $dark_start $dark_end]
set sleep_current [window_mean sleep iavdd [expr {$asleep + 200*$ns}] [expr {$wake - 10*$ns}]]
set sleep_current_faults [expr {$sleep_current > 0.5 * $dark_current}]

# core back on after wake
set wake_pulse_start [lindex $after_wake 0 0]
set woken_current [window_mean "wake current" iavdd \
    [expr {$wake_pulse_start - 310*$ns}] [expr {$wake_pulse_start - 10*$ns}]]
set wake_current_faults [expr {abs($woken_current - $dark_current) > 0.1 * abs($dark_current)}]

set reference_before [reference_pulse $before_sleep last]
set reference_after [reference_pulse $after_wake first]
if {abs([lindex $reference_after 2] - [lindex $reference_before 2]) > 0.01 * [lindex $reference_before 2]} {
    fail "the strongest pulses before sleep and after wake differ in height"
}
set reference_excursion [excursion $reference_before]
set wake_excursion [excursion $reference_after]
set wake_excursion_faults [expr {abs($wake_excursion - $reference_excursion) > 0.1 * abs($reference_excursion)}]

set counts [list missed_pulses $missed_pulses false_hits $false_hits det_episodes $det_episodes \
    searches_after_wake $searches_after_wake code_changes $code_changes \
    low_search_faults $low_search_faults repeated_searches $repeated_searches \
    range_settle_faults $range_settle_faults \
    sleep_current_faults $sleep_current_faults \
    wake_current_faults $wake_current_faults wake_excursion_faults $wake_excursion_faults]
set errors [tcl::mathop::+ {*}[dict values $counts]]

# REPORT

foreach name {
    cal_time_us awake_mw sleep_mw low_mw wake_error_mv long_wake_error_mv short_wake_error_mv
    in_sleep_mv ref_sleep_mv in_wake_mv ref_wake_mv range_error_mv
} {
    puts "$name = [format %.6g [set $name]]"
}
puts "errors = $errors"
foreach {name value} $counts {
    puts "$name = $value"
}
