source [file join [file dirname [info script]] testlib.tcl]
set root [file normalize [file join [file dirname [info script]] ..]]
figure_script [file join $root bench startup_figures.tcl] startup_figures
set work [scratch]

# HARNESS

# Expected holds the settling time of each line in ns. The worst of them is
# worked out here, and every figure must match within tolerance.
proc check_figures {name arguments expected {tolerance 0.01}} {
    lassign [run_figures $arguments] status figures
    if {$status ne "ok"} {
        check $name 0 $figures
        return
    }
    set wanted [dict create settle_ns [tcl::mathfunc::max {*}[dict values $expected]]]
    dict for {line value} $expected {
        dict set wanted settle_${line}_ns $value
    }
    set problems {}
    if {[lsort [dict keys $figures]] ne [lsort [dict keys $wanted]]} {
        lappend problems "printed [dict keys $figures]"
    }
    dict for {figure value} $wanted {
        if {[dict exists $figures $figure] && ![within [dict get $figures $figure] $value $tolerance]} {
            lappend problems "$figure = [dict get $figures $figure], expected [format %.6g $value]"
        }
    }
    verdict $name $problems
}

# SYNTHETIC START-UP

# Rises straight from zero to final + amplitude at start, then decays to final
# with time constant tau. It leaves the 10 mV band for the last time at
# start + tau ln(|amplitude| / 10 mV).
proc settling {final amplitude tau start time} {
    if {$time < $start} {
        return [expr {($final + $amplitude) * $time / $start}]
    }
    expr {$final + $amplitude * exp(-($time - $start) / $tau)}
}

proc settle_ns {amplitude tau start ramp} {
    expr {max(0.0, $start + $tau * log(abs($amplitude) / 0.01) - $ramp) * 1e9}
}

# Settling time of each line in ns, for lines that either decay as above or
# are final before the ramp ends.
proc expected_settling {lines ramp} {
    set expected {}
    foreach {line shape} $lines {
        switch -- [lindex $shape 0] {
            settling {
                lassign $shape - final amplitude tau start
                dict set expected $line [settle_ns $amplitude $tau $start $ramp]
            }
            early {
                lassign $shape - final at
                if {$at > $ramp} {
                    error "$line is final at $at s, after the ramp ends"
                }
                dict set expected $line 0
            }
            default {
                error "no settling time known for $shape"
            }
        }
    }
    return $expected
}

# Rises straight to final by the time given and stays there.
proc early {final at time} {
    expr {$time < $at ? $final * $time / $at : $final}
}

# Lines is {name shape ...}, each shape a command that takes the time.
proc write_startup {folder times lines {header ""}} {
    file mkdir $folder
    set channel [open [file join $folder startup.dat] w]
    if {$header eq ""} {
        set header [join [list time {*}[dict keys $lines]] "  "]
    }
    puts $channel " $header"
    foreach time $times {
        set row [list [format %.9e $time]]
        foreach {name shape} $lines {
            lappend row [format %.9e [{*}$shape $time]]
        }
        puts $channel " [join $row {  }]"
    }
    close $channel
    return $folder
}

# Uneven steps of 0.7 to 1.3 ns up to the end.
proc startup_case {name lines {end 3e-6}} {
    global work
    set times [uneven_grid $end {0.7e-9 1.3e-9 0.9e-9 1.1e-9}]
    write_startup [file join $work $name] [lappend times $end] $lines
}

# KNOWN ANSWERS

set ramp 1e-6
set slow_out [list \
    out {settling 0.53 0.2 40e-9 1e-6} \
    ref {settling 0.55 -0.15 20e-9 1e-6} \
    vbn {early 0.45 0.6e-6} \
    vbp {settling 0.7 0.05 10e-9 1e-6}]
