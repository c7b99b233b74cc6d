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
set low_pulse_ua 30           ;# low range pulse at the same code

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
# At most two ngspice runs at a time, in the order queued. The comparator deck needs the
# replica level from the loop deck and the coarse DAC deck the low range's trip point
# from the low deck, so each is queued ahead of the rest as soon as that deck ends.
proc queue_deck {name {place end}} {
    global queued
    set queued [linsert $queued $place $name]
    launch
}

proc launch {} {
    global queued running
    while {[dict size $running] < 2 && [llength $queued] > 0} {
        set queued [lassign $queued name]
        start_deck $name
    }
}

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
    global running finished follow_ups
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
    if {[dict get $finished $name] eq "" && [dict exists $follow_ups $name]} {
        lassign [dict get $follow_ups $name] next command
        {*}$command
        queue_deck $next 0
    }
    launch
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

proc read_levels {prefix codes} {
    set ins {}
    set outs {}
    set refs {}
    foreach code $codes {
        set row [lindex [wrdata::records [table ${prefix}_$code.dat {code_value in_v out_v ref_v}]] 0]
        if {abs([dict get $row code_value] - $code) > 1e-6} {
            fail "${prefix}_$code.dat holds code [dict get $row code_value]"
        }
        lappend ins [dict get $row in_v]
        lappend outs [dict get $row out_v]
        lappend refs [dict get $row ref_v]
    }
    list $ins $outs $refs
}

proc write_replica_level {} {
    global folder level_codes replica_level
    check_deck loop [level_files levels_awake $level_codes]
    lassign [read_levels levels_awake $level_codes] ins outs refs
    set replica_level [expr {[tcl::mathop::+ {*}$refs] / [llength $refs]}]
    set channel [open [file join $folder model_levels.spice] w]
    puts $channel [format ".param replica_level=%.7g" $replica_level]
    close $channel
}

# The coarse DAC is held at the level of in at code 32 with the search cell on, where
# the net current into in is the fine DAC's half cell, so in sits a fraction of a mV
# from the trip point.
proc write_low_trip_point {} {
    global folder low_level_codes
    check_deck low [level_files levels_low $low_level_codes]
    lassign [read_levels levels_low $low_level_codes] ins
    set channel [open [file join $folder model_low_levels.spice] w]
    puts $channel [format ".param low_trip_point=%.7g" [lindex $ins [lsearch -exact $low_level_codes 32]]]
    close $channel
}

proc level_files {prefix codes} {
    lmap code $codes {set code ${prefix}_$code.dat}
}

set running {}
set finished {}
set queued {}
set level_codes {24 32 40 48 56}

# The low range's levels keep out within 40 mV of the trip point, the span of the
# 30 uA pulse at code 40, because A3's gain falls as out rises: at slow the step of out
# per code is a sixth smaller at code 56 than at code 24.
set low_level_codes {24 28 32 36 40}
set follow_ups [dict create loop {comparator write_replica_level} low {coarse_dac write_low_trip_point}]
foreach name {loop low wake pulse_low pulse} {
    queue_deck $name
}

# DAC, SEARCH CELL AND LEVELS
wait_for loop
check_deck loop [list dac_levels.dat search_cell.dat loop_awake.dat loop_sleep.dat \
    {*}[level_files levels_awake $level_codes] {*}[level_files levels_sleep $level_codes]]

# A step outside half to one and a half LSB means a cell or the sign is wired wrong.
proc dac_levels {name minimum_lsb maximum_lsb} {
    set loaded [table $name {v-sweep code_value dac_ua}]
    set levels [wrdata::column $loaded dac_ua]
    if {[catch {fit::dac_table [wrdata::column $loaded code_value] $levels} steps]} {
        fail "$name: $steps"
    }
    set lsb [dict get $steps lsb]
    if {[catch {
        fit::sensible "$name: mean LSB" $lsb $minimum_lsb $maximum_lsb uA
        fit::sensible "$name: smallest step" [dict get $steps smallest_step] [expr {0.5 * $lsb}] [expr {1.5 * $lsb}] uA
        fit::sensible "$name: largest step" [dict get $steps largest_step] [expr {0.5 * $lsb}] [expr {1.5 * $lsb}] uA
    } message]} {
        fail $message
    }
    list $levels $lsb
}

