source [file join [file dirname [info script]] testlib.tcl]
set root [file normalize [file join [file dirname [info script]] ..]]
figure_script [file join $root bench flow_figures.tcl] flow_figures
set cases [file join $root tests cases flow]
set work [scratch]

# HARNESS
# Reports in the form that flow/lodtrim_cal.tcl writes and the router's log, cut to the
# lines that the figures script reads with a few of their neighbours. The figures are
# those of one run of the flow. A case starts from them and replaces whole files or
# single lines.
proc timing_report {corner liberty setup hold} {
    return "corner $corner
liberty $liberty
instances 353
area_um2 5835.1
worst slack max $setup
worst slack min $hold
Startpoint: rst_n (input port clocked by clk)
Path Type: max
                                        $setup   slack (MET)

max_slew_violations 0
max_capacitance_violations 0
max_fanout_violations 0
"
}

# A route log whose router iterations end with the counts given.
proc route_log {counts} {
    set text "\[INFO DRT-0194\] Start detail routing.\n"
    foreach count $counts {
        append text "    Completing 100% with $count violations.\n"
        append text "\[INFO DRT-0199\]   Number of violations = $count.\n"
        append text "Viol/Layer      Metal1 Metal2\n"
    }
    append text "\n\[INFO DRT-0198\] Complete detail routing.\nTotal wire length = 7477 um.\n"
    return $text
}

proc drc_report {count} {
    string repeat "violation type: Short\n\tsrcs: net:VSS net:net69\n\tbbox = (107.4, 101.9) - (107.6, 102.2) on Layer Metal2\n" $count
}

