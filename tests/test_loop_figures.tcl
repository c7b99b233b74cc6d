source [file join [file dirname [info script]] testlib.tcl]
set root [file normalize [file join [file dirname [info script]] ..]]
figure_script [file join $root bench loop_figures.tcl] loop_figures
set work [scratch]

# SYNTHETIC LOOPS
# T(f) = a0 / product(1 + j f / pole), written the way bench/loop.sp writes it.
proc write_loop {path a0 poles {cin 0.8e-12} {sign 1}} {
    set channel [open $path w]
    puts $channel " frequency      t_re           t_im           input_cap"
    for {set index 0} {$index <= 300} {incr index} {
        set frequency [expr {1e4 * pow(10.0, $index / 50.0)}]
        set re [expr {$sign * $a0}]
        set im 0.0
        foreach pole $poles {
            set x [expr {$frequency / $pole}]
            set denominator [expr {1.0 + $x * $x}]
            set new_re [expr {($re + $im * $x) / $denominator}]
            set new_im [expr {($im - $re * $x) / $denominator}]
            set re $new_re
            set im $new_im
        }
        puts $channel [format " %.7e %.7e %.7e %.7e" $frequency $re $im $cin]
    }
    close $channel
}

# The loaded run defaults to the awake loop with one more pole at 200 MHz, and the low
# range to one pole at 60 MHz with a0 = 1.8 and 1.1 pF.
proc loop_case {name awake sleep {loaded ""} {low {1.8 {60e6} 1.1e-12}}} {
    global work
    set folder [file join $work $name]
    file mkdir $folder
    if {$loaded eq ""} {
        set loaded [list [lindex $awake 0] [concat [lindex $awake 1] 200e6] {*}[lrange $awake 2 end]]
    }
    write_loop [file join $folder loop_awake.dat] {*}$awake
    write_loop [file join $folder loop_sleep.dat] {*}$sleep
    write_loop [file join $folder loop_loaded.dat] {*}$loaded
    write_loop [file join $folder loop_low.dat] {*}$low
    return [run_figures [list $folder]]
}

# KNOWN ANSWERS
# One pole, a0 = 10 at 10 MHz: crossover 10 sqrt(99) = 99.50 MHz, margin 180 - atan(9.950) = 95.74 deg.
# Two poles at 20 MHz, a0 = 16: crossover 20 sqrt(15) = 77.46 MHz, margin 180 - 2 atan(sqrt(15)) = 28.96 deg.
lassign [loop_case known {10 {10e6}} {16 {20e6 20e6}}] status figures
check known_runs [expr {$status eq "ok"}] $figures
if {$status eq "ok"} {
    check one_pole_margin [within [dict get $figures pm_deg] 95.74 0.3] [dict get $figures pm_deg]
    check one_pole_crossover [within [dict get $figures crossover_mhz] 99.50 1.0] [dict get $figures crossover_mhz]
    check one_pole_a0 [within [dict get $figures a0] 10.0 0.05] [dict get $figures a0]
    check two_pole_margin [within [dict get $figures sleep_pm_deg] 28.96 0.3] [dict get $figures sleep_pm_deg]
    check two_pole_crossover [within [dict get $figures sleep_crossover_mhz] 77.46 0.8] [dict get $figures sleep_crossover_mhz]
    check input_capacitance [within [dict get $figures cin_pf] 0.8 0.001] [dict get $figures cin_pf]
}

# Low range, one pole at 60 MHz, a0 = 1.8: crossover 60 sqrt(1.8^2 - 1) = 89.80 MHz,
# margin 180 - atan(1.4967) = 123.75 deg, and its own 1.1 pF.
if {$status eq "ok"} {
    check low_margin [within [dict get $figures low_pm_deg] 123.75 0.3] [dict get $figures low_pm_deg]
    check low_crossover [within [dict get $figures low_crossover_mhz] 89.80 0.9] [dict get $figures low_crossover_mhz]
    check low_a0 [within [dict get $figures low_a0] 1.8 0.01] [dict get $figures low_a0]
    check low_input_capacitance [within [dict get $figures low_cin_pf] 1.1 0.001] [dict get $figures low_cin_pf]
}

# The low range's file takes a two-pole loop while the others keep one pole: its
# figures must follow its own file. Two poles at 20 MHz, a0 = 16 as above.
lassign [loop_case low_own_file {10 {10e6}} {10 {10e6}} {10 {10e6}} {16 {20e6 20e6}}] status figures
if {$status eq "ok"} {
    check low_own_margin [within [dict get $figures low_pm_deg] 28.96 0.3] [dict get $figures low_pm_deg]
    check low_leaves_awake [within [dict get $figures pm_deg] 95.74 0.3] [dict get $figures pm_deg]
} else {
    check low_own_runs 0 $figures
}

