namespace eval testlib {
    variable passed 0
    variable failed 0
    variable missed 0
    variable listed {}            ;# case -> why it is a listed miss
    variable work ""
    variable keep_on_failure 0
    variable script ""            ;# figure script under test
    variable program ""           ;# name it signs its messages with
    variable limit 60             ;# seconds for one run of it
    namespace export check verdict listed_miss scratch finish within corners uneven_grid
    namespace export figure_script run_script run_figures check_failure unpack expect_figures write_sweep
}

# RESULTS

# A listed miss prints "miss" and counts neither as a pass nor as a failure.
proc testlib::check {name ok {reason ""}} {
    variable passed
    variable failed
    variable missed
    variable listed
    if {$ok} {
        puts "ok $name"
        incr passed
    } elseif {[dict exists $listed $name]} {
        puts "miss $name: $reason ([dict get $listed $name])"
        incr missed
    } else {
        puts "not ok $name: $reason"
        incr failed
    }
}

proc testlib::verdict {name problems} {
    check $name [expr {[llength $problems] == 0}] [join $problems "; "]
}

proc testlib::listed_miss {name why} {
    variable listed
    dict set listed $name $why
}

# Base overrides TMPDIR and /tmp, for tools that need a particular path.
proc testlib::scratch {{base ""}} {
    variable work
    if {$work eq ""} {
        if {$base eq ""} {
            set base [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
        }
        set work [file join $base lodtrim_[file rootname [file tail $::argv0]]_[pid]]
        file delete -force $work
        file mkdir $work
    }
    return $work
}

proc testlib::finish {} {
    variable passed
    variable failed
    variable missed
    variable work
    variable keep_on_failure
    set line "$passed passed, $failed failed"
    if {$missed > 0} {
        append line ", $missed listed misses"
    }
    puts $line
    if {$work ne ""} {
        if {$failed > 0 && $keep_on_failure} {
            puts "data sets kept in $work"
        } else {
            file delete -force $work
        }
    }
    exit [expr {$failed > 0}]
}

# TOLERANCE AND WAVEFORMS

# The tolerance is a size, or {relative size} to scale with expected.
proc testlib::within {value expected tolerance} {
    if {[llength $tolerance] == 2} {
        lassign $tolerance kind tolerance
        switch -- $kind {
            absolute {}
            relative {set tolerance [expr {$tolerance * abs($expected)}]}
            default {error "tolerance kind $kind is neither absolute nor relative"}
        }
    }
    expr {abs($value - $expected) <= $tolerance}
}

# Straight between corners {time value ...}, flat beyond the first and last.
proc testlib::corners {points time} {
    foreach {time1 value1} $points {
        if {$time1 >= $time} {
            if {![info exists time0]} {
                return $value1
            }
            return [expr {$value0 + ($value1 - $value0) * ($time - $time0) / ($time1 - $time0)}]
        }
        set time0 $time1
        set value0 $value1
    }
    return $value1
}

# Times from 0 up to but not including end, the steps taken in turn.
proc testlib::uneven_grid {end steps} {
    set times {}
    set time 0.0
    for {set index 0} {$time < $end && $index < 100000} {incr index} {
        lappend times $time
        set time [expr {$time + [lindex $steps [expr {$index % [llength $steps]}]]}]
    }
    return $times
}

# FIGURE SCRIPTS

proc testlib::figure_script {path name {seconds 60}} {
    variable script $path
    variable program $name
    variable limit $seconds
}

# Returns {status stdout stderr}. The status is the exit code, or a phrase
# when the script did not come to an exit of its own.
proc testlib::run_script {arguments} {
    variable script
    variable limit
    set command [list [info nameofexecutable] $script {*}$arguments]
    set timed [expr {[auto_execok timeout] ne ""}]
    if {$timed} {
        set command [list timeout $limit {*}$command]
    }
    set out_path [file join [scratch] stdout.txt]
    set error_path [file join [scratch] stderr.txt]
    set status 0
    if {[catch {exec {*}$command >$out_path 2>$error_path} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {
                set status [lindex $code 2]
                if {$timed && $status == 124} {
                    set status "timed out after $limit s"
                }
            }
            CHILDKILLED {
                set status "killed by [lindex $code 2]"
            }
            default {
                set status "not run: $message"
            }
        }
    }
    set result [list $status]
    foreach path [list $out_path $error_path] {
        set channel [open $path r]
        lappend result [read $channel]
        close $channel
    }
    return $result
}

proc testlib::parse_figures {text} {
    set figures {}
    foreach line [split [string trimright $text \n] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "unparsed line '$line'"
        }
        if {[dict exists $figures $name]} {
            error "$name printed twice"
        }
        dict set figures $name $value
    }
    return $figures
}

