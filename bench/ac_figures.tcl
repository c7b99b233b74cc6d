source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

set reference 1e6

proc fail {message} {
    puts stderr "ac_figures: $message"
    exit 1
}

# COMMAND LINE
# Any mistake here gets the usage line, not the parser's reason. The high range reads
# ac.dat and prints plain names, the low range reads ac_low.dat and prints low_ names.
set usage "usage: ac_figures.tcl --range high|low ?FOLDER?"
if {[catch {wrdata::arguments $argv {--range "high or low"} folder $usage} parsed]} {
    fail $usage
}
lassign $parsed options folder
switch -- [dict get $options --range] {
    high {set table_name ac.dat; set prefix ""}
    low {set table_name ac_low.dat; set prefix low_}
    default {fail $usage}
}
if {$folder eq "" && [catch {wrdata::signoff_dir folder} folder]} {
    fail $folder
}

# TABLE
set path [file join $folder $table_name]
if {[catch {wrdata::load $path {frequency tz}} table]} {
    fail $table
}
set frequencies [wrdata::column $table frequency]
set levels {}
foreach frequency $frequencies tz [wrdata::column $table tz] {
    if {$frequency <= 0} {
        fail "$path holds a frequency of $frequency Hz"
    }
    if {$tz <= 0} {
        fail "tz is $tz ohm at $frequency Hz in $path"
    }
    lappend levels [expr {20.0 * log10($tz)}]
}
if {[lindex $frequencies 0] > $reference || [lindex $frequencies end] < $reference} {
    fail "the sweep from [lindex $frequencies 0] to [lindex $frequencies end] Hz does not reach 1 MHz"
}

# LEVEL AT 1 MHZ
# Levels are interpolated in dB on log frequency.
set index 0
while {[lindex $frequencies $index] < $reference} {
    incr index
}
set level [lindex $levels $index]
if {$index > 0 && [lindex $frequencies $index] > $reference} {
    set low [lindex $frequencies $index-1]
    set share [expr {log($reference / $low) / log([lindex $frequencies $index] / $low)}]
    set level [expr {[lindex $levels $index-1] + $share * ($level - [lindex $levels $index-1])}]
}

# BANDWIDTH AND PEAKING
set edge [expr {$level - 3.0}]
set highest $level
set bandwidth ""
set previous_frequency $reference
set previous_level $level
foreach frequency [lrange $frequencies $index end] point [lrange $levels $index end] {
    if {$frequency <= $reference} {
        continue
    }
    set highest [expr {max($highest, $point)}]
    if {$bandwidth eq "" && $point <= $edge} {
        set share [expr {($previous_level - $edge) / ($previous_level - $point)}]
        set bandwidth [expr {$previous_frequency * pow($frequency / $previous_frequency, $share)}]
    }
    set previous_frequency $frequency
    set previous_level $point
}
if {$bandwidth eq ""} {
    fail "tz never falls 3 dB below its 1 MHz value up to [lindex $frequencies end] Hz"
}

puts [format "${prefix}tz_dbohm = %.6g" $level]
puts [format "${prefix}bw_mhz = %.6g" [expr {$bandwidth / 1e6}]]
puts [format "${prefix}peaking_db = %.6g" [expr {$highest - $level}]]
