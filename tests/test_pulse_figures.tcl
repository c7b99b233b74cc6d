source [file join [file dirname [info script]] testlib.tcl]
set root [file normalize [file join [file dirname [info script]] ..]]
figure_script [file join $root bench pulse_figures.tcl] pulse_figures
set work [scratch]

# SYNTHETIC TRIALS

# Defaults of one trial: a pulse of 0.5 ns edges and a 5 ns top from 0.5 ns, so
# it is 5.5 ns wide at half height and ends there at 6.25 ns, and cmp answering
# 0.75 ns later for 2 ns. Level is the peak of cmp as a fraction of dvdd.
set trial_defaults {
    dvdd 1.2 start 0.5e-9 edge 0.5e-9 top 5e-9 stop 14e-9 sign 1
    answer 7e-9 early 0 second 0 header ""
}

# Straight between corners {time value ...}, zero outside them.
proc pwl {points time} {
    if {$time < [lindex $points 0] || $time > [lindex $points end-1]} {
        return 0.0
    }
    corners $points $time
}

proc write_trial {path amplitude_ua level {options {}}} {
    global trial_defaults
    set settings [dict merge $trial_defaults $options]
    dict with settings {}
    set amplitude [expr {$sign * $amplitude_ua * 1e-6}]
    set rise_end [expr {$start + $edge}]
    set top_end [expr {$rise_end + $top}]
    set pulse [list $start 0 $rise_end $amplitude $top_end $amplitude [expr {$top_end + $edge}] 0]
    set second_pulse [list 9e-9 0 9.5e-9 $amplitude 10.5e-9 $amplitude 11e-9 0]
    set high [expr {$level * $dvdd}]
    set answer_shape [list $answer 0 [expr {$answer + 0.1e-9}] $high [expr {$answer + 2e-9}] $high \
        [expr {$answer + 2.1e-9}] 0]
    set early_shape [list 0.2e-9 0 0.25e-9 $dvdd 0.4e-9 $dvdd 0.45e-9 0]

    set channel [open $path w]
    if {$header eq ""} {
        set header "time iph cmp dvdd"
    }
    puts $channel " $header"
    foreach time [concat [uneven_grid $stop {0.07e-9 0.13e-9 0.09e-9 0.11e-9}] $stop] {
        set current [pwl $pulse $time]
        if {$second} {
            set current [expr {$current + [pwl $second_pulse $time]}]
        }
        set cmp [pwl $answer_shape $time]
        if {$early} {
            set cmp [expr {max($cmp, [pwl $early_shape $time])}]
        }
        puts $channel [format " %.9e  %.9e  %.9e  %.9e" $time $current $cmp $dvdd]
    }
    close $channel
}

# The deck's search: halvings of the bracket from thr x 0.25 uA - 0.6 uA to
# + 1.0 uA in the high range, and from thr x 2 uA - 4.8 uA to + 8 uA in the low
# range, where a pulse at or above threshold_ua sets cmp to level_hit and a
# smaller one raises it to level_miss. Order reverse numbers the trials last
# first. Options go to every trial.
proc write_search {folder thr threshold_ua {halvings 5} {order forward} {options {}}
        {level_hit 1.0} {level_miss 0.45} {range high}} {
    file mkdir $folder
    if {$range eq "high"} {
        set low [expr {$thr * 0.25 - 0.6}]
        set high [expr {$thr * 0.25 + 1.0}]
        set stem pulse_thr
    } else {
        set low [expr {$thr * 2.0 - 4.8}]
        set high [expr {$thr * 2.0 + 8.0}]
        set stem pulse_low_thr
    }
    for {set trial 1} {$trial <= $halvings} {incr trial} {
        set amplitude [expr {($low + $high) / 2.0}]
        set number [expr {$order eq "forward" ? $trial : $halvings + 1 - $trial}]
        set path [file join $folder ${stem}${thr}_$number.dat]
        if {$amplitude >= $threshold_ua} {
            write_trial $path $amplitude $level_hit $options
            set high $amplitude
        } else {
            write_trial $path $amplitude $level_miss $options
            set low $amplitude
        }
    }
    return $folder
}

