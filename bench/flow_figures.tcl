proc fail {message} {
    puts stderr "flow_figures: $message"
    exit 1
}

proc read_report {path} {
    if {![file isfile $path]} { fail "$path is missing" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} { fail "$path is empty" }
    return $text
}

# Plain decimals only, since Tcl also reads Inf, NaN and 0x1f as numbers.
proc is_number {value kind} {
    if {$kind eq "integer"} { return [regexp {^-?[0-9]+$} $value] }
    regexp {^-?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value
}

# Exactly one line of the form KEY VALUE.
proc keyed_number {text key path {kind double}} {
    set lines [regexp -all -inline -line "^[string map {{ } {\s+}} $key]\\s+(\\S+)\\s*\$" $text]
    if {[llength $lines] != 2} { fail "$path holds [expr {[llength $lines] / 2}] lines of '$key', not one" }
    set value [lindex $lines 1]
    if {![is_number $value $kind]} { fail "$path gives '$key' as '$value'" }
    return $value
}

# TIMING AT ONE CORNER
proc corner_timing {folder corner liberty} {
    set path [file join $folder timing_$corner.rpt]
    set text [read_report $path]
    if {![regexp -line {^corner\s+(\S+)\s*$} $text -> named] || $named ne $corner} {
        fail "$path is not the $corner corner's report"
    }
    if {![regexp -line {^liberty\s+(\S+)\s*$} $text -> library] || [string first $liberty $library] < 0} {
        fail "$path was not timed with the $liberty Liberty"
    }
    set timing [dict create \
        setup [keyed_number $text {worst slack max} $path] \
        hold [keyed_number $text {worst slack min} $path] \
        instances [keyed_number $text instances $path integer] \
        area [keyed_number $text area_um2 $path]]
    set electrical 0
    foreach check {max_slew_violations max_capacitance_violations max_fanout_violations} {
        set count [keyed_number $text $check $path integer]
        if {$count < 0} { fail "$path gives a negative $check" }
        incr electrical $count
    }
    dict set timing electrical $electrical
    return $timing
}

# DETAILED ROUTE
# The log's last count is the router's verdict, and the DRC report it wrote
# must list the same number.
proc route_violations {folder} {
    set log_path [file join $folder route.log]
    set log [read_report $log_path]
    set counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$} $log]
    if {[llength $counts] == 0} { fail "$log_path holds no violation count" }
    set count [lindex $counts end]
    if {![is_number $count integer] || $count < 0} { fail "$log_path gives the violation count as '$count'" }
    if {![regexp -line {^\[INFO DRT-0198\] Complete detail routing\.} $log]} {
        fail "$log_path has no completed detail routing"
    }

    set report_path [file join $folder route_drc.rpt]
    if {![file isfile $report_path]} { fail "$report_path is missing" }
    set channel [open $report_path r]
    set listed [regexp -all -line {^\s*violation type:} [read $channel]]
    close $channel
    if {$listed != $count} {
        fail "$log_path counts $count violations but $report_path lists $listed"
    }
    return $count
}

# MAIN
if {[llength $argv] > 1} { fail "usage: flow_figures.tcl ?FOLDER?" }
if {[llength $argv] == 1} {
    set folder [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set folder [file join $env(SIGNOFF_DIR) flow]
} else {
    set folder [file normalize [file join [file dirname [info script]] .. build flow]]
}

set slow [corner_timing $folder slow slow_1p08V_125C]
set fast [corner_timing $folder fast fast_1p32V_m40C]
foreach key {instances area} {
    if {[dict get $slow $key] != [dict get $fast $key]} {
        fail "the slow and fast reports give different $key, so they read different layouts"
    }
}
set violations [route_violations $folder]

foreach corner {slow fast} {
    set timing [set $corner]
    set worst [expr {min([dict get $timing setup], [dict get $timing hold])}]
    puts [format "slack_%s_ns = %.4f" $corner $worst]
    puts [format "setup_slack_%s_ns = %.4f" $corner [dict get $timing setup]]
    puts [format "hold_slack_%s_ns = %.4f" $corner [dict get $timing hold]]
}
puts "route_violations = $violations"
puts "electrical_violations = [expr {max([dict get $slow electrical], [dict get $fast electrical])}]"
puts "instances = [dict get $slow instances]"
puts [format "area_um2 = %.1f" [dict get $slow area]]
