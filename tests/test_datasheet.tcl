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

# VALUES.CSV
write_file [file join $work values_good.csv] "row,where,value,unit,netlist
noise,tt,10.6131,nA rms,schematic
offset,tt sample 4,-0.125643,uA,layout
\"quoted, row\",fast,1e-3,,schematic
"
lassign [attempt {datasheet::read_values [file join $work values_good.csv]}] ok records
check values_read $ok $records
if {$ok} {
    check values_count [expr {[llength $records] == 3}] "[llength $records] records"
    check values_number [expr {[dict get [lindex $records 1] value] == -0.125643}] [lindex $records 1]
    check values_where [expr {[dict get [lindex $records 1] where] eq "tt sample 4"}] [lindex $records 1]
    check values_unit_with_space [expr {[dict get [lindex $records 0] unit] eq "nA rms"}] [lindex $records 0]
    check values_quoted_comma [expr {[dict get [lindex $records 2] row] eq "quoted, row"}] [lindex $records 2]
}

foreach {name text phrase} {
    values_bad_header "row,where,value,unit\nnoise,tt,1,nA,schematic\n" "header"
    values_short_line "row,where,value,unit,netlist\nnoise,tt,1,nA\n" "five fields"
    values_not_number "row,where,value,unit,netlist\nnoise,tt,abc,nA,schematic\n" "not a number"
    values_beyond_double "row,where,value,unit,netlist\nnoise,tt,1e999,nA,schematic\n" "not a number"
    values_no_corner "row,where,value,unit,netlist\nnoise,,1,nA,schematic\n" "no corner"
} {
    write_file [file join $work $name.csv] $text
    fails_with ${name}_fails {datasheet::read_values [file join $work $name.csv]} $phrase
}
fails_with values_missing_fails {datasheet::read_values [file join $work absent.csv]} "cannot open"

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

