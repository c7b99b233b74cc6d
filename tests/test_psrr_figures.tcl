source [file join [file dirname [info script]] testlib.tcl]
set root [file normalize [file join [file dirname [info script]] ..]]
figure_script [file join $root bench psrr_figures.tcl] psrr_figures
set work [scratch]
set pi [expr {acos(-1)}]

# SYNTHETIC RESPONSES
# Magnitudes in V/V, written the way bench/psrr.sp writes them.

# A charge error through Rf: 2 pi f x 20 kOhm x 0.2 pF, with a pole at 150 MHz.
proc charge_error {frequency} {
    global pi
    expr {2.0 * $pi * $frequency * 20e3 * 0.2e-12 / hypot(1.0, $frequency / 150e6)}
}

# A gain that is flat at 0.05 apart from a bump of 0.4 at 5 MHz.
proc low_bump {frequency} {
    set distance [expr {log10($frequency / 5e6)}]
    expr {0.05 + 0.35 * exp(-$distance * $distance / 0.005)}
}

# The same bump at 20 MHz, and one of 0.25 at 5 MHz beside it.
proc high_bump {frequency} {
    set low [expr {log10($frequency / 5e6)}]
    set high [expr {log10($frequency / 20e6)}]
    expr {0.05 + 0.2 * exp(-$low * $low / 0.005) + 0.35 * exp(-$high * $high / 0.005)}
}

# The same two bumps, swapped.
proc high_bump_swapped {frequency} {
    set low [expr {log10($frequency / 5e6)}]
    set high [expr {log10($frequency / 20e6)}]
    expr {0.05 + 0.35 * exp(-$low * $low / 0.005) + 0.2 * exp(-$high * $high / 0.005)}
}

# 1 V/V at 300 kHz, falling as 1/f: largest below the band.
proc falling {frequency} {
    expr {3e5 / $frequency}
}

proc write_psrr {folder response {per_decade 50} {start 1e5} {stop 1e9} {header " frequency      psrr          "}} {
    write_sweep [file join $folder psrr.dat] $header $response $per_decade $start $stop
}

proc spot_figures {response worst worst_mhz {tolerance 0.01} {prefix ""}} {
    set expected {}
    foreach {frequency name} {1e6 psrr_1mhz 10e6 psrr_10mhz 30e6 psrr_30mhz 100e6 psrr_100mhz} {
        lappend expected $prefix$name [{*}$response $frequency] [list relative $tolerance]
    }
    lappend expected ${prefix}psrr_worst $worst [list relative $tolerance] \
        ${prefix}psrr_worst_mhz $worst_mhz {relative 0.05}
    return $expected
}

# KNOWN ANSWERS
# 2 pi f Rf C over the pole: 0.02513 V/V at 1 MHz, 0.2507 at 10 MHz, 0.7393 at 30 MHz,
# 2.091 at 100 MHz.
set folder [file join $work charge]
write_psrr $folder charge_error
expect_figures charge_error [list --range high $folder] [spot_figures charge_error [charge_error 30e6] 30]
expect_figures charge_error_level [list --range high $folder] {
    psrr_1mhz 0.02513 {relative 0.003} psrr_10mhz 0.2507 {relative 0.003}
    psrr_30mhz 0.7393 {relative 0.003} psrr_100mhz 2.091 {relative 0.003}
    psrr_worst 0.7393 {relative 0.003} psrr_worst_mhz 30 {absolute 0.01}
}

# Spot frequencies between the points of a coarse sweep are interpolated, not snapped.
set folder [file join $work coarse]
write_psrr $folder charge_error 7
expect_figures coarse_sweep [list --range high $folder] [spot_figures charge_error [charge_error 30e6] 30 0.02]

# The worst of 1 to 30 MHz is the bump, wherever it lies, and whichever bump is larger.
set folder [file join $work low_bump]
write_psrr $folder low_bump
expect_figures worst_low_bump [list --range high $folder] [spot_figures low_bump 0.4 5]

set folder [file join $work high_bump]
write_psrr $folder high_bump
expect_figures worst_high_of_two [list --range high $folder] [spot_figures high_bump [high_bump 20e6] 20]

set folder [file join $work high_bump_swapped]
write_psrr $folder high_bump_swapped
expect_figures worst_low_of_two [list --range high $folder] [spot_figures high_bump_swapped [high_bump_swapped 5e6] 5]

# A gain largest below the band is judged at 1 MHz, not at its peak.
set folder [file join $work falling]
write_psrr $folder falling
expect_figures worst_at_band_edge [list --range high $folder] [spot_figures falling 0.3 1]

# The folder may come from SIGNOFF_DIR.
set ::env(SIGNOFF_DIR) [file join $work charge]
expect_figures signoff_dir {--range high} [spot_figures charge_error [charge_error 30e6] 30]
unset ::env(SIGNOFF_DIR)

# LOW RANGE
# The low range reads psrr_low.dat and prints low_ names. Beside it psrr.dat holds
# another response, so a swapped file shows.
set folder [file join $work two_ranges]
write_psrr $folder high_bump
file rename [file join $folder psrr.dat] [file join $folder psrr_low.dat]
write_psrr $folder charge_error
expect_figures low_range_table [list --range low $folder] \
    [spot_figures high_bump [high_bump 20e6] 20 0.01 low_]
expect_figures high_range_beside_low [list --range high $folder] \
    [spot_figures charge_error [charge_error 30e6] 30]
check_failure low_table_missing [list --range low [file join $work charge]] "cannot open"
check_failure no_range [list [file join $work charge]] "usage"
check_failure unknown_range [list --range both [file join $work charge]] "usage"

# BROKEN INPUTS
check_failure no_folder {--range high} "SIGNOFF_DIR"
check_failure missing_file [list --range high [file join $work nowhere]] "cannot open"
check_failure two_folders [list --range high [file join $work charge] [file join $work falling]] "usage"
check_failure unknown_option [list --range high --corner tt [file join $work charge]] "usage"

set folder [file join $work short_sweep]
write_psrr $folder charge_error 50 1e5 50e6
check_failure short_sweep [list --range high $folder] "does not cover"

set folder [file join $work late_start]
write_psrr $folder charge_error 50 2e6 1e9
check_failure late_start [list --range high $folder] "does not cover"

set folder [file join $work wrong_column]
write_psrr $folder charge_error 50 1e5 1e9 " frequency      tz            "
check_failure wrong_column [list --range high $folder] "column psrr is missing"

set folder [file join $work empty]
file mkdir $folder
close [open [file join $folder psrr.dat] w]
check_failure empty_file [list --range high $folder] "is empty"

foreach {name row reason} {
    garbled_number " 2.0e9 nan" "not a number"
    short_row " 2.0e9" "fields"
    backwards " 1.0e8 0.1" "backwards"
    zero_gain " 2.0e9 0" "psrr is 0"
    repeated_frequency " 1.0e9 0.1" "does not rise"
} {
    set folder [file join $work $name]
    write_psrr $folder charge_error
    set channel [open [file join $folder psrr.dat] a]
    puts $channel $row
    close $channel
    check_failure $name [list --range high $folder] $reason
}

finish