# Returns {ok figures} with the name = number lines as a dict, {error text}
# when the script exits non-zero, or {garbled text} when it exits 0 but
# writes to stderr or prints any other line.
proc testlib::run_figures {arguments} {
    lassign [run_script $arguments] status out errors
    set errors [string trim $errors]
    if {$status ne "0"} {
        return [list error "exit status $status: $errors"]
    }
    if {$errors ne ""} {
        return [list garbled "stderr: $errors"]
    }
    if {[catch {parse_figures $out} figures]} {
        return [list garbled $figures]
    }
    list ok $figures
}

# A logarithmic frequency sweep of one response, as an ngspice wrdata file.
proc testlib::write_sweep {path header response per_decade start stop} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel $header
    set count [expr {int(round($per_decade * log10($stop / $start)))}]
    for {set index 0} {$index <= $count} {incr index} {
        set frequency [expr {$start * pow(10.0, double($index) / $per_decade)}]
        puts $channel [format " %.7e  %.7e " $frequency [{*}$response $frequency]]
    }
    close $channel
}

# Expected is {figure value tolerance ...}, and nothing else may be printed.
proc testlib::expect_figures {name arguments expected} {
    lassign [run_figures $arguments] status figures
    if {$status ne "ok"} {
        check $name 0 $figures
        return
    }
    set problems {}
    set names [lmap {figure value tolerance} $expected {set figure}]
    if {[lsort [dict keys $figures]] ne [lsort $names]} {
        lappend problems "printed [dict keys $figures]"
    }
    foreach {figure value tolerance} $expected {
        if {[dict exists $figures $figure] && ![within [dict get $figures $figure] $value $tolerance]} {
            lappend problems "$figure = [dict get $figures $figure], expected [format %.6g $value]"
        }
    }
    verdict $name $problems
}

# The run must exit 1, print nothing and give one line on stderr, signed by
# the script and naming reason.
proc testlib::check_failure {name arguments reason} {
    variable program
    lassign [run_script $arguments] status out errors
    set out [string trim $out]
    set errors [string trim $errors]
    set problems {}
    if {$status ne "1"} {
        lappend problems "exit status $status"
    }
    if {$out ne ""} {
        lappend problems "printed $out"
    }
    set signature "$program: "
    if {[llength [split $errors \n]] != 1 || ![string equal -length [string length $signature] $signature $errors]
            || [string first $reason $errors [string length $signature]] < 0} {
        lappend problems "stderr '$errors' is not one line about '$reason'"
    }
    verdict $name $problems
}

# MADE-UP RUN FOLDERS
# Writes each "== path" section of a text file under target; lines before the first
# section that start with # are comments. Logs are kept in one file like this, never
# as files of their own.
proc testlib::unpack {texts target} {
    set channel [open $texts r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set sections {}
    set path ""
    foreach line $lines {
        if {[regexp {^== (\S+)$} $line -> name]} {
            set path $name
            dict set sections $path {}
        } elseif {$path ne ""} {
            dict lappend sections $path $line
        } elseif {$line ne "" && ![string match #* $line]} {
            error "$texts: '$line' stands before the first '== path' line"
        }
    }
    if {[dict size $sections] == 0} {
        error "$texts holds no '== path' section"
    }
    dict for {path content} $sections {
        set file [file join $target $path]
        file mkdir [file dirname $file]
        set channel [open $file w]
        puts $channel [join $content \n]
        close $channel
    }
}

namespace import testlib::*

