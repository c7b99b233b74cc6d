source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

proc fail {message} {
    puts stderr "loop_figures: $message"
    exit 1
}

# READ ONE WRDATA FILE
proc read_table {path} {
    if {[catch {wrdata::load $path {frequency t_re t_im input_cap}} table]} { fail $table }
    if {[wrdata::count $table] < 3} { fail "$path holds too few points" }
    return [wrdata::records $table]
}

# LOOP FIGURES
# Phase is unwrapped from the lowest frequency, where a negative-feedback loop gain is positive.
# A loop gain that starts at or below unity has no crossover and no margin: only its a0 is
# returned, and the rows that need its margin find no figure and fail.
proc loop_figures {rows} {
    set pi [expr {acos(-1)}]
    set first [lindex $rows 0]
    set a0 [expr {hypot([dict get $first t_re], [dict get $first t_im])}]
    if {[dict get $first t_re] <= 0} { fail "loop gain at the lowest frequency is not positive" }
    if {$a0 <= 1} { return [list $a0 "" ""] }
    set previous_phase 0.0
    set previous_magnitude $a0
    set previous_frequency [dict get $first frequency]
    set phase 0.0
    foreach row $rows {
        set re [dict get $row t_re]
        set im [dict get $row t_im]
        set raw [expr {atan2($im, $re) * 180.0 / $pi}]
        set phase [expr {$raw + 360.0 * round(($previous_phase - $raw) / 360.0)}]
        set magnitude [expr {hypot($re, $im)}]
        set frequency [dict get $row frequency]
        if {$magnitude <= 1.0 && $previous_magnitude > 1.0} {
            set share [expr {log($previous_magnitude) / (log($previous_magnitude) - log($magnitude))}]
            set crossover [expr {exp(log($previous_frequency) + $share * (log($frequency) - log($previous_frequency)))}]
            set crossing_phase [expr {$previous_phase + $share * ($phase - $previous_phase)}]
            return [list $a0 $crossover [expr {180.0 + $crossing_phase}]]
        }
        set previous_phase $phase
        set previous_magnitude $magnitude
        set previous_frequency $frequency
    }
    fail "loop gain does not fall to unity within the sweep"
}

proc value_at {rows column frequency} {
    set previous {}
    foreach row $rows {
        if {[dict get $row frequency] >= $frequency} {
            if {$previous eq {}} { return [dict get $row $column] }
            set f0 [dict get $previous frequency]
            set f1 [dict get $row frequency]
            set share [expr {($frequency - $f0) / ($f1 - $f0)}]
            return [expr {[dict get $previous $column] + $share * ([dict get $row $column] - [dict get $previous $column])}]
        }
        set previous $row
    }
    fail "no point at [expr {$frequency / 1e6}] MHz"
}

# MAIN
if {[catch {wrdata::arguments $argv {} folder "usage: loop_figures.tcl ?FOLDER?"} parsed]} {
    fail $parsed
}
set folder [lindex $parsed 1]
if {$folder eq ""} {
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
}
set awake [read_table [file join $folder loop_awake.dat]]
set sleep [read_table [file join $folder loop_sleep.dat]]
set loaded [read_table [file join $folder loop_loaded.dat]]
set low [read_table [file join $folder loop_low.dat]]

lassign [loop_figures $awake] a0 crossover margin
lassign [loop_figures $sleep] sleep_a0 sleep_crossover sleep_margin
lassign [loop_figures $loaded] loaded_a0 loaded_crossover loaded_margin
lassign [loop_figures $low] low_a0 low_crossover low_margin
set cin [value_at $awake input_cap 1e7]
set low_cin [value_at $low input_cap 1e7]

proc print_loop {prefix a0 crossover margin} {
    if {$margin ne ""} {
        puts [format "%spm_deg = %.2f" $prefix $margin]
    }
    puts [format "%sa0 = %.3f" $prefix $a0]
    if {$crossover ne ""} {
        puts [format "%scrossover_mhz = %.2f" $prefix [expr {$crossover / 1e6}]]
    }
}

print_loop "" $a0 $crossover $margin
puts [format "cin_pf = %.4f" [expr {$cin * 1e12}]]
print_loop sleep_ $sleep_a0 $sleep_crossover $sleep_margin
if {$loaded_margin ne ""} {
    puts [format "loaded_pm_deg = %.2f" $loaded_margin]
    puts [format "loaded_crossover_mhz = %.2f" [expr {$loaded_crossover / 1e6}]]
}
print_loop low_ $low_a0 $low_crossover $low_margin
puts [format "low_cin_pf = %.4f" [expr {$low_cin * 1e12}]]
