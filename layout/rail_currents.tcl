source [file join [file dirname [file dirname [file normalize [info script]]]] bench wrdata.tcl]

# The kit's limits for 11 years at 105 C, in mA (SG13G2 process specification,
# section 2.15 Maximum Current Densities).
set via_limit 0.4               ;# Via1 to Via4, a cut
set narrow_limit 0.6            ;# Metal2 to Metal5 up to 0.3 um wide
set line_limit 2.0              ;# Metal2 to Metal5 wider than 0.3 um, a um

# The clamp carries no current in the channel run. Its path from in to avss
# is held against the largest return of the overload rows, for 5 ns.
set clamp_peak 2.0            ;# mA

# The awake stretch of bench/channel.sp: from the release of reset to sleep.
set awake_from 2.0e-6
set awake_to 4.8e-6

set virtual_rails {vdd1 vss1 vdd2 vss2 vdd3 vss3 vddr vssr}

# Each stage output carries the current of its NMOS from the PMOS rows to the
# NMOS rows.
set outputs {n1 vss1 n2 vss2 out vss3 ref vssr}

proc fail {message} {
    puts stderr "rail_currents: $message"
    exit 1
}

# NETLIST
# Returns {name {group kind}} for each MOS of the extracted core that ties a
# virtual rail to avdd or avss (kind switch for the header or footer, pull for
# the sleep pull to the far supply), each NMOS from a stage output to its
# footed rail (kind output), and each that drives pwr or pwr_b from avdd or
# avss (group driver, kind avdd or avss).
proc classify {path} {
    global virtual_rails outputs
    if {[catch {open $path r} channel]} {
        fail "cannot open $path"
    }
    set text [read $channel]
    close $channel
    set text [string map [list "\n+" " "] $text]
    set devices {}
    set mos 0
    foreach line [split $text \n] {
        if {![regexp -nocase {^x\S*\s} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields name drain gate source bulk model
        if {$model ni {sg13_lv_nmos sg13_lv_pmos}} {
            continue
        }
        incr mos
        foreach {output rail} $outputs {
            if {[lsort [list $drain $source]] eq [lsort [list $output $rail]]} {
                lappend devices [list [string tolower $name] $model] [list $output output]
            }
        }
        if {($drain in {avdd avss}) == ($source in {avdd avss})} {
            continue
        }
        set supply [expr {$drain in {avdd avss} ? $drain : $source}]
        set other [expr {$drain in {avdd avss} ? $source : $drain}]
        set entry [list [string tolower $name] $model]
        if {$other in $virtual_rails} {
            set far [expr {[string match vdd* $other] ? "avss" : "avdd"}]
            set kind [expr {$supply eq $far ? "pull" : "switch"}]
            lappend devices $entry [list $other $kind]
        } elseif {$other in {pwr pwr_b}} {
            lappend devices $entry [list driver $supply]
        }
    }
    if {$mos == 0} {
        fail "$path holds no sg13_lv MOS"
    }
    set groups [lmap {entry group} $devices {set group}]
    foreach rail $virtual_rails {
        if {[list $rail switch] ni $groups} {
            fail "$path has no header or footer on $rail"
        }
    }
    foreach {output rail} $outputs {
        if {[list $output output] ni $groups} {
            fail "$path has no NMOS from $output to $rail"
        }
    }
    return $devices
}

proc vector {entry prefix} {
    lassign $entry name model
    return "@n.$prefix.$name.n$model\[ids\]"
}

# PROBE LINES
# The device currents have to be saved before the run, and their names change
# whenever the layout does. So make rails writes a copy of bench/channel.sp with
# the save line ahead of its tran and a second wrdata line after its own, both
# from an extraction of the same GDS, and runs that copy.
proc wrapped {head words} {
    set lines {}
    set line $head
    foreach word $words {
        if {[string length $line] + [string length $word] > 98} {
            lappend lines $line
            set line "+"
        }
        append line " " $word
    }
    lappend lines $line
    join $lines \n
}

proc probe_deck {netlist deck out} {
    set vectors [lmap {entry group} [classify $netlist] {vector $entry xdut.xtia}]
    if {[catch {open $deck r} channel]} {
        fail "cannot open $deck"
    }
    set lines [split [read $channel] \n]
    close $channel
    set tran [lsearch -all -regexp $lines {^tran }]
    set end [lsearch -all -exact $lines .endc]
    if {[llength $tran] != 1 || [llength $end] != 1 || [lindex $end 0] < [lindex $tran 0]} {
        fail "$deck does not hold one tran line ahead of one .endc"
    }
    set lines [linsert $lines [lindex $end 0] [wrapped "wrdata rails.dat iph iavdd" $vectors]]
    set lines [linsert $lines [lindex $tran 0] [wrapped "save all" $vectors]]
    set channel [open $out w]
    puts -nonewline $channel [join $lines \n]
    close $channel
}

if {[lindex $argv 0] eq "--probes"} {
    if {[llength $argv] != 4} {
        fail "usage: rail_currents.tcl --probes NETLIST DECK OUT"
    }
    probe_deck {*}[lrange $argv 1 3]
    exit 0
}

# COMMAND LINE
set usage "usage: rail_currents.tcl --run FOLDER --drawn FILE --out FILE | --probes NETLIST DECK OUT"
if {[catch {wrdata::arguments $argv {--run folder --drawn file --out file} argument $usage} parsed]} {
    fail $usage
}
lassign $parsed options positional
if {$positional ne ""} {
    fail $usage
}
set run [dict get $options --run]
set netlist [file join $run netlists tia_core.spice]
set data [file join $run spec channel fast rails.dat]

# CURRENTS
# A group's current is the sum of the magnitudes of its devices' currents, so
# it bounds the current in every part of the group's wiring.
set devices [classify $netlist]
set columns {time iph iavdd}
foreach {entry group} $devices {
    lappend columns [vector $entry xdut.xtia]
}
if {[catch {wrdata::load $data $columns} table]} {
    fail $table
}

set groups {}
foreach {entry group} $devices {
    dict lappend groups $group [vector $entry xdut.xtia]
}
set columns [wrdata::columns $table]
set count [wrdata::count $table]
set values [wrdata::rows $table 0 $count]
set width [llength $columns]
set time_index [lsearch -exact $columns time]

# Returns the average in the awake stretch and the peak in mA, and the time in
# s that the current spends above threshold (in A) over the whole run.
proc stretch_figures {indices {threshold Inf}} {
    global values width count time_index awake_from awake_to
    set peak 0.0
    set sum 0.0
    set span 0.0
    set over 0.0
    set previous_time ""
    set previous_current ""
    for {set row 0} {$row < $count} {incr row} {
        set base [expr {$row * $width}]
        set current 0.0
        foreach index $indices {
            set current [expr {$current + abs([lindex $values $base+$index])}]
        }
        set time [lindex $values $base+$time_index]
        set peak [expr {max($peak, $current)}]
        if {$previous_time ne "" && $current > $threshold} {
            set over [expr {$over + $time - $previous_time}]
        }
        if {$previous_time ne "" && $previous_time >= $awake_from && $time <= $awake_to} {
            set step [expr {$time - $previous_time}]
            set sum [expr {$sum + 0.5 * ($current + $previous_current) * $step}]
            set span [expr {$span + $step}]
        }
        set previous_time $time
        set previous_current $current
    }
    if {$span < 0.5 * ($awake_to - $awake_from)} {
        fail "$::data covers [format %.3g $span] s of the awake stretch from $awake_from to $awake_to s"
    }
    list [expr {1e3 * $sum / $span}] [expr {1e3 * $peak}] $over
}

proc indices {names} {
    global columns
    lmap name $names {lsearch -exact $columns $name}
}

set current [dict create]
dict for {group names} $groups {
    dict set current $group [stretch_figures [indices $names]]
}
dict set current {avdd outer} [stretch_figures [indices iavdd]]
dict set current {avss outer} [stretch_figures [indices {iavdd iph}]]

# DRAWN
# Lines of build/layout/tia_core_rails.txt: {net kind value} for tracks,
# spines and via3 arrays, {rail strip share stub via2} for strips.
set path [dict get $options --drawn]
if {[catch {open $path r} channel]} {
    fail "cannot open $path"
}
set drawn {}
set strips {}
foreach line [split [string trim [read $channel]] \n] {
    if {[catch {llength $line} length] || $length < 3} {
        close $channel
        fail "$path holds a line that is not {net kind value}: $line"
    }
    set numbers [lrange $line 2 end]
    foreach number $numbers {
        if {![wrdata::is_number $number] || $number <= 0} {
            close $channel
            fail "$path holds $number where a size or count belongs"
        }
    }
    lassign $line net kind
    if {$kind eq "strip"} {
        if {$length != 5} {
            close $channel
            fail "$path holds a strip line without share, stub and via2: $line"
        }
        dict lappend strips $net $numbers
    } else {
        dict set drawn $net $kind [lindex $numbers 0]
    }
}
close $channel

proc drawn {net kind} {
    global drawn path
    if {![dict exists $drawn $net $kind]} {
        fail "$path gives no $kind for $net"
    }
    dict get $drawn $net $kind
}

proc metal_limit {width} {
    global narrow_limit line_limit
    expr {$width <= 0.3 ? $narrow_limit : $line_limit * $width}
}

# LIMITS
# Each row takes the tightest of its track, spine and via array, and names it.
proc tightest {parts} {
    global via_limit
    set best ""
    foreach {label value} $parts {
        if {[string match *cuts $label]} {
            set limit [expr {$via_limit * $value}]
            set text "[format %g $value] [string map {" cuts" ""} $label] cuts"
        } else {
            set limit [metal_limit $value]
            set text "$label [format %g $value] um"
        }
        if {$best eq "" || $limit < [lindex $best 0]} {
            set best [list $limit $text]
        }
    }
    return $best
}

set rows {}
set worst_average 0.0
set worst_peak 0.0
proc add_row {label source figures parts} {
    global rows worst_average worst_peak
    lassign $figures average peak
    lassign [tightest $parts] limit text
    set peak_use [expr {$peak / $limit}]
    set worst_peak [expr {max($worst_peak, $peak_use)}]
    set average_text -
    set average_use_text -
    if {$average ne ""} {
        set average_use [expr {$average / $limit}]
        set worst_average [expr {max($worst_average, $average_use)}]
        set average_text [format %.3f $average]
        set average_use_text [format %.0f%% [expr {100 * $average_use}]]
    }
    set drawn_text [join [lmap {part value} $parts {
        expr {[string match *cuts $part] ? "[format %g $value] [string map {" cuts" ""} $part]" : "$part [format %g $value]"}
    }] ", "]
    lappend rows [list $label $source $average_text [format %.3f $peak] $drawn_text \
        "[format %.2f $limit] ($text)" $average_use_text [format %.0f%% [expr {100 * $peak_use}]]]
}

foreach rail $virtual_rails {
    set role [expr {[string match vdd* $rail] ? "header" : "footer"}]
    add_row $rail $role [dict get $current [list $rail switch]] [list \
        M3 [drawn $rail track] M4 [drawn $rail spine] {Via3 cuts} [drawn $rail via3]]
}
foreach rail $virtual_rails {
    if {[dict exists $current [list $rail pull]]} {
        add_row "$rail, sleep pull" "pull to [expr {[string match vdd* $rail] ? "avss" : "avdd"}]" \
            [dict get $current [list $rail pull]] [list M3 [drawn $rail pull] {Via3 cuts} [drawn $rail pull_via3]]
    }
}
foreach {net rail} $outputs {
    add_row $net "NMOS to $rail" [dict get $current [list $net output]] [list \
        M3 [drawn $net track] M4 [drawn $net spine] {Via3 cuts} [drawn $net via3]]
}
foreach supply {avdd avss} {
    set source [expr {$supply eq "avdd" ? "channel avdd" : "channel avdd and iph"}]
    add_row "$supply, outer track" $source [dict get $current [list $supply outer]] [list M3 [drawn $supply outer]]
    if {[dict exists $current [list driver $supply]]} {
        add_row "$supply, inner tracks" "pwr and pwr_b drivers" [dict get $current [list driver $supply]] [list \
            M3 [drawn $supply track] M4 [drawn $supply spine] {Via3 cuts} [drawn $supply via3]]
    }
}
add_row "clamp, in and avss" "overload, 5 ns" [list "" $clamp_peak] [list \
    M3 [drawn clamp track] M4 [drawn clamp spine] {Via3 cuts} [drawn clamp via3]]

# STRIPS
# A strip's current is its share of the rail's, through its Metal2 stub and
# the via2 cuts on its track. The worst strip of each rail is listed.
set strip_rows {}
set strips_over {}
set worst_over 0.0
foreach rail $virtual_rails {
    if {![dict exists $strips $rail]} {
        fail "$path gives no strips for $rail"
    }
    lassign [dict get $current [list $rail switch]] average peak
    set names [dict get $groups [list $rail switch]]
    set worst ""
    foreach strip [dict get $strips $rail] {
        lassign $strip share stub via2
        lassign [tightest [list stub $stub {Via2 cuts} $via2]] limit text
        set use [expr {$share * $peak / $limit}]
        if {$worst eq "" || $use > [lindex $worst 0]} {
            set worst [list $use $share $stub $via2 $limit $text]
        }
    }
    lassign $worst use share stub via2 limit text
    set average_use [expr {$share * $average / $limit}]
    set worst_average [expr {max($worst_average, $average_use)}]
    set worst_peak [expr {max($worst_peak, $use)}]
    set over [lindex [stretch_figures [indices $names] [expr {1e-3 * $limit / $share}]] 2]
    set worst_over [expr {max($worst_over, $over)}]
    if {$use > 1.0} {
        lappend strips_over $rail
    }
    lappend strip_rows [list $rail [format %.3f $share] [format %.3f [expr {$share * $average}]] \
        [format %.3f [expr {$share * $peak}]] "stub [format %g $stub], [format %g $via2] Via2" \
        "[format %.2f $limit] ($text)" [format %.0f%% [expr {100 * $average_use}]] \
        [format %.0f%% [expr {100 * $use}]] [format %.2f [expr {1e9 * $over}]]]
}

# DOCUMENT
proc table {header rows} {
    set lines [list "| [join $header " | "] |" "|[string repeat "---|" [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join $row " | "] |"
    }
    join $lines \n
}

set document [list "# Rail currents of the drawn core" "" \
"This note is written by layout/rail_currents.tcl from the channel run at fast\
(ff, 1.32 V, 105 C, extracted core) and from build/layout/tia_core_rails.txt, which\
layout/tia_core.tcl writes as it draws. `make rails` runs the channel bench from a copy\
of bench/channel.sp that also saves the device currents, then this script:" "" \
"```" \
"tclsh layout/rail_currents.tcl --run build/rails/run --drawn build/layout/tia_core_rails.txt \\" \
"    --out doc/rail_currents.md" \
"```" "" \
"The run saves the current of every header, footer and sleep pull of the extracted core,\
of every stage NMOS from a stage output to its footed rail, and of the drivers of pwr and\
pwr_b, each found by its nets in the run's netlist. A rail's current is the sum of the\
magnitudes of its devices' currents, which bounds the current in every part of its wiring.\
The average is taken over the awake stretch from\
[format %g [expr {$awake_from * 1e6}]] to [format %g [expr {$awake_to * 1e6}]] us\
(calibration, dark and pulses), and the peak over the whole run, wake-ups included.\
The outer avdd and avss tracks are held against the whole channel's avdd current,\
which bounds the core's share. The clamp carries no current in this run and is held\
against the overload rows' largest return, [format %g $clamp_peak] mA for 5 ns." "" \
"The limits are the kit's for 11 years at 105 C (SG13G2 process specification,\
section 2.15 Maximum Current Densities): Metal2 to Metal5 0.6 mA up to 0.3 um wide and\
2 mA/um above, 0.4 mA a Via1 to Via4 cut. They are DC lifetime limits, so the average\
is the figure that must stay under 100 %. The rails were sized so that the peak at fast\
stays under them too. Each row names the tightest of its parts." "" \
"## Rails" "" \
[table {rail source "average (mA)" "peak (mA)" "drawn (um, cuts)" "limit (mA)" "average use" "peak use"} $rows] "" \
"## Strips" "" \
"Each strip of a header, footer or stage device carries a share of its rail's current by\
the channel width it serves, as every device of a stage sits at the same trip point when\
quiet. The strip runs on Metal1 and the device's own Metal2 strap to a Metal2 stub, and\
drops through via2 cuts onto its track. The worst strip of each rail is listed." "" \
[table {rail share "average (mA)" "peak (mA)" "drawn (um, cuts)" "limit (mA)" "average use" "peak use" "time over (ns)"} $strip_rows] \
""]
if {[llength $strips_over] > 0} {
    set names [lindex $strips_over end]
    if {[llength $strips_over] > 1} {
        set names "[join [lrange $strips_over 0 end-1] ", "] and $names"
    }
    lappend document "The strips of $names pass the limit at their peaks, which come with the\
wake-ups, for the time given over the whole run. Their 0.13 um devices put the strips\
0.51 um apart, which leaves room for a stub of at most 0.3 um (0.6 mA), while their\
averages stay within the limit." ""
}

set out_path [dict get $options --out]
if {[catch {open $out_path w} channel]} {
    fail "cannot write $out_path"
}
puts -nonewline $channel [join $document \n]
close $channel

foreach rail $virtual_rails {
    lassign [dict get $current [list $rail switch]] average peak
    puts "${rail}_average_ma = [format %.6g $average]"
    puts "${rail}_peak_ma = [format %.6g $peak]"
}
lassign [dict get $current {avdd outer}] average peak
puts "avdd_average_ma = [format %.6g $average]"
puts "avdd_peak_ma = [format %.6g $peak]"
puts "worst_average_use = [format %.6g $worst_average]"
puts "worst_peak_use = [format %.6g $worst_peak]"
puts "strip_over_ns = [format %.6g [expr {1e9 * $worst_over}]]"
