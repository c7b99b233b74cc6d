namespace eval fit {
    variable pi [expr {acos(-1)}]
}

# Every procedure raises an error with a one-line reason when its data can't give an answer.

# MINIMIZER
# Nelder-Mead on a list of parameters. cost is a command prefix taking the list.
proc fit::minimize {cost start scales {iterations 300}} {
    set count [llength $start]
    set simplex [list $start]
    for {set index 0} {$index < $count} {incr index} {
        set point $start
        lset point $index [expr {[lindex $start $index] + [lindex $scales $index]}]
        lappend simplex $point
    }
    set values {}
    foreach point $simplex {
        lappend values [{*}$cost $point]
    }
    for {set iteration 0} {$iteration < $iterations} {incr iteration} {
        set order [lsort -real -indices $values]
        set simplex [lmap index $order {lindex $simplex $index}]
        set values [lmap index $order {lindex $values $index}]
        if {abs([lindex $values end] - [lindex $values 0]) <= 1e-12 * (abs([lindex $values 0]) + 1e-30)} {
            break
        }

        # centroid of all but the worst
        set centroid [lrepeat $count 0.0]
        foreach point [lrange $simplex 0 end-1] {
            for {set index 0} {$index < $count} {incr index} {
                lset centroid $index [expr {[lindex $centroid $index] + [lindex $point $index] / $count}]
            }
        }
        set worst [lindex $simplex end]
        set reflected [fit::along $centroid $worst -1.0]
        set reflected_value [{*}$cost $reflected]
        if {$reflected_value < [lindex $values 0]} {
            set expanded [fit::along $centroid $worst -2.0]
            set expanded_value [{*}$cost $expanded]
            if {$expanded_value < $reflected_value} {
                lset simplex end $expanded
                lset values end $expanded_value
            } else {
                lset simplex end $reflected
                lset values end $reflected_value
            }
            continue
        }
        if {$reflected_value < [lindex $values end-1]} {
            lset simplex end $reflected
            lset values end $reflected_value
            continue
        }
        set contracted [fit::along $centroid $worst 0.5]
        set contracted_value [{*}$cost $contracted]
        if {$contracted_value < [lindex $values end]} {
            lset simplex end $contracted
            lset values end $contracted_value
            continue
        }

        # shrink towards the best
        set best [lindex $simplex 0]
        for {set vertex 1} {$vertex <= $count} {incr vertex} {
            set point [fit::along $best [lindex $simplex $vertex] 0.5]
            lset simplex $vertex $point
            lset values $vertex [{*}$cost $point]
        }
    }
    set best [lindex [lsort -real -indices $values] 0]
    list [lindex $simplex $best] [lindex $values $best]
}

# centroid + share x (point - centroid)
proc fit::along {centroid point share} {
    lmap c $centroid p $point {expr {$c + $share * ($p - $c)}}
}

# LINE
# Least-squares slope and intercept of y against x.
proc fit::line {xs ys} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "a line needs two or more points"
    }
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$sxx <= 0} {
        error "a line needs two different x values"
    }
    set slope [expr {$sxy / $sxx}]
    list $slope [expr {$mean_y - $slope * $mean_x}]
}

