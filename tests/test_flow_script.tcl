source [file join [file dirname [info script]] testlib.tcl]
set root [file normalize [file join [file dirname [info script]] ..]]
set work [scratch]

# The script finds the RTL from its own place, so a copy in a scratch project
# takes the scratch RTL. Only runs that stop before or in synthesis are made.
file mkdir [file join $work project flow] [file join $work project rtl]
file copy [file join $root flow lodtrim_cal.tcl] [file join $work project flow]
figure_script [file join $work project flow lodtrim_cal.tcl] "lodtrim_cal flow" 300

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ARGUMENTS AND SETTING
check_failure two_folders [list [file join $work a] [file join $work b]] "usage"
check_failure blank_in_folder [list [file join $work "a b"]] "blank"

set flow_home [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : ""}]
unset -nocomplain env(FLOW_HOME)
check_failure no_flow_home [list [file join $work unset]] "FLOW_HOME is not a folder"
set env(FLOW_HOME) [file join $work empty_home]
file mkdir $env(FLOW_HOME)
check_failure empty_flow_home [list [file join $work empty]] "No rule to make target 'finish'"

# STOPPED FLOW
# Reports left by an earlier run are removed before the flow starts, so a
# stopped run never leaves them to be read as its own.
if {$flow_home eq ""} {
    check flow_home_set 0 "FLOW_HOME is not set, so the stopped flow can't run"
} else {
    set env(FLOW_HOME) $flow_home
    write_text [file join $work project rtl lodtrim_cal.sv] "module lodtrim_cal (input logic clk);\n  assign = 1;\nendmodule\n"
    set stale [file join $work stale]
    set final results/ihp-sg13g2/lodtrim_cal/base/6_final.odb
    file mkdir [file join $stale [file dirname $final]]
    foreach file [list timing_slow.rpt timing_fast.rpt route.log route_drc.rpt $final] {
        write_text [file join $stale $file] "earlier run\n"
    }
    check_failure broken_rtl [list $stale] "make stopped at"
    set left {}
    foreach file [list timing_slow.rpt timing_fast.rpt route.log route_drc.rpt $final] {
        if {[file exists [file join $stale $file]]} { lappend left $file }
    }
    check stale_reports_removed [expr {[llength $left] == 0}] "left $left"
}

finish
