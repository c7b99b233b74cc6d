#!/usr/bin/env tclsh

# SETTINGS
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests testlib.tcl]
set deck_dir [file join $root tests blocks]
set run_timeout 600   ;# seconds for one ngspice run

# corner -> .lib sections, supply, temperature and the TIA trip point Vm
set corners {
    tt   {mos mos_tt res res_typ cap cap_typ vsup 1.2  temp 27  vm 0.53}
    slow {mos mos_ss res res_wcs cap cap_wcs vsup 1.08 temp -40 vm 0.49}
    fast {mos mos_ff res res_bcs cap cap_bcs vsup 1.32 temp 105 vm 0.58}
}

# The crossings of the specification ranges run once, outside CI, with --crossings.
# Vm is the TIA input's operating point there, read from the ac bench at each crossing
# with the extracted core. The two hot crossings of the slow process take 0.47 and 0.58 V
# without an ac run of their own.
if {[lindex $argv 0] eq "--crossings"} {
    set corners {
        ss_cold_high {mos mos_ss res res_wcs cap cap_wcs vsup 1.32 temp -40 vm 0.60}
        ff_hot_low   {mos mos_ff res res_bcs cap cap_bcs vsup 1.08 temp 105 vm 0.47}
        ss_bcs       {mos mos_ss res res_bcs cap cap_bcs vsup 1.08 temp -40 vm 0.49}
        ff_wcs       {mos mos_ff res res_wcs cap cap_wcs vsup 1.32 temp 105 vm 0.58}
        ff_cold_high {mos mos_ff res res_bcs cap cap_bcs vsup 1.32 temp -40 vm 0.58}
        ss_hot_low   {mos mos_ss res res_wcs cap cap_wcs vsup 1.08 temp 105 vm 0.47}
        ss_hot_high  {mos mos_ss res res_wcs cap cap_wcs vsup 1.32 temp 105 vm 0.58}
    }
}

# BOUNDS
set full_scale_ua 7.875        ;# code 0 sources it, code 63 sinks it
set end_tolerance 0.10
set dnl_limit_lsb 0.2
set search_ua 0.125
set search_tolerance 0.10
set dac_supply_max_ua 30.0
set dac_cin_max_ff 50.0
# Channel noise budget at fast is 13 nA with Rf 9.5 nA and the amplifier 4 nA,
# which leaves 7.9 nA for the DAC at code 6 and its bias lines together.
set dac_noise_max_na 7.9
set tail_min_ua 24.0           ;# 32 uA nominal
set tail_max_ua 40.0
set tail_vsd_min 0.1
set trip_max_mv 10.0
set cmp_high_min 0.9           ;# fraction of avdd, out 150 mV below ref
set cmp_low_max 0.1            ;# out 150 mV above ref
set delay_max_ns 3.0
# From 110 mV above ref to 10 mV below it, which leaves about 3.5 ns of a 5 ns pulse
# once the TIA has settled.
set recover_max_ns 3.5
set cmp_supply_max_ua 150.0    ;# at balance, where it draws most
set bias_min_ua 10.0           ;# a 10 uA branch and the clamp bias's 2 uA branch from avdd
set bias_max_ua 14.0
set settle_max_ns 700.0
# The clamp bias is a plain 1:25 mirror of a 2 uA copy of iref, and its output sits 0.2 to
# 0.3 V from the diode's Vds, which moves the ratio by up to 15 % over the corners. The
# clamp holds in below avdd at 2 mA from about 45 uA.
set clamp_bias_ua 50.0         ;# the core's clamp diode
set clamp_bias_tolerance 0.20

# Coarse DAC, the low range's
set coarse_full_scale_ua 63.0
set coarse_search_ua 1.0
set coarse_off_max_na 10.0     ;# high range, under 1 % of its 2 uA LSB
set coarse_cin_max_ff 20.0     ;# the range network takes the other 10 fF of 30
set coarse_supply_min_ua 110.0 ;# low range, every cell drawn, about 64 uA a side
set coarse_supply_max_ua 150.0
set coarse_off_supply_max_ua 6.0 ;# high range, cells cut off at their rails, the bus hold draws up to 4.5 uA
set coarse_shift_max_pct 1.0   ;# end-code level change for 30 mV more swing at in
set range_drop_max_mv 50.0
set bus_hold_max_mv 40.0
# The low range's noise budget is 60 nA for the channel, with Rf_lo alone near 19 nA.
set coarse_noise_max_na 20.0

# Known answers of the reference signals in the decks
set reference_bounds {
    sign_reference_ua         {1.0 0.01}
    cap_reference_ff          {20.0 0.5}
    trip_reference_mv         {4.0 0.1}
    delay_rise_reference_ns   {2.0 0.05}
    delay_fall_reference_ns   {3.0 0.05}
    delay_recover_reference_ns {2.5 0.05}
    settle_reference_ns       {480.0 5.0}
    off_reference_na          {5.0 0.05}
    hold_reference_mv         {20.0 0.2}
    shift_reference_pct       {1.0 0.02}
}

