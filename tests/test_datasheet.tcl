source [file join [file dirname [info script]] testlib.tcl]
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root doc datasheet.tcl]
figure_script [file join $root doc datasheet.tcl] datasheet.tcl 120
set work [scratch]
set cases [file join [scratch] cases]
file copy [file join $root tests cases datasheet] $cases
unpack [file join $cases run_texts.txt] $cases

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Returns {1 result} or {0 message}.
proc attempt {script} {
    set failed [catch {uplevel 1 $script} result]
    list [expr {!$failed}] $result
}

proc fails_with {name script phrase} {
    lassign [uplevel 1 [list attempt $script]] ok result
    check $name [expr {!$ok && [string first $phrase $result] >= 0}] \
        [expr {$ok ? "returned '$result'" : "error '$result' does not name '$phrase'"}]
}

# FIGURE LOGS
write_file [file join $work post_good.log] "tz_dbohm = 85.2162\nbw_mhz = 187.142\npeaking_db = 0\nexcess_ua = -2.5e-2\n"
lassign [attempt {datasheet::read_figures [file join $work post_good.log]}] ok figures
check post_read $ok $figures
if {$ok} {
    check post_value [expr {[dict get $figures bw_mhz] == 187.142}] $figures
    check post_negative [expr {[dict get $figures excess_ua] == -0.025}] $figures
    check post_count [expr {[dict size $figures] == 4}] $figures
}
write_file [file join $work post_cases.log] "not ok reset_test: cal_done high\nfailures = 1\nunknown_outputs = 0\n"
lassign [attempt {datasheet::read_figures [file join $work post_cases.log]}] ok figures
check post_other_lines_kept_out [expr {$ok && $figures eq {failures 1 unknown_outputs 0}}] $figures
foreach {name text phrase} {
    post_twice "a = 1\na = 2\n" "twice"
    post_not_number "a = x\n" "not a number"
    post_two_numbers "a = 1 2\n" "not a number"
    post_empty_value "a = \n" "not a number"
    post_nan "a = nan\n" "not a number"
    post_empty "\n\n" "no figure"
    post_no_figure_line "note: the run was short\n" "no figure"
} {
    write_file [file join $work $name.log] $text
    fails_with ${name}_fails {datasheet::read_figures [file join $work $name.log]} $phrase
}
fails_with post_missing_fails {datasheet::read_figures [file join $work absent.log]} "cannot open"

# A bench without a post script leaves its figures among ngspice's lines.
write_file [file join $work noise_bench run.log] "Circuit: * run at tt\ncalibrated code: 32, operating code: 40\nin_rms_na = 10.6131\nNote: done\n"
lassign [attempt {datasheet::bench_figures [file join $work noise_bench]}] ok figures
check run_log_figure [expr {$ok && $figures eq {in_rms_na 10.6131}}] $figures
write_file [file join $work quiet_bench run.log] "Circuit: * run at tt\nNote: done\n"
fails_with run_log_without_figure_fails {datasheet::bench_figures [file join $work quiet_bench]} "no figure"
# A command bench prints its figures, and other lines, to command.log.
write_file [file join $work flow_bench command.log] "lodtrim_cal flow: finished in 205 s\nslack_slow_ns = 0.3089\nroute_violations = 0\n"
lassign [attempt {datasheet::bench_figures [file join $work flow_bench]}] ok figures
check command_log_figures [expr {$ok && $figures eq {slack_slow_ns 0.3089 route_violations 0}}] $figures
write_file [file join $work garbled_command command.log] "failures = 0\nunknown_outputs = x3\n"
fails_with command_log_garbled_fails {datasheet::bench_figures [file join $work garbled_command]} "not a number"
file mkdir [file join $work empty_bench]
fails_with bench_without_logs_fails {datasheet::bench_figures [file join $work empty_bench]} "neither post.log, command.log nor run.log"

# MODEL PARAMETERS
write_file [file join $work params_good.txt] "rf_ohm 20000\na0 11.4\n\nlsb_ua 0.25\n"
lassign [attempt {datasheet::read_parameters [file join $work params_good.txt]}] ok parameters
check parameters_read [expr {$ok && $parameters eq {rf_ohm 20000 a0 11.4 lsb_ua 0.25}}] $parameters
write_file [file join $work params_bad.txt] "rf_ohm 20000 ohm\n"
fails_with parameters_three_fields_fail {datasheet::read_parameters [file join $work params_bad.txt]} "line 1"
write_file [file join $work params_text.txt] "rf_ohm twenty\n"
fails_with parameters_not_number_fail {datasheet::read_parameters [file join $work params_text.txt]} "line 1"
write_file [file join $work params_empty.txt] "\n"
fails_with parameters_empty_fail {datasheet::read_parameters [file join $work params_empty.txt]} "no parameter"

# PENDING LIST
write_file [file join $work pending_good] "lodtrim:spec:model_peak   the model is not built yet\nflow    not built\n"
lassign [attempt {datasheet::read_pending [file join $work pending_good]}] ok pending
check pending_read [expr {$ok && [dict get $pending lodtrim:spec:model_peak] eq "the model is not built yet" && [dict get $pending flow] eq "not built"}] $pending
write_file [file join $work pending_bad] "lodtrim:spec:model_peak\n"
fails_with pending_without_reason_fails {datasheet::read_pending [file join $work pending_bad]} "no reason"

