source [file join [file dirname [info script]] testlib.tcl]
set root [file normalize [file join [file dirname [info script]] ..]]
figure_script [file join $root bench model.tcl] model 120
set work [scratch]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    unset -nocomplain env($name)
}

# COMMAND LINE AND ENVIRONMENT
check_failure argument_fails {extra} "usage"
check_failure no_folder_fails {} "SIGNOFF_DIR is not set"

set folder [file join $work run]
file mkdir $folder
set env(SIGNOFF_DIR) $folder
set env(SIGNOFF_HEADER) [file join $work missing_header.spice]
set env(SIGNOFF_NETLIST) [file join $work missing_cells.spice]
check_failure missing_header_fails {} "cannot read"

set env(SIGNOFF_DIR) [file join $work no_such_folder]
check_failure missing_folder_fails {} "cannot open folder"

# DECKS THAT CANNOT RUN
# An empty header and netlist leave every block undefined, so a deck must fail
# and no figure may be printed.
set env(SIGNOFF_DIR) $folder
foreach name {header cells} {
    set channel [open [file join $work $name.spice] w]
    puts $channel "* empty"
    close $channel
}
set env(SIGNOFF_HEADER) [file join $work header.spice]
set env(SIGNOFF_NETLIST) [file join $work cells.spice]
check_failure empty_netlist_fails {} "deck model_"

finish