# LOOP GAIN
# The loop bench gives T = A(f) / (1 + j 2 pi f Rf Cin). The input pole is divided out
# and A(f) = a0 / prod(1 + j f / pole) is fitted in log magnitude and phase over the
# points where |T| is 0.1 or more. Poles are held between 100 kHz and 100 GHz, so one
# that the data can't see ends at 100 GHz. Returns a dict of a0, poles (Hz, rising) and
# error (rms of the log-magnitude and phase residuals, in nepers and radians).
proc fit::loop_gain {frequencies reals imaginaries resistance capacitance pole_count} {
    variable pi
    if {[llength $frequencies] < 5 || [llength $reals] != [llength $frequencies]
            || [llength $imaginaries] != [llength $frequencies]} {
        error "the loop gain needs five or more points of frequency, real and imaginary part"
    }
    if {$resistance <= 0 || $capacitance <= 0} {
        error "the feedback resistance and input capacitance must be positive"
    }
    if {[lindex $reals 0] <= 0} {
        error "the loop gain at the lowest frequency is not positive"
    }
    set points {}
    set previous_phase 0.0
    foreach frequency $frequencies re $reals im $imaginaries {
        if {hypot($re, $im) < 0.1} {
            break
        }
        set w [expr {2.0 * $pi * $frequency * $resistance * $capacitance}]
        set a_re [expr {$re - $im * $w}]
        set a_im [expr {$im + $re * $w}]
        set raw [expr {atan2($a_im, $a_re)}]
        set phase [expr {$raw + 2.0 * $pi * round(($previous_phase - $raw) / (2.0 * $pi))}]
        set previous_phase $phase
        lappend points $frequency [expr {log(hypot($a_re, $a_im))}] $phase
    }
    if {[llength $points] < 15} {
        error "the loop gain stays above 0.1 for fewer than five points"
    }
    set a0 [expr {exp([lindex $points 1])}]
    if {$a0 <= 1} {
        error "the loop gain at the lowest frequency is [format %.3g $a0], not above 1"
    }

    # start with the poles spread above the amplifier's -3 dB frequency
    set corner [lindex $points end-2]
    foreach {frequency magnitude phase} $points {
        if {$magnitude < log($a0 / sqrt(2.0))} {
            set corner $frequency
            break
        }
    }
    set start {}
    set scales {}
    for {set index 0} {$index < $pole_count} {incr index} {
        lappend start [expr {log10($corner) + 0.5 * $index}]
        lappend scales 0.3
    }
    lassign [fit::minimize [list fit::loop_cost $points $a0] $start $scales 600] best cost
    set poles [lsort -real [lmap exponent $best {fit::pole $exponent}]]
    dict create a0 $a0 poles $poles error [expr {sqrt($cost / ([llength $points] / 3))}]
}

proc fit::loop_cost {points a0 exponents} {
    set poles [lmap exponent $exponents {fit::pole $exponent}]
    set cost 0.0
    foreach {frequency magnitude phase} $points {
        set model_magnitude [expr {log($a0)}]
        set model_phase 0.0
        foreach pole $poles {
            set x [expr {$frequency / $pole}]
            set model_magnitude [expr {$model_magnitude - 0.5 * log(1.0 + $x * $x)}]
            set model_phase [expr {$model_phase - atan($x)}]
        }
        set cost [expr {$cost + ($model_magnitude - $magnitude) ** 2 + ($model_phase - $phase) ** 2}]
    }
    return $cost
}

proc fit::pole {exponent} {
    expr {10.0 ** max(5.0, min(11.0, $exponent))}
}

# DOUBLE INJECTION
# Middlebrook's combination of a voltage and a current injection at the same break,
# T = (Tv Ti - 1) / (Tv + Ti + 2), point by point. Tv is -v(driver side) / v(load side)
# and Ti the current returned into the driver over the current sent into the load.
# Returns the lists of real and imaginary parts of T.
proc fit::double_injection {tv_reals tv_imaginaries ti_reals ti_imaginaries} {
    set count [llength $tv_reals]
    if {$count == 0 || [llength $tv_imaginaries] != $count || [llength $ti_reals] != $count
            || [llength $ti_imaginaries] != $count} {
        error "the double injection needs Tv and Ti at the same points"
    }
    set reals {}
    set imaginaries {}
    foreach v_re $tv_reals v_im $tv_imaginaries i_re $ti_reals i_im $ti_imaginaries {
        foreach value [list $v_re $v_im $i_re $i_im] {
            if {![string is double -strict $value]} {
                error "the double injection holds '$value', not a number"
            }
        }
        set n_re [expr {$v_re * $i_re - $v_im * $i_im - 1.0}]
        set n_im [expr {$v_re * $i_im + $v_im * $i_re}]
        set d_re [expr {$v_re + $i_re + 2.0}]
        set d_im [expr {$v_im + $i_im}]
        set size [expr {$d_re * $d_re + $d_im * $d_im}]
        if {$size == 0.0} {
            error "Tv + Ti + 2 is zero, so the injections do not fix T"
        }
        lappend reals [expr {($n_re * $d_re + $n_im * $d_im) / $size}]
        lappend imaginaries [expr {($n_im * $d_re - $n_re * $d_im) / $size}]
    }
    list $reals $imaginaries
}

