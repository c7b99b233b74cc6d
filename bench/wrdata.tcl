namespace eval wrdata {
    variable chunk_rows 4096
}

# READ

# Returns the named columns of a table written by wrdata with wr_singlescale
# and wr_vecnames, packed row after row as doubles in the order of the file.
# The first name given is the sweep (time or frequency) and must never run
# backwards. Every field of every row is checked, kept or not. Errors are
# raised with a one-line reason.
proc wrdata::load {path columns} {
    if {[catch {open $path r} channel]} {
        error "cannot open $path"
    }
    try {
        return [parse $channel $path $columns]
    } finally {
        close $channel
    }
}

proc wrdata::parse {channel path columns} {
    set line_number 0
    set names {}
    while {[gets $channel line] >= 0} {
        incr line_number
        set names [regexp -all -inline {\S+} $line]
        if {[llength $names] > 0} {
            break
        }
    }
    if {[llength $names] == 0} {
        error "$path is empty"
    }

    # header
    foreach name [lsort -unique $names] {
        if {[llength [lsearch -all -exact $names $name]] > 1} {
            error "column $name appears more than once in $path"
        }
    }
    foreach name $columns {
        if {$name ni $names} {
            error "column $name is missing from $path"
        }
    }
    set width [llength $names]
    set kept {}
    set format ""
    foreach name $names {
        if {$name in $columns} {
            lappend kept $name
            append format "%g "
        } else {
            append format "%*g "
        }
    }
    append format %n
    set kept_width [llength $kept]
    set sweep [lindex $columns 0]
    set sweep_index [lsearch -exact $kept $sweep]

    # rows
    set data ""
    set count 0
    while {[gets $channel line] >= 0} {
        incr line_number

        # scan alone would take inf and turn 1e999 into Inf. A line with other
        # characters, a three-digit exponent or a long mantissa is checked
        # field by field, as is one that scan did not take whole.
        set values [scan $line $format]
        if {[regexp {[^-+.0-9eE \t\r]|[eE][-+]?[0-9]{3}|[0-9]{20}} $line]
                || [lindex $values end] ne [string length $line]} {
            if {[string is space $line]} {
                continue
            }
            check_line $line $line_number $path $width
        }

        set value [lindex $values $sweep_index]
        if {$count > 0 && $value < $previous} {
            error "$sweep runs backwards at line $line_number of $path"
        }
        set previous $value
        append data [binary format d$kept_width $values]
        incr count
    }
    if {$count == 0} {
        error "$path holds no rows"
    }
    dict create path $path columns $kept count $count data $data
}

# Finds what is wrong with a line that failed the quick checks. Such a line
# may still be good, with an exponent of three digits such as 1e-300.
proc wrdata::check_line {line line_number path width} {
    if {[regexp {[^-+.0-9eE \t\r]} $line]} {
        error "line $line_number of $path holds a value that is not a number"
    }
    set fields [llength $line]
    if {$fields != $width} {
        error "line $line_number of $path has $fields fields where the header names $width"
    }
    foreach field $line {
        if {[scan $field %g%n number consumed] != 2 || $consumed != [string length $field]} {
            error "line $line_number of $path holds a value that is not a number"
        }
        if {abs($number) == Inf} {
            error "line $line_number of $path holds $field, which is beyond a double"
        }
    }
}

# ACCESS

proc wrdata::count {table} {
    dict get $table count
}

# Kept column names, in the order of the file and of every row.
proc wrdata::columns {table} {
    dict get $table columns
}

# Values of up to count rows from row first on, row after row.
proc wrdata::rows {table first count} {
    set width [llength [dict get $table columns]]
    set count [expr {max(0, min($count, [dict get $table count] - $first))}]
    binary scan [dict get $table data] @[expr {8 * $width * $first}]d[expr {$width * $count}] values
    return $values
}

proc wrdata::column {table name} {
    variable chunk_rows
    set columns [dict get $table columns]
    set position [lsearch -exact $columns $name]
    if {$position < 0} {
        error "column $name was not read from [dict get $table path]"
    }
    set targets [lrepeat [llength $columns] unused]
    lset targets $position value
    set result {}
    for {set first 0} {$first < [dict get $table count]} {incr first $chunk_rows} {
        foreach $targets [rows $table $first $chunk_rows] {
            lappend result $value
        }
    }
    return $result
}

# One dict of name and value for every row, for short tables.
proc wrdata::records {table} {
    variable chunk_rows
    set columns [dict get $table columns]
    set result {}
    for {set first 0} {$first < [dict get $table count]} {incr first $chunk_rows} {
        set values [rows $table $first $chunk_rows]
        for {set index 0} {$index < [llength $values]} {incr index [llength $columns]} {
            set record {}
            foreach name $columns value [lrange $values $index [expr {$index + [llength $columns] - 1}]] {
                lappend record $name $value
            }
            lappend result $record
        }
    }
    return $result
}

# ARGUMENTS

# Splits a command line into options that each take a value and at most one
# positional argument, which noun names in messages. Options maps each option
# to what its value holds, for the message when the value is missing. Every
# option must be given a non-empty value, or usage is raised. Returns
# {values positional}, with positional "" when none was given.
proc wrdata::arguments {arguments options noun usage} {
    set values {}
    foreach option [dict keys $options] {
        dict set values $option ""
    }
    set positional ""
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        if {[dict exists $options $word]} {
            if {[llength $arguments] == 0} {
                error "$word needs [dict get $options $word]"
            }
            set arguments [lassign $arguments value]
            dict set values $word $value
        } elseif {[string match -* $word]} {
            error "unknown option $word"
        } elseif {$positional ne ""} {
            error "more than one $noun given"
        } else {
            set positional $word
        }
    }
    dict for {option value} $values {
        if {$value eq ""} {
            error $usage
        }
    }
    list $values $positional
}

# The folder signoff runs in, for a script given no folder or file of its own.
proc wrdata::signoff_dir {noun} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "no $noun given and SIGNOFF_DIR is not set"
    }
    return $::env(SIGNOFF_DIR)
}

# A plain decimal number that fits a double, as accepted on command lines.
proc wrdata::is_number {text} {
    expr {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
        && abs([scan $text %g]) < Inf}
}
