#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

set columns {time iph avdd vin out det dvdd awake}
set ns 1e-9
set pulse_floor 1e-6         ;# a pulse is where iph exceeds this
set dark_window {20e-9 1e-9} ;# out is averaged from 20 ns to 1 ns before a strong pulse
set recovery_band 15e-3
set weak_tail 30e-9          ;# a weak pulse's det may rise up to 30 ns after its light ends
set stop_slack 1e-12

proc fail {message} {
    puts stderr "overload_figures: $message"
    exit 1
}

# COMMAND LINE

# A pulse with a peak above the strong floor is a strong return, and the weak return
# after it lies below: 10 uA in the high range (5 uA after), 60 uA in the low range
# (30 uA after).
if {[catch {wrdata::arguments $argv {
            --stop "the stop time in seconds"
            --strong-floor-ua "the least peak of a strong return in uA"
        } "data file" "usage: overload_figures.tcl --stop TSTOP --strong-floor-ua UA ?FILE?"} parsed]} {
    fail $parsed
}
lassign $parsed options path
set stop [dict get $options --stop]
if {![wrdata::is_number $stop] || [scan $stop %g] <= 0} {
    fail "stop time '$stop' is not a positive number of seconds"
}
set stop [scan $stop %g]
set strong_floor [dict get $options --strong-floor-ua]
if {![wrdata::is_number $strong_floor] || [scan $strong_floor %g] <= 0} {
    fail "strong floor '$strong_floor' is not a positive number of uA"
}
set strong_floor [expr {[scan $strong_floor %g] * 1e-6}]
if {$path eq ""} {
    if {[catch {wrdata::signoff_dir "data file"} folder]} {
        fail $folder
    }
    set path [file join $folder overload.dat]
}

# TABLE

if {[catch {wrdata::load $path $columns} data]} {
    fail $data
}
if {[wrdata::count $data] < 2} {
    fail "$path holds fewer than two rows"
}
set names [wrdata::columns $data]
foreach name $names {
    set wave($name) {}
}
for {set first 0} {$first < [wrdata::count $data]} {incr first $wrdata::chunk_rows} {
    foreach $names [wrdata::rows $data $first $wrdata::chunk_rows] {
        foreach name $names {
            lappend wave($name) [set $name]
        }
    }
}
set count [llength $wave(time)]
set last_time [lindex $wave(time) end]

# WAVEFORM HELPERS

proc crossing {time0 time1 value0 value1} {
    if {$value1 == $value0} {
        return $time1
    }
    expr {$time0 + ($time1 - $time0) * $value0 / ($value0 - $value1)}
}

# Times where column rises through (or falls through) level, a list or a number.
proc crossings {column level direction} {
    global wave count
    set result {}
    set previous [expr {[lindex $wave($column) 0] - [lindex $level 0]}]
    for {set index 1} {$index < $count} {incr index} {
        set threshold [lindex $level [expr {[llength $level] > 1 ? $index : 0}]]
        set value [expr {[lindex $wave($column) $index] - $threshold}]
        if {($direction eq "rise" && $previous <= 0 && $value > 0)
                || ($direction eq "fall" && $previous > 0 && $value <= 0)} {
            lappend result [crossing [lindex $wave(time) [expr {$index - 1}]] \
                [lindex $wave(time) $index] $previous $value]
        }
        set previous $value
    }
    return $result
}

# First row at or after time.
proc row_at {time} {
    global wave count
    set low 0
    set high $count
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $wave(time) $middle] < $time} {
            set low [expr {$middle + 1}]
        } else {
            set high $middle
        }
    }
    return $low
}

proc value_at {column time} {
    global wave count
    set row [row_at $time]
    if {$row == 0} {
        return [lindex $wave($column) 0]
    }
    if {$row >= $count} {
        return [lindex $wave($column) end]
    }
    set time0 [lindex $wave(time) [expr {$row - 1}]]
    set time1 [lindex $wave(time) $row]
    set value0 [lindex $wave($column) [expr {$row - 1}]]
    set value1 [lindex $wave($column) $row]
    if {$time1 == $time0} {
        return $value1
    }
    expr {$value0 + ($value1 - $value0) * ($time - $time0) / ($time1 - $time0)}
}