check_figures out_slowest [list --ramp $ramp [startup_case out_slowest $slow_out]] [expected_settling $slow_out $ramp]
check settle_answer_by_hand [expr {abs([settle_ns 0.2 40e-9 1e-6 $ramp] - 119.83) < 0.01}] \
    [settle_ns 0.2 40e-9 1e-6 $ramp]

# The slowest line is ref here, settling from below, and vbp starts late.
set slow_ref [list \
    out {settling 0.53 0.2 20e-9 1e-6} \
    ref {settling 0.55 -0.15 40e-9 1e-6} \
    vbn {early 0.45 0.6e-6} \
    vbp {settling 0.7 0.05 10e-9 1.05e-6}]
check_figures ref_slowest [list --ramp $ramp [startup_case ref_slowest $slow_ref]] [expected_settling $slow_ref $ramp]

# The same data with the ramp taken to end 100 ns earlier.
check_figures ramp_argument [list --ramp 0.9e-6 [file join $work out_slowest]] [expected_settling $slow_out 0.9e-6]

# Every line settled before the ramp ends.
set settled [list out {early 0.53 0.5e-6} ref {early 0.55 0.6e-6} vbn {early 0.45 0.7e-6} vbp {early 0.7 0.8e-6}]
check_figures all_settled [list --ramp $ramp [startup_case all_settled $settled]] {out 0 ref 0 vbn 0 vbp 0} 0

# out rings about 0.5 V and its last sample outside the band is +15 mV at
# 1.04 us, followed by -5 mV at 1.06 us. It enters the band where it crosses
# +10 mV, a quarter of the way, at 1.045 us. Only the corners are sampled.
set ringing {0 0 1e-6 0.56 1.02e-6 0.47 1.04e-6 0.515 1.06e-6 0.495 1.1e-6 0.5 3e-6 0.5}
set times {}
foreach {time value} $ringing {
    lappend times $time
}
set lines [list out [list corners $ringing] ref {early 0.55 0.6e-6} vbn {early 0.45 0.6e-6} vbp {early 0.7 0.6e-6}]
check_figures ringing [list --ramp $ramp [write_startup [file join $work ringing] [lsort -real [concat 0.6e-6 $times]] $lines]] \
    {out 45 ref 0 vbn 0 vbp 0} 0.01

# Ends exactly 1 us after the ramp.
check_figures shortest_run [list --ramp $ramp [startup_case shortest_run $slow_out 2e-6]] [expected_settling $slow_out $ramp]

# The folder comes from SIGNOFF_DIR when none is given.
set env(SIGNOFF_DIR) [file join $work out_slowest]
check_figures from_environment [list --ramp $ramp] [expected_settling $slow_out $ramp]
unset env(SIGNOFF_DIR)

# BROKEN INPUTS
set folder [file join $work out_slowest]
check_failure no_ramp [list $folder] "usage"
check_failure ramp_with_unit [list --ramp 1u $folder] "not a number"
check_failure unknown_option [list --ramp $ramp --settle 1e-6 $folder] "unknown option"
check_failure short_run [list --ramp $ramp [startup_case short_run $slow_out 1.9e-6]] "less than 1 us after the ramp"
check_failure missing_file [list --ramp $ramp [file join $work nowhere]] "cannot open"
check_failure no_folder [list --ramp $ramp] "SIGNOFF_DIR"
check_failure missing_column [list --ramp $ramp [startup_case missing_column [lrange $slow_out 0 5]]] \
    "column vbp is missing"

foreach {name text reason} {
    garbled_number "3.1e-6 0.53 0.55 0.4S 0.7" "not a number"
    not_a_number "3.1e-6 0.53 nan 0.45 0.7" "not a number"
    short_row "3.1e-6 0.53 0.55 0.45" "fields"
    time_backwards "2.5e-6 0.53 0.55 0.45 0.7" "runs backwards"
} {
    set folder [startup_case $name $slow_out]
    set channel [open [file join $folder startup.dat] a]
    puts $channel " $text"
    close $channel
    check_failure $name [list --ramp $ramp $folder] $reason
}

finish