# LISTED MISSES
# case -> what the first cut gives; printed as "miss", never counted as a pass
listed_miss dac/fast/cin "57 fF at fast: 51 fF since the 15 fF estimate of the output bus was added, and more since the switches to in sit in n-wells on in (6 fF estimate for the wells); the DAC stays a small part of the input capacitance"
listed_miss dac/tt/cin "56 fF at tt since the switches to in sit in n-wells on in (6 fF estimate for the wells), which keeps every junction on in reverse-biased; the DAC stays a small part of the input capacitance"
listed_miss dac/ff_wcs/cin "61 fF at ff with wcs passives: 54 fF since the 15 fF estimate of the output bus was added, and more since the switches to in sit in n-wells on in (6 fF estimate for the wells)"
listed_miss dac/ff_cold_high/cin "57 fF at ff, -40 C, 1.32 V with bcs passives, as at fast, with the switch wells on in"
listed_miss dac/ss_cold_high/cin "56 fF at ss, -40 C, 1.32 V since the switches to in sit in n-wells on in (6 fF estimate for the wells)"
listed_miss dac/ff_hot_low/cin "55 fF at ff, 105 C, 1.08 V since the switches to in sit in n-wells on in (6 fF estimate for the wells)"
listed_miss dac/ss_hot_low/cin "55 fF at ss, 105 C, 1.08 V since the switches to in sit in n-wells on in (6 fF estimate for the wells)"
listed_miss dac/ss_hot_high/cin "60 fF at ss, 105 C, 1.32 V since the switches to in sit in n-wells on in (6 fF estimate for the wells)"

# In the low range the range switch (about 60 fF when on), the bus switches, their n-well,
# the wire estimates and the steered cells' drains all reach in through under 1 kOhm, so
# the coarse DAC adds about 100 to 140 fF near mid-code and up to 340 fF at the end codes.
# The high range, where the locked rows are held, sees 14 to 15 fF.
foreach {corner figures} {
    tt           "306 fF at code 63, 108 fF at code 32"
    slow         "226 fF at code 63, 102 fF at code 32"
    fast         "320 fF at code 63, 111 fF at code 32"
    ss_cold_high "301 fF at code 63, 109 fF at code 32"
    ff_hot_low   "305 fF at code 63, 108 fF at code 32"
    ss_bcs       "228 fF at code 63, 99 fF at code 32"
    ff_wcs       "321 fF at code 63, 115 fF at code 32"
    ff_cold_high "342 fF at code 63, 111 fF at code 32"
    ss_hot_low   "270 fF at code 63, 106 fF at code 32"
    ss_hot_high  "302 fF at code 63, 111 fF at code 32"
} {
    listed_miss dac_coarse/$corner/cin_low "$figures in the low range, through the closed range switch"
}

# REPORTING
proc report_all {outcomes} {
    foreach outcome $outcomes {
        lassign $outcome case ok reason
        check $case $ok $reason
    }
}

# PARSING

# The fields after the keyword, one of each type given.
proc fields {line words types} {
    if {[llength $words] != [llength $types] + 1} {
        error "unparsed line: $line"
    }
    foreach word [lrange $words 1 end] type $types {
        if {![string is $type -strict $word]} {
            error "unparsed line: $line"
        }
    }
    lrange $words 1 end
}

# Returns a dict with results, levels, cin, cin_low, cin_high and off, or raises an
# error naming the first line that could not be read.
proc parse_output {text} {
    set results [dict create]
    set levels [dict create]
    set off [dict create]
    set cin [dict create]
    set cin_low [dict create]
    set cin_high [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^Error} $line]} {
            error "ngspice reported: $line"
        }
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            result {
                if {[llength $words] != 4 || [lindex $words 2] ne "="} {
                    error "unparsed line: $line"
                }
                set value [lindex $words 3]
                if {![string is double -strict $value]} {
                    error "unparsed line: $line"
                }
                dict set results [lindex $words 1] $value
            }
            level {
                lassign [fields $line $words {integer double double}] code current supply
                dict set levels $code [list $current $supply]
            }
            off {
                lassign [fields $line $words {integer integer double double}] code search current supply
                dict set off $code/$search [list $current $supply]
            }
            cin - cin_low - cin_high {
                lassign [fields $line $words {double double double}] code_value at_10 at_80
                dict set [lindex $words 0] [expr {int(floor($code_value))}] [list $at_10 $at_80]
            }
        }
    }
    return [dict create results $results levels $levels off $off cin $cin \
        cin_low $cin_low cin_high $cin_high]
}

# Looks up a printed figure; a missing one becomes a failed outcome.
proc figure {parsed name value_var outcomes_var case} {
    upvar $value_var value $outcomes_var outcomes
    if {![dict exists $parsed results $name]} {
        lappend outcomes [list $case 0 "missing figure $name"]
        return 0
    }
    set value [dict get $parsed results $name]
    return 1
}

proc reference_outcomes {parsed prefix names} {
    global reference_bounds
    set outcomes {}
    foreach name $names {
        set case "$prefix/$name"
        if {![figure $parsed $name value outcomes $case]} continue
        lassign [dict get $reference_bounds $name] nominal tolerance
        lappend outcomes [list $case [within $value $nominal $tolerance] \
            "read $value, known answer $nominal +- $tolerance"]
    }
    return $outcomes
}