# RESULTS FROM THE REPORT
foreach {name text value unit limit where count low high outside} {
    one_corner "85.2162 dBOhm (at least 80) at tt" 85.2162 dBOhm "at least 80" tt "" "" "" 0
    spread "84.3632 dBOhm (at least 83) at fast; 3 values from 84.363 to 86.002" 84.3632 dBOhm "at least 83" fast 3 84.363 86.002 0
    window "-0.45 uA (at least -0.6, at most 0.6) at slow; 3 values from -0.45 to 0.15" -0.45 uA "at least -0.6, at most 0.6" slow 3 -0.45 0.15 0
    outside "0.376991 dB (at most 0.1) at slow; 3 values from 0 to 0.37699, 1 outside" 0.376991 dB "at most 0.1" slow 3 0 0.37699 1
    no_unit "0 (at most 0) at tt" 0 "" "at most 0" tt "" "" "" 0
    sample "0.3 uA (at least -0.6, at most 0.6) at slow sample 1; 60 values from -0.2 to 0.3" 0.3 uA "at least -0.6, at most 0.6" "slow sample 1" 60 -0.2 0.3 0
    two_word_unit "12.06 nA rms (at most 30) at fast" 12.06 "nA rms" "at most 30" fast "" "" "" 0
} {
    lassign [attempt [list datasheet::parse_result $text]] ok result
    set expected [dict create value $value unit $unit limit $limit where $where count $count low $low high $high outside $outside]
    set problems {}
    if {!$ok} {
        lappend problems $result
    } else {
        dict for {key wanted} $expected {
            if {[dict get $result $key] ne $wanted} {
                lappend problems "$key is '[dict get $result $key]', not '$wanted'"
            }
        }
    }
    verdict result_$name $problems
}
foreach {name text} {
    no_limit "85.2 dBOhm at tt"
    no_corner "85.2 dBOhm (at least 83)"
    not_number "abc dBOhm (at least 83) at tt"
    garbled_spread "84 dBOhm (at least 83) at fast; 3 values from x to 86"
    empty ""
} {
    fails_with result_${name}_fails [list datasheet::parse_result $text] "'"
}

proc report {figures items {notes {}}} {
    dict create figures $figures checks [dict create spec [dict create items $items notes $notes]]
}
proc item {name status text args} {
    dict create name $name status $status text $text {*}$args
}
set items [list [item bandwidth pass "170 MHz (at least 80) at fast; 3 values from 170 to 200"] \
    [item transimpedance fail "82 dBOhm (at least 83) at fast; 3 values from 82 to 86, 1 outside" pending "stand-in"] \
    [item corners pass "tt, slow, fast"]]
set notes [list "bias: simulated from the SPICE netlist" \
    "stretch row sleep_power, missed on the layout: 0.9 mW (at most 0.5) at fast; 3 values from 0.17 to 0.9, 2 outside"]
set figures [dict create spec.transimpedance 82 spec.sleep_power 0.9 spec.bandwidth 170 demo.area_um2 4000]
lassign [attempt [list datasheet::report_rows [report $figures $items $notes] demo]] ok rows
check report_rows_read $ok $rows
if {$ok} {
    set names [lmap row $rows {dict get $row name}]
    check report_rows_follow_figures [expr {$names eq {transimpedance sleep_power bandwidth}}] $names
    check report_rows_pending [expr {[dict get [lindex $rows 0] status] eq "fail, pending"}] [lindex $rows 0]
    check report_rows_spread [expr {[dict get [lindex $rows 0] spread] eq "82 to 86, 3 values, 1 outside"}] [dict get [lindex $rows 0] spread]
    check report_rows_stretch [expr {[dict get [lindex $rows 1] stretch] && [dict get [lindex $rows 1] status] eq "missed"}] [lindex $rows 1]
    check report_rows_plain [expr {![dict get [lindex $rows 2] stretch] && [dict get [lindex $rows 2] value] == 170}] [lindex $rows 2]
}
fails_with report_value_differs_fails [list datasheet::report_rows [report [dict replace $figures spec.bandwidth 171] $items $notes] demo] "as 171"
fails_with report_row_without_result_fails [list datasheet::report_rows [report [dict replace $figures spec.peaking 0] $items $notes] demo] "no result for row peaking"
fails_with report_result_without_figure_fails [list datasheet::report_rows [report [dict remove $figures spec.bandwidth] $items $notes] demo] "no figure: bandwidth"
fails_with report_no_spec_fails [list datasheet::report_rows [dict create figures $figures checks {}] demo] "no spec check"
fails_with report_garbled_text_fails [list datasheet::report_rows [report $figures [lreplace $items 0 0 [item bandwidth pass "170 MHz at fast"]] $notes] demo] "row bandwidth"
fails_with report_no_row_fails [list datasheet::report_rows [report {demo.area_um2 4000} {} {}] demo] "no row"
check limit_numbers_window [expr {[datasheet::limit_numbers {name a limit "at least -0.6, at most 0.6"}] eq {-0.6 0.6}}] [datasheet::limit_numbers {name a limit "at least -0.6, at most 0.6"}]
check limit_numbers_one [expr {[datasheet::limit_numbers {name a limit "at least 83"}] eq {83}}] [datasheet::limit_numbers {name a limit "at least 83"}]
fails_with limit_numbers_none_fails {datasheet::limit_numbers {name a limit "none"}} "no limit"

# FORMATS
foreach {value text} {84.3626 84.36 0 0 0.00966947 0.009669 -0.125643 -0.1256 173.399 173.4 20000 20000 123456 123500} {
    check number_$text [expr {[datasheet::number $value] eq $text}] [datasheet::number $value]
}

# README MARKERS
set start $datasheet::readme_start
set end $datasheet::readme_end
lassign [attempt {datasheet::replace_between "a\n$start\nold\n$end\nb" $start $end {new1 new2}}] ok text
check readme_replaced [expr {$ok && $text eq "a\n$start\nnew1\nnew2\n$end\nb"}] $text
fails_with readme_no_markers_fails {datasheet::replace_between "a\nb" $start $end {x}} "must each stand once"
fails_with readme_reversed_fails {datasheet::replace_between "$end\nold\n$start" $start $end {x}} "comes before"
fails_with readme_twice_fails {datasheet::replace_between "$start\n$start\n$end" $start $end {x}} "must each stand once"
fails_with readme_inline_marker_fails {datasheet::replace_between "text $start\n$end" $start $end {x}} "must each stand once"