# OUTPUT STAGE ALONE
# In the low range A3 alone closes the loop: a transconductance of gain a0 into an
# output resistance Ro, with one pole at its output node, driving Rf_lo into Cin. The
# loop gain is then
#   T = a0 / ((1 + j f / pole)(1 + j w Rf Cin) + j w Ro Cin),  w = 2 pi f,
# and with k = Ro / Rf the same closed loop comes from an ideal source of gain
# (a0 - k) / (1 + k) and pole (1 + k) x pole, which is the form the model takes.
# T comes from the double injection and a0 from its lowest frequency. The gain of the
# closed-loop levels fixes k, and the pole is fitted in log magnitude and phase over the
# points where |T| is 0.1 or more, so a gain that the loop does not bear out shows as a
# large error. Returns a dict of a0, pole, output_resistance, loaded_gain, loaded_pole
# and error (as for fit::loop_gain).
proc fit::output_stage_loop {frequencies tv_reals tv_imaginaries ti_reals ti_imaginaries resistance capacitance gain} {
    variable pi
    if {[llength $frequencies] < 5 || [llength $tv_reals] != [llength $frequencies]} {
        error "the loop gain needs five or more points of frequency and injection"
    }
    if {$resistance <= 0 || $capacitance <= 0} {
        error "the feedback resistance and input capacitance must be positive"
    }
    lassign [fit::double_injection $tv_reals $tv_imaginaries $ti_reals $ti_imaginaries] reals imaginaries
    if {[lindex $reals 0] <= 0} {
        error "the loop gain at the lowest frequency is not positive"
    }
    set a0 [expr {hypot([lindex $reals 0], [lindex $imaginaries 0])}]
    if {$a0 <= 1} {
        error "the loop gain at the lowest frequency is [format %.3g $a0], not above 1"
    }
    if {!($gain > 0 && $gain < $a0)} {
        error [format "the gain of the levels, %.4g, does not lie between 0 and the loop gain %.4g" $gain $a0]
    }
    set k [expr {($a0 - $gain) / (1.0 + $gain)}]

    set points {}
    set previous_phase 0.0
    foreach frequency $frequencies re $reals im $imaginaries {
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude < 0.1} {
            break
        }
        set raw [expr {atan2($im, $re)}]
        set phase [expr {$raw + 2.0 * $pi * round(($previous_phase - $raw) / (2.0 * $pi))}]
        set previous_phase $phase
        lappend points [expr {2.0 * $pi * $frequency * $resistance * $capacitance}] $frequency \
            [expr {log($magnitude)}] $phase
    }
    if {[llength $points] < 20} {
        error "the loop gain stays above 0.1 for fewer than five points"
    }

    # start from the -3 dB frequency of T with the input pole divided out
    set corner [lindex $points end-2]
    foreach {w frequency magnitude phase} $points {
        if {$magnitude + 0.5 * log(1.0 + $w * $w) < log($a0 / sqrt(2.0))} {
            set corner $frequency
            break
        }
    }
    lassign [fit::minimize [list fit::output_stage_cost $points $a0 $k] [list [expr {log10($corner)}]] {0.3} 300] \
        best cost
    set pole [fit::pole [lindex $best 0]]
    dict create a0 $a0 pole $pole output_resistance [expr {$k * $resistance}] \
        loaded_gain $gain loaded_pole [expr {(1.0 + $k) * $pole}] \
        error [expr {sqrt($cost / ([llength $points] / 4))}]
}

proc fit::output_stage_cost {points a0 k exponents} {
    set pole [fit::pole [lindex $exponents 0]]
    set cost 0.0
    foreach {w frequency magnitude phase} $points {
        set x [expr {$frequency / $pole}]
        set d_re [expr {1.0 - $x * $w}]
        set d_im [expr {$x + (1.0 + $k) * $w}]
        set model_magnitude [expr {log($a0) - 0.5 * log($d_re * $d_re + $d_im * $d_im)}]
        set model_phase [expr {-atan2($d_im, $d_re)}]
        set cost [expr {$cost + ($model_magnitude - $magnitude) ** 2 + ($model_phase - $phase) ** 2}]
    }
    return $cost
}

# LEVELS
# out - in = Rf x (current drawn from in), and in + (out - in) / (1 + gain) is the
# level that in and out share with no net current. Currents in uA. Returns a dict
# of resistance and trip.
proc fit::levels {ins outs currents gain} {
    if {[llength $ins] != [llength $outs] || [llength $ins] != [llength $currents]} {
        error "levels and currents differ in count"
    }
    if {$gain <= 0} {
        error "the gain for the trip point must be positive"
    }
    set drops [lmap in $ins out $outs {expr {$out - $in}}]
    set amperes [lmap current $currents {expr {$current * 1e-6}}]
    lassign [fit::line $amperes $drops] resistance
    if {$resistance <= 0} {
        error "out falls as the DAC draws more current from in"
    }
    set sum 0.0
    foreach in $ins out $outs {
        set sum [expr {$sum + $in + ($out - $in) / (1.0 + $gain)}]
    }
    dict create resistance $resistance trip [expr {$sum / [llength $ins]}]
}

