# OpenSTA's delay calculation of one test net with one delay calculator, as a peer of the stage.
# Every figure is printed in a block framed by "peer begin" and "peer end", which
# kuwirecalc.peers.sta reads; any other line is an error there.

read_liberty $::env(LIBERTY)
read_verilog $::env(VERILOG)
link_design $::env(TOP)
set_cmd_units -time ps -capacitance fF -resistance ohm

# The calculator is set before the SPEF is read, because a reduction left on the net by an
# earlier calculator makes dmp_ceff_two_pole give zero wire delay.
set_delay_calculator $::env(CALCULATOR)
read_spef $::env(SPEF)

# the input slew, the receivers' output loads and the driver's side pins
set_input_transition $::env(SLEW) [get_ports in]
foreach {port load} $::env(LOADS) {
    set_load $load [get_ports $port]
}
# The side pins are tied in the netlist as well, and their arcs are disabled because a free side
# input's arc folds into the output slew.
set driver [get_cells driver]
foreach pin $::env(SIDE) {
    set_disable_timing -from $pin -to $::env(OUTPUT) $driver
}
# A tied side pin marks the other sense's arc of a non-unate pin as disabled by a constant, and
# OpenSTA still folds that arc's slew into the output's, so the arc is disabled here too.
foreach edge [get_timing_edges -from driver/$::env(INPUT) -to driver/$::env(OUTPUT)] {
    if {[get_property $edge sense] != $::env(SENSE)} {
        set_disable_timing $edge
    }
}
puts "peer version [sta::version]"

# the driver arc, kept in the run folder; under arnoldi and prima its delay is the table's value
# at the total capacitance, so no figure is taken from it
report_dcalc -from driver/$::env(INPUT) -to driver/$::env(OUTPUT) -digits 6 > $::env(DCALC)

# report_dcalc prints nothing for wire arcs, so every figure comes from the timing graph, and each
# report is framed so that its lines are read as one block
puts "peer begin edges driver/$::env(INPUT) driver/$::env(OUTPUT)"
report_edges -from driver/$::env(INPUT) -to driver/$::env(OUTPUT) -digits 6
puts "peer end"
puts "peer begin slews driver/$::env(OUTPUT)"
report_slews -digits 6 driver/$::env(OUTPUT)
puts "peer end"
foreach sink $::env(SINKS) {
    puts "peer begin edges driver/$::env(OUTPUT) $sink"
    report_edges -from driver/$::env(OUTPUT) -to $sink -digits 6
    puts "peer end"
    puts "peer begin slews $sink"
    report_slews -digits 6 $sink
    puts "peer end"
}

# the net's capacitance, once every figure has been read
puts "peer begin net $::env(NET)"
report_net -digits 6 $::env(NET)
puts "peer end"