# The loaded run has its own file. Poles at 20 and 60 MHz, a0 = 16: with u = f^2 in
# MHz^2, u^2 + 4000 u - 367200000 = 0 gives a crossover of 131.40 MHz and a margin of
# 180 - atan(6.570) - atan(2.190) = 33.20 deg.
lassign [loop_case loaded {10 {10e6}} {16 {20e6 20e6}} {16 {20e6 60e6}}] status figures
if {$status eq "ok"} {
    check loaded_margin [within [dict get $figures loaded_pm_deg] 33.20 0.3] [dict get $figures loaded_pm_deg]
    check loaded_crossover [within [dict get $figures loaded_crossover_mhz] 131.40 1.3] [dict get $figures loaded_crossover_mhz]
    check loaded_leaves_awake [within [dict get $figures pm_deg] 95.74 0.3] [dict get $figures pm_deg]
} else {
    check loaded_runs 0 $figures
}

# Awake and sleep swapped: each figure must follow its own file.
lassign [loop_case swapped {16 {20e6 20e6}} {10 {10e6}}] status figures
if {$status eq "ok"} {
    check swapped_awake [within [dict get $figures pm_deg] 28.96 0.3] [dict get $figures pm_deg]
    check swapped_sleep [within [dict get $figures sleep_pm_deg] 95.74 0.3] [dict get $figures sleep_pm_deg]
} else {
    check swapped_runs 0 $figures
}

# Three poles at 10 MHz, a0 = 100: the phase passes -180 deg before unity gain.
# Crossover at 10 sqrt(100^(2/3) - 1) = 45.32 MHz, margin 180 - 3 atan(4.532) = -52.7 deg.
lassign [loop_case unstable {100 {10e6 10e6 10e6}} {10 {10e6}}] status figures
if {$status eq "ok"} {
    check unstable_margin_negative [within [dict get $figures pm_deg] -52.7 0.5] [dict get $figures pm_deg]
} else {
    check unstable_runs 0 $figures
}

# BROKEN INPUTS
# A loop gain below unity has no crossover: its a0 is printed and its margin is not, so
# the rows that need the margin find no figure, while the other runs keep theirs.
lassign [loop_case below_unity {0.8 {10e6}} {10 {10e6}}] status figures
if {$status eq "ok"} {
    check below_unity_has_no_margin [expr {![dict exists $figures pm_deg] && ![dict exists $figures crossover_mhz]
        && ![dict exists $figures loaded_pm_deg]}] "printed $figures"
    check below_unity_a0 [within [dict get $figures a0] 0.8 0.005] [dict get $figures a0]
    check below_unity_leaves_sleep [within [dict get $figures sleep_pm_deg] 95.74 0.3] "printed $figures"
} else {
    check below_unity_runs 0 $figures
}
lassign [loop_case low_below_unity {10 {10e6}} {16 {20e6 20e6}} {} {0.013 {60e6}}] status figures
if {$status eq "ok"} {
    check low_below_unity_has_no_margin [expr {![dict exists $figures low_pm_deg]}] "printed $figures"
    check low_below_unity_leaves_sleep [within [dict get $figures sleep_a0] 16.0 0.05] "printed $figures"
} else {
    check low_below_unity_runs 0 $figures
}

lassign [loop_case positive_feedback {10 {10e6} 0.8e-12 -1} {10 {10e6}}] status figures
check positive_feedback_fails [expr {$status eq "error"}] "printed $figures"

lassign [run_figures [list [file join $work known] [file join $work swapped]]] status figures
check two_folders_fail [expr {$status eq "error"}] "printed $figures"

# The sleep file missing, or with one bad row at its end.
foreach {name row} {
    missing_file {}
    garbled_number " 1.0e11 nan 0.1 1e-12"
    short_row " 1.0e11 0.1"
} {
    set folder [file join $work $name]
    file mkdir $folder
    write_loop [file join $folder loop_awake.dat] 10 {10e6}
    write_loop [file join $folder loop_loaded.dat] 10 {10e6}
    write_loop [file join $folder loop_low.dat] 1.8 {60e6}
    if {$row ne ""} {
        write_loop [file join $folder loop_sleep.dat] 10 {10e6}
        set channel [open [file join $folder loop_sleep.dat] a]
        puts $channel $row
        close $channel
    }
    lassign [run_figures [list $folder]] status figures
    check ${name}_fails [expr {$status eq "error"}] "printed $figures"
}

# The loaded file missing.
set folder [file join $work loaded_missing]
file mkdir $folder
write_loop [file join $folder loop_awake.dat] 10 {10e6}
write_loop [file join $folder loop_sleep.dat] 10 {10e6}
write_loop [file join $folder loop_low.dat] 1.8 {60e6}
lassign [run_figures [list $folder]] status figures
check loaded_missing_fails [expr {$status eq "error"}] "printed $figures"

# The low range's file missing.
set folder [file join $work low_missing]
file mkdir $folder
foreach run {awake sleep loaded} {
    write_loop [file join $folder loop_$run.dat] 10 {10e6}
}
lassign [run_figures [list $folder]] status figures
check low_missing_fails [expr {$status eq "error"}] "printed $figures"

finish