# Thresholds of 2.17, 3.93 and 6.41 uA leave the smallest detected pulses at
# 2.2, 3.95 and 6.45 uA, and in the low range 17.1 and 50.3 uA leave 17.2 and
# 50.4 uA (worked out for five halvings).
proc standard_case {name {order forward} {options {}}} {
    global work
    set folder [file join $work $name]
    write_search $folder 8 2.17 5 $order $options
    write_search $folder 16 3.93 5 $order $options
    write_search $folder 24 6.41 5 $order $options
    write_low $folder $order $options
    return $folder
}

proc write_low {folder {order forward} {options {}}} {
    write_search $folder 8 17.1 5 $order $options 1.0 0.45 low
    write_search $folder 24 50.3 5 $order $options 1.0 0.45 low
}

# HARNESS

proc check_figures {name arguments smallest {low_smallest {8 17.2 24 50.4}}} {
    lassign [run_figures $arguments] status figures
    if {$status ne "ok"} {
        check $name 0 $figures
        return
    }
    set wanted {}
    foreach {thr pulse} $smallest {
        dict set wanted excess_thr${thr}_ua [expr {$pulse - $thr * 0.25}]
        dict set wanted pulse_thr${thr}_ua $pulse
    }
    foreach {thr pulse} $low_smallest {
        dict set wanted low_excess_thr${thr}_ua [expr {$pulse - $thr * 2.0}]
        dict set wanted low_pulse_thr${thr}_ua $pulse
    }
    set problems {}
    if {[lsort [dict keys $figures]] ne [lsort [dict keys $wanted]]} {
        lappend problems "printed [dict keys $figures]"
    }
    dict for {figure value} $wanted {
        if {[dict exists $figures $figure] && ![within [dict get $figures $figure] $value 1e-6]} {
            lappend problems "$figure = [dict get $figures $figure], expected [format %.6g $value]"
        }
    }
    verdict $name $problems
}

# KNOWN ANSWERS
# Excesses of 0.2, -0.05 and 0.45 uA: a factor of 2, the LSB in mA or a swapped
# sign all miss them.
set standard {8 2.2 16 3.95 24 6.45}
check_figures standard [list [standard_case standard]] $standard

# The same trials numbered last first, so both the smallest hit and the
# largest miss are met in the other order.
check_figures reversed [list [standard_case reversed reverse]] $standard

# Eight halvings narrow thr = 8 to 2.16875 .. 2.175 uA.
set folder [file join $work fine]
write_search $folder 8 2.17 8
write_search $folder 16 3.93
write_search $folder 24 6.41
write_low $folder
check_figures fine_search [list $folder] {8 2.175 16 3.95 24 6.45}

# cmp is judged against dvdd/2 of its own run: at 1.32 V a miss reaching 0.47
# of dvdd (0.62 V) stays a miss, and a hit reaching 0.53 of it counts.
set folder [file join $work high_supply]
foreach {thr threshold} {8 2.17 16 3.93 24 6.41} {
    write_search $folder $thr $threshold 5 forward {dvdd 1.32} 0.53 0.47
}
write_low $folder
check_figures judged_at_half_supply [list $folder] $standard

# A hit long after the pulse, 6.5 ns past its end, still counts.
check_figures late_answer [list [standard_case late_answer forward {answer 12.75e-9 stop 16e-9}]] $standard

# Exactly 7 ns of data after the half-height end of the pulse.
check_figures shortest_run [list [standard_case shortest_run forward {stop 13.25e-9}]] $standard

# Other files in the folder are left alone.
set folder [standard_case extra_files]
write_trial [file join $folder pulse_thr12_1.dat] 1.0 1.0
write_trial [file join $folder pulse_thr8_spare.dat] 0.5 1.0
set channel [open [file join $folder pulse_thr8_1.log] w]
puts $channel "not data"
close $channel
check_figures extra_files_ignored [list $folder] $standard

# The folder comes from SIGNOFF_DIR when none is given.
set env(SIGNOFF_DIR) [file join $work standard]
check_figures from_environment {} $standard
unset env(SIGNOFF_DIR)

# SEARCHES THAT DO NOT BRACKET
set folder [file join $work never]
write_search $folder 8 2.17
write_search $folder 16 3.93
write_search $folder 24 8.0
write_low $folder
check_failure never_sets_cmp [list $folder] "no pulse up to 6.95 uA sets cmp at thr = 24"

