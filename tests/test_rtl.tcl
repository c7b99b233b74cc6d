source [file join [file dirname [info script]] testlib.tcl]
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench rtl.tcl]
figure_script [file join $root bench rtl.tcl] rtl

# JUDGE ON KNOWN TEXT
# Each sample gives the text, whether it is usable, and the failures it must count.
set tail "cal_clocks = 24\ncal_ns = 1200.9\nmodel_steps = 1137997\n"
set samples [list \
    accepts_good               1 0 "ok a\nok b\n${tail}failures = 0\nunknown_outputs = 0\n" \
    counts_not_ok              1 1 "ok a\nnot ok b: code 3, expected 4\n${tail}failures = 1\nunknown_outputs = 0\n" \
    counts_two_not_ok          1 2 "not ok a: x\nok b\nnot ok c: y\n${tail}failures = 2\nunknown_outputs = 0\n" \
    counts_slow_search         1 1 "ok a\ncal_clocks = 26\ncal_ns = 1200.9\nmodel_steps = 9\nfailures = 0\nunknown_outputs = 0\n" \
    accepts_time_at_limit      1 0 "ok a\ncal_clocks = 24\ncal_ns = 1500.0\nmodel_steps = 9\nfailures = 0\nunknown_outputs = 0\n" \
    counts_late_search         1 1 "ok a\ncal_clocks = 24\ncal_ns = 1500.1\nmodel_steps = 9\nfailures = 0\nunknown_outputs = 0\n" \
    rejects_missing_failures   0 0 "ok a\n${tail}unknown_outputs = 0\n" \
    rejects_missing_unknowns   0 0 "ok a\n${tail}failures = 0\n" \
    rejects_count_mismatch     0 0 "ok a\nnot ok b: x\n${tail}failures = 0\nunknown_outputs = 0\n" \
    rejects_garbled_line       0 0 "ok a\nok\n${tail}failures = 0\nunknown_outputs = 0\n" \
    rejects_missing_time       0 0 "ok a\ncal_clocks = 24\nmodel_steps = 9\nfailures = 0\nunknown_outputs = 0\n" \
    rejects_garbled_time       0 0 "ok a\ncal_clocks = 24\ncal_ns = 12x0.9\nmodel_steps = 9\nfailures = 0\nunknown_outputs = 0\n" \
    rejects_missing_steps      0 0 "ok a\ncal_clocks = 24\ncal_ns = 1200.9\nfailures = 0\nunknown_outputs = 0\n" \
    rejects_negative_steps     0 0 "ok a\ncal_clocks = 24\ncal_ns = 1200.9\nmodel_steps = -5\nfailures = 0\nunknown_outputs = 0\n" \
    rejects_no_cases           0 0 "${tail}failures = 0\nunknown_outputs = 0\n" \
    rejects_empty              0 0 "" \
]
foreach {name usable failures text} $samples {
    set verdict [judge_bench $text]
    set problems [dict get $verdict problems]
    if {!$usable} {
        check judge_$name [expr {[llength $problems] > 0}] "judged usable"
    } else {
        set counted [llength [dict get $verdict misses]]
        check judge_$name [expr {[llength $problems] == 0 && $counted == $failures}] \
            "problems '[join $problems {; }]', $counted failures counted, expected $failures"
    }
}

set verdict [judge_bench "ok a\n${tail}failures = 0\nunknown_outputs = 3\n"]
check judge_reads_unknowns [expr {[dict get $verdict unknown_outputs] == 3}] \
    "unknown_outputs [dict get $verdict unknown_outputs], expected 3"
check judge_reads_steps [expr {[dict get $verdict model_steps] == 1137997}] \
    "model_steps [dict get $verdict model_steps], expected 1137997"

# COMMAND
# Without its run folder the bench must stop, never print a figure.
set result [run_script {}]
check command_needs_run_folder [expr {[lindex $result 0] != 0 && ![string match *failures* [lindex $result 1]]}] \
    "exit [lindex $result 0], output '[lindex $result 1]'"
finish
