source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

proc fail {message} {
    puts stderr "mc_figures: $message"
    exit 1
}

# COMMAND LINE

proc number {option text} {
    if {![wrdata::is_number $text]} {
        fail "$option holds '$text', which is not a number"
    }
    scan $text %g
}

# Ramp window {start turn end}: up from start to turn, down from turn to end.
proc window {option text} {
    set times [split $text ,]
    if {[llength $times] != 3} {
        fail "$option needs three times, START,TURN,END"
    }
    set times [lmap time $times {number $option $time}]
    lassign $times start turn end
    if {!($start < $turn && $turn < $end)} {
        fail "$option times $text do not rise"
    }
    return $times
}

# The high range is calibrated first, its ramps follow, and then the low range is
# selected, searched and ramped. --low-after and --low-done-by belong to the low range.
set needs {--before "a value" --after "a value" --code-ua "a value" --done-by "a value"
    --low-after "a value" --low-done-by "a value"}
set usage "usage: mc_figures.tcl --before T0,T1,T2 --after T0,T1,T2 --code-ua UA --done-by T\
    --low-after T0,T1,T2 --low-done-by T ?FOLDER?"
if {[catch {wrdata::arguments $argv $needs folder $usage} parsed]} {
    fail $parsed
}
lassign $parsed options folder
set before [window --before [dict get $options --before]]
set after [window --after [dict get $options --after]]
set code_ua [number --code-ua [dict get $options --code-ua]]
set done_by [number --done-by [dict get $options --done-by]]
set low_after [window --low-after [dict get $options --low-after]]
set low_done_by [number --low-done-by [dict get $options --low-done-by]]
if {!([lindex $before 2] < $done_by && $done_by <= [lindex $after 0]
        && [lindex $after 2] < $low_done_by && $low_done_by <= [lindex $low_after 0])} {
    fail "the windows and deadlines do not follow the run's order: before, done, after, low done, low after"
}
if {$folder eq "" && [catch {wrdata::signoff_dir folder} folder]} {
    fail $folder
}

# TABLE
set path [file join $folder mc.dat]
if {[catch {wrdata::load $path {time iph cmp dvdd cal_done}} table]} {
    fail $table
}
foreach name {time iph cmp dvdd cal_done} {
    set data($name) [wrdata::column $table $name]
}
set first [lindex $data(time) 0]
set last [lindex $data(time) end]
if {$first > [lindex $before 0] || $last < [lindex $low_after 2]} {
    fail "$path runs from $first to $last s, which misses part of the ramp windows"
}

# CROSSINGS

# Time and photocurrent at the first crossing of a column through the row's
# dvdd/2 in one direction, between start and end.
proc crossing {column direction start end} {
    global data
    set times $data(time)
    set values $data($column)
    set supplies $data(dvdd)
    set currents $data(iph)
    for {set index 1} {$index < [llength $times]} {incr index} {
        set time1 [lindex $times $index]
        if {$time1 < $start} {
            continue
        }
        set time0 [lindex $times $index-1]
        if {$time0 > $end} {
            break
        }
        set margin0 [expr {[lindex $values $index-1] - 0.5 * [lindex $supplies $index-1]}]
        set margin1 [expr {[lindex $values $index] - 0.5 * [lindex $supplies $index]}]
        if {$direction eq "rising" ? ($margin0 < 0 && $margin1 >= 0) : ($margin0 > 0 && $margin1 <= 0)} {
            set share [expr {$margin0 / ($margin0 - $margin1)}]
            set time [expr {$time0 + $share * ($time1 - $time0)}]
            if {$time >= $start && $time <= $end} {
                set current0 [lindex $currents $index-1]
                set current [expr {$current0 + $share * ([lindex $currents $index] - $current0)}]
                return [list $time $current]
            }
        }
    }
    return {}
}

# Mean of the trips up and down one window, in uA. Any fixed comparator delay
# moves the two trips by equal and opposite amounts on ramps of equal slope.
proc trip_ua {window label} {
    lassign $window start turn end
    set up [crossing cmp rising $start $turn]
    if {[llength $up] == 0} {
        fail "cmp does not rise between $start and $turn s, on the ramp up $label"
    }
    set down [crossing cmp falling $turn $end]
    if {[llength $down] == 0} {
        fail "cmp does not fall between $turn and $end s, on the ramp down $label"
    }
    expr {0.5 * ([lindex $up 1] + [lindex $down 1]) * 1e6}
}

# FIGURES
set offset_before [expr {[trip_ua $before "before calibration"] - $code_ua}]
set offset_after [trip_ua $after "after calibration"]

set low_offset_after [trip_ua $low_after "after the low range's calibration"]

set done [crossing cal_done rising $first $last]
if {[llength $done] == 0} {
    fail "cal_done never rises through dvdd/2"
}
if {[lindex $done 0] >= $done_by} {
    fail "cal_done rises at [lindex $done 0] s, not before $done_by s"
}

# The range change to the unsearched low range drops cal_done until its search ends.
set low_start [crossing cal_done falling [lindex $after 2] $last]
if {[llength $low_start] == 0} {
    fail "cal_done does not fall after [lindex $after 2] s, so the low range is never searched"
}
set low_done [crossing cal_done rising [lindex $low_start 0] $last]
if {[llength $low_done] == 0 || [lindex $low_done 0] >= $low_done_by} {
    fail "cal_done does not rise again before $low_done_by s after the low range's search"
}

puts [format "offset_before_ua = %.6g" $offset_before]
puts [format "offset_after_ua = %.6g" $offset_after]
puts [format "low_offset_after_ua = %.6g" $low_offset_after]
