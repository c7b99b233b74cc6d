set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench wrdata.tcl]
source [file join $root model fit.tcl]

set pulse_code 40             ;# b = 32 + thr 8, the typical calibrated code
set pulse_start 2e-9          ;# pulse edge in both pulse records
set comparator_edge 0.1e-9
set calibration_step_ps 20
set pulse_step_ps 1
set threshold 8
set lsb_ua 0.25

# Decks still running are stopped, so none outlives a failed run.
proc fail {message} {
    global running
    if {[info exists running]} {
        dict for {name pipe} $running {
            catch {exec kill {*}[pid $pipe]}
        }
    }
    puts stderr "model: $message"
    exit 1
}

# COMMAND LINE AND ENVIRONMENT
if {[llength $argv] != 0} {
    fail "usage: model.tcl (run by signoff, with SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set)"
}
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set folder [file normalize $env(SIGNOFF_DIR)]
if {![file isdirectory $folder]} {
    fail "cannot open folder $folder"
}
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![file readable $env($name)]} {
        fail "cannot read $env($name)"
    }
}
set spiceinit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
if {![file readable $spiceinit]} {
    fail "cannot read $spiceinit"
}
file copy -force $spiceinit [file join $folder .spiceinit]
set env(PDK) ihp-sg13g2

set channel [open [file join $folder model_inputs.spice] w]
puts $channel ".include [file normalize $env(SIGNOFF_HEADER)]"
puts $channel ".include [file normalize $env(SIGNOFF_NETLIST)]"
puts $channel ".include [file join $root bench photodiode.spice]"
close $channel

# DECKS
# Two ngspice runs at a time. The comparator deck waits for the replica level from
# the loop deck.
proc start_deck {name} {
    global folder root running
    file copy -force [file join $root bench model_$name.sp] [file join $folder model_$name.sp]
    set command [list sh -c "cd '$folder' && exec ngspice -b model_$name.sp >model_$name.log 2>&1"]
    set pipe [open |$command r]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list deck_done $name $pipe]
    dict set running $name $pipe
}

proc deck_done {name pipe} {
    global running finished
    read $pipe
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe} message]} {
        dict set finished $name "ngspice stopped: [lindex [split $message \n] 0]"
    } else {
        dict set finished $name ""
    }
    dict unset running $name
}

proc check_deck {name outputs} {
    global folder finished
    set status [dict get $finished $name]
    set log [file join $folder model_$name.log]
    if {$status ne ""} {
        fail "deck model_$name.sp: $status, see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp {^\s*Error\M} $line] || [string match "*simulation(s) aborted*" $line]} {
            fail "deck model_$name.sp: [string trim $line]"
        }
    }
    foreach output $outputs {
        if {![file exists [file join $folder $output]]} {
            fail "deck model_$name.sp wrote no $output"
        }
    }
}

proc table {name columns} {
    global folder
    if {[catch {wrdata::load [file join $folder $name] $columns} loaded]} {
        fail $loaded
    }
    return $loaded
}

proc wait_for {name} {
    global finished
    while {![dict exists $finished $name]} {
        vwait finished
    }
}

set running {}
set finished {}
set level_codes {24 32 40 48 56}
start_deck loop
start_deck pulse

# DAC, SEARCH CELL AND LEVELS
wait_for loop
set level_files {}
foreach state {awake sleep} {
    foreach code $level_codes {
        lappend level_files levels_${state}_$code.dat
    }
}
check_deck loop [list dac_levels.dat search_cell.dat loop_awake.dat loop_sleep.dat {*}$level_files]

set dac [table dac_levels.dat {v-sweep code_value dac_ua}]
set dac_codes [wrdata::column $dac code_value]
set dac_levels [wrdata::column $dac dac_ua]
if {[llength $dac_codes] != 64} {
    fail "dac_levels.dat does not hold the 64 codes"
}
for {set code 0} {$code < 64} {incr code} {
    if {abs([lindex $dac_codes $code] - $code) > 1e-6} {
        fail "dac_levels.dat holds code [lindex $dac_codes $code] in place of $code"
    }
}
set search_ua [lindex [wrdata::column [table search_cell.dat {search_ua}] search_ua] 0]

proc levels {state} {
    global level_codes dac_levels search_ua
    set ins {}
    set outs {}
    set refs {}
    set currents {}
    foreach code $level_codes {
        set row [lindex [wrdata::records [table levels_${state}_$code.dat {code_value in_v out_v ref_v}]] 0]
        if {abs([dict get $row code_value] - $code) > 1e-6} {
            fail "levels_${state}_$code.dat holds code [dict get $row code_value]"
        }
        lappend ins [dict get $row in_v]
        lappend outs [dict get $row out_v]
        lappend refs [dict get $row ref_v]
        lappend currents [expr {[lindex $dac_levels $code] - $search_ua}]
    }
    list $ins $outs $refs $currents
}