# NETLIST VIEWS
write_file [file join $work mixed netlists tia_core.spice] "*\n"
write_file [file join $work mixed netlists bias.schematic.spice] "*\n"
write_file [file join $work mixed netlists sg13g2_buf_1.schematic.spice] "*\n"
lassign [attempt {datasheet::netlist_views [file join $work mixed]}] ok views
check views_mixed [expr {$ok && $views eq {tia_core {bias sg13g2_buf_1}}}] $views
check views_text [expr {[datasheet::describe_views tia_core {bias sg13g2_buf_1}] eq "tia_core extracted, bias and the standard cells as schematics"}] \
    [datasheet::describe_views tia_core {bias sg13g2_buf_1}]
file mkdir [file join $work bare netlists]
fails_with views_empty_fails {datasheet::netlist_views [file join $work bare]} "view is unknown"

proc has_line {text line} {
    expr {$line in [split $text \n]}
}

proc has_line_of {lines line} {
    expr {$line in $lines}
}

# PLOT DATA
# The columns handed to gnuplot, read back from the generator's scratch folder.
set channel_run [datasheet::load_run [file join $cases runs demo_channel]]
set core_run [datasheet::load_run [file join $cases runs demo_core]]
check corners_from_folders [expr {[datasheet::run_corners $channel_run] eq {tt slow fast}}] [datasheet::run_corners $channel_run]
set context [dict create runs [list $channel_run $core_run] channel $channel_run corners {tt slow fast} \
    rows [datasheet::result_rows [list $channel_run $core_run] {}] gds ""]
check plot_runs_read [expr {[llength $datasheet::problems] == 0}] $datasheet::problems