# Largest |step / LSB - 1| over the 63 steps, as {value code}. The LSB is the
# mean step, so a gain error alone gives zero.
proc worst_dnl {currents} {
    set lsb [expr {([lindex $currents 0] - [lindex $currents end]) / 63.0}]
    set worst 0.0
    set worst_code 0
    for {set code 0} {$code < 63} {incr code} {
        set step [expr {[lindex $currents $code] - [lindex $currents $code+1]}]
        set dnl [expr {$step / $lsb - 1.0}]
        if {abs($dnl) > abs($worst)} {
            set worst $dnl
            set worst_code $code
        }
    }
    return [list $worst $worst_code]
}

proc largest {values} {
    set best [lindex $values 0]
    foreach value $values {
        if {$value > $best} {set best $value}
    }
    return $best
}

# DAC CHECKS

# Outcomes of the transfer at all 64 codes: codes, sign, end points, monotonic and DNL.
# The supply currents by code go to the named list, empty if a code is missing.
proc transfer_outcomes {levels prefix full_scale supplies_var} {
    global end_tolerance dnl_limit_lsb
    upvar $supplies_var supplies
    set currents {}
    set supplies {}
    set missing {}
    for {set code 0} {$code < 64} {incr code} {
        if {![dict exists $levels $code]} {lappend missing $code}
    }
    if {[llength $missing] || [dict size $levels] != 64} {
        return [list [list $prefix/codes 0 \
            "expected codes 0 to 63, missing {$missing}, got [dict size $levels]"]]
    }
    set outcomes [list [list $prefix/codes 1 ""]]
    for {set code 0} {$code < 64} {incr code} {
        lassign [dict get $levels $code] current supply
        lappend currents $current
        lappend supplies $supply
    }
    set first [lindex $currents 0]
    set last [lindex $currents end]

    lappend outcomes [list $prefix/sign [expr {$first > 0 && $last < 0}] \
        "code 0 gives $first uA and code 63 gives $last uA, expected a source then a sink"]
    set tolerance [expr {$end_tolerance * $full_scale}]
    lappend outcomes [list $prefix/end_code0 [within $first $full_scale $tolerance] \
        "code 0 gives $first uA, expected $full_scale +- $tolerance"]
    lappend outcomes [list $prefix/end_code63 [within $last -$full_scale $tolerance] \
        "code 63 gives $last uA, expected -$full_scale +- $tolerance"]

    set reversals {}
    for {set code 0} {$code < 63} {incr code} {
        if {[lindex $currents $code] <= [lindex $currents $code+1]} {
            lappend reversals $code
        }
    }
    lappend outcomes [list $prefix/monotonic [expr {[llength $reversals] == 0}] \
        "current does not fall from code to code+1 at codes {$reversals}"]

    lassign [worst_dnl $currents] dnl dnl_code
    lappend outcomes [list $prefix/dnl [expr {abs($dnl) < $dnl_limit_lsb}] \
        "DNL $dnl LSB at code $dnl_code, limit $dnl_limit_lsb"]
    return $outcomes
}

# The largest capacitance over the lines of one dict, which must all be positive.
proc capacitance_outcome {cin case limit} {
    if {[dict size $cin] == 0} {
        return [list $case 0 "no capacitance lines"]
    }
    set values [concat {*}[dict values $cin]]
    set cin_max [largest $values]
    set positive 1
    foreach value $values {
        if {$value <= 0} {set positive 0}
    }
    return [list $case [expr {$positive && $cin_max <= $limit}] \
        "capacitance at in up to $cin_max fF (all positive: $positive), limit $limit"]
}

# thermal noise of 100 kOhm from 1 to 80 MHz at the corner's temperature
proc noise_reference_outcomes {parsed prefix temperature} {
    set outcomes {}
    if {[figure $parsed noise_reference_na value outcomes $prefix/noise_reference_na]} {
        set expected [expr {sqrt(4 * 1.380649e-23 * ($temperature + 273.15) / 1e5 * 79e6) * 1e9}]
        lappend outcomes [list $prefix/noise_reference_na \
            [within $value $expected [expr {0.02 * $expected}]] \
            "read $value nA, known answer $expected nA +- 2 %"]
    }
    return $outcomes
}

proc check_dac {parsed prefix temperature} {
    global full_scale_ua search_ua search_tolerance
    global dac_supply_max_ua dac_cin_max_ff dac_noise_max_na
    set outcomes [transfer_outcomes [dict get $parsed levels] $prefix $full_scale_ua supplies]
    if {[llength $supplies]} {
        set supply_max [largest $supplies]
        lappend outcomes [list $prefix/supply [expr {$supply_max <= $dac_supply_max_ua}] \
            "DAC avdd current up to $supply_max uA, limit $dac_supply_max_ua"]
    }

    if {[figure $parsed search_ua value outcomes $prefix/search]} {
        set tolerance [expr {$search_tolerance * $search_ua}]
        lappend outcomes [list $prefix/search [within $value $search_ua $tolerance] \
            "search cell adds $value uA, expected $search_ua +- $tolerance"]
    }

    lappend outcomes [capacitance_outcome [dict get $parsed cin] $prefix/cin $dac_cin_max_ff]

    if {[figure $parsed noise_na value outcomes $prefix/noise]} {
        lappend outcomes [list $prefix/noise [expr {$value <= $dac_noise_max_na}] \
            "$value nA rms at code 6, limit $dac_noise_max_na"]
    }
    lappend outcomes {*}[noise_reference_outcomes $parsed $prefix $temperature]
    lappend outcomes {*}[reference_outcomes $parsed $prefix {sign_reference_ua cap_reference_ff}]
    return $outcomes
}

