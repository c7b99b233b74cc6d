set root [file dirname [file dirname [file normalize [info script]]]]
set sources {bench/rtl_bench.sv rtl/lodtrim_cal.sv model/lodtrim_model.sv}
set clock_limit 25
set time_limit_ns 1500.0

proc fail {message} {
    puts stderr "rtl: $message"
    exit 1
}

# BENCH OUTPUT
# Returns a dict of the bench's figures, its not ok lines and every problem that makes
# the output unusable. A failed case is a figure, a garbled or incomplete output is a problem.
proc judge_bench {text} {
    global clock_limit time_limit_ns
    set problems {}
    set oks 0
    set misses {}
    foreach line [split [string trimright $text \n] \n] {
        if {[regexp {^ok \S+$} $line]} {
            incr oks
        } elseif {[regexp {^not ok (\S+): ?(.*)$} $line -> name reason]} {
            lappend misses "$name: $reason"
        } elseif {[regexp {^(failures|unknown_outputs|cal_clocks|clocks_run|model_steps) = (\d+)$} $line -> key value]} {
            set figure($key) $value
        } elseif {[regexp {^cal_ns = (\d+\.\d+)$} $line -> value]} {
            set figure(cal_ns) $value
        } elseif {[regexp {^\S+\.sv:\d+: \$finish called at \d+} $line]} {
            continue
        } else {
            lappend problems "unparsed line '$line'"
        }
    }

    if {$oks + [llength $misses] == 0} {
        lappend problems "no case lines"
    }
    foreach key {failures unknown_outputs cal_clocks cal_ns model_steps} {
        if {![info exists figure($key)]} {
            lappend problems "no '$key =' line"
        }
    }
    if {[info exists figure(failures)] && $figure(failures) != [llength $misses]} {
        lappend problems "failures = $figure(failures) against [llength $misses] not ok lines"
    }

    # The search length and time are cases of their own, counted as failures.
    if {[info exists figure(cal_clocks)] && ($figure(cal_clocks) < 1 || $figure(cal_clocks) > $clock_limit)} {
        lappend misses "cal_clocks: $figure(cal_clocks), limit $clock_limit"
    }
    if {[info exists figure(cal_ns)] && ($figure(cal_ns) <= 0 || $figure(cal_ns) > $time_limit_ns)} {
        lappend misses "cal_ns: $figure(cal_ns), limit $time_limit_ns"
    }
    set result [dict create oks $oks misses $misses problems $problems]
    foreach key {failures unknown_outputs cal_clocks cal_ns model_steps} {
        if {[info exists figure($key)]} { dict set result $key $figure($key) }
    }
    return $result
}

# RUN
proc run_bench {work} {
    global root sources
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} { fail "$tool not found" }
    }
    set paths {}
    foreach source $sources {
        set path [file join $root $source]
        if {![file isfile $path]} { fail "missing $source" }
        lappend paths $path
    }
    set image [file join $work rtl_bench.vvp]
    if {[catch {exec iverilog -g2012 -o $image {*}$paths 2>@1} message]} {
        fail "build failed: $message"
    }
    # The logic needs the model's levels and decisions, not its pulse shape, so a 100 ps
    # base step will do here and keeps the bench to a few hundred calibrations a minute.
    if {[catch {exec vvp -n $image +model_step_ps=100 2>@1} output options]} {
        set output [regsub {\nchild process exited abnormally$} $output ""]
        set log [open [file join $work rtl.log] w]
        puts $log $output
        close $log
        fail "vvp failed ([dict get $options -errorcode]), see rtl.log"
    }
    set log [open [file join $work rtl.log] w]
    puts $log $output
    close $log
    return $output
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} { fail "SIGNOFF_DIR is not set" }
    set verdict [judge_bench [run_bench $env(SIGNOFF_DIR)]]
    if {[llength [dict get $verdict problems]]} {
        fail "bench output unusable: [join [dict get $verdict problems] {; }]"
    }
    foreach miss [dict get $verdict misses] {
        puts "not ok $miss"
    }
    puts "failures = [llength [dict get $verdict misses]]"
    puts "unknown_outputs = [dict get $verdict unknown_outputs]"
    puts "cal_clocks = [dict get $verdict cal_clocks]"
    puts "cal_ns = [dict get $verdict cal_ns]"
    puts "model_steps = [dict get $verdict model_steps]"
}