# LOOP GAIN
proc loop_table {name} {
    set loaded [table $name {frequency t_re t_im input_cap}]
    list [wrdata::column $loaded frequency] [wrdata::column $loaded t_re] \
        [wrdata::column $loaded t_im] [wrdata::column $loaded input_cap]
}

proc value_at {frequencies values frequency} {
    foreach f $frequencies value $values {
        if {$f >= $frequency} {
            return $value
        }
    }
    fail "no point at [expr {$frequency / 1e6}] MHz"
}

lassign [levels awake] awake_ins awake_outs awake_refs awake_currents
lassign [levels sleep] sleep_ins sleep_outs sleep_refs sleep_currents
lassign [loop_table loop_awake.dat] frequencies t_re t_im capacitances
set input_capacitance [value_at $frequencies $capacitances 1e7]
lassign [loop_table loop_sleep.dat] sleep_frequencies sleep_re sleep_im sleep_capacitances
set sleep_input_capacitance [value_at $sleep_frequencies $sleep_capacitances 1e7]

# Rf from the awake levels first, with a trial gain that only sets the trip point.
if {[catch {fit::levels $awake_ins $awake_outs $awake_currents 10.0} awake_fit]} { fail $awake_fit }
set resistance [dict get $awake_fit resistance]
if {[catch {fit::loop_gain $frequencies $t_re $t_im $resistance $input_capacitance 3} awake_loop]} {
    fail "awake loop: $awake_loop"
}
if {[catch {fit::loop_gain $sleep_frequencies $sleep_re $sleep_im $resistance $sleep_input_capacitance 1} sleep_loop]} {
    fail "sleep loop: $sleep_loop"
}
set loop_gain [dict get $awake_loop a0]
set output_stage_gain [dict get $sleep_loop a0]
if {$output_stage_gain >= $loop_gain} {
    fail "the sleep loop gain $output_stage_gain is not below the awake loop gain $loop_gain"
}
foreach {name fitted} [list awake $awake_loop sleep $sleep_loop] {
    if {[dict get $fitted error] > 0.1} {
        fail [format "the %s loop gain departs from its pole fit by %.3g rms" $name [dict get $fitted error]]
    }
}
if {[catch {fit::levels $awake_ins $awake_outs $awake_currents $loop_gain} awake_fit]} { fail $awake_fit }
if {[catch {fit::levels $sleep_ins $sleep_outs $sleep_currents $output_stage_gain} sleep_fit]} { fail $sleep_fit }
set replica_level [expr {[tcl::mathop::+ {*}$awake_refs] / [llength $awake_refs]}]

# COMPARATOR
set channel [open [file join $folder model_levels.spice] w]
puts $channel [format ".param replica_level=%.7g" $replica_level]
close $channel
start_deck comparator
wait_for pulse
check_deck pulse {pulse_transistors.dat}
start_deck wake
wait_for comparator
set cases {}
foreach standing {0.037 0.11} {
    foreach overdrive {0.002 0.003 0.005 0.01 0.02 0.04} {
        lappend cases comparator_${standing}_$overdrive.dat
    }
}
check_deck comparator [list comparator_dc.dat {*}$cases]

set sweep [table comparator_dc.dat {v-sweep diff_v cmp_v supply_v}]
set supply [lindex [wrdata::column $sweep supply_v] 0]
if {[catch {fit::crossing [wrdata::column $sweep diff_v] [wrdata::column $sweep cmp_v] \
        [expr {$supply / 2}] -1 fall} offset]} {
    fail "comparator_dc.dat: $offset"
}
set delays {}
foreach path $cases {
    set record [table $path {time diff_v cmp_v supply_v}]
    set times [wrdata::column $record time]
    set differences [wrdata::column $record diff_v]
    set levels_cmp [wrdata::column $record cmp_v]
    set standing [expr {[lindex $differences 0] - $offset}]
    set overdrive [expr {$offset - [lindex $differences end]}]
    if {[lindex $levels_cmp 0] > $supply / 2} {
        fail "cmp is high before the step in $path"
    }
    set edge_middle [fit::crossing $times $differences \
        [expr {0.5 * ([lindex $differences 0] + [lindex $differences end])}] 0 fall]
    if {[catch {fit::crossing $times $levels_cmp [expr {$supply / 2}] $edge_middle rise} trip]} {
        fail "$path: $trip"
    }
    lappend delays $standing $overdrive [expr {$trip - $edge_middle}]
}
if {[catch {fit::comparator $delays $comparator_edge} comparator]} {
    fail $comparator
}

