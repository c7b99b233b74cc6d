source [file join [file dirname [info script]] testlib.tcl]
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model fit.tcl]
set pi [expr {acos(-1)}]

proc fails {script} {
    expr {[catch {uplevel 1 $script}] == 1}
}

# LINE AND MINIMIZER
lassign [fit::line {1 2 3 4} {5 3 1 -1}] slope intercept
check line_slope [within $slope -2.0 1e-12] $slope
check line_intercept [within $intercept 7.0 1e-12] $intercept
check line_one_point_fails [fails {fit::line {1} {2}}]
check line_same_x_fails [fails {fit::line {2 2} {1 3}}]

proc bowl {point} {
    lassign $point x y
    expr {($x - 3.0) ** 2 + 10.0 * ($y + 1.5) ** 2}
}
lassign [fit::minimize bowl {0.0 0.0} {1.0 1.0}] best cost
check minimum_x [within [lindex $best 0] 3.0 1e-3] $best
check minimum_y [within [lindex $best 1] -1.5 1e-3] $best

# LOOP GAIN
# T = a0 / prod(1 + j f / pole) / (1 + j 2 pi f Rf Cin), as the loop deck measures it.
proc synthetic_loop {a0 poles resistance capacitance} {
    global pi
    set frequencies {}
    set reals {}
    set imaginaries {}
    for {set index 0} {$index <= 300} {incr index} {
        set frequency [expr {1e4 * 10.0 ** ($index / 50.0)}]
        set re $a0
        set im 0.0
        foreach pole $poles {
            set x [expr {$frequency / $pole}]
            set new_re [expr {($re + $im * $x) / (1.0 + $x * $x)}]
            set im [expr {($im - $re * $x) / (1.0 + $x * $x)}]
            set re $new_re
        }
        set x [expr {2.0 * $pi * $frequency * $resistance * $capacitance}]
        set new_re [expr {($re + $im * $x) / (1.0 + $x * $x)}]
        set im [expr {($im - $re * $x) / (1.0 + $x * $x)}]
        lappend frequencies $frequency
        lappend reals $new_re
        lappend imaginaries $im
    }
    list $frequencies $reals $imaginaries
}

lassign [synthetic_loop 11.5 {300e6 2e9} 20e3 0.75e-12] frequencies reals imaginaries
set fitted [fit::loop_gain $frequencies $reals $imaginaries 20e3 0.75e-12 3]
lassign [dict get $fitted poles] pole1 pole2 pole3
check loop_a0 [within [dict get $fitted a0] 11.5 {relative 0.002}] [dict get $fitted a0]
check loop_first_pole [within $pole1 300e6 {relative 0.03}] $pole1
check loop_second_pole [within $pole2 2e9 {relative 0.1}] $pole2
check loop_unseen_pole_at_limit [expr {$pole3 > 2e10}] $pole3
check loop_fit_error_small [expr {[dict get $fitted error] < 0.01}] [dict get $fitted error]

# The input pole is divided out: with Cin read twice too large the first pole moves.
set doubled [fit::loop_gain $frequencies $reals $imaginaries 20e3 1.5e-12 3]
check loop_input_pole_divided [expr {![within [lindex [dict get $doubled poles] 0] 300e6 {relative 0.1}]}] \
    [dict get $doubled poles]

lassign [synthetic_loop 1.8 {60e6} 20e3 0.8e-12] frequencies reals imaginaries
set fitted [fit::loop_gain $frequencies $reals $imaginaries 20e3 0.8e-12 1]
check sleep_a0 [within [dict get $fitted a0] 1.8 {relative 0.002}] [dict get $fitted a0]
check sleep_pole [within [lindex [dict get $fitted poles] 0] 60e6 {relative 0.02}] [dict get $fitted poles]

lassign [synthetic_loop 0.8 {60e6} 20e3 0.8e-12] frequencies reals imaginaries
check loop_below_unity_fails [fails {fit::loop_gain $frequencies $reals $imaginaries 20e3 0.8e-12 1}]
lassign [synthetic_loop -11.5 {300e6} 20e3 0.75e-12] frequencies reals imaginaries
check loop_negative_fails [fails {fit::loop_gain $frequencies $reals $imaginaries 20e3 0.75e-12 1}]
check loop_short_lists_fail [fails {fit::loop_gain $frequencies [lrange $reals 1 end] $imaginaries 20e3 0.75e-12 1}]
check loop_no_resistance_fails [fails {fit::loop_gain $frequencies $reals $imaginaries 0 0.75e-12 1}]