set folder [file join $work always]
write_search $folder 8 1.0
write_search $folder 16 3.93
write_search $folder 24 6.41
write_low $folder
check_failure always_sets_cmp [list $folder] "every pulse sets cmp at thr = 8"

set folder [standard_case miss_above_hit]
write_trial [file join $folder pulse_thr16_6.dat] 4.1 0.45
check_failure miss_above_hit [list $folder] "4.1 uA pulse is missed at thr = 16"

set folder [standard_case wide_bracket]
file delete [file join $folder pulse_thr24_5.dat]
check_failure wide_bracket [list $folder] "bracket 0.1 uA wide"

set folder [standard_case no_threshold]
foreach path [glob [file join $folder pulse_thr16_*.dat]] {
    file delete $path
}
check_failure missing_threshold [list $folder] "no trials for thr = 16"

# LOW RANGE
# The low range's own thresholds and file names: 20.3 and 45.9 uA leave 20.4 and
# 46.0 uA, an excess of 4.4 and -2.0 uA, while the high range keeps its own.
set folder [file join $work low_own]
write_search $folder 8 2.17
write_search $folder 16 3.93
write_search $folder 24 6.41
write_search $folder 8 20.3 5 forward {} 1.0 0.45 low
write_search $folder 24 45.9 5 reverse {} 1.0 0.45 low
check_figures low_range_own_files [list $folder] $standard {8 20.4 24 46.0}

set folder [file join $work low_missing]
write_search $folder 8 2.17
write_search $folder 16 3.93
write_search $folder 24 6.41
write_search $folder 8 17.1 5 forward {} 1.0 0.45 low
check_failure low_threshold_missing [list $folder] "no trials for low_thr = 24"

set folder [standard_case low_miss_above_hit]
write_trial [file join $folder pulse_low_thr8_6.dat] 18.0 0.45
check_failure low_miss_above_hit [list $folder] "18 uA pulse is missed at low_thr = 8"

# BROKEN TRIALS
foreach {name options reason} {
    high_before_pulse {early 1} "before the pulse"
    swapped_sign {sign -1} "no photocurrent pulse"
    long_pulse {top 9.5e-9 stop 20e-9} "10 ns wide at half height"
    cut_short {stop 12e-9} "after its pulse"
    two_pulses {second 1 stop 16e-9} "more than one pulse"
    pulse_never_ends {stop 5e-9} "does not end"
    starts_in_pulse {start -2e-9} "starts inside its pulse"
    dead_supply {dvdd 0} "dvdd is 0"
    missing_column {header "time iph dvdd cmp_x"} "column cmp is missing"
} {
    set folder [standard_case $name]
    write_trial [file join $folder pulse_thr16_3.dat] 4.0 1.0 $options
    check_failure $name [list $folder] $reason
}

foreach {name text reason} {
    garbled_number " 1.5e-08  0.0  1.2e0x  1.2" "not a number"
    not_a_number " 1.5e-08  0.0  nan  1.2" "not a number"
    short_row " 1.5e-08  0.0  0.0" "fields"
    time_backwards " 1.0e-08  0.0  0.0  1.2" "runs backwards"
} {
    set folder [standard_case $name]
    set channel [open [file join $folder pulse_thr24_2.dat] a]
    puts $channel $text
    close $channel
    check_failure $name [list $folder] $reason
}

set folder [standard_case single_row]
set channel [open [file join $folder pulse_thr8_4.dat] w]
puts $channel " time iph cmp dvdd\n 0.0 0.0 0.0 1.2"
close $channel
check_failure single_row [list $folder] "fewer than two rows"

set folder [standard_case empty_trial]
close [open [file join $folder pulse_thr8_2.dat] w]
check_failure empty_trial [list $folder] "is empty"

# COMMAND LINE
check_failure no_folder {} "SIGNOFF_DIR"
check_failure missing_folder [list [file join $work nowhere]] "cannot open folder"
check_failure unknown_option [list --thr 8 [file join $work standard]] "unknown option"
check_failure two_folders [list [file join $work standard] [file join $work reversed]] "more than one"

finish
