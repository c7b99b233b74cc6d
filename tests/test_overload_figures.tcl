source [file join [file dirname [info script]] testlib.tcl]
set root [file normalize [file join [file dirname [info script]] ..]]
figure_script [file join $root bench overload_figures.tcl] overload_figures
set work [scratch]

# SYNTHETIC RUNS
# Every signal is piecewise linear and sampled at all of its corners, so each crossing
# the script interpolates is exact. A pair starts at time T with a strong trapezoid
# (0.5 ns edges, 5 ns flat, 5.5 ns between half-amplitude points) and a 5 uA one at
# T + 50 ns. out sits at 0.55 V in the dark, drops to 0.1 V from T + 1 ns and ramps back
# over the 10 ns before it re-enters the 15 mV band at light end + recovery.

set ns 1e-9
set avdd 1.2

# pulse: {start amplitude det_width recovery in_peak} with det_width 0 for no det,
# or a list of {rise fall} pairs after start for several dets; asleep lists {from to}
# spans in which awake is low at the core
proc write_run {path pulses args} {
    global ns avdd
    set options [dict merge {stop 900e-9 weak_det 1 dark_det {} end "" asleep {} weak_amplitude 5e-6} $args]
    set weak_amplitude [dict get $options weak_amplitude]
    set awake {0 1.2}
    foreach {from to} [dict get $options asleep] {
        lappend awake $from 1.2 [expr {$from + 0.1 * $ns}] 0 $to 0 [expr {$to + 0.1 * $ns}] 1.2
    }
    set iph {0 0}
    set out {0 0.55}
    set vin {0 0.5}
    set det {0 0}
    set weak_det [dict get $options weak_det]
    foreach pulse $pulses {
        lassign $pulse start amplitude det_width recovery in_peak
        set light_end [expr {$start + 5.75 * $ns}]
        set weak [expr {$start + 50 * $ns}]
        lappend iph $start 0 [expr {$start + 0.5 * $ns}] $amplitude [expr {$start + 5.5 * $ns}] $amplitude \
            [expr {$start + 6 * $ns}] 0 $weak 0 [expr {$weak + 0.5 * $ns}] $weak_amplitude \
            [expr {$weak + 5.5 * $ns}] $weak_amplitude [expr {$weak + 6 * $ns}] 0
        set back [expr {$light_end + $recovery * $ns}]
        lappend out [expr {$start + 0.5 * $ns}] 0.55 [expr {$start + 1 * $ns}] 0.1 \
            [expr {$back - 10 * $ns}] 0.1 $back 0.535 [expr {$back + 1 * $ns}] 0.55
        lappend vin [expr {$start + 0.2 * $ns}] 0.5 [expr {$start + 3 * $ns}] [expr {$avdd + $in_peak}] \
            [expr {$start + 12 * $ns}] 0.5
        if {[llength $det_width] == 1 && $det_width > 0} {
            set det_width [list [list 1.5 [expr {1.5 + $det_width}]]]
        } elseif {[llength $det_width] == 1} {
            set det_width {}
        }
        foreach edges $det_width {
            lassign $edges rise fall
            lappend det [expr {$start + ($rise - 0.05) * $ns}] 0 [expr {$start + ($rise + 0.05) * $ns}] 1.2 \
                [expr {$start + ($fall - 0.05) * $ns}] 1.2 [expr {$start + ($fall + 0.05) * $ns}] 0
        }
        if {$weak_det} {
            lappend det [expr {$weak + 2 * $ns}] 0 [expr {$weak + 2.1 * $ns}] 1.2 \
                [expr {$weak + 8 * $ns}] 1.2 [expr {$weak + 8.1 * $ns}] 0
        }
    }
    foreach time [dict get $options dark_det] {
        lappend det $time 0 [expr {$time + 0.1 * $ns}] 1.2 [expr {$time + 2 * $ns}] 1.2 \
            [expr {$time + 2.1 * $ns}] 0
    }
    set det [concat {*}[lsort -real -index 0 [lmap {time value} $det {list $time $value}]]]
    set end [dict get $options end]
    if {$end eq ""} {
        set end [dict get $options stop]
    }

    set times {}
    foreach signal [list $iph $out $vin $det $awake] {
        foreach {time value} $signal {
            lappend times $time
        }
    }
    for {set time 0.0} {$time < $end} {set time [expr {$time + 25 * $ns}]} {
        lappend times $time
    }
    lappend times $end
    set channel [open $path w]
    puts $channel " time iph avdd vin out det det_en dvdd awake"
    foreach time [lsort -real -unique $times] {
        if {$time > $end} {
            break
        }
        puts $channel [format " %.9e %.7e %.6e %.7e %.7e %.7e %.3f %.3f %.3f" $time [corners $iph $time] $avdd \
            [corners $vin $time] [corners $out $time] [corners $det $time] 1.2 1.2 [corners $awake $time]]
    }
    close $channel
}

