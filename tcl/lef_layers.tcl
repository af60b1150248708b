# Layer RC of one technology LEF as OpenROAD's reader sees it, independent of kuwirecalc.tech.lef.

read_lef $::env(LEF)
set tech [[ord::get_db] getTech]

puts "version [ord::openroad_version]"
puts "dbu_per_micron [$tech getDbUnitsPerMicron]"
# layer NAME TYPE RESISTANCE CAPACITANCE EDGE_CAPACITANCE WIDTH_DBU
# Resistance is in ohm per square for routing layers and in ohm per cut for cut layers.
foreach layer [$tech getLayers] {
    puts [join [list layer [$layer getName] [$layer getType] [$layer getResistance] \
        [$layer getCapacitance] [$layer getEdgeCapacitance] [$layer getWidth]]]
}