# COARSE DAC CHECKS
proc check_dac_coarse {parsed prefix temperature} {
    global coarse_full_scale_ua coarse_search_ua search_tolerance coarse_off_max_na
    global coarse_cin_max_ff coarse_supply_min_ua coarse_supply_max_ua coarse_shift_max_pct
    global coarse_off_supply_max_ua
    global range_drop_max_mv bus_hold_max_mv coarse_noise_max_na
    set outcomes [transfer_outcomes [dict get $parsed levels] $prefix $coarse_full_scale_ua supplies]

    # high range: every code with the search input low and high
    set off [dict get $parsed off]
    set missing {}
    set worst 0.0
    set worst_key ""
    set off_supplies {}
    for {set code 0} {$code < 64} {incr code} {
        foreach search {0 1} {
            if {![dict exists $off $code/$search]} {
                lappend missing $code/$search
                continue
            }
            lassign [dict get $off $code/$search] current supply
            lappend off_supplies $supply
            if {abs($current) > abs($worst)} {
                set worst $current
                set worst_key $code/$search
            }
        }
    }
    if {[llength $missing] || [dict size $off] != 128} {
        lappend outcomes [list $prefix/off 0 \
            "expected 128 high-range lines, missing {$missing}, got [dict size $off]"]
    } else {
        lappend outcomes [list $prefix/off [expr {abs($worst) <= $coarse_off_max_na}] \
            "$worst nA reaches in in the high range at code/search $worst_key, limit $coarse_off_max_na"]
    }

    if {[llength $supplies]} {
        set supply_max [largest $supplies]
        lappend outcomes [list $prefix/supply \
            [expr {$supply_max >= $coarse_supply_min_ua && $supply_max <= $coarse_supply_max_ua}] \
            "DAC avdd current up to $supply_max uA, bounds $coarse_supply_min_ua to $coarse_supply_max_ua"]
    }
    if {[llength $off_supplies]} {
        set off_supply_max [largest $off_supplies]
        lappend outcomes [list $prefix/off_supply [expr {$off_supply_max <= $coarse_off_supply_max_ua}] \
            "DAC avdd current up to $off_supply_max uA in the high range, limit $coarse_off_supply_max_ua"]
    }

    if {[figure $parsed search_ua value outcomes $prefix/search]} {
        set tolerance [expr {$search_tolerance * $coarse_search_ua}]
        lappend outcomes [list $prefix/search [within $value $coarse_search_ua $tolerance] \
            "search cell adds $value uA, expected $coarse_search_ua +- $tolerance"]
    }

    foreach state {cin_low cin_high} {
        lappend outcomes [capacitance_outcome [dict get $parsed $state] $prefix/$state $coarse_cin_max_ff]
    }

    foreach end {sink source} {
        if {[figure $parsed ${end}_shift_pct value outcomes $prefix/${end}_headroom]} {
            lappend outcomes [list $prefix/${end}_headroom [expr {$value <= $coarse_shift_max_pct}] \
                "full-scale $end moves $value % for 30 mV at in, limit $coarse_shift_max_pct"]
        }
        if {[figure $parsed range_drop_${end}_mv value outcomes $prefix/range_drop_$end]} {
            lappend outcomes [list $prefix/range_drop_$end \
                [expr {$value > 0 && $value <= $range_drop_max_mv}] \
                "range switch drops $value mV at full-scale $end, limit $range_drop_max_mv"]
        }
    }

    if {[figure $parsed bus_hold_mv value outcomes $prefix/bus_hold]} {
        lappend outcomes [list $prefix/bus_hold [expr {abs($value) <= $bus_hold_max_mv}] \
            "bus held $value mV from in in the high range, limit +- $bus_hold_max_mv"]
    }

    if {[figure $parsed noise_na value outcomes $prefix/noise]} {
        lappend outcomes [list $prefix/noise [expr {$value <= $coarse_noise_max_na}] \
            "$value nA rms at code 36, limit $coarse_noise_max_na"]
    }
    lappend outcomes {*}[noise_reference_outcomes $parsed $prefix $temperature]
    lappend outcomes {*}[reference_outcomes $parsed $prefix \
        {sign_reference_ua cap_reference_ff off_reference_na hold_reference_mv shift_reference_pct}]
    return $outcomes
}