proc run_case {name pulses args} {
    global work
    set path [file join $work $name.dat]
    set floor 10
    if {[dict exists $args floor]} {
        set floor [dict get $args floor]
        dict unset args floor
    }
    write_run $path $pulses {*}$args
    set stop [expr {[dict exists $args stop] ? [dict get $args stop] : 900e-9}]
    return [run_figures [list --stop $stop --strong-floor-ua $floor $path]]
}

proc expect {case figures expected} {
    set problems {}
    dict for {name value} $expected {
        if {![dict exists $figures $name]} {
            lappend problems "$name not printed"
        } elseif {![within [dict get $figures $name] $value 0.002]} {
            lappend problems "$name = [dict get $figures $name], expected $value"
        }
    }
    verdict $case $problems
}

set standard {
    {100e-9 20e-6 8 12 -0.6}
    {300e-9 100e-6 14 14 -0.3}
    {500e-9 500e-6 18 19 -0.1}
    {700e-9 2e-3 12.5 16 -0.02}
}

# KNOWN ANSWERS
lassign [run_case known $standard] status figures
check known_runs [expr {$status eq "ok"}] $figures
if {$status eq "ok"} {
    expect known_figures $figures {
        errors 0 in_peak_v -0.02 in_headroom_v 0.02 recovery_ns 19
        det_count_20ua 1 det_count_100ua 1 det_count_500ua 1 det_count_2ma 1
        det_stretch_20ua_ns 2.5 det_stretch_100ua_ns 8.5 det_stretch_500ua_ns 12.5 det_stretch_2ma_ns 7
        recovery_20ua_ns 12 recovery_100ua_ns 14 recovery_500ua_ns 19 recovery_2ma_ns 16
        in_peak_20ua_v -0.6 in_peak_500ua_v -0.1 in_peak_2ma_v -0.02
    }
}

# The worst recovery and the highest in first instead of last or third.
lassign [run_case reversed {
    {100e-9 20e-6 8 21 0.05}
    {300e-9 100e-6 14 14 -0.3}
    {500e-9 500e-6 18 11 -0.1}
    {700e-9 2e-3 12.5 16 -0.4}
}] status figures
if {$status eq "ok"} {
    expect reversed_figures $figures {
        in_peak_v 0.05 in_headroom_v -0.05 recovery_ns 21 recovery_500ua_ns 11 det_stretch_2ma_ns 7
    }
} else {
    check reversed_runs 0 $figures
}

# SLEEP
# A fifth 2 mA pulse while awake is low: det must stay masked, its in counts towards the
# peak, and its own recovery (30 ns here) and width are left out of the awake figures.
set sleeping [concat $standard [list {1000e-9 2e-3 0 30 0.03}]]
lassign [run_case sleep_pulse $sleeping stop 1200e-9 asleep {950e-9 1030e-9}] status figures
if {$status eq "ok"} {
    expect sleep_pulse_figures $figures {
        errors 0 det_count_2ma_sleep 0 in_peak_2ma_sleep_v 0.03 in_peak_v 0.03
        recovery_ns 19 det_stretch_2ma_ns 7 det_count_2ma 1
    }
} else {
    check sleep_pulse_runs 0 $figures
}
set sleeping [concat $standard [list {1000e-9 2e-3 8 30 -0.05}]]
lassign [run_case sleep_det $sleeping stop 1200e-9 asleep {950e-9 1030e-9}] status figures
if {$status eq "ok"} {
    expect sleep_det_counted $figures {errors 1 det_count_2ma_sleep 1 in_peak_v -0.02}
} else {
    check sleep_det_runs 0 $figures
}

# ERRORS
# Two dets on the 500 uA pulse, the span taken as its width: 1.5 to 20 ns.
set double [lreplace $standard 2 2 {500e-9 500e-6 {{1.5 6} {9 20}} 19 -0.1}]
lassign [run_case double_det $double] status figures
if {$status eq "ok"} {
    expect double_det_counted $figures {errors 1 det_count_500ua 2 det_stretch_500ua_ns 13}
} else {
    check double_det_runs 0 $figures
}

