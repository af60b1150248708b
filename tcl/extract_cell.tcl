# One cell of the kit's layout extracted by Magic with coupling and substrate capacitance and no
# resistance. kuwirecalc.cells.netlists sets CELL, LAYOUT (the kit's mag folder) and NETLIST (the SPICE
# file to write), and runs Magic in the unit's run folder, where the .ext file goes.

# A failure prints one error line and exits with status 1, which kuwirecalc.cells.netlists reports.
proc fail {message} {
    puts "error: $message"
    exit 1
}

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    return $::env($name)
}

proc main {} {
    set cell [setting CELL]
    set layout [setting LAYOUT]
    set netlist [setting NETLIST]

    # Magic makes an empty cell of a name that it cannot find, so the file is checked first.
    set source [file join $layout $cell.mag]
    if {![file readable $source]} {
        fail "no layout $source"
    }
    load [file rootname $source]
    select top cell
    if {[llength [box values]] != 4 || [lindex [box values] 0] == [lindex [box values] 2]} {
        fail "$cell loaded with an empty bounding box"
    }

    # The .ext file goes to the run folder, because the kit's folder must stay untouched.
    extract path [pwd]
    extract style ngspice()
    extract all

    ext2spice format ngspice
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice rthresh infinite
    ext2spice extresist off
    file delete -force $netlist
    ext2spice -o $netlist

    if {![file exists $netlist]} {
        fail "Magic wrote no $netlist"
    }
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    if {![regexp -line "^\\.subckt $cell " $text]} {
        fail "$netlist holds no subcircuit $cell"
    }
}

if {[catch main message]} {
    fail $message
}
quit -noprompt
