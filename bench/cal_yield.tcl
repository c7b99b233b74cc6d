set root [file dirname [file dirname [file normalize [info script]]]]
set sources {bench/cal_yield.sv rtl/lodtrim_cal.sv model/lodtrim_model.sv}
set corners {tt slow fast}
set limits {0.6 0.3}
set code_ua 0.125      ;# reset code's level, as the mc bench subtracts it

proc fail {message} {
    puts stderr "cal_yield: $message"
    exit 1
}

# STATISTICS
proc mean {values} {
    if {[llength $values] == 0} { error "no values" }
    set sum 0.0
    foreach value $values { set sum [expr {$sum + $value}] }
    expr {$sum / [llength $values]}
}

# Sample standard deviation, n - 1 in the denominator.
proc sigma {values} {
    if {[llength $values] < 2} { error "fewer than two values" }
    set average [mean $values]
    set sum 0.0
    foreach value $values { set sum [expr {$sum + ($value - $average) ** 2}] }
    expr {sqrt($sum / ([llength $values] - 1))}
}

# MC SPREAD
# Offsets before and after calibration of every mismatch sample at one corner, from
# the post scripts' output of a sign-off run.
proc mc_offsets {run corner} {
    set before {}
    set after {}
    set folders [lsort -dictionary [glob -nocomplain -type d [file join $run spec mc ${corner}_sample_*]]]
    if {[llength $folders] == 0} { error "no mc samples of $corner under [file join $run spec mc]" }
    foreach folder $folders {
        set path [file join $folder post.log]
        if {![file isfile $path]} { error "$path is missing" }
        set channel [open $path r]
        set text [read $channel]
        close $channel
        foreach key {offset_before_ua offset_after_ua} {
            if {![regexp -line "^$key = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
                error "$path has no number for $key"
            }
            set found($key) $value
        }
        lappend before $found(offset_before_ua)
        lappend after $found(offset_after_ua)
    }
    list $before $after
}

# RECORDS
# Returns {count failed_06 failed_03 worst_after failures}, where failures lists the
# records outside the wider limit or with no calibration.
proc summarise {path limit_wide limit_tight} {
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    if {[lindex $lines 0] ne "sample,offset_before_ua,mismatch_ua,b_cal,offset_after_ua,clocks"} {
        error "$path has no record header"
    }
    set count 0
    set wide 0
    set tight 0
    set worst 0.0
    set failures {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 6} { error "$path: unparsed record '$line'" }
        lassign $fields sample before mismatch b_cal after clocks
        incr count
        if {$b_cal < 0 || ![string is double -strict $after]} {
            incr wide
            incr tight
            lappend failures $line
            continue
        }
        if {abs($after) > abs($worst)} { set worst $after }
        if {abs($after) > $limit_wide} {
            incr wide
            lappend failures $line
        }
        if {abs($after) > $limit_tight} { incr tight }
    }
    if {$count == 0} { error "$path holds no records" }
    list $count $wide $tight $worst $failures
}

