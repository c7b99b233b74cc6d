source [file join [file dirname [info script]] testlib.tcl]
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench cal_yield.tcl]
set cases [file join [scratch] cases]
file copy [file join $root tests cases cal_yield] $cases
unpack [file join $cases run_texts.txt] $cases

# STATISTICS
check mean_known [within [mean {1.0 2.0 6.0}] 3.0 1e-12] "mean [mean {1.0 2.0 6.0}], expected 3"
check sigma_known [within [sigma {2.0 4.0 4.0 4.0 5.0 5.0 7.0 9.0}] 2.138090 1e-6] \
    "sigma [sigma {2.0 4.0 4.0 4.0 5.0 5.0 7.0 9.0}], expected 2.138090 (n - 1)"
check sigma_needs_two [catch {sigma {1.0}}] "one value accepted"
check mean_needs_one [catch {mean {}}] "no values accepted"

# MC SPREAD
# tt has samples 1, 2 and 10, so a plain sort would put 10 before 2.
lassign [mc_offsets [file join $cases run] tt] before after
check mc_reads_every_sample [expr {$before eq {0.5 -0.3 0.1} && $after eq {-0.05 0.1 0.02}}] \
    "before '$before', after '$after'"
lassign [mc_offsets [file join $cases run] slow] before after
check mc_keeps_corners_apart [expr {$before eq {0.2}}] "slow before '$before'"
check mc_fails_on_missing_corner [catch {mc_offsets [file join $cases run] fast}] "no fast samples accepted"
check mc_fails_on_garbled_number [catch {mc_offsets [file join $cases garbled] tt}] "0.1x accepted"

# RECORDS
# Worst after is -0.65 uA against +0.7 uA, so both signs are seen; sample 3 never calibrated.
lassign [summarise [file join $cases records.csv] 0.6 0.3] count wide tight worst failures
check records_counted [expr {$count == 5}] "count $count"
check records_outside_wide [expr {$wide == 3}] "$wide outside 0.6 uA, expected 3 (0.7, -0.65, no calibration)"
check records_outside_tight [expr {$tight == 4}] "$tight outside 0.3 uA, expected 4"
check records_worst_keeps_sign [within $worst 0.7 1e-12] "worst $worst, expected +0.7"
check records_failures_listed [expr {[llength $failures] == 3}] "[llength $failures] failures listed"

set work [scratch]
set reversed [file join $work reversed.csv]
set channel [open $reversed w]
puts $channel "sample,offset_before_ua,mismatch_ua,b_cal,offset_after_ua,clocks\n0,0,0,31,-0.72,25\n1,0,0,31,0.5,25"
close $channel
lassign [summarise $reversed 0.6 0.3] count wide tight worst failures
check records_worst_negative [within $worst -0.72 1e-12] "worst $worst, expected -0.72"

set garbled [file join $work garbled.csv]
set channel [open $garbled w]
puts $channel "sample,offset_before_ua,mismatch_ua,b_cal,offset_after_ua,clocks\n0,0,0,31\n"
close $channel
check records_fail_on_short_line [catch {summarise $garbled 0.6 0.3}] "short record accepted"

set headless [file join $work headless.csv]
set channel [open $headless w]
puts $channel "0,0,0,31,0.1,25"
close $channel
# MADE-UP RUN TEXTS
set texts [file join $work texts.txt]
set channel [open $texts w]
puts $channel "# comment\n== a/b/post.log\nx = 1\n\n== c.log\ny = 2"
close $channel
unpack $texts [file join $work unpacked]
set channel [open [file join $work unpacked a b post.log] r]
set first [read $channel]
close $channel
check unpack_writes_sections [expr {$first eq "x = 1\n\n" && [file isfile [file join $work unpacked c.log]]}] "a/b/post.log holds '$first'"
set channel [open $texts w]
puts $channel "x = 1\n== a.log\ny = 2"
close $channel
check unpack_fails_on_stray_line [catch {unpack $texts [file join $work stray]}] "a line before the first section accepted"

check records_fail_without_header [catch {summarise $headless 0.6 0.3}] "file with no header accepted"
finish