# The search cell is half an LSB.
proc search_cell {name lsb} {
    set current [lindex [wrdata::column [table $name {search_ua}] search_ua] 0]
    if {[catch {fit::sensible "$name: search current" $current [expr {0.25 * $lsb}] $lsb uA} message]} {
        fail $message
    }
    return $current
}

lassign [dac_levels dac_levels.dat 0.125 0.5] dac_levels fine_lsb
set search_ua [search_cell search_cell.dat $fine_lsb]

proc drawn {dac_levels search codes} {
    lmap code $codes {expr {[lindex $dac_levels $code] - $search}}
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

lassign [read_levels levels_awake $level_codes] awake_ins awake_outs
lassign [read_levels levels_sleep $level_codes] sleep_ins sleep_outs
set awake_currents [drawn $dac_levels $search_ua $level_codes]
set sleep_currents $awake_currents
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
# The sleep loop takes a second pole for A3's output and its load's gate switches, which
# move its phase above a few MHz at slow. The model keeps the dominant one.
if {[catch {fit::loop_gain $sleep_frequencies $sleep_re $sleep_im $resistance $sleep_input_capacitance 2} sleep_loop]} {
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

# COMPARATOR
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

# LOW RANGE
# A3 alone closes the loop through Rf parallel Rf2, and its output resistance is of the
# order of that resistance or above. The model takes its gain from the levels near the
# trip point and its pole from the loop, which must bear out that gain. Cin is read at
# 100 MHz, near the range's bandwidth, because A3's Miller capacitance at in falls with
# its gain: 1.29 pF at 1 MHz and 0.95 pF at 100 MHz at slow on the schematic.
wait_for low
check_deck low [list low_loop.dat {*}[level_files levels_low $low_level_codes]]
lassign [read_levels levels_low $low_level_codes] low_ins low_outs
wait_for coarse_dac
check_deck coarse_dac {coarse_dac_levels.dat coarse_search_cell.dat}
lassign [dac_levels coarse_dac_levels.dat 1.0 4.0] coarse_levels coarse_lsb
set coarse_search_ua [search_cell coarse_search_cell.dat $coarse_lsb]
set low_currents [drawn $coarse_levels $coarse_search_ua $low_level_codes]
if {[catch {fit::closed_loop_levels $low_ins $low_outs $low_currents} low_fit]} {
    fail "low range levels: $low_fit"
}
set low_resistance [dict get $low_fit resistance]

set loaded [table low_loop.dat {frequency tv_re tv_im ti_re ti_im input_cap}]
set low_frequencies [wrdata::column $loaded frequency]
set low_input_capacitance [value_at $low_frequencies [wrdata::column $loaded input_cap] 1e8]
if {[catch {fit::output_stage_loop $low_frequencies [wrdata::column $loaded tv_re] [wrdata::column $loaded tv_im] \
        [wrdata::column $loaded ti_re] [wrdata::column $loaded ti_im] $low_resistance $low_input_capacitance \
        [dict get $low_fit gain]} low_loop]} {
    fail "low range loop: $low_loop"
}

if {[catch {
    fit::sensible "low range: feedback resistance" $low_resistance 1e3 [expr {0.5 * $resistance}] ohm
    fit::sensible "low range: input capacitance" $low_input_capacitance 0.3e-12 3e-12 F
    fit::sensible "low range: loop gain at low frequency" [dict get $low_loop a0] 1.2 100
    fit::sensible "low range: pole of A3" [dict get $low_loop pole] 1e6 20e9 Hz
    fit::sensible "low range: loop fit error" [dict get $low_loop error] 0 0.1
    fit::sensible "low range: gain from the levels" [dict get $low_fit gain] 0.3 [dict get $low_loop a0]
    fit::sensible "low range: trip point" [dict get $low_fit trip] \
        [expr {[dict get $sleep_fit trip] - 0.05}] [expr {[dict get $sleep_fit trip] + 0.05}] V
} message]} {
    fail $message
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
    wake_time_constant_s $wake_time_constant \
    low_feedback_resistance_ohm $low_resistance \
    low_input_capacitance_f $low_input_capacitance \
    low_loop_gain [dict get $low_loop loaded_gain] \
    low_pole_hz [dict get $low_loop loaded_pole] \
    low_trip_point_v [dict get $low_fit trip] \
    coarse_search_current_ua $coarse_search_ua]
for {set code 0} {$code < 64} {incr code} {
    dict set parameters dac_current_ua_$code [lindex $dac_levels $code]
}
for {set code 0} {$code < 64} {incr code} {
    dict set parameters coarse_dac_current_ua_$code [lindex $coarse_levels $code]
}
set parameter_path [file join $folder params.txt]
fit::write_parameters $parameter_path $parameters

# MODEL RUNS
# Icarus waits for the last decks, so the bench never runs more than two simulators.
wait_for pulse
check_deck pulse {pulse_transistors.dat}
wait_for pulse_low
check_deck pulse_low {pulse_low_transistors.dat}

proc compile {image sources} {
    global folder root
    set path [file join $folder $image]
    if {[catch {exec iverilog -g2012 -o $path {*}[lmap source $sources {file join $root $source}]} message]} {
        fail "iverilog: [lindex [split $message \n] 0]"
    }
    return $path
}

proc simulate {path arguments} {
    if {[catch {exec vvp -n $path {*}$arguments 2>@1} output]} {
        fail "vvp [file tail $path]: [lindex [split [string trim $output] \n] 0]"
    }
    return $output
}

set image [compile pulse_tb.vvp {model/lodtrim_model.sv model/pulse_tb.sv}]
simulate $image [list +model_params=$parameter_path +model_step_ps=$pulse_step_ps +code=$pulse_code \
    +out=[file join $folder pulse_model.dat]]
simulate $image [list +model_params=$parameter_path +model_step_ps=$pulse_step_ps +code=$pulse_code \
    +low_gain=1 +amplitude_ua=$low_pulse_ua +out=[file join $folder pulse_low_model.dat]]
set image [compile threshold_tb.vvp {model/lodtrim_model.sv model/threshold_tb.sv rtl/lodtrim_cal.sv}]
set output [simulate $image [list +model_params=$parameter_path +model_step_ps=$calibration_step_ps +thr=$threshold]]
set model_figures {}
foreach line [split $output \n] {
    if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
        dict set model_figures $name $value
    }
}
foreach name {tz_dbohm bw_mhz lsb_ua low_tz_dbohm low_bw_mhz low_lsb_ua code_model pulse_excess_ua} {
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
set low_transistors [peak pulse_low_transistors.dat]
set low_model [peak pulse_low_model.dat]
foreach {range value} [list high $transistors low $low_transistors] {
    if {$value <= 0} {
        fail "the transistors' out does not move for the pulse in the $range range"
    }
}

# REPORT
dict for {name value} $parameters {
    puts [format "%s = %.6g" $name $value]
}
puts [format "loop_fit_error = %.4f" [dict get $awake_loop error]]
puts [format "sleep_loop_fit_error = %.4f" [dict get $sleep_loop error]]
puts [format "comparator_fit_error = %.4f" [dict get $comparator error]]
puts [format "peak_transistors_mv = %.3f" [expr {$transistors * 1e3}]]
puts [format "peak_model_mv = %.3f" [expr {$model * 1e3}]]
puts [format "peak_error_pct = %.3f" [expr {abs($model - $transistors) / $transistors * 100.0}]]
puts [format "tz_dbohm = %.3f" [dict get $model_figures tz_dbohm]]
puts [format "bw_mhz = %.2f" [dict get $model_figures bw_mhz]]
puts [format "lsb_ua = %.5f" [dict get $model_figures lsb_ua]]
puts [format "code_model = %d" [dict get $model_figures code_model]]
puts [format "pulse_excess_thr8_ua = %.4f" [dict get $model_figures pulse_excess_ua]]
puts [format "low_loop_a0 = %.4f" [dict get $low_loop a0]]
puts [format "low_output_resistance_ohm = %.1f" [dict get $low_loop output_resistance]]
puts [format "low_loop_fit_error = %.4f" [dict get $low_loop error]]
puts [format "peak_low_transistors_mv = %.3f" [expr {$low_transistors * 1e3}]]
puts [format "peak_low_model_mv = %.3f" [expr {$low_model * 1e3}]]
puts [format "low_peak_error_pct = %.3f" [expr {abs($low_model - $low_transistors) / $low_transistors * 100.0}]]
puts [format "low_tz_dbohm = %.3f" [dict get $model_figures low_tz_dbohm]]
puts [format "low_bw_mhz = %.2f" [dict get $model_figures low_bw_mhz]]
puts [format "low_lsb_ua = %.5f" [dict get $model_figures low_lsb_ua]]
