source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

# Each range: figure prefix, file stem, thresholds, LSB and the bench's final bracket.
set ranges {
    {"" pulse_thr {8 16 24} 0.25 0.05}
    {low_ pulse_low_thr {8 24} 2.0 0.4}
}
set width 5.5e-9              ;# at half height, 5 ns top and 0.5 ns edges
set width_tolerance 0.25e-9
set tail_after_pulse 7e-9     ;# least data after the pulse ends
set slack 1e-12

proc fail {message} {
    puts stderr "pulse_figures: $message"
    exit 1
}

# COMMAND LINE
set usage "usage: pulse_figures.tcl ?FOLDER?"
if {[catch {wrdata::arguments $argv {} folder $usage} parsed]} {
    fail $parsed
}
set folder [lindex $parsed 1]
if {$folder eq "" && [catch {wrdata::signoff_dir folder} folder]} {
    fail $folder
}
if {![file isdirectory $folder]} {
    fail "cannot open folder $folder"
}

# ONE TRIAL
# Returns {amplitude detected} of the single photocurrent pulse in a trial, with
# the amplitude in uA and detected 1 when cmp rises above dvdd/2 after the pulse
# starts. cmp must be low before the pulse.
proc trial {path} {
    global width width_tolerance tail_after_pulse slack
    if {[catch {wrdata::load $path {time iph cmp dvdd}} table]} {
        fail $table
    }
    if {[wrdata::count $table] < 2} {
        fail "$path holds fewer than two rows"
    }
    set times [wrdata::column $table time]
    set currents [wrdata::column $table iph]
    set levels [wrdata::column $table cmp]
    set supplies [wrdata::column $table dvdd]

    set peak [tcl::mathfunc::max {*}$currents]
    if {$peak <= 0} {
        fail "$path holds no photocurrent pulse"
    }
    set half [expr {0.5 * $peak}]
    if {[lindex $currents 0] >= $half} {
        fail "$path starts inside its pulse"
    }

    # half-height crossings of iph
    set edges {}
    set count [llength $times]
    for {set index 1} {$index < $count} {incr index} {
        set before [expr {[lindex $currents $index-1] - $half}]
        set after [expr {[lindex $currents $index] - $half}]
        if {($before < 0) != ($after < 0)} {
            set time0 [lindex $times $index-1]
            set time1 [lindex $times $index]
            lappend edges [expr {$time0 + ($time1 - $time0) * $before / ($before - $after)}]
        }
    }
    if {[llength $edges] < 2} {
        fail "the pulse in $path does not end"
    }
    if {[llength $edges] > 2} {
        fail "$path holds more than one pulse"
    }
    lassign $edges start end
    set measured [expr {$end - $start}]
    if {abs($measured - $width) > $width_tolerance} {
        fail [format "the pulse in %s is %.3g ns wide at half height, not %.3g ns" \
            $path [expr {$measured * 1e9}] [expr {$width * 1e9}]]
    }
    if {[lindex $times end] < $end + $tail_after_pulse - $slack} {
        fail [format "%s ends %.3g ns after its pulse, less than %.3g ns" $path \
            [expr {([lindex $times end] - $end) * 1e9}] [expr {$tail_after_pulse * 1e9}]]
    }

    # cmp against dvdd/2, low before the pulse
    set detected 0
    foreach time $times level $levels supply $supplies {
        if {$supply <= 0} {
            fail "dvdd is $supply V at $time s in $path"
        }
        if {$level > 0.5 * $supply} {
            if {$time < $start} {
                fail "cmp is high at $time s in $path, before the pulse"
            }
            set detected 1
        }
    }
    list [expr {$peak * 1e6}] $detected
}

# THRESHOLDS
# The smallest detected pulse must sit one resolution step or less above the
# largest missed one, and no pulse at or above it may be missed.
set lines {}
foreach range $ranges {
    lassign $range prefix stem thresholds lsb_ua resolution_ua
    set figures {}
    foreach thr $thresholds {
        set paths [lsort [glob -nocomplain -directory $folder ${stem}${thr}_*.dat]]
        set paths [lsearch -all -inline -regexp $paths "${stem}${thr}_\[0-9\]+\\.dat\$"]
        if {[llength $paths] == 0} {
            fail "no trials for ${prefix}thr = $thr in $folder"
        }
        set smallest ""
        set misses {}
        foreach path $paths {
            lassign [trial $path] amplitude detected
            if {$detected} {
                if {$smallest eq "" || $amplitude < $smallest} {
                    set smallest $amplitude
                }
            } else {
                lappend misses $amplitude
            }
        }
        if {$smallest eq ""} {
            fail [format "no pulse up to %.4g uA sets cmp at %sthr = %d" \
                [tcl::mathfunc::max {*}$misses] $prefix $thr]
        }
        set below {}
        foreach amplitude $misses {
            if {$amplitude >= $smallest} {
                fail [format "a %.4g uA pulse is missed at %sthr = %d, though %.4g uA sets cmp" \
                    $amplitude $prefix $thr $smallest]
            }
            lappend below $amplitude
        }
        if {[llength $below] == 0} {
            fail [format "every pulse sets cmp at %sthr = %d, down to %.4g uA" $prefix $thr $smallest]
        }
        set gap [expr {$smallest - [tcl::mathfunc::max {*}$below]}]
        if {$gap > $resolution_ua + 1e-6} {
            fail [format "at %sthr = %d the threshold lies in a bracket %.4g uA wide, more than %g uA" \
                $prefix $thr $gap $resolution_ua]
        }
        lappend figures $thr $smallest
    }
    foreach {thr smallest} $figures {
        lappend lines [format "%sexcess_thr%d_ua = %.6g" $prefix $thr [expr {$smallest - $thr * $lsb_ua}]]
    }
    foreach {thr smallest} $figures {
        lappend lines [format "%spulse_thr%d_ua = %.6g" $prefix $thr $smallest]
    }
}
puts [join $lines \n]
