source [file join [file dirname [info script]] testlib.tcl]
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench wrdata.tcl]
set work [scratch]

proc same {values expected} {
    foreach value $values wanted $expected {
        if {$value eq "" || $wanted eq "" || $value != $wanted} {
            return 0
        }
    }
    return 1
}

proc write_file {name text} {
    global work
    set path [file join $work $name]
    set channel [open $path w]
    fconfigure $channel -translation binary
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Reads a table that must fail, and checks that the reason holds the words given.
proc check_rejected {name text columns reason} {
    set path [write_file $name.dat $text]
    if {![catch {wrdata::load $path $columns} message]} {
        check $name 0 "accepted, [wrdata::count $message] rows"
    } else {
        check $name [expr {[string first $reason $message] >= 0 && [string first \n $message] < 0}] $message
    }
}

proc check_read {name text columns} {
    set path [write_file $name.dat $text]
    if {[catch {wrdata::load $path $columns} table]} {
        check $name 0 $table
        return {}
    }
    return $table
}

set good " time           a              b              c             \n"
append good " 0.0000000e+00  1.5000000e+00 -2.0000000e-03  7.0000000e+00 \n"
append good " 1.0000000e-09  2.5000000e+00 -4.0000000e-03  8.0000000e+00 \n"
append good " 2.0000000e-09  3.5000000e+00 -6.0000000e-03  9.0000000e+00 \n"

# KNOWN TABLE
# Columns come back in the order of the file, whatever the order asked.
set table [check_read known $good {time c a}]
if {$table ne {}} {
    check known_columns [expr {[wrdata::columns $table] eq {time a c}}] [wrdata::columns $table]
    check known_count [expr {[wrdata::count $table] == 3}] [wrdata::count $table]
    check known_column_a [expr {[wrdata::column $table a] eq {1.5 2.5 3.5}}] [wrdata::column $table a]
    check known_column_c [expr {[wrdata::column $table c] eq {7.0 8.0 9.0}}] [wrdata::column $table c]
    set rows [wrdata::rows $table 1 5]
    check known_rows [expr {[llength $rows] == 6 && [same $rows {1e-9 2.5 8 2e-9 3.5 9}]}] $rows
    set record [lindex [wrdata::records $table] 2]
    check known_records [expr {[dict get $record a] == 3.5 && [dict get $record time] == 2e-9
        && [llength [wrdata::records $table]] == 3}] [wrdata::records $table]
    check column_not_read [catch {wrdata::column $table b}]
}

# Rows over several chunks, each value known from its row number.
set text " time value other\n"
for {set row 0} {$row < 10000} {incr row} {
    append text [format " %.7e %.7e %.7e\n" [expr {$row * 1e-10}] [expr {$row * 0.5 - 7}] [expr {-$row}]]
}
set table [check_read long_table $text {time value}]
if {$table ne {}} {
    set values [wrdata::column $table value]
    set wrong 0
    for {set row 0} {$row < 10000} {incr row} {
        if {[lindex $values $row] != $row * 0.5 - 7} {
            incr wrong
        }
    }
    check long_table_values [expr {[llength $values] == 10000 && $wrong == 0}] "[llength $values] values, $wrong wrong"
    set last [wrdata::rows $table 9999 10]
    check long_table_last_row [expr {[llength $last] == 2 && [lindex $last 1] == 4992.5}] $last
}

# LAYOUT VARIANTS
set table [check_read crlf_and_blank_lines "\n time a\r\n 0 1\r\n\r\n 1e-9 2\r\n   \n"  {time a}]
if {$table ne {}} {
    check crlf_and_blank_lines_values [expr {[wrdata::column $table a] eq {1.0 2.0}}] [wrdata::column $table a]
}
set table [check_read repeated_time " time a\n 0 1\n 1e-9 2\n 1e-9 3\n 2e-9 4\n" {time a}]
if {$table ne {}} {
    check repeated_time_kept [expr {[wrdata::count $table] == 4}] [wrdata::count $table]
}
set table [check_read three_digit_exponents " time a\n 0 1e-300\n 1e-9 -2.5e+300\n 2e-9 1e-400\n" {time a}]
if {$table ne {}} {
    check three_digit_exponents_values [expr {[wrdata::column $table a] eq {1e-300 -2.5e+300 0.0}}] \
        [wrdata::column $table a]
}

# BROKEN FILES
set missing [file join $work absent.dat]
check missing_file [expr {[catch {wrdata::load $missing {time}} message] && [string match "cannot open*" $message]}] $message
check_rejected empty_file "" {time} "is empty"
check_rejected blank_file "\n  \n\n" {time} "is empty"
check_rejected header_only " time a\n" {time a} "holds no rows"
check_rejected repeated_column " time a b a\n 0 1 2 3\n" {time b} "column a appears more than once"
check_rejected missing_column " time a\n 0 1\n" {time a b} "column b is missing"
check_rejected short_row " time a b\n 0 1 2\n 1e-9 2\n" {time a} "line 3 of"
check_rejected short_row_fields " time a b\n 0 1 2\n 1e-9 2\n" {time a} "has 2 fields where the header names 3"
check_rejected long_row " time a b\n 0 1 2\n 1e-9 2 3 4\n" {time a} "has 4 fields"
check_rejected time_backwards " time a\n 0 1\n 2e-9 2\n 1e-9 3\n" {time a} "time runs backwards at line 4"

# BROKEN NUMBERS
# The bad field sits in column b, which is not asked for, and must still fail.
foreach {label field} {
    letter_o 4.8e-O4
    two_points 0.5.1
    two_exponents 1e5e3
    bare_exponent 1e
    bare_sign -
    comma 1,5
    brace \{0.5
    quote \"0.5
    nan nan
    nan_capitals NaN
    inf inf
    minus_inf -inf
    infinity Infinity
    hexadecimal 0x10
} {
    check_rejected garbled_$label " time a b\n 0 1 2\n 1e-9 2 $field\n" {time a} "not a number"
}
check_rejected overflow " time a b\n 0 1 2\n 1e-9 2 1e999\n" {time a} "beyond a double"
check_rejected negative_overflow " time a b\n 0 1 2\n 1e-9 -1e+400 2\n" {time a} "beyond a double"
check_rejected long_mantissa " time a b\n 0 1 2\n 1e-9 2 [string repeat 9 400]\n" {time a} "beyond a double"

# COMMAND-LINE NUMBERS
foreach {label text} {integer 1 negative -2.5e-3 leading_point .5 trailing_point +3. exponent 1e-6 zero 0} {
    check number_$label [wrdata::is_number $text]
}
foreach {label text} {nan nan inf inf overflow 1e999 suffix 1u empty "" hexadecimal 0x10 two_numbers "1 2"} {
    check not_number_$label [expr {![wrdata::is_number $text]}]
}

# COMMAND LINES
# Values follow their option whatever the order given, and a value may begin with a dash.
set needs {--stop "the stop time" --ramp "the ramp end"}
foreach {label arguments stop ramp positional} {
    options_first {--stop 7e-6 --ramp 1e-6 run} 7e-6 1e-6 run
    options_swapped {run --ramp 1e-6 --stop 7e-6} 7e-6 1e-6 run
    no_positional {--ramp 2e-6 --stop 3e-6} 3e-6 2e-6 {}
    repeated_option {--stop 1 --ramp 2 --stop 3} 3 2 {}
    dash_value {--stop -1 --ramp -2 run} -1 -2 run
} {
    if {[catch {wrdata::arguments $arguments $needs folder "usage: x"} parsed]} {
        check arguments_$label 0 $parsed
        continue
    }
    lassign $parsed values found
    check arguments_$label [expr {[dict get $values --stop] eq $stop && [dict get $values --ramp] eq $ramp
        && $found eq $positional && [dict size $values] == 2}] $parsed
}
set parsed [wrdata::arguments {} {} folder "usage: x"]
check arguments_none_needed [expr {$parsed eq {{} {}}}] $parsed

foreach {label arguments reason} {
    value_missing {run --stop 7e-6 --ramp} "--ramp needs the ramp end"
    unknown_option {--stop 7e-6 --ramp 1e-6 --stops 2 run} "unknown option --stops"
    single_dash {--stop 7e-6 --ramp 1e-6 -} "unknown option -"
    two_positionals {--stop 7e-6 run --ramp 1e-6 other} "more than one folder given"
    option_missing {--stop 7e-6 run} "usage: x"
    empty_value {--stop 7e-6 --ramp {} run} "usage: x"
} {
    if {![catch {wrdata::arguments $arguments $needs folder "usage: x"} message]} {
        check arguments_$label 0 "accepted as $message"
    } else {
        check arguments_$label [expr {$message eq $reason}] $message
    }
}

set saved [array get env SIGNOFF_DIR]
set env(SIGNOFF_DIR) /signoff/run
check signoff_dir_set [expr {[wrdata::signoff_dir folder] eq "/signoff/run"}] [wrdata::signoff_dir folder]
unset env(SIGNOFF_DIR)
set refused [catch {wrdata::signoff_dir "data file"} message]
check signoff_dir_unset [expr {$refused && $message eq "no data file given and SIGNOFF_DIR is not set"}] $message
array set env $saved

finish
