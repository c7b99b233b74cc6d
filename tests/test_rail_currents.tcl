#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
source [file join $here testlib.tcl]
figure_script [file join [file dirname $here] layout rail_currents.tcl] rail_currents
set work [scratch]

# MADE-UP CORE
# One header or footer a rail, with vdd1's header in two fingers written with
# drain and source both ways, one sleep pull, one stage NMOS an output, the
# two pwr drivers and a stage PMOS that belongs to no group.
set rails {vdd1 vss1 vdd2 vss2 vdd3 vss3 vddr vssr}
set devices {
    X1 {vdd1 pwr_b avdd avdd sg13_lv_pmos}
    X2 {avdd pwr_b vdd1 avdd sg13_lv_pmos}
    X3 {vdd1 pwr_b avss avss sg13_lv_nmos}
    X4 {vss1 pwr avss avss sg13_lv_nmos}
    X5 {vdd2 pwr_b avdd avdd sg13_lv_pmos}
    X6 {avss pwr vss2 avss sg13_lv_nmos}
    X7 {vdd3 avss avdd avdd sg13_lv_pmos}
    X8 {vss3 avdd avss avss sg13_lv_nmos}
    X9 {vddr avss avdd avdd sg13_lv_pmos}
    X10 {vssr avdd avss avss sg13_lv_nmos}
    X11 {n1 in vss1 avss sg13_lv_nmos}
    X12 {n2 n1 vss2 avss sg13_lv_nmos}
    X13 {vss3 n2 out avss sg13_lv_nmos}
    X14 {ref ref vssr avss sg13_lv_nmos}
    X15 {pwr off_t avdd avdd sg13_lv_pmos}
    X16 {pwr_b off_b avss avss sg13_lv_nmos}
    X17 {n1 in vdd1 avdd sg13_lv_pmos}
}

# Currents in mA: a level, and a pulse at 6 us, out of the awake stretch.
set currents {
    X1 {-0.5 -2.5} X2 {0.3 0} X3 {0 0.4} X4 {0.9 0.1} X5 {-0.6 0} X6 {0.45 1.2}
    X7 {0.3 0} X8 {-0.35 0} X9 {0.2 0} X10 {0.25 0} X11 {0.5 0} X12 {0.4 0}
    X13 {0.3 0} X14 {0.2 0} X15 {0 1.2} X16 {0 1.5}
}

proc write_netlist {path skip} {
    global devices
    set channel [open $path w]
    puts $channel "* made-up extraction\n.subckt tia_core avdd avss in out fb ref awake"
    foreach {name nets} $devices {
        if {$name ni $skip} {
            puts $channel "$name $nets ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u"
        }
    }
    puts $channel "C0 in avss 1f\n.ends"
    close $channel
}

proc vector {name nets} {
    return "@n.xdut.xtia.[string tolower $name].n[lindex $nets 4]\[ids\]"
}

# Time steps of 10 ns, with the pulse 50 ns long at 6 us.
proc write_data {path skip} {
    global devices currents
    set channel [open $path w]
    set header [list time iph iavdd]
    foreach {name nets} $devices {
        if {[dict exists $currents $name] && $name ni $skip} {
            lappend header [vector $name $nets]
        }
    }
    puts $channel " [join $header "  "]"
    for {set step 0} {$step <= 750} {incr step} {
        set time [expr {$step * 1e-8}]
        set pulse [expr {$step >= 600 && $step < 605}]
        set row [list [format %.7e $time] 1.0e-6 [format %.7e [expr {$pulse ? 4.0e-3 : 1.5e-3}]]]
        foreach {name nets} $devices {
            if {[dict exists $currents $name] && $name ni $skip} {
                lassign [dict get $currents $name] level spike
                lappend row [format %.7e [expr {1e-3 * ($level + ($pulse ? $spike : 0))}]]
            }
        }
        puts $channel " [join $row "  "]"
    }
    close $channel
}