# Time average of a column from start to end, trapezoids on the rows between.
proc average {column start end} {
    global wave
    set times [list $start]
    set values [list [value_at $column $start]]
    for {set row [row_at $start]} {$row < [llength $wave(time)] && [lindex $wave(time) $row] < $end} {incr row} {
        if {[lindex $wave(time) $row] > $start} {
            lappend times [lindex $wave(time) $row]
            lappend values [lindex $wave($column) $row]
        }
    }
    lappend times $end
    lappend values [value_at $column $end]
    set area 0.0
    for {set index 1} {$index < [llength $times]} {incr index} {
        set area [expr {$area + 0.5 * ([lindex $values $index] + [lindex $values [expr {$index - 1}]])
            * ([lindex $times $index] - [lindex $times [expr {$index - 1}]])}]
    }
    expr {$area / ($end - $start)}
}

# PULSES
# Each pulse is {start end peak}, start and end at half its own peak.

set pulses {}
set in_pulse 0
for {set index 0} {$index < $count} {incr index} {
    set current [lindex $wave(iph) $index]
    if {!$in_pulse && $current > $pulse_floor} {
        set in_pulse 1
        set first_row $index
        set peak $current
    } elseif {$in_pulse && $current > $peak} {
        set peak $current
    }
    if {$in_pulse && ($current <= $pulse_floor || $index == $count - 1)} {
        set in_pulse 0
        set half [expr {0.5 * $peak}]
        set start ""
        set end ""
        for {set row [expr {max(1, $first_row)}]} {$row <= $index} {incr row} {
            set before [expr {[lindex $wave(iph) [expr {$row - 1}]] - $half}]
            set after [expr {[lindex $wave(iph) $row] - $half}]
            set time0 [lindex $wave(time) [expr {$row - 1}]]
            set time1 [lindex $wave(time) $row]
            if {$start eq "" && $before <= 0 && $after > 0} {
                set start [crossing $time0 $time1 $before $after]
            } elseif {$start ne "" && $before > 0 && $after <= 0} {
                set end [crossing $time0 $time1 $before $after]
            }
        }
        if {$start eq ""} {
            fail "the pulse near [format %.4g [lindex $wave(time) $first_row]] s has no rising edge"
        }
        if {$end eq ""} {
            set end [lindex $wave(time) $index]
        }
        lappend pulses [list $start $end $peak]
    }
}

set ended_early [expr {$last_time < $stop - $stop_slack}]
set pairs {}
for {set index 0} {$index < [llength $pulses]} {incr index} {
    lassign [lindex $pulses $index] start end peak
    if {$peak <= $strong_floor} {
        fail "the [format %.3g [expr {$peak * 1e6}]] uA pulse at [format %.4g $start] s follows no strong pulse"
    }
    set weak [lindex $pulses [expr {$index + 1}]]
    if {$weak eq "" || [lindex $weak 2] > $strong_floor} {
        if {$weak eq "" && $ended_early} {
            lappend pairs [list [lindex $pulses $index] {}]
            continue
        }
        fail "the strong pulse at [format %.4g $start] s is not followed by a weak pulse"
    }
    lappend pairs [list [lindex $pulses $index] $weak]
    incr index
}
if {[llength $pairs] == 0} {
    fail "$path holds no strong pulse"
}

# DET EDGES

set det_level {}
foreach level $wave(dvdd) {
    lappend det_level [expr {0.5 * $level}]
}
set det_rises [crossings det $det_level rise]
set det_falls [crossings det $det_level fall]

proc edges_within {edges start end} {
    set result {}
    foreach edge $edges {
        if {$edge >= $start && $edge < $end} {
            lappend result $edge
        }
    }
    return $result
}

# FIGURES PER PULSE

# A pulse that starts while awake is low at the core is named with _sleep.
proc pulse_name {peak asleep} {
    set microamps [expr {round($peak * 1e6)}]
    if {$microamps >= 1000 && $microamps % 1000 == 0} {
        set name [expr {$microamps / 1000}]ma
    } else {
        set name ${microamps}ua
    }
    expr {$asleep ? "${name}_sleep" : $name}
}

