#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests testlib.tcl]
set deck_source [file join $root tests cosim smoke.sp]
set supplies {1.2 1.08}
set run_limit_s 300
set stop_time 1.6e-6
set period 50e-9
set clock_limit 25
set search_clocks 18
set deck_offset {.param offset_ua=1.2}
set expected_b_cal 36    ;# largest b with (b - 31.5) x 0.25 uA below 1.2 + 0.125 uA
set expected_code 44     ;# b_cal + thr 8

# WAVEFORM TABLE
# Reads wrdata output with one time column and a header line; any gap is an error.
proc read_table {path} {
    if {![file exists $path]} {
        error "no data file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 2} {
        error "data file $path has no samples"
    }

    set names [regexp -inline -all {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "time"} {
        error "data file header starts with '[lindex $names 0]', not time"
    }
    foreach name $names {
        dict set table $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        set fields [regexp -inline -all {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "row $row has [llength $fields] fields, header has [llength $names]"
        }
        foreach name $names field $fields {
            if {![string is double -strict $field]} {
                error "row $row holds '$field' under $name"
            }
            dict lappend table $name $field
        }
        incr row
    }
    return $table
}

proc column {table name} {
    if {![dict exists $table $name]} {
        error "no column $name"
    }
    return [dict get $table $name]
}

# Times at which values cross level in the given direction (rise or fall), interpolated.
proc crossings {times values level direction} {
    set found {}
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set rising [expr {$previous_value < $level && $value >= $level}]
        set falling [expr {$previous_value >= $level && $value < $level}]
        if {($direction eq "rise" && $rising) || ($direction eq "fall" && $falling)} {
            lappend found [expr {$previous_time + ($level - $previous_value) * ($time - $previous_time) / ($value - $previous_value)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return $found
}

proc value_at {times values at} {
    set result [lindex $values 0]
    foreach time $times value $values {
        if {$time > $at} {
            break
        }
        set result $value
    }
    return $result
}

# Offset-binary code b from the sign-magnitude pins at one instant.
proc code_at {table at half} {
    set times [column $table time]
    set sign [expr {[value_at $times [column $table v(trim_sign)] $at] > $half}]
    set magnitude 0
    foreach bit {4 3 2 1 0} {
        set high [expr {[value_at $times [column $table v(trim_mag$bit)] $at] > $half}]
        set magnitude [expr {2 * $magnitude + $high}]
    }
    return [expr {$sign ? 32 + $magnitude : 31 - $magnitude}]
}

# CHECKS
# Returns a list of name, pass flag and reason for every check of one run.
proc judge_run {table dvdd} {
    global stop_time period clock_limit search_clocks expected_b_cal expected_code
    set half [expr {$dvdd / 2.0}]
    set times [column $table time]
    set results {}

    set end_time [lindex $times end]
    lappend results run_complete [expr {$end_time >= $stop_time * (1 - 1e-6)}] "data ends at $end_time s"

    set awake [column $table v(awake)]
    set high [tcl::mathfunc::max {*}$awake]
    lappend results output_high [expr {abs($high - $dvdd) < 1e-3}] "awake reaches $high V, supply $dvdd V"

    set low_after_reset 0
    foreach time $times value $awake {
        if {$time > 10e-9 && $value < 0.9 * $dvdd} {
            set low_after_reset 1
        }
    }
    lappend results awake_high [expr {!$low_after_reset}] "awake below 90 % of dvdd after reset"

    set enable [crossings $times [column $table v(cal_en)] $half rise]
    set done [crossings $times [column $table v(cal_done)] $half rise]
    set done_fall [crossings $times [column $table v(cal_done)] $half fall]
    if {[llength $enable] != 1 || [llength $done] != 1 || [llength $done_fall] != 0} {
        lappend results cal_done_rises 0 "[llength $enable] cal_en rises, [llength $done] cal_done rises, [llength $done_fall] falls"
        return $results
    }
    lappend results cal_done_rises 1 ""
    set enable_time [lindex $enable 0]
    set done_time [lindex $done 0]

    set clocks 0
    foreach edge [crossings $times [column $table v(clk)] $half rise] {
        if {$edge > $enable_time && $edge <= $done_time} {
            incr clocks
        }
    }
    set elapsed [expr {$done_time - $enable_time}]
    lappend results cal_time [expr {$clocks >= 1 && $clocks <= $clock_limit && $elapsed <= $clock_limit * $period}] \
        [format "%d clocks, %.1f ns" $clocks [expr {$elapsed * 1e9}]]
    lappend results cal_clocks $clocks ""

    set search_rise [crossings $times [column $table v(search)] $half rise]
    set search_fall [crossings $times [column $table v(search)] $half fall]
    if {[llength $search_rise] != 1 || [llength $search_fall] != 1} {
        lappend results search_window 0 "[llength $search_rise] search rises, [llength $search_fall] falls"
        lappend results b_cal 0 "no single search window"
    } else {
        set start [lindex $search_rise 0]
        set stop [lindex $search_fall 0]
        set width [expr {($stop - $start) / $period}]
        lappend results search_window \
            [expr {$start > $enable_time && $stop < $done_time && abs($width - $search_clocks) < 0.05}] \
            [format "search from %.1f to %.1f ns (%.2f clocks), cal_en %.1f, cal_done %.1f ns" \
                 [expr {$start * 1e9}] [expr {$stop * 1e9}] $width [expr {$enable_time * 1e9}] [expr {$done_time * 1e9}]]
        set b_cal [code_at $table [expr {$stop + 1e-9}] $half]
        lappend results b_cal [expr {$b_cal == $expected_b_cal}] "b_cal $b_cal, expected $expected_b_cal"
    }

    set code [code_at $table $end_time $half]
    lappend results final_code [expr {$code == $expected_code}] "code $code, expected $expected_code"

    set detect [crossings $times [column $table v(det_en)] $half rise]
    lappend results det_en_with_cal_done \
        [expr {[llength $detect] == 1 && abs([lindex $detect 0] - $done_time) < 0.5e-9}] \
        "det_en rises at [join $detect {, }] s, cal_done at $done_time s"
    return $results
}

proc report_run {suffix results} {
    foreach {name ok reason} $results {
        if {$name eq "cal_clocks"} {
            puts "cal_clocks$suffix = $ok"
        } else {
            check $name$suffix $ok $reason
        }
    }
}

# CHECKS ON A SYNTHETIC RUN
# Step waveforms on a 0.5 ns grid for a search that ends at b_cal 36 and code 44.
proc step_level {steps time} {
    set level 0
    foreach {at value} $steps {
        if {$time >= $at} {
            set level $value
        }
    }
    return $level
}

proc synthetic_text {overrides} {
    set v 1.2
    set clock {}
    for {set edge 0} {$edge < 32} {incr edge} {
        lappend clock [expr {(25 + 50 * $edge) * 1e-9}] $v [expr {(50 + 50 * $edge) * 1e-9}] 0
    }
    # b 32 from reset, 36 at the last decision, 44 at the add
    set signals [dict create \
        v(clk) $clock \
        v(cal_en) [list 150e-9 $v] \
        v(trim_sign) [list 5e-9 $v] \
        v(trim_mag4) {} \
        v(trim_mag3) [list 1275e-9 $v] \
        v(trim_mag2) [list 1225e-9 $v] \
        v(trim_mag1) {} \
        v(trim_mag0) {} \
        v(search) [list 325e-9 $v 1225e-9 0] \
        v(awake) [list 5e-9 $v] \
        v(det_en) [list 1325e-9 $v] \
        v(cal_done) [list 1325e-9 $v] \
        v(cmp) {}]
    dict for {name steps} $overrides {
        dict set signals $name $steps
    }

    set text "time [dict keys $signals]\n"
    for {set index 0} {$index <= 3200} {incr index} {
        set time [expr {$index * 0.5e-9}]
        set row [format %.9e $time]
        dict for {name steps} $signals {
            append row " " [step_level $steps $time]
        }
        append text $row \n
    }
    return $text
}

proc judge_text {text} {
    global work
    set path [file join $work synthetic.dat]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    if {[catch {judge_run [read_table $path] 1.2} results]} {
        return [list error 0 $results]
    }
    return $results
}

proc all_pass {results} {
    foreach {name ok reason} $results {
        if {$name ne "cal_clocks" && !$ok} {
            return 0
        }
    }
    return 1
}

proc failing_names {results} {
    set names {}
    foreach {name ok reason} $results {
        if {$name ne "cal_clocks" && !$ok} {
            lappend names $name
        }
    }
    return $names
}

# ngspice lowers the case of the image path, so the folder stays under /tmp
# whatever TMPDIR holds.
set work [scratch /tmp]

set results [judge_text [synthetic_text {}]]
check judge_accepts_known_run [all_pass $results] "failed [failing_names $results]"

set v 1.2
set variants [list \
    judge_rejects_falling_cal_done cal_done_rises [dict create v(cal_done) [list 0 $v 1325e-9 0]] \
    judge_rejects_swapped_sign     final_code     [dict create v(trim_sign) {}] \
    judge_rejects_double_search    search_window  [dict create v(search) [list 325e-9 $v 1225e-9 0 1250e-9 $v 1300e-9 0]] \
    judge_rejects_half_search      search_window  [dict create v(search) [list 775e-9 $v 1225e-9 0]] \
    judge_rejects_late_cal_done    cal_time       [dict create v(cal_done) [list 1425e-9 $v] v(det_en) [list 1425e-9 $v]] \
    judge_rejects_early_det_en     det_en_with_cal_done [dict create v(det_en) [list 1275e-9 $v]] \
    judge_rejects_low_output       output_high    [dict create v(awake) [list 5e-9 1.08]] \
    judge_rejects_sleeping         awake_high     [dict create v(awake) [list 5e-9 $v 600e-9 0 650e-9 $v]] \
]
foreach {name check overrides} $variants {
    set names [failing_names [judge_text [synthetic_text $overrides]]]
    check $name [expr {$check in $names}] "failed checks: [join $names {, }]"
}

set garbled [split [synthetic_text {}] \n]
lset garbled 40 [regsub {\S+$} [lindex $garbled 40] "nan?"]
set results [judge_text [join $garbled \n]]
check judge_rejects_garbled_row [expr {"error" in [failing_names $results]}] "judged [failing_names $results]"

set results [judge_text [regsub -all {v\(awake\)} [synthetic_text {}] v(sleepy)]]
check judge_rejects_missing_column [expr {"error" in [failing_names $results]}] "judged [failing_names $results]"

set results [judge_text ""]
check judge_rejects_empty_file [expr {"error" in [failing_names $results]}] "judged [failing_names $results]"

# TOOLS
foreach tool {iverilog ngspice timeout} {
    if {[auto_execok $tool] eq ""} {
        check tools 0 "$tool not found"
        finish
    }
}

# BUILD
# ngspice lowers the case of the image path, so the run folder must be lower case.
if {[string tolower $work] ne $work} {
    check run_folder 0 "$work has upper-case letters"
    finish
}
file mkdir [file join $work build] [file join $work bench]
set image [file join $work build lodtrim_cal.vvp]
if {[catch {exec iverilog -g2012 -o $image [file join $root rtl lodtrim_cal_cosim.sv] [file join $root rtl lodtrim_cal.sv] 2>@1} message]} {
    check build 0 $message
    finish
}
file copy [file join $root bench lodtrim_cal_cosim.spice] [file join $work bench]
check build 1

set channel [open $deck_source r]
set deck [read $channel]
close $channel
if {[string first $deck_offset $deck] < 0} {
    check deck 0 "smoke.sp lacks '$deck_offset', which the expected codes assume"
    finish
}

# RUNS
foreach dvdd $supplies {
    set suffix _$dvdd
    set folder [file join $work run$dvdd]
    file mkdir $folder
    set text [string map [list {$ROOT} $work] $deck]
    if {[regsub -line {^\.param dvdd=\S+$} $text ".param dvdd=$dvdd" text] != 1} {
        check run$suffix 0 "smoke.sp has no single '.param dvdd=' line"
        continue
    }
    set channel [open [file join $folder smoke.sp] w]
    puts -nonewline $channel $text
    close $channel

    cd $folder
    set status [catch {exec timeout $run_limit_s ngspice -b smoke.sp 2>@1} log options]
    cd $root
    set complaints [regexp -all -inline -line -nocase {^.*(?:error|warning|unable to open|mismatched).*$} $log]
    if {$status} {
        check run$suffix 0 "ngspice failed ([dict get $options -errorcode])"
        continue
    }
    if {[llength $complaints] > 0 || [string first smoke_run_complete $log] < 0} {
        check run$suffix 0 "ngspice log: [join [lsort -unique $complaints] {; }]"
        continue
    }
    check run$suffix 1

    if {[catch {report_run $suffix [judge_run [read_table [file join $folder smoke.dat]] $dvdd]} message]} {
        check data$suffix 0 $message
    }
}

finish