# WAKE
wait_for wake
check_deck wake {wake.dat}
set record [table wake.dat {time awake_v out_v}]
set times [wrdata::column $record time]
if {[catch {fit::crossing $times [wrdata::column $record awake_v] [expr {$supply / 2}] 20e-9 rise} wake_edge]} {
    fail "wake.dat: $wake_edge"
}
if {[catch {fit::wake_time_constant $times [wrdata::column $record out_v] $wake_edge} wake_time_constant]} {
    fail "wake.dat: $wake_time_constant"
}

# PARAMETERS
set parameters [dict create \
    feedback_resistance_ohm [dict get $awake_fit resistance] \
    input_capacitance_f $input_capacitance \
    sleep_input_capacitance_f $sleep_input_capacitance \
    loop_gain $loop_gain \
    output_stage_gain $output_stage_gain \
    pole1_hz [lindex [dict get $awake_loop poles] 0] \
    pole2_hz [lindex [dict get $awake_loop poles] 1] \
    pole3_hz [lindex [dict get $awake_loop poles] 2] \
    sleep_pole_hz [lindex [dict get $sleep_loop poles] 0] \
    trip_point_v [dict get $awake_fit trip] \
    sleep_trip_point_v [dict get $sleep_fit trip] \
    replica_level_v $replica_level \
    search_current_ua $search_ua \
    comparator_offset_v $offset \
    comparator_lag_s [dict get $comparator lag] \
    comparator_slew_s [dict get $comparator slew] \
    comparator_steer_v [dict get $comparator steer] \
    wake_time_constant_s $wake_time_constant]
for {set code 0} {$code < 64} {incr code} {
    dict set parameters dac_current_ua_$code [lindex $dac_levels $code]
}
set parameter_path [file join $folder params.txt]
fit::write_parameters $parameter_path $parameters

# MODEL RUNS
proc icarus {image sources arguments} {
    global folder root
    set path [file join $folder $image]
    if {[catch {exec iverilog -g2012 -o $path {*}[lmap source $sources {file join $root $source}]} message]} {
        fail "iverilog: [lindex [split $message \n] 0]"
    }
    if {[catch {exec vvp -n $path {*}$arguments 2>@1} output]} {
        fail "vvp $image: [lindex [split [string trim $output] \n] 0]"
    }
    return $output
}

icarus pulse_tb.vvp {model/lodtrim_model.sv model/pulse_tb.sv} \
    [list +model_params=$parameter_path +model_step_ps=$pulse_step_ps +code=$pulse_code \
        +out=[file join $folder pulse_model.dat]]
set output [icarus threshold_tb.vvp {model/lodtrim_model.sv model/threshold_tb.sv rtl/lodtrim_cal.sv} \
    [list +model_params=$parameter_path +model_step_ps=$calibration_step_ps +thr=$threshold]]
set model_figures {}
foreach line [split $output \n] {
    if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
        dict set model_figures $name $value
    }
}
foreach name {tz_dbohm bw_mhz lsb_ua code_model pulse_excess_ua} {
    if {![dict exists $model_figures $name]} {
        fail "threshold_tb printed no $name"
    }
}

# PULSE COMPARISON
proc peak {name} {
    global pulse_start
    set record [table $name {time out_v}]
    set times [wrdata::column $record time]
    if {[lindex $times end] < $pulse_start + 20e-9} {
        fail "$name ends before 20 ns after the pulse"
    }
    if {[catch {fit::peak_excursion $times [wrdata::column $record out_v] $pulse_start} excursion]} {
        fail "$name: $excursion"
    }
    return $excursion
}
set transistors [peak pulse_transistors.dat]
set model [peak pulse_model.dat]
if {$transistors <= 0} {
    fail "the transistors' out does not move for the pulse"
}

# REPORT
dict for {name value} $parameters {
    puts [format "%s = %.6g" $name $value]
}
puts [format "loop_fit_error = %.4f" [dict get $awake_loop error]]
puts [format "comparator_fit_error = %.4f" [dict get $comparator error]]
puts [format "peak_transistors_mv = %.3f" [expr {$transistors * 1e3}]]
puts [format "peak_model_mv = %.3f" [expr {$model * 1e3}]]
puts [format "peak_error_pct = %.3f" [expr {abs($model - $transistors) / $transistors * 100.0}]]
puts [format "tz_dbohm = %.3f" [dict get $model_figures tz_dbohm]]
puts [format "bw_mhz = %.2f" [dict get $model_figures bw_mhz]]
puts [format "lsb_ua = %.5f" [dict get $model_figures lsb_ua]]
puts [format "code_model = %d" [dict get $model_figures code_model]]
puts [format "pulse_excess_thr8_ua = %.4f" [dict get $model_figures pulse_excess_ua]]