# COMPARATOR CHECKS
proc check_comparator {parsed prefix} {
    global tail_min_ua tail_max_ua tail_vsd_min trip_max_mv cmp_high_min cmp_low_max delay_max_ns
    global recover_max_ns cmp_supply_max_ua
    set outcomes {}
    if {[figure $parsed tail_ua value outcomes $prefix/tail]} {
        lappend outcomes [list $prefix/tail [expr {$value >= $tail_min_ua && $value <= $tail_max_ua}] \
            "tail $value uA, bounds $tail_min_ua to $tail_max_ua"]
    }
    if {[figure $parsed tail_vsd value outcomes $prefix/tail_headroom]} {
        lappend outcomes [list $prefix/tail_headroom [expr {$value >= $tail_vsd_min}] \
            "tail keeps $value V at balance, needs $tail_vsd_min"]
    }
    if {[figure $parsed trip_mv value outcomes $prefix/trip]} {
        lappend outcomes [list $prefix/trip [expr {abs($value) <= $trip_max_mv}] \
            "trips at $value mV of out - ref, limit +- $trip_max_mv"]
    }
    if {[figure $parsed high_below high outcomes $prefix/polarity]
        && [figure $parsed low_above low outcomes $prefix/polarity]} {
        lappend outcomes [list $prefix/polarity [expr {$high >= $cmp_high_min && $low <= $cmp_low_max}] \
            "cmp is $high of avdd with out below ref and $low with out above"]
    }
    foreach edge {rise fall} {
        if {[figure $parsed delay_${edge}_ns value outcomes $prefix/delay_$edge]} {
            lappend outcomes [list $prefix/delay_$edge [expr {$value > 0 && $value <= $delay_max_ns}] \
                "$edge delay $value ns for 30 mV of overdrive, limit $delay_max_ns"]
        }
    }
    if {[figure $parsed delay_recover_ns value outcomes $prefix/delay_recover]} {
        lappend outcomes [list $prefix/delay_recover [expr {$value > 0 && $value <= $recover_max_ns}] \
            "delay $value ns from 110 mV above ref to 10 mV below, limit $recover_max_ns"]
    }
    if {[figure $parsed cmp_supply_ua value outcomes $prefix/supply]} {
        lappend outcomes [list $prefix/supply [expr {$value > 0 && $value <= $cmp_supply_max_ua}] \
            "comparator draws $value uA from avdd at balance, limit $cmp_supply_max_ua"]
    }
    lappend outcomes {*}[reference_outcomes $parsed $prefix \
        {trip_reference_mv delay_rise_reference_ns delay_fall_reference_ns delay_recover_reference_ns}]
    return $outcomes
}

# BIAS CHECKS
proc check_bias {parsed prefix} {
    global bias_min_ua bias_max_ua settle_max_ns clamp_bias_ua clamp_bias_tolerance
    set outcomes {}
    if {[figure $parsed bias_ua value outcomes $prefix/current]} {
        lappend outcomes [list $prefix/current [expr {$value >= $bias_min_ua && $value <= $bias_max_ua}] \
            "bias draws $value uA from avdd, bounds $bias_min_ua to $bias_max_ua"]
    }
    if {[figure $parsed clb_ua value outcomes $prefix/clamp_bias]} {
        set tolerance [expr {$clamp_bias_tolerance * $clamp_bias_ua}]
        lappend outcomes [list $prefix/clamp_bias [within $value $clamp_bias_ua $tolerance] \
            "clb sinks $value uA from the clamp diode, expected $clamp_bias_ua +- $tolerance"]
    }
    foreach line {vbn vbp clb} {
        if {[figure $parsed ${line}_settle_ns value outcomes $prefix/${line}_settle]} {
            lappend outcomes [list $prefix/${line}_settle [expr {$value <= $settle_max_ns}] \
                "$line settles $value ns after the supply ramp, limit $settle_max_ns"]
        }
    }
    lappend outcomes {*}[reference_outcomes $parsed $prefix {settle_reference_ns}]
    return $outcomes
}

# SELF-TESTS OF THE MEASUREMENT
proc outcome_of {outcomes suffix} {
    foreach outcome $outcomes {
        if {[string match "*/$suffix" [lindex $outcome 0]]} {
            return [lindex $outcome 1]
        }
    }
    return missing
}

proc expect {name condition} {
    if {$condition} {
        check selftest/$name 1 ""
    } else {
        check selftest/$name 0 "measurement gave the wrong answer on a known input"
    }
}

proc all_ok {outcomes} {
    foreach outcome $outcomes {
        if {![lindex $outcome 1]} {
            return 0
        }
    }
    return 1
}

# Makes the replacements in map to the text of a good run and expects every
# outcome named in suffixes to fail. Check is a check_ proc, called with the
# parsed text, the prefix st and args.
proc expect_failing {name text map suffixes check args} {
    set outcomes [$check [parse_output [string map $map $text]] st {*}$args]
    foreach suffix $suffixes {
        if {[outcome_of $outcomes $suffix]} {
            expect $name 0
            return
        }
    }
    expect $name 1
}

# The good text of a block must pass every check, and each fault
# {name map suffixes} made to it must fail the outcomes it names.
proc expect_good_and_faults {block good faults} {
    expect ${block}_good_passes [all_ok [check_$block [parse_output $good] st]]
    foreach {name map suffixes} $faults {
        expect_failing $name $good $map $suffixes check_$block
    }
}

proc dac_text {currents {extra {}}} {
    set text ""
    set code 0
    foreach current $currents {
        append text "level $code $current 16.0\n"
        incr code
    }
    append text "result search_ua = 0.125\n"
    append text "cin 0.25 30.0 29.0\ncin 63.25 35.0 33.0\n"
    append text "result noise_na = 7.0\n"
    set noise [expr {sqrt(4 * 1.380649e-23 * 300.15 / 1e5 * 79e6) * 1e9}]
    append text "result noise_reference_na = $noise\n"
    append text "result sign_reference_ua = 1\nresult cap_reference_ff = 20\n"
    append text $extra
    return $text
}

proc ideal_currents {} {
    set currents {}
    for {set code 0} {$code < 64} {incr code} {
        lappend currents [expr {(31.5 - $code) * 0.25}]
    }
    return $currents
}