proc stored {name} {
    switch -- $name {
        timing_slow.rpt   { timing_report slow sg13g2_stdcell_slow_1p08V_125C.lib 14.7623 0.3089 }
        timing_fast.rpt   { timing_report fast sg13g2_stdcell_fast_1p32V_m40C.lib 14.7973 0.0991 }
        route_0.log       { route_log {138 34 30 0} }
        route_0_drc.rpt   { drc_report 0 }
        route_42.log      { route_log {144 42} }
        route_42_drc.rpt  { drc_report 42 }
        default           { error "no stored text $name" }
    }
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Replaces every line that starts with key by key and value.
proc replace_line {text key value} {
    regsub -all -line "^$key .*\$" $text "$key $value"
}

proc slacks {text setup hold} {
    replace_line [replace_line $text {worst slack max} $setup] {worst slack min} $hold
}

# Files is a dict from file name to text, and MISSING leaves the file out.
proc flow_case {name {files {}}} {
    global work
    set folder [file join $work $name]
    file mkdir $folder
    set texts [dict create \
        timing_slow.rpt [stored timing_slow.rpt] \
        timing_fast.rpt [stored timing_fast.rpt] \
        route.log [stored route_0.log] \
        route_drc.rpt [stored route_0_drc.rpt]]
    set texts [dict merge $texts $files]
    dict for {file text} $texts {
        if {$text ne "MISSING"} { write_text [file join $folder $file] $text }
    }
    return $folder
}

proc expect {case figures expected} {
    foreach {name value} $expected {
        if {![dict exists $figures $name]} {
            check ${case}_$name 0 "not printed"
        } else {
            check ${case}_$name [within [dict get $figures $name] $value 5e-5] "[dict get $figures $name], not $value"
        }
    }
}

proc run_case {case files expected} {
    lassign [run_figures [list [flow_case $case $files]]] status figures
    if {$status ne "ok"} {
        check ${case}_runs 0 $figures
        return
    }
    expect $case $figures $expected
}

# KNOWN ANSWERS
# The stored run: hold binds at both corners, no violation.
run_case stored {} {
    slack_slow_ns 0.3089 setup_slack_slow_ns 14.7623 hold_slack_slow_ns 0.3089
    slack_fast_ns 0.0991 setup_slack_fast_ns 14.7973 hold_slack_fast_ns 0.0991
    route_violations 0 electrical_violations 0 instances 353 area_um2 5835.1
}

# Setup binds at slow and hold at fast, then the other way round.
set slow [stored timing_slow.rpt]
set fast [stored timing_fast.rpt]
run_case setup_slow_hold_fast [list timing_slow.rpt [slacks $slow 0.2500 3.0000] timing_fast.rpt [slacks $fast 2.0000 0.0500]] {
    slack_slow_ns 0.25 setup_slack_slow_ns 0.25 hold_slack_slow_ns 3.0
    slack_fast_ns 0.05 setup_slack_fast_ns 2.0 hold_slack_fast_ns 0.05
}
run_case hold_slow_setup_fast [list timing_slow.rpt [slacks $slow 3.0000 0.2500] timing_fast.rpt [slacks $fast 0.0500 2.0000]] {
    slack_slow_ns 0.25 setup_slack_slow_ns 3.0 hold_slack_slow_ns 0.25
    slack_fast_ns 0.05 setup_slack_fast_ns 0.05 hold_slack_fast_ns 2.0
}

# Negative slack keeps its sign.
run_case negative [list timing_slow.rpt [slacks $slow -0.1250 0.3000] timing_fast.rpt [slacks $fast 1.5000 -0.0200]] {
    slack_slow_ns -0.125 slack_fast_ns -0.02
}

# The router's count from a run stopped after its first iteration.
run_case routed_42 [list route.log [stored route_42.log] route_drc.rpt [stored route_42_drc.rpt]] {
    route_violations 42
}

# Electrical counts are summed at a corner, and the worse corner is printed.
run_case electrical_slow [list timing_slow.rpt [replace_line [replace_line $slow max_fanout_violations 1] max_slew_violations 2] \
        timing_fast.rpt [replace_line $fast max_capacitance_violations 1]] {
    electrical_violations 3
}
run_case electrical_fast [list timing_slow.rpt [replace_line $slow max_capacitance_violations 1] \
        timing_fast.rpt [replace_line [replace_line $fast max_fanout_violations 1] max_slew_violations 2]] {
    electrical_violations 3
}

# BROKEN REPORTS
proc broken {case files reason} {
    check_failure $case [list [flow_case $case $files]] $reason
}

broken missing_slow {timing_slow.rpt MISSING} "timing_slow.rpt is missing"
broken missing_fast {timing_fast.rpt MISSING} "timing_fast.rpt is missing"
broken empty_slow {timing_slow.rpt ""} "timing_slow.rpt is empty"
broken blank_fast [list timing_fast.rpt "\n \n"] "timing_fast.rpt is empty"
broken infinite_setup [list timing_slow.rpt [slacks $slow INF 0.3]] "gives 'worst slack max' as 'INF'"
broken garbled_hold [list timing_fast.rpt [slacks $fast 1.0 0.1o4]] "gives 'worst slack min' as '0.1o4'"
broken no_hold [list timing_fast.rpt [regsub -line {^worst slack min .*$} $fast ""]] "0 lines of 'worst slack min'"
broken two_setup [list timing_slow.rpt "worst slack max 1.0\n$slow"] "2 lines of 'worst slack max'"
broken swapped_corners [list timing_slow.rpt $fast timing_fast.rpt $slow] "not the slow corner's report"
broken fast_liberty_at_slow [list timing_slow.rpt [regsub -line {^liberty .*$} $slow "liberty sg13g2_stdcell_fast_1p32V_m40C.lib"]] \
    "not timed with the slow_1p08V_125C Liberty"
broken other_layout [list timing_fast.rpt [replace_line $fast instances 354]] "different instances"
broken negative_count [list timing_slow.rpt [replace_line $slow max_fanout_violations -1]] "negative max_fanout_violations"
broken no_electrical [list timing_fast.rpt [regsub -line {^max_slew_violations .*$} $fast ""]] "0 lines of 'max_slew_violations'"

set route [stored route_42.log]
set count_line [string first "Number of violations" $route]
set done_line [string first "Complete detail routing" $route]
broken missing_route_log {route.log MISSING} "route.log is missing"
broken empty_route_log {route.log ""} "route.log is empty"
broken no_count [list route.log [string range $route 0 $count_line-20]] "holds no violation count"
broken unfinished_route [list route.log [string range $route 0 $done_line-20] route_drc.rpt [stored route_42_drc.rpt]] \
    "no completed detail routing"
broken garbled_count [list route.log [regsub -all {Number of violations = 42\.} $route {Number of violations = 4x2.}]] \
    "violation count as '4x2'"
broken missing_drc_report {route_drc.rpt MISSING} "route_drc.rpt is missing"
broken count_without_list [list route.log $route] "counts 42 violations but"
broken list_without_count [list route_drc.rpt [stored route_42_drc.rpt]] "counts 0 violations but"

check_failure two_folders [list [file join $work stored] [file join $work negative]] "usage"
check_failure no_folder [list [file join $work absent]] "is missing"

finish