# CONFIGURATIONS
lassign [attempt {datasheet::load_config [file join $cases signoff] demo_channel}] ok config
check config_read $ok $config
if {$ok} {
    check config_corners [expr {[datasheet::corner_names $config] eq {tt slow fast}}] [datasheet::corner_names $config]
    set specs [dict get $config specs]
    check config_row_count [expr {[llength $specs] == 14}] "[llength $specs] rows"
    set by_name [dict create]
    foreach spec $specs {
        dict set by_name [dict get $spec name] $spec
    }
    check config_included_first [expr {[dict get [lindex $specs 0] name] eq "transimpedance"}] [dict get [lindex $specs 0] name]
    check config_specification_row [expr {[dict get $by_name transimpedance origin] eq "specification"}] [dict get $by_name transimpedance]
    check config_project_row [expr {[dict get $by_name pulse_threshold_8 origin] eq "project"}] [dict get $by_name pulse_threshold_8]
    check config_window [expr {[dict get $by_name offset min] == -0.6 && [dict get $by_name offset max] == 0.6}] [dict get $by_name offset]
    check config_samples [expr {[dict get $by_name offset samples] == 2 && [dict get $by_name noise samples] == 0}] ""
    check config_corner_list [expr {[dict get $by_name awake_power corners] eq {tt}}] [dict get $by_name awake_power corners]
    check config_stretch [expr {[dict get $by_name sleep_power stretch] && ![dict get $by_name noise stretch]}] ""
}
check toml_escaped_string [expr {[datasheet::toml_value {"a \"b\" c"}] eq {a "b" c}}] [datasheet::toml_value {"a \"b\" c"}]
check toml_array [expr {[datasheet::toml_value {["tt", "slow, cold"]}] eq {tt {slow, cold}}}] [datasheet::toml_value {["tt", "slow, cold"]}]
check toml_number [expr {[datasheet::toml_value 1_000.5] == 1000.5}] [datasheet::toml_value 1_000.5]
check toml_comment [expr {[datasheet::strip_comment {about = "a # b" # note}] eq {about = "a # b" }}] [datasheet::strip_comment {about = "a # b" # note}]
foreach {name text phrase} {
    toml_garbled "\[\[spec\]\]\nname: offset\n" "line 2"
    toml_bad_value "\[\[spec\]\]\nname = offset\n" "line 2"
    toml_twice "\[\[spec\]\]\nname = \"a\"\nname = \"b\"\n" "twice"
    toml_no_limit "\[\[corner\]\]\nname = \"tt\"\n\[\[spec\]\]\nname = \"a\"\nfigure = \"ac.x\"\n" "neither min nor max"
    toml_missing_include "include = \"signoff/absent.toml\"\n" "cannot open"
} {
    write_file [file join $work toml $name.toml] $text
    fails_with ${name}_fails {datasheet::load_config [file join $work toml] $name} $phrase
}

# WORST VALUE
# Each pair is tried in both orders, and the answer must not change.
foreach {name records min max value wheres} {
    max_row {{tt 1} {slow 3} {fast 2}} "" 6 3 slow
    min_row {{tt 86} {slow 84.4} {fast 85}} 83 "" 84.4 slow
    window_low {{tt -0.5} {fast 0.3}} -0.6 0.6 -0.5 tt
    window_high {{tt 0.5} {fast -0.3}} -0.6 0.6 0.5 tt
    uneven_window_low {{slow 1.3} {fast 3.8}} 1.2 4 1.3 slow
    uneven_window_high {{slow 3.95} {fast 1.3}} 1.2 4 3.95 slow
    beyond_max {{tt 5} {fast 7}} "" 6 7 fast
    beyond_min {{tt 82} {fast 84}} 83 "" 82 tt
    equal_margins {{tt 0.2} {fast -0.2}} -0.6 0.6 -0.2 fast
} {
    foreach order {forward reverse} {
        set list [expr {$order eq "forward" ? $records : [lreverse $records]}]
        lassign [attempt {datasheet::worst $list $min $max}] ok result
        check worst_${name}_$order [expr {$ok && [lindex $result 0] == $value && [lindex $result 1] eq $wheres}] $result
    }
}
lassign [attempt {datasheet::worst {{tt 1.16} {slow 1.16} {fast 1.1}} "" 1.5}] ok result
check worst_tie_names_both [expr {$ok && [lindex $result 1] eq {tt slow}}] $result
fails_with worst_empty_fails {datasheet::worst {} "" 1} "no value"
fails_with worst_no_limit_fails {datasheet::worst {{tt 1}} "" ""} "neither min nor max"

# CELLS OF A ROW
set corners {tt slow fast}
proc record {row where value {unit uA}} {
    dict create row $row where $where value $value unit $unit netlist schematic
}
set offset_spec [dict create name offset min -0.6 max 0.6 samples 2 unit uA]
set offset_records [list [record offset "tt sample 1" -0.2] [record offset "tt sample 2" 0.1] \
    [record offset "slow sample 1" 0.3] [record offset "slow sample 2" -0.1] \
    [record offset "fast sample 2" 0.25] [record offset "fast sample 1" 0.05] [record noise tt 5]]
set result [datasheet::row_cells $offset_spec $offset_records $corners $corners values.csv]
check cells_sample_tt [expr {[dict get $result cells tt] eq "-0.2 (sample 1)"}] [dict get $result cells tt]
check cells_sample_fast [expr {[dict get $result cells fast] eq "0.25 (sample 2)"}] [dict get $result cells fast]
check cells_sample_worst [expr {[dict get $result worst] eq "0.3, slow sample 1"}] [dict get $result worst]
check cells_sample_clean [expr {[dict get $result problems] eq "" && [dict get $result short] eq ""}] $result

set result [datasheet::row_cells $offset_spec [lrange $offset_records 0 4] $corners $corners values.csv]
check cells_short_sample [expr {[llength [dict get $result short]] == 1 && [string match "*1 of 2 samples*" [dict get $result cells fast]]}] $result

set noise_spec [dict create name noise min "" max 30 samples 0 unit {nA rms}]
set result [datasheet::row_cells $noise_spec [list [record noise tt 10 {nA rms}] [record noise fast 12 {nA rms}]] $corners $corners values.csv]
check cells_missing_corner [expr {[dict get $result cells slow] eq "missing" && [dict get $result absent] eq "slow"}] $result
check cells_worst_of_present [expr {[dict get $result worst] eq "12, fast"}] [dict get $result worst]

set result [datasheet::row_cells $noise_spec [list [record noise tt 10 {nA rms}] [record noise slow 9 mV] [record noise fast 12 {nA rms}]] $corners $corners values.csv]
check cells_wrong_unit [expr {[string match "*mV*" [dict get $result problems]] && [dict get $result cells slow] eq "missing"}] $result

set result [datasheet::row_cells $noise_spec [list [record noise tt 10 {nA rms}] [record noise hot 9 {nA rms}]] $corners $corners values.csv]
check cells_unknown_corner [string match "*hot*" [dict get $result problems]] $result

set result [datasheet::row_cells $noise_spec [list [record noise tt 10 {nA rms}] [record noise tt 11 {nA rms}]] {tt} $corners values.csv]
check cells_twice_at_corner [string match "*2 values at tt*" [dict get $result problems]] $result
check cells_not_held [expr {[dict get $result cells slow] eq "-"}] [dict get $result cells slow]

set power_spec [dict create name cal_time min "" max 1.5 samples 0 unit us]
set result [datasheet::row_cells $power_spec [list [record cal_time tt 1.16 us] [record cal_time slow 1.16 us] [record cal_time fast 1.16 us]] $corners $corners values.csv]
check cells_all_corners [expr {[dict get $result worst] eq "1.16, all corners"}] [dict get $result worst]

# FORMATS
foreach {value text} {84.3626 84.36 0 0 0.00966947 0.009669 -0.125643 -0.1256 173.399 173.4 20000 20000 123456 123500} {
    check number_$text [expr {[datasheet::number $value] eq $text}] [datasheet::number $value]
}
check limit_window [expr {[datasheet::limit_text {min -0.6 max 0.6 unit uA}] eq "-0.6 to 0.6 uA"}] [datasheet::limit_text {min -0.6 max 0.6 unit uA}]
check limit_min [expr {[datasheet::limit_text {min 83 max "" unit dBOhm}] eq "at least 83 dBOhm"}] [datasheet::limit_text {min 83 max "" unit dBOhm}]
check limit_max_no_unit [expr {[datasheet::limit_text {min "" max 0 unit ""}] eq "at most 0"}] [datasheet::limit_text {min "" max 0 unit ""}]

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

# PLOT DATA
# The columns handed to gnuplot, read back from the generator's scratch folder.
set channel_run [datasheet::load_run [file join $cases runs demo_channel] [file join $cases signoff]]
set core_run [datasheet::load_run [file join $cases runs demo_core] [file join $cases signoff]]
set context [dict create runs [list $channel_run $core_run] channel $channel_run corners {tt slow fast} schematics {} gds ""]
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

# ac.dat holds one pole at the bandwidth, so 0.1 MHz is flat at the row's gain.
lassign [plot_rows transimpedance tt.dat] ok rows
check plot_gain_runs $ok $rows
if {$ok} {
    lassign [lindex $rows 0] frequency gain
    check plot_gain_megahertz [within $frequency 0.1 1e-9] $frequency
    check plot_gain_decibels [within $gain 85.0 0.01] $gain
    lassign [lindex $rows 3] frequency gain
    check plot_gain_at_100_mhz [within $gain [expr {85.0 - 10 * log10(1 + (100.0 / 180) ** 2)}] 0.01] $gain
}
# The fast spectrum is 0.85, 1.02 and 1.7 pA/sqrt(Hz) at 1, 10 and 80 MHz, which
# integrates to 12.06 nA rms, the figure of its run.log.
lassign [plot_rows noise fast.dat] ok rows
check plot_noise_picoamps [expr {$ok && [within [lindex $rows 2 1] 1.7 1e-6] && [within [lindex $rows 2 0] 80 1e-6]}] $rows

# The same spectrum against a printed figure squared, or halved.
set noise_copy [file join $work noise_copy]
file mkdir $noise_copy
file copy [file join $cases runs demo_channel spec] $noise_copy
set saved_context $context
dict set context channel folder $noise_copy
set noise_log [file join $noise_copy spec noise tt run.log]
set saved_log [read_file $noise_log]
foreach {name total} {noise_power_for_rms 98.67 noise_half_figure 4.967} {
    write_file $noise_log [string map [list 9.93359 $total] $saved_log]
    lassign [plot_rows noise tt.dat] ok rows
    check ${name}_fails [expr {!$ok && [string match "*integrates to 9.93*" $rows]}] $rows
}
set context $saved_context
lassign [plot_rows offset slow.dat] ok rows
check plot_offset_columns [expr {$ok && [lindex $rows 0] eq {1 0.45 0.3} && [lindex $rows 1] eq {2 -0.55 -0.1}}] $rows
lassign [plot_rows pulse band.dat] ok rows
check plot_pulse_band [expr {$ok && [llength $rows] == 2 && [within [lindex $rows 0 1] 2.0 1e-9] \
    && [within [lindex $rows 0 2] 1.4 1e-9] && [within [lindex $rows 1 3] 4.6 1e-9]}] $rows
lassign [plot_rows pulse slow.dat] ok rows
check plot_pulse_points [expr {$ok && [lindex $rows 0] eq {8 1.55} && [lindex $rows 1] eq {16 3.95}}] $rows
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
}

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
        --configs [file join $folder signoff] --out [file join $folder doc] --readme [file join $folder README.md] --gds $gds]
    lassign [run_script [concat $options $args]] status out errors
    set datasheet ""
    if {[file exists [file join $folder doc datasheet.md]]} {
        set datasheet [read_file [file join $folder doc datasheet.md]]
    }
    list $status $out $errors $datasheet [read_file [file join $folder README.md]]
}

proc has_line {text line} {
    expr {$line in [split $text \n]}
}

set folder [copy_case complete]
lassign [generate $folder --schematic [file join $folder runs demo_schematic]] status out errors datasheet readme
check complete_exits_0 [expr {$status eq "0"}] "status $status: $errors"
check complete_quiet_stderr [expr {$errors eq ""}] $errors
check complete_generated_line [string match "<!-- Generated by doc/datasheet.tcl from *demo_channel*demo_core*demo_schematic*" $datasheet] [lindex [split $datasheet \n] 0]
foreach {name line} {
    gain "| transimpedance | at least 83 dBOhm | 85 | 86 | 84 | 84, fast | extracted | 84.1, fast | demo_channel |"
    offset "| offset | -0.6 to 0.6 uA | -0.2 (sample 1) | 0.3 (sample 1) | 0.25 (sample 2) | 0.3, slow sample 1 | extracted | not run | demo_channel |"
    stretch "| sleep_power (stretch) | at most 1.3 mW | 0.45 | 0.17 | 0.9 | 0.9, fast | extracted | not run | demo_channel |"
    typical_only "| awake_power | at most 6 mW, tt only | 1.4 | - | - | 1.4, tt | extracted | not run | demo_channel |"
    project_low_side "| pulse_threshold_8 (project) | -0.6 to 0.6 uA | 0.15 | -0.45 | 0.1 | -0.45, slow | extracted | not run | demo_channel |"
    pending_mark "| slack_slow (pending) | at least 0 ns, tt only | 0.5 | - | - | 0.5, tt | routed logic | not run | demo_channel |"
    model_row "| model_peak | at most 10 % | 3 | 7 | 5 | 7, slow | model | not run | demo_channel |"
    core_row "| core_bandwidth | at least 80 MHz | 198 | 211 | 179 | 179, fast | extracted | not run | demo_core |"
    model_table "| peak_error_pct | model | 3 | 7 | 5 |"
    model_parameter "| rf_ohm | 20000 | 21000 | 19000 |"
    model_beside_transistors "| ac.tz_dbohm, transistors (extracted) | 85 | 86 | 84 |"
    flow_table "| slack_fast_ns | routed logic | 3.25 |"
    rtl_table "| unknown_outputs | model | 0 |"
    pending_reason "- slack_slow: the flow is a stand-in here"
    fault_row "| gate_fault | demo_core | pass, caught by lvs:tia_core |"
    area_row "| area | 4346 um2 |"
} {
    check complete_$name [has_line $datasheet $line] "no line '$line'"
}
check complete_parameter_series [string match "*\n| dac_current_ua_N, N = 0 to 5 | -7.875 to -6.625 | *" $datasheet] "no row for the DAC levels"
check complete_timing_from_run [string match "*1.16 / 1.16 / 1.16 us at tt / slow / fast*" $datasheet] "cal_time not in the timing table"
check complete_nothing_missing [expr {[string first missing $datasheet] < 0 && [string first "## Missing" $datasheet] < 0}] "datasheet says missing"
check complete_readme_table [has_line $readme "| offset | -0.6 to 0.6 uA | -0.2 (sample 1) | 0.3 (sample 1) | 0.25 (sample 2) | 0.3, slow sample 1 | extracted | not run | demo_channel |"] $readme
check complete_readme_kept [expr {[string first "Text after the table." $readme] > 0 && [string first "an old table" $readme] < 0}] $readme
foreach picture {transimpedance noise offset channel pulse model tia_core_layout} {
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
lassign [generate $folder --schematic [file join $folder runs demo_schematic]] status out errors datasheet readme
check rerun_one_table [expr {$status eq "0" && [llength [lsearch -all [split $readme \n] "| row |*"]] == 1}] $readme

set folder [copy_case no_schematic]
lassign [generate $folder] status out errors datasheet readme
check no_schematic_exits_0 [expr {$status eq "0"}] "status $status: $errors"
check no_schematic_not_run [has_line $datasheet "| transimpedance | at least 83 dBOhm | 85 | 86 | 84 | 84, fast | extracted | not run | demo_channel |"] "schematic cell is not 'not run'"

# A schematic run of one corner fills its cells from that corner alone.
set folder [copy_case schematic_one_corner]
set path [file join $folder runs demo_schematic spec values.csv]
write_file $path [join [lsearch -all -inline -not -regexp [split [read_file $path] \n] {,(slow|fast),}] \n]
lassign [generate $folder --schematic [file join $folder runs demo_schematic]] status out errors datasheet readme
check schematic_one_corner_exits_0 [expr {$status eq "0"}] "status $status: $errors"
check schematic_one_corner_cell [has_line $datasheet "| transimpedance | at least 83 dBOhm | 85 | 86 | 84 | 84, fast | extracted | 85.1, tt (run at tt only) | demo_channel |"] \
    "no transimpedance line with a tt-only schematic cell"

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

proc drop_rows {folder rows} {
    set path [file join $folder runs demo_channel spec values.csv]
    set kept {}
    foreach line [split [read_file $path] \n] {
        if {[lindex [split $line ,] 0] ni $rows} {
            lappend kept $line
        }
    }
    write_file $path [join $kept \n]
}

broken model_logic_flow_missing {
    foreach bench {model rtl flow} {
        file delete -force [file join $folder runs demo_channel spec $bench]
    }
    drop_rows $folder {model_peak rtl_bench slack_slow}
} "row model_peak has no figure at slow" "| model_peak | at most 10 % | missing | missing | missing | missing | model | not run | demo_channel |"
broken model_corner_missing {
    file delete -force [file join $folder runs demo_channel spec model slow]
} "model/slow" "| peak_error_pct | model | 3 | missing | 5 |"
broken pending_row_missing {
    drop_rows $folder {slack_slow}
} "row slack_slow has no figure at tt" "| slack_slow (pending) | at least 0 ns, tt only | missing | - | - | missing | routed logic | not run | demo_channel |"
broken values_garbled {
    set path [file join $folder runs demo_channel spec values.csv]
    write_file $path [string map {85.0 abc} [read_file $path]]
} "not a number" "| noise | at most 30 nA rms | missing | missing | missing | missing | extracted | not run | demo_channel |"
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
    --configs [file join $folder signoff] --out [file join $folder doc] --readme [file join $folder README.md] --gds $gds]] status out errors
set datasheet_path [file join $folder doc datasheet.md]
check no_runs_fail [expr {$status eq "1" && [string match "*absent_channel/report.json*" $errors] && [file exists $datasheet_path]
    && [string match "*This datasheet is incomplete.*" [read_file $datasheet_path]]}] "status $status: $errors"

# COMMAND LINE
set folder [copy_case command_line]
lassign [generate $folder --colour red] status out errors
check unknown_option_fails [expr {$status eq "1" && [string match "*unknown option*" $errors]}] "status $status: $errors"
lassign [generate $folder --readme [file join $folder absent.md]] status out errors
check absent_readme_fails [expr {$status eq "1" && [string match "*cannot open*absent.md*" $errors]}] "status $status: $errors"
lassign [generate $folder --schematic [file join $folder runs demo_channel]] status out errors datasheet
check extracted_as_schematic_fails [expr {$status eq "1" && [string match "*simulated tia_core from an extraction*" $errors]}] "status $status: $errors"

file delete -force [datasheet::scratch]
finish