# Every supply drawn wide enough, unless a case changes a line.
set drawn_lines {
    {avdd track 0.8} {avdd outer 2.4} {avdd spine 0.8} {avdd via3 4}
    {avss track 0.8} {avss outer 2.4} {avss spine 0.8} {avss via3 4}
    {n1 track 0.72} {n1 spine 0.72} {n1 via3 4} {n2 track 0.72} {n2 spine 0.72} {n2 via3 4}
    {out track 0.72} {out spine 0.72} {out via3 4} {ref track 0.72} {ref spine 0.72} {ref via3 4}
    {vdd1 track 2.0} {vdd1 spine 2.0} {vdd1 via3 16} {vdd1 pull 0.4} {vdd1 pull_via3 5}
    {vss1 track 1.2} {vss1 spine 1.2} {vss1 via3 9}
    {vdd2 track 1.6} {vdd2 spine 1.6} {vdd2 via3 9}
    {vss2 track 1.2} {vss2 spine 1.2} {vss2 via3 9}
    {vdd3 track 0.8} {vdd3 spine 0.8} {vdd3 via3 4} {vss3 track 0.8} {vss3 spine 0.8} {vss3 via3 4}
    {vddr track 0.8} {vddr spine 0.8} {vddr via3 4} {vssr track 0.8} {vssr spine 0.8} {vssr via3 4}
    {clamp track 1.2} {clamp spine 1.2} {clamp via3 9}
    {vdd1 strip 0.1 0.45 5} {vdd1 strip 0.05 0.2 1}
    {vss1 strip 0.25 0.2 3} {vdd2 strip 0.25 0.2 4} {vss2 strip 0.5 0.45 3}
    {vdd3 strip 0.5 0.2 2} {vss3 strip 0.5 0.2 2} {vddr strip 0.5 0.2 2} {vssr strip 0.5 0.2 2}
}

proc make_case {name {changes {}} {skip_netlist {}} {skip_data {}}} {
    global work drawn_lines
    set folder [file join $work $name]
    file mkdir [file join $folder netlists] [file join $folder spec channel fast]
    write_netlist [file join $folder netlists tia_core.spice] $skip_netlist
    write_data [file join $folder spec channel fast rails.dat] $skip_data
    set lines $drawn_lines
    foreach {old new} $changes {
        set index [lsearch -exact $lines $old]
        if {$index < 0} {
            error "case $name changes $old, which is not drawn"
        }
        set lines [lreplace $lines $index $index {*}[expr {$new eq "" ? {} : [list $new]}]]
    }
    set channel [open [file join $folder rails.txt] w]
    puts $channel [join $lines \n]
    close $channel
    return [list --run $folder --drawn [file join $folder rails.txt] --out [file join $folder rails.md]]
}

