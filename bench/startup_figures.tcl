source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

set lines {out ref vbn vbp}
set band 0.01
set shortest_tail 1e-6
set end_slack 1e-12

proc fail {message} {
    puts stderr "startup_figures: $message"
    exit 1
}

# COMMAND LINE
if {[catch {wrdata::arguments $argv {--ramp "the end of the supply ramp in seconds"} folder \
        "usage: startup_figures.tcl --ramp SECONDS ?FOLDER?"} parsed]} {
    fail $parsed
}
lassign $parsed options folder
set ramp [dict get $options --ramp]
if {![wrdata::is_number $ramp] || $ramp < 0} {
    fail "ramp end '$ramp' is not a number of seconds"
}
if {$folder eq "" && [catch {wrdata::signoff_dir folder} folder]} {
    fail $folder
}

# TABLE
set path [file join $folder startup.dat]
if {[catch {wrdata::load $path [list time {*}$lines]} table]} {
    fail $table
}
set times [wrdata::column $table time]
set end [lindex $times end]
if {$end - $ramp < $shortest_tail - $end_slack} {
    fail "$path ends at $end s, less than 1 us after the ramp ends at $ramp s"
}

# SETTLING
# The last sample outside the band and the one after it bound the moment the
# line enters the band for good, found on the side it came from.
set worst 0.0
foreach line $lines {
    set values [wrdata::column $table $line]
    set final [lindex $values end]
    set settled [lindex $times 0]
    for {set index [expr {[llength $values] - 2}]} {$index >= 0} {incr index -1} {
        set deviation [expr {[lindex $values $index] - $final}]
        if {abs($deviation) > $band} {
            set next_deviation [expr {[lindex $values $index+1] - $final}]
            set edge [expr {$deviation > 0 ? $band : -$band}]
            set time0 [lindex $times $index]
            set time1 [lindex $times $index+1]
            set settled [expr {$time0 + ($time1 - $time0) * ($deviation - $edge) / ($deviation - $next_deviation)}]
            break
        }
    }
    set settle($line) [expr {max(0.0, $settled - $ramp)}]
    set worst [expr {max($worst, $settle($line))}]
}

puts [format "settle_ns = %.6g" [expr {$worst * 1e9}]]
foreach line $lines {
    puts [format "settle_${line}_ns = %.6g" [expr {$settle($line) * 1e9}]]
}