# The low range's levels give the gain as well: the slope of out against the current
# is the transimpedance Z = Rf gain / (1 + gain), so gain = Z / (Rf - Z). Currents in uA.
# Returns a dict of resistance, transimpedance, gain and trip.
proc fit::closed_loop_levels {ins outs currents} {
    if {[llength $ins] != [llength $outs] || [llength $ins] != [llength $currents]} {
        error "levels and currents differ in count"
    }
    set amperes [lmap current $currents {expr {$current * 1e-6}}]
    lassign [fit::line $amperes [lmap in $ins out $outs {expr {$out - $in}}]] resistance
    lassign [fit::line $amperes $outs] transimpedance
    if {$resistance <= 0} {
        error "out falls against in as the DAC draws more current from in"
    }
    if {$transimpedance <= 0 || $transimpedance >= $resistance} {
        error [format "the transimpedance %.4g ohm does not lie between 0 and the feedback resistance %.4g ohm" \
            $transimpedance $resistance]
    }
    set gain [expr {$transimpedance / ($resistance - $transimpedance)}]
    set trip [fit::levels $ins $outs $currents $gain]
    dict create resistance $resistance transimpedance $transimpedance gain $gain trip [dict get $trip trip]
}

# DAC TABLE
# Levels in uA of codes 0 to 63, in order. Returns a dict of lsb (the mean step), and
# the smallest and largest of the 63 steps.
proc fit::dac_table {codes levels} {
    if {[llength $codes] != 64 || [llength $levels] != 64} {
        error "the DAC table does not hold the 64 codes"
    }
    for {set code 0} {$code < 64} {incr code} {
        set value [lindex $codes $code]
        if {![string is double -strict $value] || abs($value - $code) > 1e-6} {
            error "the DAC table holds code $value in place of $code"
        }
        if {![string is double -strict [lindex $levels $code]]} {
            error "the DAC table holds '[lindex $levels $code]' at code $code, not a number"
        }
    }
    set steps {}
    for {set code 1} {$code < 64} {incr code} {
        lappend steps [expr {[lindex $levels $code] - [lindex $levels $code-1]}]
    }
    set lsb [expr {([lindex $levels 63] - [lindex $levels 0]) / 63.0}]
    if {$lsb <= 0} {
        error "the DAC's levels do not rise with the code"
    }
    dict create lsb $lsb smallest_step [tcl::mathfunc::min {*}$steps] largest_step [tcl::mathfunc::max {*}$steps]
}

# SENSE
# A fitted value outside the range that the circuit can give stops the fit.
proc fit::sensible {name value low high {unit ""}} {
    if {![string is double -strict $value] || !($value >= $low && $value <= $high)} {
        error [string trimright [format "%s = %.4g lies outside %.4g to %.4g %s" $name $value $low $high $unit]]
    }
    return $value
}

# CROSSINGS
# First time after from at which values pass level in the given direction (rise or
# fall), interpolated. The sweep may be time or any rising abscissa.
proc fit::crossing {times values level from direction} {
    if {$direction ni {rise fall}} {
        error "direction $direction is neither rise nor fall"
    }
    set previous_time ""
    foreach time $times value $values {
        if {$time < $from} {
            set previous_time ""
            continue
        }
        if {$previous_time ne ""} {
            set crossed [expr {$direction eq "rise"
                ? $previous_value < $level && $value >= $level
                : $previous_value > $level && $value <= $level}]
            if {$crossed} {
                return [expr {$previous_time + ($time - $previous_time) * ($level - $previous_value) / ($value - $previous_value)}]
            }
        }
        set previous_time $time
        set previous_value $value
    }
    error "no [expr {$direction eq "rise" ? "rising" : "falling"}] crossing of $level after $from"
}

