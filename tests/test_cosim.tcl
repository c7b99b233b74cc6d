#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests testlib.tcl]
set deck_source [file join $root tests cosim smoke.sp]
set supplies {1.2 1.08}
set run_limit_s 300
set stop_time 3.0e-6
set period 50e-9
set clock_limit 25
set search_clocks 18
set range_latency 5      ;# clock edges from a mid-period low_gain edge to range_low
set deck_offsets {{.param offset_ua=1.2} {.param offset_low_ua=-9.0}}
set expected_b_cal 36    ;# largest b with (b - 31.5) x 0.25 uA below 1.2 + 0.125 uA
set expected_code 44     ;# b_cal + thr 8
set expected_b_low 27    ;# largest b with (b - 31.5) x 2 + 0.125 uA below -9 + 1 uA
set expected_code_low 35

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
# Returns a list of name, pass flag and reason for every check of one run: the high
# range's calibration after cal_en, then the change to the low range and its search.
proc judge_run {table dvdd} {
    global stop_time period clock_limit search_clocks range_latency
    global expected_b_cal expected_code expected_b_low expected_code_low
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
    set low_gain [crossings $times [column $table v(low_gain)] $half rise]
    set done [crossings $times [column $table v(cal_done)] $half rise]
    set done_fall [crossings $times [column $table v(cal_done)] $half fall]
    set range_rise [crossings $times [column $table v(range_low)] $half rise]
    set range_fall [crossings $times [column $table v(range_low)] $half fall]
    if {[llength $enable] != 1 || [llength $low_gain] != 1} {
        lappend results controls 0 "[llength $enable] cal_en rises, [llength $low_gain] low_gain rises"
        return $results
    }
    set enable_time [lindex $enable 0]
    set low_gain_time [lindex $low_gain 0]
    if {[llength $done] != 2 || [llength $done_fall] != 1 || [llength $range_rise] != 1 || [llength $range_fall] != 0
        || [lindex $done 0] > $low_gain_time || [lindex $done_fall 0] < $low_gain_time} {
        lappend results cal_done_rises 0 \
            "[llength $done] cal_done rises and [llength $done_fall] falls, [llength $range_rise] range_low rises and [llength $range_fall] falls"
        return $results
    }
    lappend results cal_done_rises 1 ""
    set done_time [lindex $done 0]
    set range_time [lindex $range_rise 0]
    set low_done_time [lindex $done 1]

    set clocks 0
    set latency 0
    foreach edge [crossings $times [column $table v(clk)] $half rise] {
        if {$edge > $enable_time && $edge <= $done_time} {
            incr clocks
        }
        if {$edge > $low_gain_time && $edge <= $range_time + 0.1e-9} {
            incr latency
        }
    }
    set elapsed [expr {$done_time - $enable_time}]
    lappend results cal_time [expr {$clocks >= 1 && $clocks <= $clock_limit && $elapsed <= $clock_limit * $period}] \
        [format "%d clocks, %.1f ns" $clocks [expr {$elapsed * 1e9}]]
    lappend results cal_clocks $clocks ""
    lappend results range_latency [expr {$latency == $range_latency}] \
        "range_low rose $latency clock edges after low_gain, expected $range_latency"

    set search_rise [crossings $times [column $table v(search)] $half rise]
    set search_fall [crossings $times [column $table v(search)] $half fall]
    if {[llength $search_rise] != 2 || [llength $search_fall] != 2} {
        lappend results search_window 0 "[llength $search_rise] search rises, [llength $search_fall] falls"
        lappend results b_cal 0 "no search windows"
        lappend results b_cal_low 0 "no search windows"
    } else {
        foreach name {search_window low_search_window} check {b_cal b_cal_low} start $search_rise stop $search_fall \
                after [list $enable_time $range_time] before [list $done_time $low_done_time] \
                expected [list $expected_b_cal $expected_b_low] {
            set width [expr {($stop - $start) / $period}]
            lappend results $name \
                [expr {$start > $after && $stop < $before && abs($width - $search_clocks) < 0.05}] \
                [format "search from %.1f to %.1f ns (%.2f clocks), window %.1f to %.1f ns" \
                     [expr {$start * 1e9}] [expr {$stop * 1e9}] $width [expr {$after * 1e9}] [expr {$before * 1e9}]]
            set b [code_at $table [expr {$stop + 1e-9}] $half]
            lappend results $check [expr {$b == $expected}] "b_cal $b, expected $expected"
        }
    }

    set code [code_at $table $low_gain_time $half]
    lappend results final_code [expr {$code == $expected_code}] "code $code before low_gain, expected $expected_code"
    set code [code_at $table $end_time $half]
    lappend results final_code_low [expr {$code == $expected_code_low}] "code $code, expected $expected_code_low"

    set detect [crossings $times [column $table v(det_en)] $half rise]
    set detect_fall [crossings $times [column $table v(det_en)] $half fall]
    lappend results det_en_with_cal_done \
        [expr {[llength $detect] == 2 && abs([lindex $detect 0] - $done_time) < 0.5e-9
               && abs([lindex $detect 1] - $low_done_time) < 0.5e-9}] \
        "det_en rises at [join $detect {, }] s, cal_done at $done_time and $low_done_time s"
    lappend results det_en_before_range \
        [expr {[llength $detect_fall] == 1 && abs($range_time - [lindex $detect_fall 0] - $period) < 0.5e-9
               && abs([lindex $done_fall 0] - $range_time) < 0.5e-9}] \
        "det_en falls at [join $detect_fall {, }] s, cal_done at [lindex $done_fall 0] s, range_low rises at $range_time s"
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
# Step waveforms on a 0.5 ns grid for a search that ends at b_cal 36 and code 44, then
# low_gain at 1600 ns and a low range search that ends at b_cal 27 and code 35.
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
    for {set edge 0} {$edge < 60} {incr edge} {
        lappend clock [expr {(25 + 50 * $edge) * 1e-9}] $v [expr {(50 + 50 * $edge) * 1e-9}] 0
    }
    # b 32 from reset, 36 at the last decision, 44 at the add; 40 as the range changes,
    # 32 for the first trial, 27 at the last decision and 35 at the add
    set signals [dict create \
        v(clk) $clock \
        v(cal_en) [list 150e-9 $v] \
        v(low_gain) [list 1600e-9 $v] \
        v(trim_sign) [list 5e-9 $v 2775e-9 0 2825e-9 $v] \
        v(trim_mag4) {} \
        v(trim_mag3) [list 1275e-9 $v 1875e-9 0] \
        v(trim_mag2) [list 1225e-9 $v 1825e-9 0 2775e-9 $v 2825e-9 0] \
        v(trim_mag1) [list 2825e-9 $v] \
        v(trim_mag0) [list 2825e-9 $v] \
        v(search) [list 325e-9 $v 1225e-9 0 1875e-9 $v 2775e-9 0] \
        v(awake) [list 5e-9 $v] \
        v(range_low) [list 1825e-9 $v] \
        v(det_en) [list 1325e-9 $v 1775e-9 0 2875e-9 $v] \
        v(cal_done) [list 1325e-9 $v 1825e-9 0 2875e-9 $v] \
        v(cmp) {}]
    dict for {name steps} $overrides {
        dict set signals $name $steps
    }

    set text "time [dict keys $signals]\n"
    for {set index 0} {$index <= 6000} {incr index} {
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
    judge_rejects_falling_cal_done cal_done_rises [dict create v(cal_done) [list 1325e-9 $v 1400e-9 0 1450e-9 $v 1825e-9 0 2875e-9 $v]] \
    judge_rejects_kept_cal_done    cal_done_rises [dict create v(cal_done) [list 1325e-9 $v]] \
    judge_rejects_swapped_sign     final_code     [dict create v(trim_sign) [list 2825e-9 $v]] \
    judge_rejects_double_search    search_window  [dict create v(search) [list 325e-9 $v 1225e-9 0 1250e-9 $v 1300e-9 0 1875e-9 $v 2775e-9 0]] \
    judge_rejects_half_search      search_window  [dict create v(search) [list 775e-9 $v 1225e-9 0 1875e-9 $v 2775e-9 0]] \
    judge_rejects_short_low_search low_search_window [dict create v(search) [list 325e-9 $v 1225e-9 0 2325e-9 $v 2775e-9 0]] \
    judge_rejects_late_cal_done    cal_time       [dict create v(cal_done) [list 1425e-9 $v 1825e-9 0 2875e-9 $v] \
                                                      v(det_en) [list 1425e-9 $v 1775e-9 0 2875e-9 $v]] \
    judge_rejects_early_det_en     det_en_with_cal_done [dict create v(det_en) [list 1275e-9 $v 1775e-9 0 2875e-9 $v]] \
    judge_rejects_kept_det_en      det_en_before_range [dict create v(det_en) [list 1325e-9 $v 1825e-9 0 2875e-9 $v]] \
    judge_rejects_early_range      range_latency  [dict create v(range_low) [list 1775e-9 $v]] \
    judge_rejects_high_code_kept   final_code_low [dict create v(trim_sign) [list 5e-9 $v] v(trim_mag2) [list 1225e-9 $v] \
                                                      v(trim_mag1) {} v(trim_mag0) {}] \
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
foreach deck_offset $deck_offsets {
    if {[string first $deck_offset $deck] < 0} {
        check deck 0 "smoke.sp lacks '$deck_offset', which the expected codes assume"
        finish
    }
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
