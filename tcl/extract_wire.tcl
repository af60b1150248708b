# Lone straight wires over bare substrate, extracted by Magic in the nominal and two corner styles.

# layer, Magic type and minimum width in um, from rules li.1, m1.1, m2.1 and m3.1
set layers {
    li1  locali 0.17
    met1 metal1 0.14
    met2 metal2 0.14
    met3 metal3 0.30
}
set lengths {100 200}
set styles {ngspice() ngspice(lrlc) ngspice(hrhc)}

# A failure prints one error line and exits with status 1, which kuwirecalc.tech.wires reports.
proc fail {message} {
    puts "error: $message"
    exit 1
}

proc read_text {path} {
    if {![file exists $path]} {
        error "Magic wrote no $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Each cell holds one wire with the label A, so its net is named A.
proc draw {cell type width length} {
    magic::load $cell
    box 0um 0um ${length}um ${width}um
    paint $type
    label A w $type
    return [box size]
}

proc design_rule_errors {} {
    drc check
    drc catchup
    return [drc list count total]
}

# One grid step narrower than the minimum must break the width rule, which proves the minimum.
proc check_minimum {layer type width} {
    set cell ${layer}_narrower
    magic::load $cell
    box 0um 0um 10um ${width}um
    units internal
    set size [box size]
    box size [lindex $size 0] [expr {[lindex $size 1] - 1}]
    units microns
    paint $type
    if {[design_rule_errors] == 0} {
        fail "$layer at [lindex [box size] 1] um passes DRC, so $width um is not its minimum width"
    }
}

# capacitance of net A to VSUBS in the ext2spice netlist, in fF
proc substrate_capacitance {cell} {
    set scale {a 1e-3 f 1 p 1e3 n 1e6}
    set found {}
    foreach line [split [read_text $cell.spice] "\n"] {
        if {[regexp {^C\S*\s} $line]} {
            if {![regexp {^C\S*\s+A\s+VSUBS\s+([-+0-9.eE]+)([afpn]?)\M} $line -> value unit]} {
                fail "$cell.spice: unexpected capacitor: $line"
            }
            if {$unit eq ""} {
                lappend found [expr {$value * 1e15}]
            } else {
                lappend found [expr {$value * [dict get $scale $unit]}]
            }
        }
    }
    if {[llength $found] != 1} {
        fail "$cell.spice: [llength $found] capacitors from A to VSUBS, not one"
    }
    return [lindex $found 0]
}

# The node line carries an area and a perimeter per resistance class, and a lone wire
# has area in one class only.
proc sheet_resistance {cell style} {
    set classes {}
    set node {}
    set written {}
    foreach line [split [read_text $cell.ext] "\n"] {
        switch -- [lindex $line 0] {
            style { set written [lindex $line 1] }
            resistclasses { set classes [lrange $line 1 end] }
            node { if {[lindex $line 1] eq "A"} { set node $line } }
        }
    }

    # Magic keeps the previous style when it refuses a name, so the style in the .ext file is checked.
    if {$written ne $style} {
        fail "$cell.ext: extracted in style '$written', not '$style'"
    }
    if {[llength $classes] == 0} {
        fail "$cell.ext: no resistclasses line"
    }
    if {$node eq ""} {
        fail "$cell.ext: no node A"
    }
    set fields [lrange $node 7 end]
    if {[llength $fields] != 2 * [llength $classes]} {
        fail "$cell.ext: node A has [llength $fields] area and perimeter fields for [llength $classes] resistance classes"
    }

    set used {}
    foreach class $classes {area perimeter} $fields {
        if {$area != 0} {
            lappend used $class
        }
    }
    if {[llength $used] != 1} {
        fail "$cell.ext: node A has area in [llength $used] resistance classes, not one"
    }
    return [expr {[lindex $used 0] / 1000.0}]
}

proc main {} {
    global layers lengths styles

    # Magic's version goes to stdout for the CSV header, because `version` returns nothing to Tcl.
    version
    units microns

    # wires and the minimum width checks
    set wires {}
    foreach {layer type minimum} $layers {
        check_minimum $layer $type $minimum
        foreach {which width} [list minimum $minimum double [expr {2 * $minimum}]] {
            foreach length $lengths {
                set cell ${layer}_${which}_${length}
                set size [draw $cell $type $width $length]
                set errors [design_rule_errors]
                if {$errors != 0} {
                    fail "$cell: $errors DRC errors on a $width um by $length um $layer wire"
                }
                lappend wires $cell $layer [lindex $size 1] [lindex $size 0]
            }
        }
    }

    # extraction in each style
    ext2spice cthresh 0
    foreach style $styles {
        extract style $style
        foreach {cell layer width length} $wires {
            file delete -force $cell.ext $cell.spice
            magic::load $cell
            extract all
            ext2spice
            set capacitance [substrate_capacitance $cell]
            set sheet [sheet_resistance $cell $style]

            # wire LAYER WIDTH_UM LENGTH_UM STYLE C_FF SHEET_OHM_PER_SQUARE
            puts [format "wire %s %s %s %s %.9g %.9g" $layer $width $length $style $capacitance $sheet]
        }
    }
}

if {[catch main message]} {
    fail $message
}
quit -noprompt
