source [file join [file dirname [info script]] testlib.tcl]
set root [file normalize [file join [file dirname [info script]] ..]]
figure_script [file join $root bench mc_figures.tcl] mc_figures
set work [scratch]
set windows {--before 100e-9,500e-9,900e-9 --after 2.35e-6,2.75e-6,3.15e-6 --code-ua 0.125 --done-by 2.3e-6
    --low-after 3.35e-6,3.75e-6,4.15e-6 --low-done-by 3.3e-6}

# HARNESS

proc check_figures {name arguments before after {low_after 0.9} {tolerance 1e-4}} {
    lassign [run_figures $arguments] status figures
    if {$status ne "ok"} {
        check $name 0 $figures
        return
    }
    set problems {}
    if {[lsort [dict keys $figures]] ne {low_offset_after_ua offset_after_ua offset_before_ua}} {
        lappend problems "printed [dict keys $figures]"
    }
    foreach {figure value} [list offset_before_ua $before offset_after_ua $after low_offset_after_ua $low_after] {
        if {[dict exists $figures $figure] && ![within [dict get $figures $figure] $value $tolerance]} {
            lappend problems "$figure = [dict get $figures $figure], expected [format %.6g $value]"
        }
    }
    verdict $name $problems
}

# SYNTHETIC RUN
# The photocurrent follows bench/mc.sp. The comparator switches a fixed delay
# after the photocurrent passes its trip, up or down, with straight edges, so
# cmp crosses dvdd/2 at delay + edge/2 after the trip. On ramps of equal slope
# the mean of the two crossings is the mean of the two trips.

set defaults {
    dvdd 1.2
    delay 5e-9
    edge 1e-9
    before_up 0.40e-6
    before_down 0.30e-6
    after_up -0.05e-6
    after_down -0.15e-6
    low_up 1.3e-6
    low_down 0.5e-6
    stuck {}
    calibration_pulses {1.1e-6 1.2e-6 1.5e-6 1.6e-6 1.9e-6 1.95e-6 3.2e-6 3.22e-6}
    cal_done 2.16e-6
    low_search {3.17e-6 3.28e-6}
    stop 4.2e-6
    columns {time iph cmp dvdd cal_done}
}
set photocurrent {
    0 0 100e-9 -3e-6 500e-9 3e-6 900e-9 -3e-6 950e-9 0
    2.3e-6 0 2.35e-6 -1e-6 2.75e-6 1e-6 3.15e-6 -1e-6 3.16e-6 0
    3.3e-6 0 3.35e-6 -8e-6 3.75e-6 8e-6 4.15e-6 -8e-6 4.2e-6 0
}

# Time at which a straight ramp from (start, from) to (end, to) passes level.
proc passes {start end from to level} {
    expr {$start + ($end - $start) * ($level - $from) / ($to - $from)}
}

proc write_mc {folder args} {
    global defaults photocurrent
    set settings [dict merge $defaults $args]
    dict with settings {}

    # comparator edges as {time level}
    set events {}
    foreach {label start turn end low high up down} [list \
            before 100e-9 500e-9 900e-9 -3e-6 3e-6 $before_up $before_down \
            after 2.35e-6 2.75e-6 3.15e-6 -1e-6 1e-6 $after_up $after_down \
            low 3.35e-6 3.75e-6 4.15e-6 -8e-6 8e-6 $low_up $low_down] {
        if {"${label}_up" ni $stuck} {
            lappend events [list [expr {[passes $start $turn $low $high $up] + $delay}] $dvdd]
        }
        if {"${label}_down" ni $stuck} {
            lappend events [list [expr {[passes $turn $end $high $low $down] + $delay}] 0.0]
        }
    }
    foreach {rise fall} $calibration_pulses {
        lappend events [list $rise $dvdd] [list $fall 0.0]
    }
    set comparator {0.0 0.0}
    set level 0.0
    foreach event [lsort -real -index 0 $events] {
        lassign $event time next
        lappend comparator $time $level [expr {$time + $edge}] $next
        set level $next
    }
    set done {0.0 0.0}
    if {$cal_done ne ""} {
        lappend done $cal_done 0.0 [expr {$cal_done + $edge}] $dvdd
        foreach {fall rise} $low_search {
            lappend done $fall $dvdd [expr {$fall + $edge}] 0.0 $rise 0.0 [expr {$rise + $edge}] $dvdd
        }
    }

    # uneven grid with every corner on it
    set times [uneven_grid $stop {0.37e-9 0.61e-9 0.23e-9 0.49e-9}]
    foreach {time value} [concat $photocurrent $comparator $done] {
        lappend times $time
    }
    set kept {}
    foreach time [lsort -real -unique [lmap time $times {format %.12e $time}]] {
        if {$time <= $stop} {
            lappend kept $time
        }
    }
    lappend kept [format %.12e $stop]

    file mkdir $folder
    set channel [open [file join $folder mc.dat] w]
    puts $channel " [join $columns {  }]"
    foreach time [lsort -real -unique $kept] {
        set values [dict create time $time iph [corners $photocurrent $time] cmp [corners $comparator $time] \
            dvdd $dvdd cal_done [corners $done $time]]
        set row {}
        foreach name $columns {
            lappend row [format %.12e [expr {[dict exists $values $name] ? [dict get $values $name] : 0.5}]]
        }
        puts $channel " [join $row {  }]"
    }
    close $channel
    return $folder
}