# COMPARATOR
# The model's comparator: the input difference (less the offset) lags by lag, the
# steering is tanh of it over steer, and the high-swing node moves from -1 to the trip
# at 0 in slew for full steering. The input steps linearly over edge from standing
# to -overdrive. Returns the delay from the middle of the edge, or 1 s if it never trips.
proc fit::comparator_delay {lag slew steer standing overdrive edge {step 5e-12}} {
    set decay [expr {exp(-$step / $lag)}]
    set rate [expr {$step / $slew}]
    set pair $standing
    set steering -1.0
    set time 0.0
    set low [expr {-$overdrive}]
    while {$time < 30e-9} {
        set time [expr {$time + $step}]
        set input [expr {$time < $edge ? $standing + ($low - $standing) * $time / $edge : $low}]
        set pair [expr {$input + ($pair - $input) * $decay}]
        set previous $steering
        set steering [expr {max(-1.0, min(1.0, $steering - $rate * tanh($pair / $steer)))}]
        if {$steering > 0.0} {
            set crossed [expr {$time - $step * $steering / ($steering - $previous)}]
            return [expr {$crossed - 0.5 * $edge}]
        }
    }
    return 1.0
}

# cases: {standing overdrive delay ...} in V and s. Returns a dict of lag, slew, steer
# and error (rms relative delay error).
proc fit::comparator {cases edge} {
    if {[llength $cases] < 9 || [llength $cases] % 3 != 0} {
        error "the comparator fit needs three or more cases of standing, overdrive and delay"
    }
    foreach {standing overdrive delay} $cases {
        if {$standing <= 0 || $overdrive <= 0 || $delay <= 0} {
            error "a comparator case has a standing level, overdrive or delay that is not positive"
        }
    }
    set start [list [expr {log(0.5e-9)}] [expr {log(0.5e-9)}] [expr {log(0.01)}]]
    lassign [fit::minimize [list fit::comparator_cost $cases $edge] $start {0.7 0.7 0.7} 200] best cost
    lassign [lmap value $best {expr {exp($value)}}] lag slew steer
    dict create lag $lag slew $slew steer $steer error [expr {sqrt($cost / ([llength $cases] / 3))}]
}

proc fit::comparator_cost {cases edge logs} {
    lassign [lmap value $logs {expr {exp($value)}}] lag slew steer
    set cost 0.0
    foreach {standing overdrive delay} $cases {
        set model [fit::comparator_delay $lag $slew $steer $standing $overdrive $edge 10e-12]
        set cost [expr {$cost + (($model - $delay) / $delay) ** 2}]
    }
    return $cost
}

# WAKE
# out after the wake edge, against its final level (the mean of the last fifth of the
# record). The time constant is the time from the last point at half the largest
# excursion to the last point at 2 % of it, over ln 25.
proc fit::wake_time_constant {times outs wake} {
    set after {}
    foreach time $times out $outs {
        if {$time >= $wake} {
            lappend after $time $out
        }
    }
    set count [expr {[llength $after] / 2}]
    if {$count < 20} {
        error "fewer than 20 points after the wake edge"
    }
    set tail [lrange $after [expr {2 * ($count - $count / 5)}] end]
    set sum 0.0
    foreach {time out} $tail {
        set sum [expr {$sum + $out}]
    }
    set final [expr {$sum / ([llength $tail] / 2)}]
    set peak 0.0
    foreach {time out} $after {
        set peak [expr {max($peak, abs($out - $final))}]
    }
    if {$peak < 1e-4} {
        error "out moves by less than 0.1 mV at the wake edge"
    }
    set half ""
    set small ""
    foreach {time out} $after {
        set excursion [expr {abs($out - $final)}]
        if {$excursion >= 0.5 * $peak} {
            set half $time
        }
        if {$excursion >= 0.02 * $peak} {
            set small $time
        }
    }
    set tail_levels [lmap {time out} $tail {set out}]
    if {$small >= [lindex $tail 0]
            || [tcl::mathfunc::max {*}$tail_levels] - [tcl::mathfunc::min {*}$tail_levels] > 0.02 * $peak} {
        error "out has not settled to 2 % of its wake excursion before the last fifth of the record"
    }
    expr {($small - $half) / log(25.0)}
}

# PULSE
# Largest excursion of a waveform from its mean level before start.
proc fit::peak_excursion {times values start} {
    set sum 0.0
    set count 0
    foreach time $times value $values {
        if {$time < $start} {
            set sum [expr {$sum + $value}]
            incr count
        }
    }
    if {$count == 0} {
        error "no point before the pulse at $start s"
    }
    set baseline [expr {$sum / $count}]
    set peak 0.0
    foreach time $times value $values {
        set peak [expr {max($peak, abs($value - $baseline))}]
    }
    return $peak
}

# PARAMETER FILE
proc fit::write_parameters {path parameters} {
    set channel [open $path w]
    dict for {name value} $parameters {
        puts $channel [format "%s %.9g" $name $value]
    }
    close $channel
}