set none [lreplace $standard 3 3 {700e-9 2e-3 0 16 -0.02}]
lassign [run_case no_det $none] status figures
if {$status eq "ok"} {
    expect no_det_counted $figures {errors 1 det_count_2ma 0 det_stretch_2ma_ns -5.5}
} else {
    check no_det_runs 0 $figures
}

lassign [run_case weak_missed $standard weak_det 0] status figures
if {$status eq "ok"} {
    expect weak_missed_counted $figures {errors 4}
} else {
    check weak_missed_runs 0 $figures
}

lassign [run_case dark_det $standard dark_det {200e-9 860e-9}] status figures
if {$status eq "ok"} {
    expect dark_det_counted $figures {errors 2}
} else {
    check dark_det_runs 0 $figures
}

# The run stops in the dark after the last pair, and again inside the last pair.
lassign [run_case ended_early $standard end 850e-9] status figures
if {$status eq "ok"} {
    expect ended_early_counted $figures {errors 1}
} else {
    check ended_early_runs 0 $figures
}
lassign [run_case ended_in_pair $standard end 720e-9] status figures
if {$status eq "ok"} {
    expect ended_in_pair_counted $figures {errors 2 det_count_2ma 1}
} else {
    check ended_in_pair_runs 0 $figures
}

# LOW RANGE
# Strong returns of 100 uA, 500 uA and 2 mA each followed by 30 uA, judged with a strong
# floor of 60 uA. With the high range's 10 uA floor the 30 uA returns read as strong ones.
set low_pulses {
    {100e-9 100e-6 9 13 -0.5}
    {300e-9 500e-6 15 17 -0.2}
    {500e-9 2e-3 11 18 -0.04}
}
lassign [run_case low_range $low_pulses weak_amplitude 30e-6 floor 60] status figures
if {$status eq "ok"} {
    expect low_range_figures $figures {
        errors 0 in_peak_v -0.04 recovery_ns 18 det_count_100ua 1 det_count_2ma 1
        det_stretch_100ua_ns 3.5 det_stretch_2ma_ns 5.5 recovery_500ua_ns 17
    }
} else {
    check low_range_runs 0 $figures
}
check_failure low_range_with_high_floor [list --stop 900e-9 --strong-floor-ua 10 [file join $work low_range.dat]] \
    "not followed by a weak pulse"

# BROKEN INPUTS
check_failure missing_file [list --stop 900e-9 --strong-floor-ua 10 [file join $work absent.dat]] "cannot open"
check_failure no_stop [list --strong-floor-ua 10 [file join $work known.dat]] "usage"
check_failure no_floor [list --stop 900e-9 [file join $work known.dat]] "usage"
check_failure bad_floor [list --stop 900e-9 --strong-floor-ua 0 [file join $work known.dat]] "strong floor"
check_failure bad_stop [list --stop -1 --strong-floor-ua 10 [file join $work known.dat]] "stop time"

set channel [open [file join $work known.dat] r]
set lines [split [string trimright [read $channel] \n] \n]
close $channel

set channel [open [file join $work no_det_column.dat] w]
foreach line $lines {
    puts $channel [join [lreplace [regexp -all -inline {\S+} $line] 5 5] " "]
}
close $channel
check_failure no_det_column [list --stop 900e-9 --strong-floor-ua 10 [file join $work no_det_column.dat]] "column det is missing"

set channel [open [file join $work garbled.dat] w]
puts $channel [join [lrange $lines 0 200] \n]
puts $channel " 5.0e-7 nan 1.2 0.5 0.55 0 1.2 1.2 1.2"
puts $channel [join [lrange $lines 201 end] \n]
close $channel
check_failure garbled_number [list --stop 900e-9 --strong-floor-ua 10 [file join $work garbled.dat]] "not a number"

# A strong pulse with no weak pulse after it in a run that reached its stop time.
write_run [file join $work lone.dat] [list {100e-9 20e-6 8 12 -0.6}]
set channel [open [file join $work lone.dat] r]
set lone [split [string trimright [read $channel] \n] \n]
close $channel
set channel [open [file join $work lone_strong.dat] w]
foreach line $lone {
    set fields [regexp -all -inline {\S+} $line]
    if {[string is double -strict [lindex $fields 0]] && [lindex $fields 0] > 140e-9 && [lindex $fields 0] < 170e-9} {
        lset fields 1 0
    }
    puts $channel [join $fields " "]
}
close $channel
check_failure lone_strong [list --stop 900e-9 --strong-floor-ua 10 [file join $work lone_strong.dat]] "not followed by a weak pulse"

finish
