set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
    puts stderr "lodtrim_cal flow: $message"
    exit 1
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# WORK TREE
# Under signoff the flow runs in the bench's own folder, so a sign-off run
# never reuses or disturbs the results of a run started by hand.
if {[llength $argv] > 1} { fail "usage: lodtrim_cal.tcl ?WORK_FOLDER?" }
if {[llength $argv] == 1} {
    set work [file normalize [lindex $argv 0]]
} elseif {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize [file join $env(SIGNOFF_DIR) flow]]
} else {
    set work [file join $root build flow]
}
if {[regexp {\s} $work]} { fail "the flow's make can't take the blank in '$work'" }
if {![info exists env(FLOW_HOME)] || ![file isdirectory $env(FLOW_HOME)]} { fail "FLOW_HOME is not a folder" }
set platform $env(FLOW_HOME)/platforms/ihp-sg13g2
set slow_lib $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
set fast_lib $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

foreach folder {results logs reports objects} { file delete -force [file join $work $folder] }
foreach file {timing_slow.rpt timing_fast.rpt route.log route_drc.rpt flow.log} { file delete -force [file join $work $file] }
file mkdir $work

# CONSTRAINTS
write_file $work/lodtrim_cal.sdc {current_design lodtrim_cal

create_clock -name clk -period 50.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ASYNCHRONOUS INPUTS
# rst_n, cal_en, sleep, low_gain, thr and cmp change at any phase of clk and
# each enters a synchroniser, so no hold relation exists. The 10 ns input delay
# only keeps the wire to the first stage short, and hold is not checked on
# these paths.
set asynchronous [get_ports {rst_n cal_en sleep low_gain thr[*] cmp}]
set_input_delay -clock clk -max 10.0 $asynchronous
set_input_delay -clock clk -min 0.0 $asynchronous
set_false_path -hold -from $asynchronous

# OUTPUTS
# The trim code, search, awake, range_low, det_en and cal_done drive the DAC
# switches, the sleep and range drivers and the det gate, none of them clocked.
# The 10 ns output delay bounds the skew between the trim bits, which the DAC
# then settles on for the rest of the trial.
set_output_delay -clock clk -max 10.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
}

# ROUTING GRID
# The platform's own tracks miss the cells' grid. These follow the LEF pitches,
# and global routing keeps 30 % of each layer free for the detailed router.
set tracks ""
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    append tracks "make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42\n"
}
append tracks "make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28\n"
append tracks "make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0\n"
write_file $work/make_tracks.tcl $tracks
write_file $work/fastroute.tcl {set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
}

# DESIGN CONFIGURATION
# Liberty's fanout limit of 8 holds on the clock tree too. Clusters of 8 keep
# the leaves within it, and on this small die a buffer distance of 100 um left
# the root driving 16 leaf buffers where 60 um gives it 8. Fill is placed after
# detailed routing, so it holds no decap cells, whose metal would break the
# finished route.
write_file $work/config.mk "export DESIGN_NAME = lodtrim_cal
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $root/rtl/lodtrim_cal.sv
export SDC_FILE = $work/lodtrim_cal.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $work/make_tracks.tcl
export FASTROUTE_TCL = $work/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export CORNERS = slow fast
export SLOW_LIB_FILES = $slow_lib
export FAST_LIB_FILES = $fast_lib
export HOLD_SLACK_MARGIN = 0.1

export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 60

export NUM_CORES = 2
"

# FLOW
set started [clock seconds]
if {[catch {exec make -C $env(FLOW_HOME) DESIGN_CONFIG=$work/config.mk WORK_HOME=$work finish >$work/flow.log 2>@1} message]} {
    set channel [open $work/flow.log r]
    set text [read $channel]
    close $channel
    set errors [lsearch -all -inline -not -regexp [regexp -all -inline -line {^.*(?:ERROR|Error).*$} $text] {^make}]
    set first [lindex [concat $errors [regexp -all -inline -line {^make.*\*\*\*.*$} $text]] 0]
    fail "make stopped at '[string trim $first]', see $work/flow.log"
}
set results $work/results/ihp-sg13g2/lodtrim_cal/base
foreach file {6_final.odb 6_final.gds 6_final.spef} {
    if {![file exists $results/$file]} { fail "the flow left no $file" }
}
file copy -force $work/logs/ihp-sg13g2/lodtrim_cal/base/5_2_route.log $work/route.log
file copy -force $work/reports/ihp-sg13g2/lodtrim_cal/base/5_route_drc.rpt $work/route_drc.rpt

# TIMING REPORTS
# One Liberty corner a session, on the routed database and the flow's extraction.
write_file $work/report_timing.tcl {read_liberty $::env(REPORT_LIBERTY)
read_db $::env(REPORT_RESULTS)/6_final.odb
read_sdc $::env(REPORT_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(REPORT_RESULTS)/6_final.spef

set report $::env(REPORT_FILE)
set channel [open $report w]
puts $channel "corner $::env(REPORT_CORNER)"
puts $channel "liberty [file tail $::env(REPORT_LIBERTY)]"
set instances 0
foreach instance [[ord::get_db_block] getInsts] {
    if {![[$instance getMaster] isFiller]} { incr instances }
}
puts $channel "instances $instances"
puts $channel "area_um2 [format %.1f [expr {[rsz::design_area] * 1e12}]]"
close $channel
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
check_setup -verbose >> $report
report_checks -path_delay max -digits 4 -fields {slew cap fanout} >> $report
report_checks -path_delay min -digits 4 -fields {slew cap fanout} >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report

# The counts crash OpenROAD unless report_check_types has run first.
set channel [open $report a]
puts $channel "max_slew_violations [sta::max_slew_violation_count]"
puts $channel "max_capacitance_violations [sta::max_capacitance_violation_count]"
puts $channel "max_fanout_violations [sta::max_fanout_violation_count]"
close $channel
}
foreach corner {slow fast} liberty [list $slow_lib $fast_lib] {
    set env(REPORT_CORNER) $corner
    set env(REPORT_LIBERTY) $liberty
    set env(REPORT_RESULTS) $results
    set env(REPORT_SDC) $work/lodtrim_cal.sdc
    set env(REPORT_FILE) $work/timing_$corner.rpt
    if {[catch {exec openroad -no_init -no_splash -exit -threads 2 $work/report_timing.tcl >$work/timing_$corner.log 2>@1} message]} {
        fail "timing report at $corner stopped, see $work/timing_$corner.log"
    }
}
puts "lodtrim_cal flow: finished in [expr {[clock seconds] - $started}] s in $work"
