source [file join [file dirname [info script]] testlib.tcl]
set root [file normalize [file join [file dirname [info script]] ..]]

# RUN THE DECK WITH THE KIT'S MODELS
if {![info exists env(PDK_ROOT)] || [auto_execok ngspice] eq ""} {
    check tools 0 "ngspice or PDK_ROOT is missing"
    finish
}
set work [scratch]
file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $work
file copy -force [file join $root tests cases noise rppd_noise.sp] $work
set env(PDK) ihp-sg13g2
set status [catch {exec sh -c "cd '$work' && ngspice -b rppd_noise.sp" 2>@1} output]

set figures [dict create]
foreach line [split $output "\n"] {
    if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
        dict set figures $name $value
    }
}
check run [expr {$status == 0 && ![regexp -line {^Error} $output]}] $output
foreach need {resistance_ohm in_rms_na expected_na} {
    check figure_$need [dict exists $figures $need] "not printed"
}
if {$testlib::failed == 0} {
    set resistance [dict get $figures resistance_ohm]
    set measured [dict get $figures in_rms_na]
    set expected [dict get $figures expected_na]

    # KNOWN ANSWERS
    # 20 kOhm gives 8.1 nA rms over 1 to 80 MHz. A power taken for an rms value, or a
    # resistor that makes no noise, misses by far more than the 5 % allowed here.
    check resistance_is_20k [expr {abs($resistance - 20000) < 600}] "$resistance ohm"
    check rppd_makes_thermal_noise [expr {abs($measured / $expected - 1) < 0.05}] \
        "measured $measured nA against 4kT/R $expected nA"
    check expected_near_8na [expr {abs($expected - 8.1) < 0.3}] "$expected nA"
}
finish