proc run_selftests {} {
    set ideal [ideal_currents]
    expect dac_ideal_passes [all_ok [check_dac [parse_output [dac_text $ideal]] st 27]]
    expect dac_ideal_dnl_zero [expr {abs([lindex [worst_dnl $ideal] 0]) < 1e-9}]

    set doubled {}
    foreach current $ideal {lappend doubled [expr {2 * $current}]}
    set outcomes [check_dac [parse_output [dac_text $doubled]] st 27]
    expect dac_factor_two_fails_ends [expr {![outcome_of $outcomes end_code0] && ![outcome_of $outcomes end_code63]}]

    set swapped {}
    foreach current $ideal {lappend swapped [expr {-$current}]}
    set outcomes [check_dac [parse_output [dac_text $swapped]] st 27]
    expect dac_swapped_sign_fails [expr {![outcome_of $outcomes sign] && ![outcome_of $outcomes monotonic]}]

    # one step 0.3 LSB long and another 0.25 LSB short, in both orders
    foreach {label big_code small_code} {early 5 50 late 50 5} {
        set currents $ideal
        for {set code [expr {$big_code + 1}]} {$code < 64} {incr code} {
            lset currents $code [expr {[lindex $currents $code] - 0.3 * 0.25}]
        }
        for {set code [expr {$small_code + 1}]} {$code < 64} {incr code} {
            lset currents $code [expr {[lindex $currents $code] + 0.25 * 0.25}]
        }
        # restore the end-to-end span so the mean step stays one LSB
        lset currents 63 [expr {[lindex $currents 63] + 0.05 * 0.25}]
        lassign [worst_dnl $currents] dnl dnl_code
        expect dac_dnl_worst_$label [expr {abs($dnl - 0.3) < 0.02 && $dnl_code == $big_code}]
        set outcomes [check_dac [parse_output [dac_text $currents]] st 27]
        expect dac_dnl_limit_$label [expr {![outcome_of $outcomes dnl]}]
    }

    set reversed $ideal
    lset reversed 10 [lindex $ideal 11]
    lset reversed 11 [lindex $ideal 10]
    set outcomes [check_dac [parse_output [dac_text $reversed]] st 27]
    expect dac_reversal_fails [expr {![outcome_of $outcomes monotonic]}]

    set outcomes [check_dac [parse_output [dac_text [lrange $ideal 0 62]]] st 27]
    expect dac_missing_code_fails [expr {![outcome_of $outcomes codes]}]

    foreach {label order} {first {60.0 10.0} last {10.0 60.0}} {
        expect largest_$label [expr {[largest $order] == 60.0}]
    }
    set good_dac [dac_text $ideal]
    foreach {name map suffix} {
        dac_cin_limit_fails {"cin 63.25 35.0 33.0" "cin 63.25 61.0 33.0"} cin
        dac_cin_sign_fails {"cin 0.25 30.0 29.0" "cin 0.25 -30.0 29.0"} cin
        dac_missing_search_fails {"result search_ua = 0.125\n" ""} search
        dac_double_search_fails {"result search_ua = 0.125" "result search_ua = 0.25"} search
    } {
        expect_failing $name $good_dac $map $suffix check_dac 27
    }

    set text [string map {"result noise_na = 7.0" "result noise_na = 7.O"} $good_dac]
    expect garbled_number_fails [catch {parse_output $text}]
    set text [string map {"result noise_na = 7.0" "result noise_na ="} $good_dac]
    expect empty_figure_fails [catch {parse_output $text}]
    expect short_level_line_fails [catch {parse_output "level 3 1.0\n"}]
    expect ngspice_error_fails [catch {parse_output "Error: measure trip out of interval\n"}]

    set good_comparator {
        result tail_ua = 32
        result cmp_supply_ua = 70
        result tail_vsd = 0.14
        result trip_mv = 1.0
        result high_below = 1.0
        result low_above = 0.0
        result delay_rise_ns = 2.5
        result delay_fall_ns = 2.7
        result delay_recover_ns = 2.3
        result trip_reference_mv = 4
        result delay_rise_reference_ns = 2
        result delay_fall_reference_ns = 3
        result delay_recover_reference_ns = 2.5
    }
    expect_good_and_faults comparator $good_comparator {
        comparator_double_tail_fails {"tail_ua = 32" "tail_ua = 64"} tail
        comparator_swapped_edges_fail {
            "rise_reference_ns = 2" "rise_reference_ns = 3" "fall_reference_ns = 3" "fall_reference_ns = 2"
        } {delay_rise_reference_ns delay_fall_reference_ns}
        comparator_trip_sign_fails {"trip_reference_mv = 4" "trip_reference_mv = -4"} trip_reference_mv
        comparator_polarity_fails {"high_below = 1.0" "high_below = 0.0" "low_above = 0.0" "low_above = 1.0"} polarity
        comparator_slow_edge_fails {"delay_fall_ns = 2.7" "delay_fall_ns = 12"} delay_fall
        comparator_missing_trip_fails {"result trip_mv = 1.0\n" ""} trip
        comparator_slow_recovery_fails {"delay_recover_ns = 2.3" "delay_recover_ns = 4.6"} delay_recover
        comparator_recover_reference_fails {"recover_reference_ns = 2.5" "recover_reference_ns = 5"} \
            delay_recover_reference_ns
        comparator_high_supply_fails {"cmp_supply_ua = 70" "cmp_supply_ua = 300"} supply
        comparator_missing_supply_fails {"result cmp_supply_ua = 70\n" ""} supply
    }

    set good_bias {
        result bias_ua = 12
        result clb_ua = 50
        result vbn_settle_ns = 20
        result vbp_settle_ns = 30
        result clb_settle_ns = 25
        result settle_reference_ns = 480
    }
    expect_good_and_faults bias $good_bias {
        bias_double_current_fails {"bias_ua = 12" "bias_ua = 24"} current
        bias_settle_reference_fails {"settle_reference_ns = 480" "settle_reference_ns = 960"} settle_reference_ns
        bias_slow_line_fails {"vbp_settle_ns = 30" "vbp_settle_ns = 900"} vbp_settle
        bias_high_clamp_bias_fails {"clb_ua = 50" "clb_ua = 70"} clamp_bias
        bias_half_clamp_bias_fails {"clb_ua = 50" "clb_ua = 25"} clamp_bias
        bias_missing_clamp_bias_fails {"result clb_ua = 50\n" ""} clamp_bias
        bias_slow_clamp_line_fails {"clb_settle_ns = 25" "clb_settle_ns = 900"} clb_settle
    }

    run_coarse_selftests
}