# LEVELS
# Rf = 20 kOhm, gain 11.5, trip 0.53 V: in = trip - Rf i / (1 + gain), out = in + Rf i.
set currents {-2.0 0.0 2.0 4.0 6.0}
set ins {}
set outs {}
foreach current $currents {
    set in [expr {0.53 - 20e3 * $current * 1e-6 / 12.5}]
    lappend ins $in
    lappend outs [expr {$in + 20e3 * $current * 1e-6}]
}
set fitted [fit::levels $ins $outs $currents 11.5]
check levels_resistance [within [dict get $fitted resistance] 20e3 {relative 1e-6}] $fitted
check levels_trip [within [dict get $fitted trip] 0.53 1e-9] $fitted
check levels_swapped_nodes_fail [fails {fit::levels $outs $ins $currents 11.5}]
check levels_negated_currents_fail [fails {fit::levels $ins $outs [lmap c $currents {expr {-$c}}] 11.5}]
check levels_count_mismatch_fails [fails {fit::levels $ins [lrange $outs 1 end] $currents 11.5}]

# DOUBLE INJECTION
# Tv = T (1 + r) + r and Ti = T (1 + 1 / r) + 1 / r for an impedance ratio r, complex
# numbers as {re im}.
proc c_mul {a b} {
    lassign $a a_re a_im
    lassign $b b_re b_im
    list [expr {$a_re * $b_re - $a_im * $b_im}] [expr {$a_re * $b_im + $a_im * $b_re}]
}
proc c_div {a b} {
    lassign $a a_re a_im
    lassign $b b_re b_im
    set size [expr {$b_re * $b_re + $b_im * $b_im}]
    list [expr {($a_re * $b_re + $a_im * $b_im) / $size}] [expr {($a_im * $b_re - $a_re * $b_im) / $size}]
}
proc c_add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}
proc c_abs {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

set loop {1.5 -0.8}
set ratio {0.3 0.1}
set tv [c_add [c_mul $loop [c_add {1 0} $ratio]] $ratio]
set inverse [c_div {1 0} $ratio]
set ti [c_add [c_mul $loop [c_add {1 0} $inverse]] $inverse]
lassign [fit::double_injection [list [lindex $tv 0]] [list [lindex $tv 1]] [list [lindex $ti 0]] [list [lindex $ti 1]]] re im
check injection_known_loop [expr {[within $re 1.5 1e-12] && [within $im -0.8 1e-12]}] "$re $im"
lassign [fit::double_injection [list [lindex $tv 0]] [list [lindex $tv 1]] \
    [list [expr {-[lindex $ti 0]}]] [list [expr {-[lindex $ti 1]}]]] re im
check injection_current_sign_matters [expr {abs($re - 1.5) + abs($im + 0.8) > 0.1}] "$re $im"
check injection_count_mismatch_fails [fails {fit::double_injection {1 2} {0 0} {1} {0}}]
check injection_empty_fails [fails {fit::double_injection {} {} {} {}}]
check injection_garbled_fails [fails {fit::double_injection {1.2} {nan} {3} {0}}]
check injection_degenerate_fails [fails {fit::double_injection {-1} {0.5} {-1} {-0.5}}]

# OUTPUT STAGE ALONE
# A transconductance a0 / Ro into Ro, with its pole at the output node, drives Rf into
# Cin. Broken at the resistor, Zo = Ro / (1 + j f / pole), h = 1 / (1 + j w Rf Cin) and
# Zl = Rf + 1 / (j w Cin): Tv = a0 h / (1 + j f / pole) + Zo / Zl and
# Ti = Zl / Zo + a0 / (j w Ro Cin).
proc synthetic_stage {a0 pole output_resistance resistance capacitance} {
    global pi
    set lists {{} {} {} {} {}}
    for {set index 0} {$index <= 300} {incr index} {
        set frequency [expr {1e4 * 10.0 ** ($index / 50.0)}]
        set w [expr {2.0 * $pi * $frequency}]
        set stage [c_div {1 0} [list 1.0 [expr {$frequency / $pole}]]]
        set h [c_div {1 0} [list 1.0 [expr {$w * $resistance * $capacitance}]]]
        set zo [c_mul [list $output_resistance 0] $stage]
        set zl [list $resistance [expr {-1.0 / ($w * $capacitance)}]]
        set tv [c_add [c_mul [c_mul [list $a0 0] $h] $stage] [c_div $zo $zl]]
        set ti [c_add [c_div $zl $zo] [list 0 [expr {-$a0 / ($w * $output_resistance * $capacitance)}]]]
        foreach slot {0 1 2 3 4} value [list $frequency {*}$tv {*}$ti] {
            lset lists $slot [concat [lindex $lists $slot] $value]
        }
    }
    return $lists
}

lassign [synthetic_stage 1.8 300e6 1000.0 3700.0 1e-12] frequencies tv_re tv_im ti_re ti_im
lassign [fit::double_injection $tv_re $tv_im $ti_re $ti_im] re im
set index 150
set frequency [lindex $frequencies $index]
set w [expr {2.0 * $pi * $frequency * 3700.0 * 1e-12}]
set x [expr {$frequency / 300e6}]
set expected [c_div {1.8 0} [list [expr {1.0 - $x * $w}] [expr {$x + $w + $w * 1000.0 / 3700.0}]]]
check stage_injections_give_loop [expr {[within [lindex $re $index] [lindex $expected 0] 1e-9]
    && [within [lindex $im $index] [lindex $expected 1] 1e-9]}] "[lindex $re $index] [lindex $im $index] against $expected"

set k [expr {1000.0 / 3700.0}]
set gain [expr {(1.8 - $k) / (1.0 + $k)}]
set fitted [fit::output_stage_loop $frequencies $tv_re $tv_im $ti_re $ti_im 3700.0 1e-12 $gain]
check stage_a0 [within [dict get $fitted a0] 1.8 {relative 0.001}] $fitted
check stage_output_resistance [within [dict get $fitted output_resistance] 1000.0 {relative 0.01}] $fitted
check stage_pole [within [dict get $fitted pole] 300e6 {relative 0.02}] $fitted
check stage_loaded_gain [within [dict get $fitted loaded_gain] $gain {relative 1e-9}] $fitted
check stage_loaded_pole [within [dict get $fitted loaded_pole] [expr {(1.0 + $k) * 300e6}] {relative 0.02}] $fitted
check stage_fit_error_small [expr {[dict get $fitted error] < 0.01}] $fitted

# A gain from the levels that the loop does not bear out leaves a large error, whether
# it reads high or low.
foreach {name share} {stage_gain_high_shows 1.4 stage_gain_low_shows 0.7} {
    set wrong [fit::output_stage_loop $frequencies $tv_re $tv_im $ti_re $ti_im 3700.0 1e-12 [expr {$share * $gain}]]
    check $name [expr {[dict get $wrong error] > 0.05}] [dict get $wrong error]
}

# A high gain behind an output resistance several times Rf, as A3 without its diode
# load, and a pole below the input pole.
lassign [synthetic_stage 25.0 20e6 15000.0 3600.0 1e-12] frequencies tv_re tv_im ti_re ti_im
set k_high [expr {15000.0 / 3600.0}]
set fitted [fit::output_stage_loop $frequencies $tv_re $tv_im $ti_re $ti_im 3600.0 1e-12 \
    [expr {(25.0 - $k_high) / (1.0 + $k_high)}]]
check stage_high_gain_a0 [within [dict get $fitted a0] 25.0 {relative 0.001}] $fitted
check stage_high_gain_output_resistance [within [dict get $fitted output_resistance] 15000.0 {relative 0.01}] $fitted
check stage_low_pole [within [dict get $fitted pole] 20e6 {relative 0.02}] $fitted
check stage_high_gain_fit_error_small [expr {[dict get $fitted error] < 0.01}] $fitted

# The model's ideal source of the loaded gain and pole gives the circuit's closed-loop
# transimpedance. Circuit: i = (vi - vo) / R + j w C vi and
# 0 = -(a0 / Ro) vi - vo (1 / Ro + j w Co) + (vi - vo) / R, Co = 1 / (2 pi pole Ro).
# Model: vo = -gain vi / (1 + j f / pole'), with the same input node.
proc closed_loop {a0 pole output_resistance resistance capacitance loaded_gain loaded_pole frequency} {
    global pi
    set w [expr {2.0 * $pi * $frequency}]
    set output_capacitance [expr {1.0 / (2.0 * $pi * $pole * $output_resistance)}]
    set output_admittance [list [expr {1.0 / $output_resistance + 1.0 / $resistance}] [expr {$w * $output_capacitance}]]
    set gain_circuit [c_div [list [expr {1.0 / $resistance - $a0 / $output_resistance}] 0] $output_admittance]
    set gain_model [c_div [list [expr {-$loaded_gain}] 0] [list 1.0 [expr {$frequency / $loaded_pole}]]]
    set results {}
    foreach gain [list $gain_circuit $gain_model] {
        # i / vi = (1 - gain) / R + j w C, and vo = gain vi
        set admittance [list [expr {(1.0 - [lindex $gain 0]) / $resistance}] \
            [expr {-[lindex $gain 1] / $resistance + $w * $capacitance}]]
        lappend results [c_abs [c_div $gain $admittance]]
    }
    return $results
}
set problems {}
foreach frequency {1e6 50e6 150e6 400e6} {
    lassign [closed_loop 1.8 300e6 1000.0 3700.0 1e-12 [expr {(1.8 - $k) / (1.0 + $k)}] [expr {(1.0 + $k) * 300e6}] \
        $frequency] circuit model
    if {![within $model $circuit {relative 1e-9}]} {
        lappend problems "at $frequency Hz the model gives $model ohm against $circuit ohm"
    }
}
verdict stage_loaded_source_same_closed_loop $problems

lassign [synthetic_stage 0.8 300e6 1000.0 3700.0 1e-12] frequencies tv_re tv_im ti_re ti_im
check stage_below_unity_fails [fails {fit::output_stage_loop $frequencies $tv_re $tv_im $ti_re $ti_im 3700.0 1e-12 0.5}]
lassign [synthetic_stage 1.8 300e6 1000.0 3700.0 1e-12] frequencies tv_re tv_im ti_re ti_im
check stage_gain_above_loop_fails [fails {fit::output_stage_loop $frequencies $tv_re $tv_im $ti_re $ti_im 3700.0 1e-12 1.9}]
check stage_no_gain_fails [fails {fit::output_stage_loop $frequencies $tv_re $tv_im $ti_re $ti_im 3700.0 1e-12 0}]
check stage_short_lists_fail [fails {fit::output_stage_loop $frequencies [lrange $tv_re 1 end] $tv_im $ti_re $ti_im 3700.0 1e-12 $gain}]
check stage_no_resistance_fails [fails {fit::output_stage_loop $frequencies $tv_re $tv_im $ti_re $ti_im 0 1e-12 $gain}]
check stage_garbled_fails [fails {fit::output_stage_loop $frequencies [lreplace $tv_re 20 20 x] $tv_im $ti_re $ti_im 3700.0 1e-12 $gain}]
check stage_negated_loop_fails [fails {fit::output_stage_loop $frequencies \
    [lmap v $tv_re {expr {-$v}}] [lmap v $tv_im {expr {-$v}}] [lmap v $ti_re {expr {-$v}}] [lmap v $ti_im {expr {-$v}}] 3700.0 1e-12 $gain}]

# LEVELS, LOOP CLOSED
# Rf = 3.7 kOhm, gain 1.2, trip 0.52 V: Z = 3.7k x 1.2 / 2.2 = 2018.18 ohm.
set currents {-15.0 -7.0 1.0 9.0 17.0}
set ins {}
set outs {}
foreach current $currents {
    set in [expr {0.52 - 3700.0 * $current * 1e-6 / 2.2}]
    lappend ins $in
    lappend outs [expr {$in + 3700.0 * $current * 1e-6}]
}
set fitted [fit::closed_loop_levels $ins $outs $currents]
check closed_levels_resistance [within [dict get $fitted resistance] 3700.0 {relative 1e-9}] $fitted
check closed_levels_transimpedance [within [dict get $fitted transimpedance] [expr {3700.0 * 1.2 / 2.2}] {relative 1e-9}] $fitted
check closed_levels_gain [within [dict get $fitted gain] 1.2 {relative 1e-9}] $fitted
check closed_levels_trip [within [dict get $fitted trip] 0.52 1e-9] $fitted
check closed_levels_swapped_nodes_fail [fails {fit::closed_loop_levels $outs $ins $currents}]
check closed_levels_negated_currents_fail [fails {fit::closed_loop_levels $ins $outs [lmap c $currents {expr {-$c}}]}]
check closed_levels_count_mismatch_fails [fails {fit::closed_loop_levels $ins [lrange $outs 1 end] $currents}]
check closed_levels_one_point_fails [fails {fit::closed_loop_levels [lrange $ins 0 0] [lrange $outs 0 0] [lrange $currents 0 0]}]
check closed_levels_garbled_fails [fails {fit::closed_loop_levels [lreplace $ins 2 2 0.5x] $outs $currents}]

# in rising with the current, so out moves more than the drop across Rf: no gain fits.
set rising [lmap current $currents {expr {0.52 + 100.0 * $current * 1e-6}}]
set moving [lmap current $currents {expr {0.52 + 3800.0 * $current * 1e-6}}]
check closed_levels_no_gain_fails [fails {fit::closed_loop_levels $rising $moving $currents}]

# DAC TABLE
# 2 uA steps with the half cell and the fine DAC's 0.125 uA at code 32.
set codes {}
set levels {}
for {set code 0} {$code < 64} {incr code} {
    lappend codes $code
    lappend levels [expr {($code - 31.5) * 2.0 + 0.125}]
}
set table [fit::dac_table $codes $levels]
check dac_lsb [within [dict get $table lsb] 2.0 1e-12] $table
check dac_even_steps [expr {[within [dict get $table smallest_step] 2.0 1e-9] && [within [dict get $table largest_step] 2.0 1e-9]}] $table

# A step of 1.5 uA and one of 2.5 uA, the short one first and then last.
proc uneven {short long} {
    set levels {}
    set level -63.0
    for {set code 0} {$code < 64} {incr code} {
        if {$code == $short} {
            set level [expr {$level - 0.5}]
        } elseif {$code == $long} {
            set level [expr {$level + 0.5}]
        }
        lappend levels $level
        set level [expr {$level + 2.0}]
    }
    return $levels
}
foreach {name short long} {dac_short_step_first 10 50 dac_short_step_last 50 10} {
    set table [fit::dac_table $codes [uneven $short $long]]
    check $name [expr {[within [dict get $table lsb] 2.0 1e-12] && [within [dict get $table smallest_step] 1.5 1e-9]
        && [within [dict get $table largest_step] 2.5 1e-9]}] $table
}
check dac_63_codes_fail [fails {fit::dac_table [lrange $codes 0 62] [lrange $levels 0 62]}]
check dac_codes_out_of_order_fail [fails {fit::dac_table [lreplace $codes 3 4 4 3] $levels}]
check dac_falling_fails [fails {fit::dac_table $codes [lreverse $levels]}]
check dac_garbled_level_fails [fails {fit::dac_table $codes [lreplace $levels 7 7 -]}]

# SENSE
check sensible_inside [expr {[fit::sensible gain 1.5 1.2 4] == 1.5}]
check sensible_below_fails [fails {fit::sensible gain 1.1 1.2 4}]
check sensible_above_fails [fails {fit::sensible gain 4.1 1.2 4}]
check sensible_garbled_fails [fails {fit::sensible gain nan 1.2 4}]
catch {fit::sensible "low range: pole of A3" 5e6 10e6 20e9 Hz} message
check sensible_names_value [expr {$message eq "low range: pole of A3 = 5e+06 lies outside 1e+07 to 2e+10 Hz"}] $message

# CROSSINGS
set times {0 1 2 3 4 5 6}
set values {0 0 1 2 1 0 0}
check crossing_rise [within [fit::crossing $times $values 1.5 0 rise] 2.5 1e-12]
check crossing_fall [within [fit::crossing $times $values 1.5 0 fall] 3.5 1e-12]
check crossing_after_from [fails {fit::crossing $times $values 1.5 3 rise}]
check crossing_none_fails [fails {fit::crossing $times $values 3.0 0 rise}]
check crossing_direction_checked [fails {fit::crossing $times $values 1.5 0 up}]

# COMPARATOR
# With a sharp steering and an instant edge the delay is lag ln((S + o) / o) + slew:
# 0.5 ns ln 4 + 1 ns = 1.693 ns for S = 30 mV and o = 10 mV.
set delay [fit::comparator_delay 0.5e-9 1e-9 1e-6 0.03 0.01 1e-13 1e-12]
check comparator_known_delay [within $delay 1.693e-9 0.01e-9] $delay
set deeper [fit::comparator_delay 0.5e-9 1e-9 1e-6 0.11 0.01 1e-13 1e-12]
check comparator_standing_slows [within $deeper [expr {0.5e-9 * log(12.0) + 1e-9}] 0.01e-9] $deeper
check comparator_never_trips [expr {[fit::comparator_delay 0.5e-9 1e-9 1e-3 0.03 -0.01 0.1e-9] == 1.0}]

set cases {}
foreach standing {0.034 0.107} {
    foreach overdrive {0.002 0.003 0.005 0.01 0.02 0.04} {
        lappend cases $standing $overdrive [fit::comparator_delay 0.6e-9 0.8e-9 0.005 $standing $overdrive 0.1e-9]
    }
}
set fitted [fit::comparator $cases 0.1e-9]
check comparator_fit_lag [within [dict get $fitted lag] 0.6e-9 {relative 0.1}] $fitted
check comparator_fit_slew [within [dict get $fitted slew] 0.8e-9 {relative 0.1}] $fitted
check comparator_fit_steer [within [dict get $fitted steer] 0.005 {relative 0.1}] $fitted
check comparator_fit_error [expr {[dict get $fitted error] < 0.02}] $fitted
check comparator_too_few_fail [fails {fit::comparator [lrange $cases 0 5] 0.1e-9}]
check comparator_negative_delay_fails [fails {fit::comparator [lreplace $cases 2 2 -1e-9] 0.1e-9}]

# WAKE
# out = 0.56 + 30 mV exp(-(t - 60 ns) / 1.2 ns) after the wake edge at 60 ns, and the
# same below the final level.
proc wake_record {sign tau stop} {
    set times {}
    set outs {}
    for {set time 0.0} {$time <= $stop} {set time [expr {$time + 0.02e-9}]} {
        lappend times $time
        lappend outs [expr {$time < 60e-9 ? 0.55 : 0.56 + $sign * 0.03 * exp(-($time - 60e-9) / $tau)}]
    }
    list $times $outs
}
lassign [wake_record 1 1.2e-9 90e-9] times outs
set tau [fit::wake_time_constant $times $outs 60e-9]
check wake_tau [within $tau 1.2e-9 {relative 0.03}] $tau
lassign [wake_record -1 2.4e-9 90e-9] times outs
set tau [fit::wake_time_constant $times $outs 60e-9]
check wake_tau_below [within $tau 2.4e-9 {relative 0.03}] $tau
lassign [wake_record 1 4e-9 75e-9] times outs
check wake_unsettled_fails [fails {fit::wake_time_constant $times $outs 60e-9}]
check wake_short_record_fails [fails {fit::wake_time_constant [lrange $times 0 3005] [lrange $outs 0 3005] 60e-9}]
set flat [lrepeat [llength $times] 0.55]
check wake_no_excursion_fails [fails {fit::wake_time_constant $times $flat 60e-9}]

# PULSE PEAK
# A 90 mV dip with a 20 mV overshoot, and a 20 mV dip with a 50 mV bump.
set times {0 1e-9 2e-9 3e-9 4e-9 5e-9 6e-9}
check peak_dip [within [fit::peak_excursion $times {0.5 0.5 0.5 0.41 0.52 0.5 0.5} 2e-9] 0.09 1e-12]
check peak_bump [within [fit::peak_excursion $times {0.5 0.5 0.5 0.48 0.55 0.5 0.5} 2e-9] 0.05 1e-12]
check peak_no_baseline_fails [fails {fit::peak_excursion $times {0.5 0.5 0.5 0.41 0.52 0.5 0.5} 0}]

# PARAMETER FILE
set path [file join [scratch] params.txt]
fit::write_parameters $path [dict create loop_gain 11.4668 feedback_resistance_ohm 19907.99]
set channel [open $path r]
set text [read $channel]
close $channel
check parameters_written [expr {$text eq "loop_gain 11.4668\nfeedback_resistance_ohm 19907.99\n"}] $text

finish
