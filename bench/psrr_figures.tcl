source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

set points {1e6 psrr_1mhz 10e6 psrr_10mhz 30e6 psrr_30mhz 100e6 psrr_100mhz}
set band_low 1e6
set band_high 30e6

proc fail {message} {
    puts stderr "psrr_figures: $message"
    exit 1
}

# COMMAND LINE
# The high range reads psrr.dat and prints plain names, the low range reads
# psrr_low.dat and prints low_ names.
set usage "usage: psrr_figures.tcl --range high|low ?FOLDER?"
if {[catch {wrdata::arguments $argv {--range "high or low"} folder $usage} parsed]} {
    fail $usage
}
lassign $parsed options folder
switch -- [dict get $options --range] {
    high {set table_name psrr.dat; set prefix ""}
    low {set table_name psrr_low.dat; set prefix low_}
    default {fail $usage}
}
if {$folder eq "" && [catch {wrdata::signoff_dir folder} folder]} {
    fail $folder
}

# TABLE
set path [file join $folder $table_name]
if {[catch {wrdata::load $path {frequency psrr}} table]} {
    fail $table
}
set frequencies [wrdata::column $table frequency]
set gains [wrdata::column $table psrr]
set previous 0.0
foreach frequency $frequencies gain $gains {
    if {$frequency <= $previous} {
        fail "frequency $frequency Hz in $path does not rise"
    }
    if {$gain <= 0} {
        fail "psrr is $gain V/V at $frequency Hz in $path"
    }
    set previous $frequency
}
if {[lindex $frequencies 0] > $band_low || [lindex $frequencies end] < 100e6} {
    fail "the sweep from [lindex $frequencies 0] to [lindex $frequencies end] Hz does not cover 1 to 100 MHz"
}

# Gains are interpolated in log magnitude on log frequency.
proc gain_at {frequencies gains target} {
    set index 0
    while {[lindex $frequencies $index] < $target} {
        incr index
    }
    set gain [lindex $gains $index]
    if {$index == 0 || [lindex $frequencies $index] == $target} {
        return $gain
    }
    set low [lindex $frequencies $index-1]
    set share [expr {log($target / $low) / log([lindex $frequencies $index] / $low)}]
    expr {exp(log([lindex $gains $index-1]) + $share * (log($gain) - log([lindex $gains $index-1])))}
}

# SPOT FREQUENCIES
foreach {target name} $points {
    puts [format "$prefix$name = %.6g" [gain_at $frequencies $gains $target]]
}

# WORST OF THE BAND
# The band's edges count as points, so a gain that rises to 30 MHz is caught there.
set worst [gain_at $frequencies $gains $band_low]
set worst_frequency $band_low
foreach frequency $frequencies gain $gains {
    if {$frequency > $band_low && $frequency < $band_high && $gain > $worst} {
        set worst $gain
        set worst_frequency $frequency
    }
}
set edge [gain_at $frequencies $gains $band_high]
if {$edge > $worst} {
    set worst $edge
    set worst_frequency $band_high
}
puts [format "${prefix}psrr_worst = %.6g" $worst]
puts [format "${prefix}psrr_worst_mhz = %.6g" [expr {$worst_frequency / 1e6}]]
