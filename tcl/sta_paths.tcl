# OpenSTA's arrivals on the timed-path design, either from our SDF or from our SPEF with one of its
# own delay calculators. Every figure is printed on a line of its own that starts with "path", which
# kuwirecalc.peers.timed_paths reads; any other line, a warning above all, is an error there.

read_liberty $::env(LIBERTY)
read_verilog $::env(VERILOG)
link_design $::env(TOP)
set_cmd_units -time ps -capacitance fF -resistance ohm

# The calculator is set before the SPEF is read, because a reduction left on a net by an earlier
# calculator makes dmp_ceff_two_pole give zero wire delay.
set_delay_calculator $::env(CALCULATOR)
if {$::env(SPEF) ne ""} {
    read_spef $::env(SPEF)
}
if {$::env(SDF) ne ""} {
    read_sdf $::env(SDF)
}

# the input slews
foreach {port slew} $::env(SLEWS) {
    set_input_transition $slew [get_ports $port]
}

# The side pins are tied in the netlist, and their arcs are disabled as well, because a free side
# input's arc folds into the output slew. The other sense's arc of a non-unate pin is disabled too,
# because OpenSTA folds its slew into the output's although a tied pin disables it by a constant.
foreach {instance input output sense side} $::env(STAGES) {
    set cell [get_cells $instance]
    foreach pin [split $side ,] {
        set_disable_timing -from $pin -to $output $cell
    }
    foreach edge [get_timing_edges -from $instance/$input -to $instance/$output] {
        if {[get_property $edge sense] != $sense} {
            set_disable_timing $edge
        }
    }
}
puts "path version [sta::version]"

# the arrival of both edges at every stage's on-path sink
foreach pin $::env(PINS) {
    set found [get_pins $pin]
    puts "path arrival $pin [get_property $found arrival_max_rise] [get_property $found arrival_max_fall]"
}