# KNOWN ANSWERS
# vdd1 is 0.5 + 0.3 = 0.8 mA in the awake stretch and 3.3 mA at the pulse,
# its pull (0.4 mA) apart. vss2 is 0.45 and 1.65 mA, avdd 1.5 and 4 mA.
# The worst average use is vss1's, 0.9 mA on 1.2 um of Metal3 (2.4 mA), and
# its strip's, 0.25 x 0.9 mA on a 0.2 um stub (0.6 mA), both 0.375.
set arguments [make_case known]
lassign [run_figures $arguments] status figures
check known_runs [expr {$status eq "ok"}] $figures
if {$status eq "ok"} {
    check vdd1_average [within [dict get $figures vdd1_average_ma] 0.8 1e-6] [dict get $figures vdd1_average_ma]
    check vdd1_peak [within [dict get $figures vdd1_peak_ma] 3.3 1e-6] [dict get $figures vdd1_peak_ma]
    check vss2_average [within [dict get $figures vss2_average_ma] 0.45 1e-6] [dict get $figures vss2_average_ma]
    check vss2_peak [within [dict get $figures vss2_peak_ma] 1.65 1e-6] [dict get $figures vss2_peak_ma]
    check vss3_sign [within [dict get $figures vss3_average_ma] 0.35 1e-6] [dict get $figures vss3_average_ma]
    check avdd_average [within [dict get $figures avdd_average_ma] 1.5 1e-6] [dict get $figures avdd_average_ma]
    check avdd_peak [within [dict get $figures avdd_peak_ma] 4.0 1e-6] [dict get $figures avdd_peak_ma]
    check worst_average [within [dict get $figures worst_average_use] 0.375 1e-6] [dict get $figures worst_average_use]
    check never_over [within [dict get $figures strip_over_ns] 0.0 1e-9] [dict get $figures strip_over_ns]

    # The peak use is the pwr_b driver's 1.5 mA on the avss inner track, 0.8 um: 1.5 / 1.6.
    check worst_peak [within [dict get $figures worst_peak_use] 0.9375 1e-6] [dict get $figures worst_peak_use]
    set channel [open [file join $work known rails.md] r]
    set document [read $channel]
    close $channel
    check document_row [expr {[string first "| vdd1 | header | 0.800 | 3.300 | M3 2, M4 2, 16 Via3 | 4.00 (M3 2 um) | 20% | 82% |" $document] >= 0}] \
        "no vdd1 row as expected"
    check document_pull [expr {[string first "| vdd1, sleep pull | pull to avss | 0.000 | 0.400 |" $document] >= 0}] \
        "no pull row as expected"
    check document_clamp [expr {[string first "| clamp, in and avss | overload, 5 ns | - | 2.000 | M3 1.2, M4 1.2, 9 Via3 | 2.40 (M3 1.2 um) | - | 83% |" $document] >= 0}] \
        "no clamp row as expected"
    check document_limit [expr {[string first "| vss2 | footer | 0.450 | 1.650 | M3 1.2, M4 1.2, 9 Via3 | 2.40 (M3 1.2 um) |" $document] >= 0}] \
        "no vss2 row with its metal limit"
}

# One Via3 cut on vdd1 makes it the worst at 0.8 / 0.4. With one on vss1 as
# well the later vss1 wins at 0.9 / 0.4, and with one on vdd2 the earlier
# vdd1 stays the worst over vdd2's 0.6 / 0.4.
lassign [run_figures [make_case one_cut {{vdd1 via3 16} {vdd1 via3 1}}]] status figures
check one_cut [expr {$status eq "ok" && [within [dict get $figures worst_average_use] 2.0 1e-6]}] $figures
lassign [run_figures [make_case two_cuts {{vdd1 via3 16} {vdd1 via3 1} {vss1 via3 9} {vss1 via3 1}}]] status figures
check two_cuts [expr {$status eq "ok" && [within [dict get $figures worst_average_use] 2.25 1e-6]}] $figures
lassign [run_figures [make_case first_wins {{vdd1 via3 16} {vdd1 via3 1} {vdd2 via3 9} {vdd2 via3 1}}]] status figures
check first_wins [expr {$status eq "ok" && [within [dict get $figures worst_average_use] 2.0 1e-6]}] $figures
lassign [run_figures [make_case narrow {{vss1 track 1.2} {vss1 track 0.3}}]] status figures
check narrow_track [expr {$status eq "ok" && [within [dict get $figures worst_average_use] 1.5 1e-6]}] $figures

# The clamp's 2 mA through one cut is the worst peak, 2 / 0.4, and leaves the average.
lassign [run_figures [make_case clamp_cut {{clamp via3 9} {clamp via3 1}}]] status figures
check clamp_cut [expr {$status eq "ok" && [within [dict get $figures worst_peak_use] 5.0 1e-6]
    && [within [dict get $figures worst_average_use] 0.375 1e-6]}] $figures

# vss2's strip on one via2 cut: 0.5 x 1.65 / 0.4 at the pulse, above 0.4 mA
# for the pulse's five steps of 10 ns and never in the awake stretch.
lassign [run_figures [make_case strip_over {{vss2 strip 0.5 0.45 3} {vss2 strip 0.5 0.2 1}}]] status figures
check strip_over [expr {$status eq "ok" && [within [dict get $figures worst_peak_use] 2.0625 1e-6]
    && [within [dict get $figures strip_over_ns] 50.0 1e-3]
    && [within [dict get $figures worst_average_use] 0.5625 1e-6]}] $figures