proc coarse_text {currents} {
    set text ""
    set code 0
    foreach current $currents {
        append text "level $code $current 128.0\n"
        incr code
    }
    foreach search {0 1} {
        for {set code 0} {$code < 64} {incr code} {
            append text "off $code $search 0.01 0.5\n"
        }
    }
    append text "result search_ua = 1.0\n"
    append text "cin_low 0.25 18.0 17.0\ncin_low 32.25 15.0 14.0\n"
    append text "cin_high 0.25 15.0 15.0\ncin_high 63.25 16.0 16.0\n"
    append text "result sink_shift_pct = 0.2\nresult source_shift_pct = 0.1\n"
    append text "result range_drop_sink_mv = 23\nresult range_drop_source_mv = 30\n"
    append text "result bus_hold_mv = 6\nresult noise_na = 8.0\n"
    set noise [expr {sqrt(4 * 1.380649e-23 * 300.15 / 1e5 * 79e6) * 1e9}]
    append text "result noise_reference_na = $noise\n"
    append text "result sign_reference_ua = 1\nresult cap_reference_ff = 20\n"
    append text "result off_reference_na = 5\nresult hold_reference_mv = 20\n"
    append text "result shift_reference_pct = 1\n"
    return $text
}

proc run_coarse_selftests {} {
    set ideal {}
    for {set code 0} {$code < 64} {incr code} {
        lappend ideal [expr {(31.5 - $code) * 2.0}]
    }
    set good [coarse_text $ideal]
    expect coarse_ideal_passes [all_ok [check_dac_coarse [parse_output $good] st 27]]

    set doubled {}
    foreach current $ideal {lappend doubled [expr {2 * $current}]}
    set outcomes [check_dac_coarse [parse_output [coarse_text $doubled]] st 27]
    expect coarse_factor_two_fails_ends [expr {![outcome_of $outcomes end_code0] && ![outcome_of $outcomes end_code63]}]

    # the fine DAC's full scale must fail the coarse ends
    set fine {}
    foreach current $ideal {lappend fine [expr {$current / 8.0}]}
    set outcomes [check_dac_coarse [parse_output [coarse_text $fine]] st 27]
    expect coarse_fine_scale_fails_ends [expr {![outcome_of $outcomes end_code0] && ![outcome_of $outcomes end_code63]}]

    set swapped {}
    foreach current $ideal {lappend swapped [expr {-$current}]}
    set outcomes [check_dac_coarse [parse_output [coarse_text $swapped]] st 27]
    expect coarse_swapped_sign_fails [expr {![outcome_of $outcomes sign] && ![outcome_of $outcomes monotonic]}]

    set outcomes [check_dac_coarse [parse_output [coarse_text [lrange $ideal 0 62]]] st 27]
    expect coarse_missing_code_fails [expr {![outcome_of $outcomes codes]}]

    # one high-range current over the limit, early and late, of either sign
    foreach {label line} {
        early "off 3 0 0.01 0.5" late "off 60 1 0.01 0.5" negative "off 40 0 0.01 0.5"
    } {
        set value [expr {$label eq "negative" ? "-20.0" : "20.0"}]
        set replaced [string map [list $line [lreplace $line 3 3 $value]] $good]
        set outcomes [check_dac_coarse [parse_output $replaced] st 27]
        expect coarse_off_${label}_fails [expr {![outcome_of $outcomes off]}]
    }

    foreach {name map suffixes} {
        coarse_missing_off_line_fails {"off 17 1 0.01 0.5\n" ""} off
        coarse_high_range_drawn_fails {"off 17 1 0.01 0.5" "off 17 1 0.01 128.0"} off_supply
        coarse_cin_low_fails {"cin_low 0.25 18.0 17.0" "cin_low 0.25 90.0 80.0"} cin_low
        coarse_cin_low_sign_fails {"cin_low 32.25 15.0 14.0" "cin_low 32.25 15.0 -14.0"} cin_low
        coarse_cin_high_fails {"cin_high 63.25 16.0 16.0" "cin_high 63.25 16.0 25.0"} cin_high
        coarse_cin_high_missing_fails {"cin_high 0.25 15.0 15.0\ncin_high 63.25 16.0 16.0\n" ""} cin_high
        coarse_double_supply_fails {"128.0" "256.0"} supply
        coarse_half_supply_fails {"128.0" "64.0"} supply
        coarse_double_search_fails {"search_ua = 1.0" "search_ua = 2.0"} search
        coarse_fine_search_fails {"search_ua = 1.0" "search_ua = 0.125"} search
        coarse_missing_search_fails {"result search_ua = 1.0\n" ""} search
        coarse_sink_headroom_fails {"sink_shift_pct = 0.2" "sink_shift_pct = 3"} sink_headroom
        coarse_source_headroom_fails {"source_shift_pct = 0.1" "source_shift_pct = 3"} source_headroom
        coarse_missing_headroom_fails {"result source_shift_pct = 0.1\n" ""} source_headroom
        coarse_range_drop_fails {"range_drop_source_mv = 30" "range_drop_source_mv = 120"} range_drop_source
        coarse_range_drop_sign_fails {"range_drop_sink_mv = 23" "range_drop_sink_mv = -23"} range_drop_sink
        coarse_bus_hold_fails {"bus_hold_mv = 6" "bus_hold_mv = -60"} bus_hold
        coarse_noise_fails {"noise_na = 8.0" "noise_na = 40.0"} noise
        coarse_off_reference_scale_fails {"off_reference_na = 5" "off_reference_na = 0.005"} off_reference_na
        coarse_hold_reference_sign_fails {"hold_reference_mv = 20" "hold_reference_mv = -20"} hold_reference_mv
        coarse_shift_reference_fails {"shift_reference_pct = 1" "shift_reference_pct = 2"} shift_reference_pct
    } {
        expect_failing $name $good $map $suffixes check_dac_coarse 27
    }
    expect short_off_line_fails [catch {parse_output "off 3 0 0.01\n"}]
    expect garbled_off_line_fails [catch {parse_output "off 3 x 0.01 128.0\n"}]
}

