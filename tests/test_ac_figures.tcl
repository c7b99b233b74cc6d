source [file join [file dirname [info script]] testlib.tcl]
set root [file normalize [file join [file dirname [info script]] ..]]
figure_script [file join $root bench ac_figures.tcl] ac_figures
set work [scratch]
set pi [expr {acos(-1)}]

# SYNTHETIC RESPONSES
# Magnitudes in ohm, written the way bench/ac.sp writes them.

proc low_pass {resistance pole frequency} {
    expr {$resistance / hypot(1.0, $frequency / $pole)}
}

proc second_order {resistance natural quality frequency} {
    set x [expr {$frequency / $natural}]
    expr {$resistance / hypot(1.0 - $x * $x, $x / $quality)}
}

proc corner_law {resistance corner frequency} {
    expr {$frequency <= $corner ? $resistance : $resistance * $corner / $frequency}
}

# A notch at 20 MHz, 12 dB deep, on a low pass at 300 MHz.
proc notch {resistance frequency} {
    set x [expr {$frequency / 20e6}]
    set depth [expr {hypot(1.0 - $x * $x, $x / 2.0) / hypot(1.0 - $x * $x, $x / 0.5)}]
    expr {$depth * [low_pass $resistance 300e6 $frequency]}
}

# A 1.6 dB bump at 300 kHz on a low pass at 200 MHz.
proc bump {resistance frequency} {
    set distance [expr {log10($frequency / 3e5)}]
    expr {(1.0 + 0.2 * exp(-$distance * $distance / 0.01)) * [low_pass $resistance 200e6 $frequency]}
}

proc write_ac {folder response {per_decade 100} {start 1e5} {stop 3e9} {header " frequency      tz            "}} {
    write_sweep [file join $folder ac.dat] $header $response $per_decade $start $stop
}

# Frequency between low and high where the response crosses level, by bisection.
proc solve {response level low high} {
    set below [expr {[{*}$response $low] > $level}]
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {([{*}$response $middle] > $level) == $below} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {sqrt($low * $high)}
}

proc db {value} {
    expr {20.0 * log10($value)}
}

proc ac_case {name response args} {
    global work
    set folder [file join $work $name]
    write_ac $folder $response {*}$args
    return $folder
}

# KNOWN ANSWERS

# Second order, Q = 2 at 150 MHz: the peak is Q / sqrt(1 - 1/(4 Q^2)) = 6.301 dB
# over DC. The -3.01 dB point solves x^4 - 1.75 x^2 - 1 = 0, x = 1.4845, and
# the -3.00 dB point lies just below it at x = 1.4839.
set response {second_order 18e3 150e6 2.0}
set at_1mhz [{*}$response 1e6]
set peak [expr {18e3 * 2.0 / sqrt(1.0 - 1.0 / 16.0)}]
set edge [expr {$at_1mhz * pow(10.0, -3.0 / 20)}]
set bandwidth [solve $response $edge 150e6 3e9]
check second_order_answer_by_hand [expr {abs([db $peak] - [db 18e3] - 6.3009) < 1e-3
    && abs($bandwidth / 150e6 - 1.4839) < 1e-4}] "[db $peak] dB, $bandwidth Hz"
expect_figures second_order [list --range high [ac_case second_order $response]] [list \
    tz_dbohm [db $at_1mhz] 1e-4 \
    bw_mhz [expr {$bandwidth / 1e6}] 0.02 \
    peaking_db [expr {[db $peak] - [db $at_1mhz]}] 0.01]

# First order at 200 MHz: no peaking, and the -3 dB point comes from
# (1 + (f/fp)^2) = 10^0.3 (1 + (1 MHz/fp)^2).
set response {low_pass 1e4 200e6}
set bandwidth [expr {200e6 * sqrt(pow(10.0, 0.3) * (1.0 + pow(1e6 / 200e6, 2)) - 1.0)}]
expect_figures first_order [list --range high [ac_case first_order $response]] [list \
    tz_dbohm [db [{*}$response 1e6]] 1e-4 \
    bw_mhz [expr {$bandwidth / 1e6}] 0.05 \
    peaking_db 0 0]

# A pole at 2 MHz on a grid of 37 points a decade that misses 1 MHz. The
# level at 1 MHz is already 0.97 dB down, and the -3 dB point is taken from it.
set response {low_pass 2e4 2e6}
set bandwidth [expr {2e6 * sqrt(pow(10.0, 0.3) * 1.25 - 1.0)}]
expect_figures off_grid [list --range high [ac_case off_grid $response 37 1.37e5 1e9]] [list \
    tz_dbohm [expr {[db 2e4] - 10.0 * log10(1.25)}] 2e-3 \
    bw_mhz [expr {$bandwidth / 1e6}] 0.002 \
    peaking_db 0 0]