# RUN ON THE MODEL
# Splits the samples of one corner over jobs Icarus runs, each with its own fixed seed.
proc run_corner {work corner params samples jobs mean_ua sigma_ua} {
    global code_ua
    set image [file join $work cal_yield.vvp]
    set runs {}
    set share [expr {($samples + $jobs - 1) / $jobs}]
    set left $samples
    for {set job 0} {$job < $jobs && $left > 0} {incr job} {
        set count [expr {min($share, $left)}]
        set left [expr {$left - $count}]
        set records [file join $work ${corner}_$job.csv]
        set seed [expr {1000 * ([lsearch {tt slow fast} $corner] + 1) + $job + 1}]
        set command [list vvp -n $image +model_params=$params +records=$records +seed=$seed \
            +samples=$count +mean_ua=$mean_ua +sigma_ua=$sigma_ua +code_ua=$code_ua]
        lappend runs [open "|$command 2>@1" r] $records
    }
    set parts {}
    foreach {pipe records} $runs {
        set output [read $pipe]
        if {[catch {close $pipe} message]} { error "vvp failed at $corner: $output $message" }
        lappend parts $records
    }

    # one file for the corner, samples numbered in turn
    set target [file join $work $corner.csv]
    set out [open $target w]
    puts $out "sample,offset_before_ua,mismatch_ua,b_cal,offset_after_ua,clocks"
    set number 0
    foreach records $parts {
        set channel [open $records r]
        gets $channel
        while {[gets $channel line] >= 0} {
            puts $out "$number,[join [lrange [split $line ,] 1 end] ,]"
            incr number
        }
        close $channel
    }
    close $out
    return $target
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    set run build/signoff/lodtrim
    set samples 2000
    set jobs 8
    set out doc/cal_yield
    foreach {option value} $argv {
        switch -- $option {
            --run     { set run $value }
            --samples { set samples $value }
            --jobs    { set jobs $value }
            --out     { set out $value }
            default   { fail "unknown option $option" }
        }
    }
    if {![string is integer -strict $samples] || $samples < 1} { fail "--samples must be a positive integer" }
    if {![string is integer -strict $jobs] || $jobs < 1} { fail "--jobs must be a positive integer" }
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} { fail "$tool not found" }
    }

    set work [file join $root build cal_yield]
    file mkdir $work [file join $root $out]
    set paths {}
    foreach source $sources { lappend paths [file join $root $source] }
    if {[catch {exec iverilog -g2012 -o [file join $work cal_yield.vvp] {*}$paths 2>@1} message]} {
        fail "build failed: $message"
    }

    set summary {}
    foreach corner $corners {
        set params [file join $root $run spec model $corner params.txt]
        if {![file isfile $params]} { fail "no fitted model at $corner: $params is missing (run make test first)" }
        if {[catch {mc_offsets [file join $root $run] $corner} offsets]} { fail $offsets }
        lassign $offsets before after
        if {[llength $before] < 2} { fail "fewer than two mc samples at $corner" }
        set mean_ua [mean $before]
        set sigma_ua [sigma $before]
        puts [format "%s: mc before calibration, %d samples: mean %+.3f uA, sigma %.3f uA; after: %+.3f to %+.3f uA" \
            $corner [llength $before] $mean_ua $sigma_ua [tcl::mathfunc::min {*}$after] [tcl::mathfunc::max {*}$after]]

        if {[catch {run_corner $work $corner $params $samples $jobs $mean_ua $sigma_ua} records]} { fail $records }
        if {[catch {summarise $records {*}$limits} result]} { fail $result }
        lassign $result count wide tight worst failures
        file copy -force $records [file join $root $out $corner.csv]
        puts [format "%s: model, %d calibrations: %d outside +-0.6 uA, %d outside +-0.3 uA, worst %+.3f uA" \
            $corner $count $wide $tight $worst]
        lappend summary $corner [llength $before] $mean_ua $sigma_ua \
            [tcl::mathfunc::min {*}$after] [tcl::mathfunc::max {*}$after] $count $wide $tight $worst $failures
    }

    # SUMMARY
    set note [open [file join $root $out summary.md] w]
    puts $note "# Calibration yield on the model"
    puts $note ""
    puts $note "Generated by bench/cal_yield.tcl (make cal-yield) from the fitted models and the mc"
    puts $note "samples of the sign-off run in $run. Command: tclsh bench/cal_yield.tcl [join $argv { }]"
    puts $note ""
    puts $note "Each calibration draws an offset before calibration from the normal spread that the"
    puts $note "mc samples give at that corner, runs rtl/lodtrim_cal.sv on the model from reset with"
    puts $note "cal_en at a seeded phase and thr = 0, and reads the residual from the model's DC trip"
    puts $note "at the calibrated code. The model's DAC levels are those of the transistors at the corner"
    puts $note "with no mismatch, and the model is noiseless, so the records show the search and its"
    puts $note "centring over the offset spread, not the DAC's mismatch or dark noise."
    puts $note ""
    puts $note "| corner | mc samples | mc before, mean | mc before, sigma | mc after, range | model calibrations | outside +-0.6 uA | outside +-0.3 uA | worst after |"
    puts $note "|---|---|---|---|---|---|---|---|---|"
    foreach {corner mc_count mean_ua sigma_ua low high count wide tight worst failures} $summary {
        puts $note [format "| %s | %d | %+.3f uA | %.3f uA | %+.3f to %+.3f uA | %d | %d | %d | %+.3f uA |" \
            $corner $mc_count $mean_ua $sigma_ua $low $high $count $wide $tight $worst]
    }
    puts $note ""
    puts $note "Records outside +-0.6 uA, or with no calibration:"
    puts $note ""
    set any 0
    foreach {corner mc_count mean_ua sigma_ua low high count wide tight worst failures} $summary {
        foreach line $failures {
            puts $note "- $corner: $line"
            set any 1
        }
    }
    if {!$any} { puts $note "- none" }
    close $note
    puts "cal_yield: records and summary in $out"
}