# RUNNING THE DECKS
proc setup_problems {} {
    global env deck_dir
    set problems {}
    foreach tool {ngspice timeout} {
        if {[auto_execok $tool] eq ""} {lappend problems "$tool not found"}
    }
    if {![info exists env(PDK_ROOT)]} {
        lappend problems "PDK_ROOT is not set"
    } else {
        foreach path {
            ihp-sg13g2/libs.tech/ngspice/.spiceinit
            ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
        } {
            if {![file exists [file join $env(PDK_ROOT) $path]]} {
                lappend problems "missing [file join $env(PDK_ROOT) $path]"
            }
        }
    }
    foreach deck {dac_transfer dac_coarse_transfer comparator bias} {
        if {![file exists [file join $deck_dir $deck.sp]]} {
            lappend problems "missing deck $deck.sp"
        }
    }
    return $problems
}

proc write_corner {directory settings} {
    set handle [open [file join $directory block_corner.inc] w]
    puts $handle ".lib cornerMOSlv.lib [dict get $settings mos]"
    puts $handle ".lib cornerRES.lib [dict get $settings res]"
    puts $handle ".lib cornerCAP.lib [dict get $settings cap]"
    puts $handle ".param vsup=[dict get $settings vsup] vm=[dict get $settings vm]"
    puts $handle ".temp [dict get $settings temp]"
    close $handle
}

# Runs one deck in the corner's folder and returns its output; any failure to
# finish raises an error.
proc run_deck {directory deck} {
    global run_timeout deck_dir
    set here [pwd]
    cd $directory
    set status [catch {exec timeout $run_timeout ngspice -b [file join $deck_dir $deck.sp] 2>@1} output options]
    cd $here
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        if {$code eq "124"} {
            error "timed out after $run_timeout s"
        }
        set first [lsearch -inline -nocase [split $output \n] *error*]
        error "ngspice failed ([dict get $options -errorcode]): $first"
    }
    return $output
}

# MAIN
run_selftests

set problems [setup_problems]
if {[llength $problems]} {
    foreach problem $problems {
        check setup 0 $problem
    }
} else {
    # the PDK's .spiceinit loads its OSDI models through PDK
    set env(PDK) ihp-sg13g2
    set scratch [scratch]
    set spiceinit [file join $env(PDK_ROOT) ihp-sg13g2/libs.tech/ngspice/.spiceinit]

    dict for {corner settings} $corners {
        set directory [file join $scratch $corner]
        file mkdir $directory
        file copy -force $spiceinit [file join $directory .spiceinit]
        write_corner $directory $settings

        foreach {deck block} {
            dac_transfer dac dac_coarse_transfer dac_coarse comparator comparator bias bias
        } {
            set prefix $block/$corner
            if {[catch {parse_output [run_deck $directory $deck]} parsed]} {
                check $prefix/run 0 $parsed
                continue
            }
            switch $block {
                dac        {report_all [check_dac $parsed $prefix [dict get $settings temp]]}
                dac_coarse {report_all [check_dac_coarse $parsed $prefix [dict get $settings temp]]}
                comparator {report_all [check_comparator $parsed $prefix]}
                bias       {report_all [check_bias $parsed $prefix]}
            }
        }
    }
}

finish