# The notch crosses -3 dB first, near 12 MHz. The roll-off near 300 MHz
# crosses it again later and must not be taken.
set response {notch 1e4}
set edge [expr {[{*}$response 1e6] * pow(10.0, -3.0 / 20)}]
set bandwidth [solve $response $edge 1e6 18e6]
expect_figures first_crossing [list --range high [ac_case first_crossing $response]] [list \
    tz_dbohm [db [{*}$response 1e6]] 1e-4 \
    bw_mhz [expr {$bandwidth / 1e6}] 0.01 \
    peaking_db 0 0]

# Flat to 10 MHz and falling 20 dB a decade after it, on one point a decade.
# On log frequency the -3 dB point is 10^7.15 Hz = 14.125 MHz, where straight
# interpolation on frequency would give 23.5 MHz.
expect_figures coarse_grid [list --range high [ac_case coarse_grid {corner_law 1e4 1e7} 1 1e5 1e9]] {
    tz_dbohm 80 1e-4
    bw_mhz 14.1254 1e-3
    peaking_db 0 0
}

# A bump below 1 MHz is no peaking.
set response {bump 1e4}
set bandwidth [solve $response [expr {[{*}$response 1e6] * pow(10.0, -3.0 / 20)}] 1e6 3e9]
expect_figures bump_below_1mhz [list --range high [ac_case bump_below_1mhz $response]] [list \
    tz_dbohm [db [{*}$response 1e6]] 1e-4 \
    bw_mhz [expr {$bandwidth / 1e6}] 0.05 \
    peaking_db 0 0]

# The folder comes from SIGNOFF_DIR when none is given.
set env(SIGNOFF_DIR) [ac_case from_environment {low_pass 1e4 200e6}]
expect_figures from_environment {--range high} [list \
    tz_dbohm [db [low_pass 1e4 200e6 1e6]] 1e-4 \
    bw_mhz [expr {200e6 * sqrt(pow(10.0, 0.3) * (1.0 + pow(1e6 / 200e6, 2)) - 1.0) / 1e6}] 0.05 \
    peaking_db 0 0]
unset env(SIGNOFF_DIR)

# LOW RANGE
# The low range reads ac_low.dat beside ac.dat and prints low_ names. The two tables
# differ, so a swapped file shows in every figure.
set folder [ac_case two_ranges {low_pass 2e4 200e6}]
write_ac $folder {low_pass 2.5e3 150e6} 100 1e5 3e9
file rename [file join $folder ac.dat] [file join $folder ac_low.dat]
write_ac $folder {low_pass 2e4 200e6}
expect_figures low_range_table [list --range low $folder] [list \
    low_tz_dbohm [db [low_pass 2.5e3 150e6 1e6]] 1e-4 \
    low_bw_mhz [expr {150e6 * sqrt(pow(10.0, 0.3) * (1.0 + pow(1e6 / 150e6, 2)) - 1.0) / 1e6}] 0.05 \
    low_peaking_db 0 0]
expect_figures high_range_beside_low [list --range high $folder] [list \
    tz_dbohm [db [low_pass 2e4 200e6 1e6]] 1e-4 \
    bw_mhz [expr {200e6 * sqrt(pow(10.0, 0.3) * (1.0 + pow(1e6 / 200e6, 2)) - 1.0) / 1e6}] 0.05 \
    peaking_db 0 0]
check_failure low_table_missing [list --range low [ac_case high_only {low_pass 1e4 200e6}]] "cannot open"
check_failure no_range [list $folder] "usage"
check_failure unknown_range [list --range middle $folder] "usage"

# BROKEN INPUTS
check_failure starts_above_1mhz [list --range high [ac_case starts_above_1mhz {low_pass 1e4 200e6} 100 2e6]] "does not reach 1 MHz"
check_failure ends_below_1mhz [list --range high [ac_case ends_below_1mhz {low_pass 1e4 200e6} 100 1e4 8e5]] "does not reach 1 MHz"
check_failure never_falls_3db [list --range high [ac_case never_falls_3db {low_pass 1e4 200e6} 100 1e5 150e6]] "never falls 3 dB"
check_failure missing_file [list --range high [file join $work nowhere]] "cannot open"
check_failure missing_column [list --range high [ac_case missing_column {low_pass 1e4 200e6} 100 1e5 3e9 " frequency v(out)"]] "column tz is missing"
check_failure no_folder {--range high} "SIGNOFF_DIR"
check_failure two_folders [list --range high [file join $work first] [file join $work second]] "usage"
check_failure unknown_option [list --range high --points 100] "usage"

foreach {name text} {garbled_number 1.2.3e+04 not_a_number nan short_row ""} {
    set folder [ac_case $name {low_pass 1e4 200e6}]
    set channel [open [file join $folder ac.dat] a]
    puts $channel " 3.1e9 $text"
    close $channel
    check_failure $name [list --range high $folder] [expr {$name eq "short_row" ? "fields" : "not a number"}]
}

set folder [ac_case zero_tz {low_pass 1e4 200e6}]
set channel [open [file join $folder ac.dat] a]
puts $channel " 3.1e9 0.0"
close $channel
check_failure zero_tz [list --range high $folder] "tz is 0"

finish