proc mc_case {name args} {
    global work
    write_mc [file join $work $name] {*}$args
}

# KNOWN ANSWERS

# Up above down in both windows, a positive trip before and a negative one after.
# Before: (0.40 + 0.30)/2 - 0.125 = 0.225 uA. After: (-0.05 - 0.15)/2 = -0.10 uA.
# Taking the up trip alone would be 0.015 uA/ns x 5.5 ns = 0.0825 uA off before.
# The low range: (1.3 + 0.5)/2 = 0.9 uA, with no reset-code current taken off.
check_figures up_above_down [list {*}$windows [mc_case up_above_down]] 0.225 -0.10

# Down above up, and the signs the other way round, in all three windows.
# Before: (-0.30 - 0.10)/2 - 0.125 = -0.325 uA. After: (0.20 + 0.30)/2 = 0.25 uA.
# Low range: (-2.1 - 0.7)/2 = -1.4 uA.
check_figures down_above_up [list {*}$windows [mc_case down_above_up \
    before_up -0.30e-6 before_down -0.10e-6 after_up 0.20e-6 after_down 0.30e-6 \
    low_up -2.1e-6 low_down -0.7e-6]] -0.325 0.25 -1.4

# The reset-code current comes from the command line.
check_figures code_current [list {*}[lreplace $windows 5 5 0.25] [file join $work up_above_down]] 0.10 -0.10

# A longer delay moves both trips and cancels in the mean.
check_figures long_delay [list {*}$windows [mc_case long_delay delay 40e-9]] 0.225 -0.10

# With 20 ns edges at dvdd = 1.32 V, a fixed 0.6 V threshold would read
# 0.0136 uA low before calibration.
check_figures threshold_follows_dvdd [list {*}$windows [mc_case threshold_follows_dvdd dvdd 1.32 edge 20e-9]] \
    0.225 -0.10

# Extra columns in another order are ignored.
check_figures extra_columns [list {*}$windows [mc_case extra_columns \
    columns {time cal_done v(in) dvdd cmp iph}]] 0.225 -0.10

# The folder comes from SIGNOFF_DIR when none is given.
set env(SIGNOFF_DIR) [file join $work up_above_down]
check_figures from_environment $windows 0.225 -0.10
unset env(SIGNOFF_DIR)

# BROKEN RUNS
check_failure no_rise_after [list {*}$windows [mc_case no_rise_after stuck after_up]] "cmp does not rise"
check_failure no_fall_before [list {*}$windows [mc_case no_fall_before stuck before_down]] "cmp does not fall"
check_failure late_cal_done [list {*}$windows [mc_case late_cal_done cal_done 2.4e-6]] "not before"
check_failure no_cal_done [list {*}$windows [mc_case no_cal_done cal_done {}]] "cal_done never rises"
check_failure short_run [list {*}$windows [mc_case short_run stop 4.0e-6]] "misses part of the ramp windows"
check_failure no_rise_low [list {*}$windows [mc_case no_rise_low stuck low_up]] "low range's calibration"
check_failure low_never_searched [list {*}$windows [mc_case low_never_searched low_search {}]] \
    "the low range is never searched"
check_failure late_low_cal_done [list {*}$windows [mc_case late_low_cal_done low_search {3.17e-6 3.31e-6}]] \
    "before 3.3e-6 s after the low range's search"
check_failure missing_column [list {*}$windows [mc_case missing_column columns {time iph cmp cal_done}]] \
    "column dvdd is missing"
check_failure missing_file [list {*}$windows [file join $work nowhere]] "cannot open"
check_failure no_folder $windows "SIGNOFF_DIR"

# BROKEN ARGUMENTS
set folder [file join $work up_above_down]
check_failure no_done_by [list {*}[lrange $windows 0 5] $folder] "usage"
check_failure window_order [list {*}[lreplace $windows 1 1 500e-9,100e-9,900e-9] $folder] "do not rise"
check_failure two_times [list {*}[lreplace $windows 1 1 100e-9,500e-9] $folder] "three times"
check_failure time_with_unit [list {*}[lreplace $windows 7 7 2.3u] $folder] "not a number"
check_failure unknown_option [list {*}$windows --samples 2 $folder] "unknown option"
check_failure no_low_window [list {*}[lrange $windows 0 7] --low-done-by 3.3e-6 $folder] "usage"
check_failure low_window_first [list {*}[lreplace $windows 9 9 1.0e-6,1.2e-6,1.4e-6] $folder] \
    "do not follow the run's order"

# BROKEN FILES
foreach {name text reason} {
    garbled_number "4.3e-6 0 1.2 1.2 1.2e" "not a number"
    not_a_number "4.3e-6 0 nan 1.2 1.2" "not a number"
    short_row "4.3e-6 0 1.2 1.2" "fields"
} {
    set folder [mc_case $name]
    set channel [open [file join $folder mc.dat] a]
    puts $channel " $text"
    close $channel
    check_failure $name [list {*}$windows $folder] $reason
}

finish