proc plot_rows {plot file} {
    global context work
    set png [file join $work plot_$plot.png]
    lassign [attempt [list datasheet::plot_$plot $context $png footer]] ok result
    if {!$ok} {
        return [list 0 $result]
    }
    set path [file join [datasheet::scratch] $plot $file]
    set rows {}
    foreach line [lrange [split [string trim [read_file $path]] \n] 0 end] {
        if {![string match {"*} $line]} {
            lappend rows $line
        }
    }
    list 1 $rows
}

# ac.dat and ac_low.dat hold one pole at the bandwidth, so 0.1 MHz is flat at the
# row's gain: 85 dBOhm and 180 MHz high, 67 dBOhm and 150 MHz low at tt.
lassign [plot_rows transimpedance tt_high.dat] ok rows
check plot_gain_runs $ok $rows
if {$ok} {
    lassign [lindex $rows 0] frequency gain
    check plot_gain_megahertz [within $frequency 0.1 1e-9] $frequency
    check plot_gain_decibels [within $gain 85.0 0.01] $gain
    lassign [lindex $rows 3] frequency gain
    check plot_gain_at_100_mhz [within $gain [expr {85.0 - 10 * log10(1 + (100.0 / 180) ** 2)}] 0.01] $gain
}
lassign [plot_rows transimpedance tt_low.dat] ok rows
check plot_low_gain_runs $ok $rows
if {$ok} {
    check plot_low_gain_decibels [within [lindex $rows 0 1] 67.0 0.01] [lindex $rows 0]
    check plot_low_gain_at_100_mhz [within [lindex $rows 3 1] [expr {67.0 - 10 * log10(1 + (100.0 / 150) ** 2)}] 0.01] [lindex $rows 3]
}
lassign [plot_rows transimpedance slow_low.dat] ok rows
check plot_low_gain_slow [expr {$ok && [within [lindex $rows 0 1] 68.5 0.01]}] $rows

# The fast spectrum is 0.85, 1.02 and 1.7 pA/sqrt(Hz) at 1, 10 and 80 MHz, which
# integrates to 12.06 nA rms, the figure of its run.log. The low range's is 3.5 times that.
lassign [plot_rows noise fast_high.dat] ok rows
check plot_noise_picoamps [expr {$ok && [within [lindex $rows 2 1] 1.7 1e-6] && [within [lindex $rows 2 0] 80 1e-6]}] $rows
lassign [plot_rows noise fast_low.dat] ok rows
check plot_low_noise_picoamps [expr {$ok && [within [lindex $rows 2 1] 5.95 1e-6] && [within [lindex $rows 0 1] 2.975 1e-6]}] $rows

# A copy of the run whose files are changed one at a time.
set run_copy [file join $work run_copy]
file mkdir $run_copy
file copy [file join $cases runs demo_channel spec] $run_copy
set saved_context $context
dict set context channel folder $run_copy
proc change_file {path old new} {
    set text [read_file $path]
    if {[string first $old $text] < 0} {
        error "$path holds no '$old'"
    }
    write_file $path [string map [list $old $new] $text]
}
proc swap_files {first second} {
    file rename $first $first.swap
    file rename $second $first
    file rename $first.swap $second
}

# The same spectrum against a printed figure squared, or halved, and the two ranges' spectra swapped.
set noise_log [file join $run_copy spec noise tt run.log]
set saved_log [read_file $noise_log]
foreach {name total} {noise_power_for_rms 98.67 noise_half_figure 4.967} {
    write_file $noise_log [string map [list 9.93359 $total] $saved_log]
    lassign [plot_rows noise tt_high.dat] ok rows
    check ${name}_fails [expr {!$ok && [string match "*integrates to 9.93*" $rows]}] $rows
}
write_file $noise_log $saved_log
set noise_folder [file join $run_copy spec noise slow]
swap_files [file join $noise_folder noise.dat] [file join $noise_folder noise_low.dat]
lassign [plot_rows noise slow_high.dat] ok rows
check noise_ranges_swapped_fails [expr {!$ok && [string match "*integrates to 35.76 nA rms*in_rms_na = 8.51451*" $rows]}] $rows
swap_files [file join $noise_folder noise.dat] [file join $noise_folder noise_low.dat]
change_file $noise_log "in_low_rms_na = 39.7344" "in_low_rms_na = 39.7344e"
lassign [plot_rows noise tt_low.dat] ok rows
check noise_low_figure_garbled_fails [expr {!$ok && [string match "*gives no in_low_rms_na*" $rows]}] $rows
write_file $noise_log $saved_log
file delete [file join $noise_folder noise_low.dat]
lassign [plot_rows noise slow_low.dat] ok rows
check noise_low_spectrum_missing_fails [expr {!$ok && [string match "*cannot open*noise_low.dat*" $rows]}] $rows

# Each range's curve must meet its own figure at 1 MHz.
set ac_folder [file join $run_copy spec ac fast]
swap_files [file join $ac_folder ac.dat] [file join $ac_folder ac_low.dat]
lassign [plot_rows transimpedance fast_high.dat] ok rows
check ac_ranges_swapped_fails [expr {!$ok && [string match "*ac.dat is at 66 dBOhm at 1 MHz, and the ac run printed tz_dbohm = 84.0*" $rows]}] $rows
swap_files [file join $ac_folder ac.dat] [file join $ac_folder ac_low.dat]
change_file [file join $ac_folder post.log] "low_tz_dbohm = 66" "low_tz_dbohm = 84"
lassign [plot_rows transimpedance fast_low.dat] ok rows
check ac_low_figure_differs_fails [expr {!$ok && [string match "*ac_low.dat is at 66 dBOhm*low_tz_dbohm = 84*" $rows]}] $rows
change_file [file join $ac_folder post.log] "low_tz_dbohm = 84" "low_tz_dbohm = 66 dB"
lassign [plot_rows transimpedance fast_low.dat] ok rows
check ac_low_figure_garbled_fails [expr {!$ok && [string match "*gives low_tz_dbohm as '66 dB', which is not a number*" $rows]}] $rows
change_file [file join $ac_folder post.log] "low_tz_dbohm = 66 dB" "low_tz_dbohm = 66"
file delete [file join $ac_folder ac_low.dat]
lassign [plot_rows transimpedance fast_low.dat] ok rows
check ac_low_table_missing_fails [expr {!$ok && [string match "*cannot open*fast/ac_low.dat*" $rows]}] $rows
set context $saved_context
lassign [plot_rows offset slow.dat] ok rows
check plot_offset_columns [expr {$ok && [lindex $rows 0] eq {1 0.45 0.3} && [lindex $rows 1] eq {2 -0.55 -0.1}}] $rows
lassign [plot_rows pulse band.dat] ok rows
check plot_pulse_band [expr {$ok && [llength $rows] == 2 && [within [lindex $rows 0 1] 2.0 1e-9] \
    && [within [lindex $rows 0 2] 1.4 1e-9] && [within [lindex $rows 1 3] 4.6 1e-9]}] $rows
lassign [plot_rows pulse slow.dat] ok rows
check plot_pulse_points [expr {$ok && [lindex $rows 0] eq {8 1.55} && [lindex $rows 1] eq {16 3.95}}] $rows
# The overload case has its 2 mA return at 100 ns, so the window starts at -5 ns.
lassign [plot_rows overload slow.dat] ok rows
check plot_overload_window [expr {$ok && [within [lindex $rows 0 0] -5.0 1e-6] && [within [lindex [lindex $rows end] 0] 60.0 1e-6]}] [lrange $rows 0 1]
check plot_overload_milliamps [expr {$ok && [within [lindex $rows 5 1] 2.0 1e-6] && [within [lindex $rows 5 3] 1.0 1e-6]}] [lindex $rows 5]
lassign [plot_rows model fast_model.dat] ok rows
check plot_model_nanoseconds [expr {$ok && [within [lindex $rows 1 0] 2.0 1e-9] && [within [lindex $rows 1 1] 0.4645 1e-9]}] $rows

# The channel case steps b from 32 to 24 (sign 0, magnitude 7), 48 and 40, and gates
# awake at 4 us.
lassign [plot_rows channel channel.dat] ok rows
check plot_channel_runs $ok $rows
if {$ok} {
    set codes [lmap row $rows {lindex $row 5}]
    check plot_channel_codes [expr {$codes eq {32 24 48 40 40 40 40 40 40 40 40 40}}] $codes
    check plot_channel_microseconds [within [lindex $rows 2 0] 1.5 1e-9] [lindex $rows 2]
    set awake [lmap row $rows {lindex $row 6}]
    check plot_channel_awake [expr {$awake eq {1 1 1 1 1 1 1 1 0 1 1 1}}] $awake
    set detections [lmap row $rows {lindex $row 4}]
    check plot_channel_det [expr {$detections eq {0 0 0 0 0 1 0 0 0 0 0 0}}] $detections
    set enables [lmap row $rows {lindex $row 7}]
    check plot_channel_det_en [expr {$enables eq {0 0 0 0 1 1 1 0 0 0 1 1}}] $enables
    set ranges [lmap row $rows {lindex $row 8}]
    check plot_channel_range_low [expr {$ranges eq {0 0 0 0 0 0 0 0 0 1 1 0}}] $ranges
}

# BOTH RANGES SIDE BY SIDE
# The high and low rows differ in every field, and the low row comes first in the
# second list, so a row in the wrong column shows in the line.
proc table_row {name value unit limit where view} {
    dict create name $name label $name value $value unit $unit limit $limit where $where \
        status pass worst "$value $unit" view $view run demo spread ""
}
set pair_rows [list [table_row peaking 0.5 dB "at most 2" slow extracted] [table_row low_peaking 1.2 dB "at most 2" fast extracted] \
    [table_row low_phase_margin 110 deg "at least 45" fast schematic] [table_row phase_margin 62 deg "at least 45" slow extracted]]
set saved_problems $datasheet::problems
set datasheet::problems {}
set lines [datasheet::range_table $pair_rows]
set side_problems $datasheet::problems
set datasheet::problems $saved_problems
check range_table_high_left [has_line_of $lines "| peaking | peaking | at most 2 | 0.5 dB at slow | pass | low_peaking | at most 2 | 1.2 dB at fast | pass | extracted | demo |"] $lines
check range_table_low_first_in_rows [has_line_of $lines "| phase margin | phase_margin | at least 45 | 62 deg at slow | pass | low_phase_margin | at least 45 | 110 deg at fast | pass | extracted (high), schematic (low) | demo |"] $lines
check range_table_missing_shown [has_line_of $lines "| transimpedance | transimpedance | missing | missing | missing | low_transimpedance | missing | missing | missing | missing | missing |"] $lines
check range_table_every_quantity [expr {[llength $lines] == 2 + [llength $datasheet::range_rows] / 3}] [llength $lines]
check range_table_missing_reported [expr {"no run gives row low_transimpedance" in $side_problems && "no run gives row peaking" ni $side_problems}] $side_problems
set bad_pairs {}
foreach {quantity high low} $datasheet::range_rows {
    if {$low ne "low_$high"} {
        lappend bad_pairs "$high, $low"
    }
}
verdict range_rows_pair_names $bad_pairs

# One bench that prints both ranges, the low one under low_, and two benches of one range each.
proc write_logs {folder corners texts} {
    foreach corner $corners text $texts {
        write_file [file join $folder $corner post.log] $text
    }
}
write_logs [file join $work pair_psrr] {tt slow} [list "psrr_1mhz = 0.01\nlow_psrr_1mhz = 0.02\npsrr_worst = 0.3\n" \
    "psrr_1mhz = 0.015\nlow_psrr_1mhz = 0.025\npsrr_worst = 0.35\n"]
set folders [dict create tt [file join $work pair_psrr tt] slow [file join $work pair_psrr slow]]
set datasheet::problems {}
set lines [datasheet::range_figure_table $folders $folders low_ psrr_1mhz extracted]
set found_problems $datasheet::problems
check range_figures_header [has_line_of $lines "| figure | view | high, tt | high, slow | low, tt | low, slow |"] $lines
check range_figures_prefix [has_line_of $lines "| psrr_1mhz | extracted | 0.01 | 0.015 | 0.02 | 0.025 |"] $lines
check range_figures_one_side [has_line_of $lines "| psrr_worst | extracted | 0.3 | 0.35 | - | - |"] $lines
check range_figures_quiet [expr {[llength $found_problems] == 0}] $found_problems

write_logs [file join $work pair_high] {tt slow} [list "in_peak_v = -0.1\ndet_count_20ua = 1\n" "in_peak_v = -0.05\ndet_count_20ua = 1\n"]
write_logs [file join $work pair_low] {tt slow} [list "in_peak_v = -0.3\ndet_count_2ma_sleep = 0\n" "det_count_2ma_sleep = 0\n"]
set high_folders [dict create tt [file join $work pair_high tt] slow [file join $work pair_high slow]]
set low_folders [dict create tt [file join $work pair_low tt] slow [file join $work pair_low slow]]
set datasheet::problems {}
set lines [datasheet::range_figure_table $high_folders $low_folders "" in_peak_v extracted]
set found_problems $datasheet::problems
check range_figures_two_benches [has_line_of $lines "| in_peak_v | extracted | -0.1 | -0.05 | -0.3 | missing |"] $lines
check range_figures_low_only [has_line_of $lines "| det_count_2ma_sleep | extracted | - | - | 0 | 0 |"] $lines
check range_figures_missing_reported [expr {$found_problems eq [list "[file join $work pair_low slow] gives no in_peak_v"]}] $found_problems
write_file [file join $work pair_psrr slow post.log] "psrr_1mhz = 0.015\nlow_psrr_1mhz = high\n"
set datasheet::problems {}
set lines [datasheet::range_figure_table $folders $folders low_ psrr_1mhz extracted]
set found_problems $datasheet::problems
check range_figures_garbled_reported [expr {[string match "*low_psrr_1mhz as 'high', which is not a number*" $found_problems]
    && [has_line_of $lines "| psrr_1mhz | extracted | 0.01 | missing | 0.02 | missing |"]}] [concat $found_problems $lines]
set datasheet::problems $saved_problems

# WHOLE DATASHEET
# The layout picture needs a GDS, which is drawn here so that none is kept in the project.
set python [expr {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne "" ? $env(PYTHON_EXE) : "python3"}]
set gds [file join $work demo.gds]
set status [catch {exec $python -c "import klayout.db as db
layout = db.Layout()
top = layout.create_cell('demo')
top.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 10000, 20000))
layout.write('$gds')" 2>@1} output]
check gds_drawn [expr {$status == 0 && [file isfile $gds]}] $output

proc copy_case {name} {
    global work cases
    set folder [file join $work $name]
    file delete -force $folder
    file mkdir $folder
    foreach part {runs signoff README.md} {
        file copy [file join $cases $part] $folder
    }
    return $folder
}

# Returns {status stdout stderr datasheet readme}.
proc generate {folder args} {
    global gds
    set options [list --channel [file join $folder runs demo_channel] --core [file join $folder runs demo_core] \
        --pending [file join $folder signoff pending] --out [file join $folder doc] --readme [file join $folder README.md] --gds $gds]
    lassign [run_script [concat $options $args]] status out errors
    set datasheet ""
    if {[file exists [file join $folder doc datasheet.md]]} {
        set datasheet [read_file [file join $folder doc datasheet.md]]
    }
    list $status $out $errors $datasheet [read_file [file join $folder README.md]]
}


set folder [copy_case complete]
lassign [generate $folder] status out errors datasheet readme
check complete_exits_0 [expr {$status eq "0"}] "status $status: $errors"
check complete_quiet_stderr [expr {$errors eq ""}] $errors
check complete_generated_line [string match "<!-- Generated by doc/datasheet.tcl from *demo_channel*demo_core*" $datasheet] [lindex [split $datasheet \n] 0]
foreach {name line} {
    gain "| transimpedance | at least 83 | 84 dBOhm | fast | 84 to 86, 3 values | pass | extracted | demo_channel |"
    offset "| offset | at least -0.6, at most 0.6 | 0.3 uA | slow sample 1 | -0.2 to 0.3, 6 values | pass | extracted | demo_channel |"
    stretch "| sleep_power (stretch) | at most 0.5 | 0.9 mW | fast | 0.17 to 0.9, 3 values, 2 outside | missed | extracted | demo_channel |"
    typical_only "| awake_power | at most 6 | 1.4 mW | tt | - | pass | extracted | demo_channel |"
    pending_mark "| slack_slow (pending) | at least 0 | -0.5 ns | tt | - | fail, pending | routed logic | demo_channel |"
    model_row "| model_peak | at most 10 | 7 % | slow | 3 to 7, 3 values | pass | model | demo_channel |"
    core_row "| core_bandwidth | at least 80 | 179 MHz | fast | 179 to 211, 3 values | pass | extracted | demo_core |"
    model_table "| peak_error_pct | model | 3 | 7 | 5 |"
    model_parameter "| rf_ohm | 20000 | 21000 | 19000 |"
    model_beside_transistors "| ac.tz_dbohm, transistors (extracted) | 85 | 86 | 84 |"
    flow_table "| slack_fast_ns | routed logic | 3.25 |"
    rtl_table "| unknown_outputs | model | 0 |"
    overload_table "| recovery_ns | extracted | 9.5 | 12.25 | 8 | 7.5 | 10.5 | 6 |"
    overload_high_only "| det_count_20ua | extracted | 1 | 1 | 1 | - | - | - |"
    overload_low_only "| det_count_2ma_sleep | extracted | - | - | - | 0 | 0 | 0 |"
    psrr_table "| psrr_100mhz | extracted | 0.4 | 0.35 | 0.38 | 0.3 | 0.25 | 0.33 |"
    psrr_worst "| psrr_worst | extracted | 0.12 | 0.11 | 0.15 | 0.1 | 0.09 | 0.13 |"
    loop_table "| a0 | extracted | 12.5 | 14 | 11 | 24.5 | 28 | 21 |"
    loop_high_only "| loaded_pm_deg | extracted | 60 | 52 | 66 | - | - | - |"
    channel_table "| range_error_mv | extracted | 3.5 | 6.25 | 4.75 |"
    channel_counts "| low_search_faults | extracted | 0 | 0 | 0 |"
    low_power_mode "| low range | range_low high | gated and bypassed | A3 without its diode load, Rf parallel Rf2 | low during each range change and search | the low range's own, through the coarse DAC | 1.1 mW at fast, dark |"
    range_error_timing "| after a range change | out within 6.25 mV at slow of its dark level 50 ns after the change |"
    low_port "| low_gain | digital in | 1 low range, 0 high range, from the logic's range_low |"
    logic_range_port "| range_low | out | selected range, 1 low, to the channel's low_gain |"
    low_model_table "| low_lsb_ua | model | 2 | 1.95 | 2.05 |"
    low_model_beside_transistors "| ac.low_tz_dbohm, transistors (extracted) | 67 | 68.5 | 66 |"
    low_parameter "| low_feedback_resistance_ohm | 2870 | 3090 | 2650 |"
    low_parameter_series "| coarse_dac_current_ua_N, N = 0 to 5 | -63 to -53 | -61.11 to -51.41 | -64.89 to -54.59 |"
    low_row "| low_transimpedance | at least 64, at most 70 | 68.5 dBOhm | slow | 66 to 68.5, 3 values | pass | extracted | demo_channel |"
    side_gain "| transimpedance | transimpedance | at least 83 | 84 dBOhm at fast | pass | low_transimpedance | at least 64, at most 70 | 68.5 dBOhm at slow | pass | extracted | demo_channel |"
    side_noise "| noise | noise | at most 30 | 12.06 nA rms at fast | pass | low_noise | at most 60 | 42.22 nA rms at fast | pass | extracted | demo_channel |"
    side_offset "| offset | offset | at least -0.6, at most 0.6 | 0.3 uA at slow sample 1 | pass | low_offset | at least -4.8, at most 4.8 | -2.5 uA at tt sample 2 | pass | extracted | demo_channel |"
    side_psrr "| psrr at 10 MHz | psrr_10mhz | at most 0.3 | 0.06 V/V at fast | pass | low_psrr_10mhz | at most 0.3 | 0.05 V/V at fast | pass | extracted | demo_channel |"
    side_overload "| overload, recovery | overload_recovery | at most 15 | 12.25 ns at slow | pass | low_overload_recovery | at most 15 | 10.5 ns at slow | pass | extracted | demo_channel |"
    side_model "| model, LSB | model_lsb | at least 0.225, at most 0.275 | 0.25 uA at tt | pass | low_model_lsb | at least 1.8, at most 2.2 | 2.05 uA at fast | pass | model | demo_channel |"
    pending_reason "- slack_slow: the flow is a stand-in here"
    fault_row "| gate_fault | demo_core | pass, caught by lvs:tia_core |"
    area_row "| area | 4346 um2 |"
} {
    check complete_$name [has_line $datasheet $line] "no line '$line'"
}
set datasheet_lines [split $datasheet \n]
set low_start [lsearch -glob $datasheet_lines "The low range's parameters*"]
check complete_low_parameters_apart [expr {$low_start > [lsearch -glob $datasheet_lines "| dac_current_ua_N,*"]
    && $low_start < [lsearch -glob $datasheet_lines "| coarse_dac_current_ua_N,*"]
    && $low_start < [lsearch -glob $datasheet_lines "| coarse_search_current_ua |*"]
    && $low_start < [lsearch -glob $datasheet_lines "| low_loop_gain |*"]}] $low_start
check complete_parameter_series [string match "*\n| dac_current_ua_N, N = 0 to 5 | -7.875 to -6.625 | *" $datasheet] "no row for the DAC levels"
check complete_timing_from_run [string match "*at most 1.16 us at tt in the channel run*" $datasheet] "cal_time not in the timing table"
check complete_startup_from_run [string match "*at most 64 ns at slow after a 1 us supply ramp ends*" $datasheet] "startup not in the timing table"
check complete_nothing_missing [expr {[string first missing $datasheet] < 0 && [string first "## Missing" $datasheet] < 0}] "datasheet says missing"
check complete_readme_table [has_line $readme "| offset | at least -0.6, at most 0.6 | 0.3 uA | slow sample 1 | -0.2 to 0.3, 6 values | pass | extracted | demo_channel |"] $readme
check complete_readme_kept [expr {[string first "Text after the table." $readme] > 0 && [string first "an old table" $readme] < 0}] $readme
set readme_lines [split $readme \n]
set sentence [lsearch -exact $readme_lines [datasheet::range_sentence]]
set side_header [lsearch -glob $readme_lines "| quantity | high range |*"]
check complete_readme_side_table [expr {$sentence > [lsearch -glob $readme_lines "| core_bandwidth |*"] && $side_header == $sentence + 2
    && [has_line $readme "| pulse threshold, thr = 24 | pulse_threshold_24 | at least -0.6, at most 0.6 | 0.35 uA at fast | pass | low_pulse_threshold_24 | at least -4.8, at most 4.8 | 2.4 uA at fast | pass | extracted | demo_channel |"]
    && [lsearch -exact $readme_lines $datasheet::readme_end] == $side_header + 2 + [llength $datasheet::range_rows] / 3}] $readme
foreach picture {transimpedance noise offset channel pulse overload model tia_core_layout} {
    set path [file join $folder doc $picture.png]
    set ok [file isfile $path]
    if {$ok} {
        set channel [open $path rb]
        set magic [read $channel 8]
        close $channel
        set ok [expr {$magic eq "\x89PNG\r\n\x1a\n" && [file size $path] > 5000 && [file size $path] < 300000}]
    }
    check complete_picture_$picture $ok $path
    check complete_links_$picture [string match "*($picture.png)*" $datasheet] "no link"
}

# A second run on the same README replaces its own table.
lassign [generate $folder] status out errors datasheet readme
check rerun_one_table [expr {$status eq "0" && [llength [lsearch -all [split $readme \n] "| row |*"]] == 1}] $readme

# BROKEN RUNS
# Each must exit 1 after writing a datasheet that marks what is missing.
proc broken {name change phrase {expected_line ""}} {
    set folder [copy_case $name]
    uplevel 1 [list set folder $folder]
    uplevel 1 $change
    lassign [generate $folder] status out errors datasheet readme
    set problems {}
    if {$status ne "1"} {
        lappend problems "status $status"
    }
    if {[string first $phrase $errors] < 0} {
        lappend problems "stderr does not name '$phrase': $errors"
    }
    if {![string match "*This datasheet is incomplete.*## Missing*" $datasheet]} {
        lappend problems "the datasheet does not say it is incomplete"
    }
    if {$expected_line ne "" && ![has_line $datasheet $expected_line]} {
        lappend problems "no line '$expected_line'"
    }
    verdict ${name}_fails $problems
}

proc edit_report {folder run old new} {
    set path [file join $folder runs $run report.json]
    set text [read_file $path]
    if {[string first $old $text] < 0} {
        error "the $run report holds no '$old'"
    }
    write_file $path [string map [list $old $new] $text]
}

broken model_logic_flow_missing {
    foreach bench {model rtl flow} {
        file delete -force [file join $folder runs demo_channel spec $bench]
    }
} "model/tt"
broken model_corner_missing {
    file delete -force [file join $folder runs demo_channel spec model slow]
} "model/slow" "| peak_error_pct | model | 3 | missing | 5 |"
broken row_text_garbled {
    edit_report $folder demo_channel "12.0622 nA rms (at most 30) at fast" "12.0622 nA rms at fast"
} "row noise"
broken row_figure_differs {
    edit_report $folder demo_channel "\"spec.wake\": 0.02" "\"spec.wake\": 0.04"
} "row wake as 0.04"
broken offset_row_missing {
    edit_report $folder demo_channel "\"spec.offset\": 0.3," ""
    edit_report $folder demo_channel "\"name\": \"offset\"," "\"name\": \"offset_gone\","
} "no run gives row offset"
broken overload_missing {
    file delete -force [file join $folder runs demo_channel spec overload fast]
} "plot overload"
broken mc_sample_missing {
    file delete -force [file join $folder runs demo_channel spec mc fast_sample_2]
} "plot offset"
broken noise_spectrum_missing {
    file delete [file join $folder runs demo_channel spec noise fast noise.dat]
} "plot noise"
broken channel_column_missing {
    set path [file join $folder runs demo_channel spec channel tt channel.dat]
    write_file $path [string map {trim_sign trim_sgn} [read_file $path]]
} "column trim_sign is missing"
broken model_pulse_garbled {
    set path [file join $folder runs demo_channel spec model fast pulse_model.dat]
    write_file $path "[read_file $path]1e-8 high\n"
} "plot model"
broken pulse_threshold_differs {
    set path [file join $folder runs demo_channel spec pulse slow post.log]
    write_file $path [string map {pulse_thr16_ua pulse_thr24_ua excess_thr16_ua excess_thr24_ua} [read_file $path]]
} "plot pulse"

# LOW RANGE INPUTS
proc drop_lines {path pattern} {
    set kept [lsearch -all -inline -not -regexp [split [read_file $path] \n] $pattern]
    write_file $path [join $kept \n]
}
broken low_row_missing {
    edit_report $folder demo_channel "  \"spec.low_noise\": 42.2178,\n" ""
    edit_report $folder demo_channel "    \{\n     \"name\": \"low_noise\",\n     \"status\": \"pass\",\n     \"text\": \"42.2178 nA rms (at most 60) at fast; 3 values from 35.761 to 42.218\"\n    \},\n" ""
} "no run gives row low_noise" \
    "| noise | noise | at most 30 | 12.06 nA rms at fast | pass | low_noise | missing | missing | missing | extracted | demo_channel |"
broken ac_low_missing {
    file delete [file join $folder runs demo_channel spec ac slow ac_low.dat]
} "ac_low_missing/runs/demo_channel/spec/ac/slow/ac_low.dat"
broken ac_low_figure_garbled {
    set path [file join $folder runs demo_channel spec ac tt post.log]
    write_file $path [string map {"low_bw_mhz = 150" "low_bw_mhz = 150 MHz"} [read_file $path]]
} "gives low_bw_mhz as '150 MHz', which is not a number" "| ac.low_bw_mhz, transistors (extracted) | missing | 140 | 160 |"
broken ac_files_swapped {
    set ac_folder [file join $folder runs demo_channel spec ac tt]
    file rename [file join $ac_folder ac.dat] [file join $ac_folder high.dat]
    file rename [file join $ac_folder ac_low.dat] [file join $ac_folder ac.dat]
    file rename [file join $ac_folder high.dat] [file join $ac_folder ac_low.dat]
} "ac.dat is at 67 dBOhm at 1 MHz, and the ac run printed tz_dbohm = 85.0"
broken noise_low_missing {
    file delete [file join $folder runs demo_channel spec noise fast noise_low.dat]
} "plot noise: cannot open"
broken psrr_low_figure_garbled {
    set path [file join $folder runs demo_channel spec psrr fast post.log]
    write_file $path [string map {"low_psrr_30mhz = 0.13" "low_psrr_30mhz = 0.13 V/V"} [read_file $path]]
} "gives low_psrr_30mhz as '0.13 V/V', which is not a number" \
    "| psrr_30mhz | extracted | 0.12 | 0.11 | missing | 0.1 | 0.09 | missing |"
broken psrr_low_figure_missing {
    drop_lines [file join $folder runs demo_channel spec psrr slow post.log] {^low_psrr_100mhz }
} "psrr/slow gives no low_psrr_100mhz" "| psrr_100mhz | extracted | 0.4 | 0.35 | 0.38 | 0.3 | missing | 0.33 |"
broken overload_low_missing {
    file delete -force [file join $folder runs demo_channel spec overload_low slow]
} "overload_low/slow holds neither" "| recovery_ns | extracted | 9.5 | 12.25 | 8 | 7.5 | missing | 6 |"
broken loop_low_figure_missing {
    drop_lines [file join $folder runs demo_channel spec loop tt post.log] {^low_pm_deg }
} "loop/tt gives no low_pm_deg" "| pm_deg | extracted | 70 | 62 | 75 | missing | 121 | 110 |"
broken channel_low_power_missing {
    drop_lines [file join $folder runs demo_channel spec channel slow post.log] {^low_mw }
} "channel/slow gives no low_mw" "| low range | range_low high | gated and bypassed | A3 without its diode load, Rf parallel Rf2 | low during each range change and search | the low range's own, through the coarse DAC | missing, dark |"
broken channel_range_column_missing {
    set path [file join $folder runs demo_channel spec channel tt channel.dat]
    write_file $path [string map {range_low range_lo} [read_file $path]]
} "column range_low is missing"
broken model_low_figure_missing {
    drop_lines [file join $folder runs demo_channel spec model fast command.log] {^low_lsb_ua }
} "model/fast gives no low_lsb_ua" "| low_lsb_ua | model | 2 | 1.95 | missing |"
broken model_low_parameters_missing {
    foreach corner {tt slow fast} {
        drop_lines [file join $folder runs demo_channel spec model $corner params.txt] {^(low|coarse)_}
    }
} "params.txt gives no low-range parameter" "| missing | missing | missing | missing |"
broken model_low_parameter_one_corner {
    drop_lines [file join $folder runs demo_channel spec model slow params.txt] {^low_loop_gain }
} "model/slow/params.txt gives no low_loop_gain" "| low_loop_gain | 24.5 | missing | 21 |"

broken readme_without_markers {
    write_file [file join $folder README.md] "# demo\n\nno markers here\n"
} "must each stand once"
broken report_missing {
    file delete [file join $folder runs demo_core report.json]
} "demo_core/report.json"
broken layout_missing {
    global gds
    set gds [file join $folder absent.gds]
} "no layout at"
set gds [file join $work demo.gds]
broken layout_not_signed_off {
    set path [file join $folder runs demo_core report.json]
    write_file $path [string map {"\"inputs\": \{\}" "\"inputs\": \{\"build/layout/tia_core.gds\": \"0000\"\}"} [read_file $path]]
} "is not the build/layout/tia_core.gds"

# No run at all still gives a datasheet, which says so, and an error.
set folder [copy_case no_runs]
lassign [run_script [list --channel [file join $folder absent_channel] --core [file join $folder absent_core] \
    --pending [file join $folder signoff pending] --out [file join $folder doc] --readme [file join $folder README.md] --gds $gds]] status out errors
set datasheet_path [file join $folder doc datasheet.md]
check no_runs_fail [expr {$status eq "1" && [string match "*absent_channel/report.json*" $errors] && [file exists $datasheet_path]
    && [string match "*This datasheet is incomplete.*" [read_file $datasheet_path]]}] "status $status: $errors"

# COMMAND LINE
set folder [copy_case command_line]
lassign [generate $folder --colour red] status out errors
check unknown_option_fails [expr {$status eq "1" && [string match "*unknown option*" $errors]}] "status $status: $errors"
lassign [generate $folder --readme [file join $folder absent.md]] status out errors
check absent_readme_fails [expr {$status eq "1" && [string match "*cannot open*absent.md*" $errors]}] "status $status: $errors"
lassign [generate $folder --pending [file join $folder absent_pending]] status out errors datasheet
check absent_pending_fails [expr {$status eq "1" && [string match "*cannot open*absent_pending*" $errors]}] "status $status: $errors"

file delete -force [datasheet::scratch]
finish