set channel [open [file join $work strip_over rails.md] r]
set document [read $channel]
close $channel
check strip_over_note [expr {[string first "The strips of vss2 pass" $document] >= 0
    && [string first "| vss2 | 0.500 | 0.225 | 0.825 | stub 0.2, 1 Via2 | 0.40 (1 Via2 cuts) | 56% | 206% | 50.00 |" $document] >= 0}] \
    "no note or row for vss2's strip"

# PROBES
# The deck copy gets the save line ahead of tran and the second wrdata after the first,
# each naming the 16 devices of the made-up core.
set deck [file join $work deck.sp]
set channel [open $deck w]
puts $channel "* deck\n.control\nset num_threads=1\ntran 0.1n 7.5u 0 1n uic\nwrdata channel.dat out\n.endc\n.end"
close $channel
set copy [file join $work deck_rails.sp]
lassign [run_script [list --probes [file join $work known netlists tia_core.spice] $deck $copy]] status out errors
check probes_run [expr {$status eq "0" && $errors eq ""}] "$status $errors"
set text ""
if {[file exists $copy]} {
    set channel [open $copy r]
    set text [read $channel]
    close $channel
}
set vectors [regexp -all -inline {@\S+} $text]
check probes_count [expr {[llength $vectors] == 32}] [llength $vectors]
check probes_header [expr {[string first {@n.xdut.xtia.x2.nsg13_lv_pmos[ids]} $text] >= 0}] $text
check probes_stage [expr {[string first {.x17.} $text] < 0}] "the stage PMOS X17 is probed"
set lines [split $text \n]
set save [lsearch -regexp $lines {^save all}]
set tran [lsearch -regexp $lines {^tran }]
set rails [lsearch -regexp $lines {^wrdata rails.dat}]
set first [lsearch -regexp $lines {^wrdata channel.dat}]
check probes_order [expr {$save >= 0 && $save < $tran && $first < $rails && $rails < [lsearch -exact $lines .endc]}] $text
set bare [file join $work bare.sp]
set channel [open $bare w]
puts $channel "* deck\n.control\nop\n.endc"
close $channel
lassign [run_script [list --probes [file join $work known netlists tia_core.spice] $bare [file join $work bare_rails.sp]]] status out errors
check probes_without_tran_fail [expr {$status ne "0" && [string first "one tran line" $errors] >= 0}] "$status $errors"

# FAILURES
check_failure stale_name [make_case stale {} {} X5] "column @n.xdut.xtia.x5.nsg13_lv_pmos\[ids\] is missing"
check_failure no_header [make_case no_header {} X9] "no header or footer on vddr"
check_failure no_output [make_case no_output {} X13] "no NMOS from out to vss3"
check_failure missing_drawn [make_case missing {{vss3 via3 4} {}}] "gives no via3 for vss3"
check_failure no_clamp [make_case no_clamp {{clamp spine 1.2} {}}] "gives no spine for clamp"
check_failure garbled_drawn [make_case garbled {{vdd2 via3 9} {vdd2 via3 nine}}] "holds nine where"
check_failure no_run [list --run [file join $work absent] --drawn x --out y] "cannot open"
check_failure no_drawn [list --run [file join $work known] --drawn [file join $work absent.txt] \
    --out [file join $work out.md]] "cannot open"
check_failure usage {--run x} "usage"

set short [make_case short]
set channel [open [file join $work short spec channel fast rails.dat] r]
set lines [lrange [split [read $channel] \n] 0 300]
close $channel
set channel [open [file join $work short spec channel fast rails.dat] w]
puts $channel [join $lines \n]
close $channel
check_failure short_run $short "of the awake stretch"

finish
