# OpenSTA's net capacitance of the wire-load check's nets under one model of a wire-load file, or
# under its selection by area when no model is named. Every report is framed by "wireload begin"
# and "wireload end", which kuwirecalc.peers.wireload reads; any other line is an error there.

read_liberty $::env(CELLS)
read_liberty $::env(WIRELOAD)
read_verilog $::env(VERILOG)
link_design $::env(TOP)
set_cmd_units -capacitance fF
puts "wireload version [sta::version]"

# One model per session, because OpenSTA 3.1 keeps the wire capacitance of the first model that
# a report used when set_wire_load_model later names another.
set_wire_load_mode top
if {$::env(MODEL) ne ""} {
    set_wire_load_model -name $::env(MODEL) -library $::env(WIRELOAD_LIBRARY)
    set label $::env(MODEL)
} else {
    set_wire_load_selection_group -library $::env(WIRELOAD_LIBRARY) $::env(SELECTION)
    set label selection
}
foreach net $::env(NETS) {
    puts "wireload begin $label $net"
    report_net -digits 6 $net
    puts "wireload end"
}