set errors [expr {$ended_early ? 1 : 0}]
set claimed {}
set in_peak -Inf
set worst_recovery -Inf
set lines {}
foreach pair $pairs {
    lassign $pair strong weak
    lassign $strong start end peak
    set asleep [expr {[value_at awake $start] < 0.5 * [value_at dvdd $start]}]
    set name [pulse_name $peak $asleep]
    if {[info exists seen($name)]} {
        fail "two strong pulses of [format %.3g [expr {$peak * 1e6}]] uA"
    }
    set seen($name) 1
    if {$weak ne ""} {
        lassign $weak weak_start weak_end
        set window_end $weak_start
        set tail_end [expr {$weak_end + $weak_tail}]
    } else {
        set window_end $last_time
        set tail_end $last_time
    }
    lassign $dark_window dark_from dark_to
    if {$start - $dark_from < [lindex $wave(time) 0]} {
        fail "the pulse at [format %.4g $start] s leaves no dark time before it"
    }

    # det across the strong pulse: exactly one awake, none in sleep, where det_en masks it
    set rises [edges_within $det_rises $start $window_end]
    set det_count [llength $rises]
    if {$det_count != ($asleep ? 0 : 1)} {
        incr errors
    }
    lappend claimed $start $window_end

    # 5 uA pulse after it
    if {$weak ne ""} {
        if {[llength [edges_within $det_rises $weak_start $tail_end]] == 0} {
            incr errors
        }
        lappend claimed $weak_start $tail_end
    } else {
        incr errors
    }

    # peak of in above avdd
    set peak_in -Inf
    for {set row [row_at $start]} {$row < $count && [lindex $wave(time) $row] <= $tail_end} {incr row} {
        set peak_in [expr {max($peak_in, [lindex $wave(vin) $row] - [lindex $wave(avdd) $row])}]
    }
    set in_peak [expr {max($in_peak, $peak_in)}]
    lappend lines [list det_count_$name $det_count] [list in_peak_${name}_v $peak_in]
    if {$asleep} {
        continue
    }

    set light_width [expr {$end - $start}]
    if {$det_count == 0} {
        set stretch [expr {-$light_width}]
    } else {
        set falls [edges_within $det_falls [lindex $rises end] Inf]
        set det_end [expr {[llength $falls] > 0 ? [lindex $falls 0] : $last_time}]
        set stretch [expr {$det_end - [lindex $rises 0] - $light_width}]
    }

    # recovery of out
    set dark_out [average out [expr {$start - $dark_from}] [expr {$start - $dark_to}]]
    set recovered $end
    set outside 0
    for {set row [row_at $end]} {$row < $count && [lindex $wave(time) $row] < $window_end} {incr row} {
        set deviation [expr {abs([lindex $wave(out) $row] - $dark_out) - $recovery_band}]
        if {$deviation > 0} {
            set outside 1
        } elseif {$outside} {
            set outside 0
            set recovered [crossing [lindex $wave(time) [expr {$row - 1}]] [lindex $wave(time) $row] \
                [expr {abs([lindex $wave(out) [expr {$row - 1}]] - $dark_out) - $recovery_band}] $deviation]
        }
    }
    if {$outside} {
        set recovered $window_end
    }
    set recovery [expr {max(0.0, $recovered - $end)}]
    set worst_recovery [expr {max($worst_recovery, $recovery)}]
    lappend lines [list det_stretch_${name}_ns [expr {$stretch / $ns}]] \
        [list recovery_${name}_ns [expr {$recovery / $ns}]]
}

# det in the dark
foreach edge $det_rises {
    set inside 0
    foreach {from to} $claimed {
        if {$edge >= $from && $edge < $to} {
            set inside 1
            break
        }
    }
    if {!$inside} {
        incr errors
    }
}

# REPORT

puts "errors = $errors"
puts [format "in_peak_v = %.6g" $in_peak]
puts [format "in_headroom_v = %.6g" [expr {-$in_peak}]]
puts [format "recovery_ns = %.6g" [expr {$worst_recovery / $ns}]]
foreach line $lines {
    lassign $line name value
    puts [format "%s = %.6g" $name $value]
}
