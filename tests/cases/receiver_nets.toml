# Nets where the receivers dominate the load, for `kuwirecalc receivers`.
# Each net is a transistor-level driver, driven on the named pin with its other inputs at their first
# side state, into a wire of Magic's reference figures and a fanout of one receiver pin. The set is
# every combination below, with every input pin of each receiver cell. Every receiver's output
# carries the fixed load of the receiver runs, times output_load_factor in a case.

[set]
drivers = ["nand3_1 A", "buf_8 A"]
wires = [["li1", 20], ["met1", 100], ["met1", 300], ["li1", 300]]
fanouts = [1, 4]
input_slews_ps = [30, 300]
receivers = ["nand3_1", "a221oi_2", "mux2i_1", "o2bb2a_1", "xor2_4", "buf_8", "inv_1", "nand2_1"]

# CI's fixed sample, one net for each driver and wire. Its receivers are the cells whose receiver
# tables CI measures afresh, because the tables are not committed.
[[sample]]
driver = "nand3_1 A"
layer = "li1"
length_um = 20
fanout = 4
receiver = "nand3_1 A"
input_slew_ps = 30

[[sample]]
driver = "nand3_1 A"
layer = "met1"
length_um = 100
fanout = 1
receiver = "xor2_4 B"
input_slew_ps = 300

[[sample]]
driver = "nand3_1 A"
layer = "met1"
length_um = 300
fanout = 4
receiver = "xor2_4 A"
input_slew_ps = 30

[[sample]]
driver = "nand3_1 A"
layer = "li1"
length_um = 300
fanout = 1
receiver = "nand3_1 C"
input_slew_ps = 300

[[sample]]
driver = "buf_8 A"
layer = "li1"
length_um = 20
fanout = 1
receiver = "xor2_4 A"
input_slew_ps = 300

[[sample]]
driver = "buf_8 A"
layer = "met1"
length_um = 100
fanout = 4
receiver = "nand3_1 B"
input_slew_ps = 30

[[sample]]
driver = "buf_8 A"
layer = "met1"
length_um = 300
fanout = 1
receiver = "nand3_1 A"
input_slew_ps = 300

[[sample]]
driver = "buf_8 A"
layer = "li1"
length_um = 300
fanout = 4
receiver = "xor2_4 B"
input_slew_ps = 30

# The receiver tables are measured with the fixed output load. Here the receivers' outputs carry
# four times that load in the reference, while the model keeps its tables.
[[case]]
name = "four times the output load"
driver = "nand3_1 A"
layer = "li1"
length_um = 20
fanout = 4
receiver = "nand3_1 A"
input_slew_ps = 30
output_load_factor = 4
