set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set passed 0
set failed 0
set misses {}

foreach script [lsort [glob -directory tests test_*.tcl]] {
    set name [file rootname [file tail $script]]
    set status [catch {exec tclsh $script 2>@1} output options]
    set counted 0
    foreach line [split $output "\n"] {
        if {[regexp {^ok (.*)$} $line -> case]} {
            incr passed
            incr counted
        } elseif {[regexp {^not ok (.*)$} $line -> case]} {
            puts "FAIL $name: $case"
            incr failed
            incr counted
        } elseif {[regexp {^miss (.*)$} $line -> case]} {
            lappend misses "$name: $case"
        }
    }

    # A script that crashed or printed no case at all is a failure of its own.
    if {$status != 0 && ![regexp -line {^not ok } $output]} {
        puts "FAIL $name: exited with an error\n$output"
        incr failed
    } elseif {$counted == 0} {
        puts "FAIL $name: ran no case\n$output"
        incr failed
    }
}

if {[llength $misses] > 0} {
    puts "Listed misses, which do not fail the run:"
    foreach miss $misses { puts "  $miss" }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
