# The timed paths of tests/cases/paths.v (kuwirecalc paths, make paths). tests/cases/paths.v is written
# from this file by `kuwirecalc paths --write-verilog`; edit this file, not the netlist.
#
# Each path starts at its own primary input, which ramps at input_slew on both edges, and ends at the
# input pin named by end. Each stage is a driver arc from pin, with its sense where the pin has arcs of
# both senses, and the net that it drives: a wire on a layer of a length (a line, or a trunk and named
# branches), the next stage's input pin (or the end) on the wire's end named by next, and the side
# receivers as cell:pin*count@end.
#
# Every side input of a cell on a path is tied to the levels of its arc's slowest side state, the state
# in which characterisation sampled the driver's current source, in paths.v and in the transistor-level
# deck alike. Every input of a side receiver other than the net's pin is tied to the state of that
# pin's receiver tables. Both edges of an arc must share one side state, because one netlist ties it.
#
# The paths marked sample are CI's, and their drivers are nand3_1, xor2_4 and buf_8 only, whose
# current sources CI rebuilds.

[[path]]
name = "p1"
sample = true
input_slew = "60ps"
end = "nand2_1:A"

[[path.stage]]
driver = "nand3_1"
pin = "A"
layer = "met1"
length = "300um"
fanout = ["inv_1:A*1"]

[[path.stage]]
driver = "xor2_4"
pin = "A"
sense = "positive_unate"
layer = "li1"
length = "80um"
trunk = "50um"
branches = ["a=30um"]
next = "a"
fanout = ["nand2_1:B*2"]

[[path.stage]]
driver = "buf_8"
pin = "A"
layer = "met3"
length = "1000um"
fanout = ["a221oi_2:C1*1", "mux2i_1:S*1", "o2bb2a_1:B1*1"]

[[path.stage]]
driver = "nand3_1"
pin = "C"
layer = "met2"
length = "500um"

[[path.stage]]
driver = "xor2_4"
pin = "A"
sense = "negative_unate"
layer = "met1"
length = "0um"
fanout = ["xor2_4:B*1"]

[[path.stage]]
driver = "buf_8"
pin = "A"
layer = "met2"
length = "500um"
trunk = "150um"
branches = ["a=250um", "b=100um@60um"]
next = "a"
fanout = ["nand3_1:B*2@b"]

[[path]]
name = "p2"
sample = true
input_slew = "150ps"
end = "xor2_4:A"

[[path.stage]]
driver = "buf_8"
pin = "A"
layer = "li1"
length = "200um"
fanout = ["nand3_1:C*2"]

[[path.stage]]
driver = "nand3_1"
pin = "C"
layer = "met3"
length = "850um"
trunk = "500um"
branches = ["a=250um", "b=100um@200um"]
next = "a"
fanout = ["o2bb2a_1:A1_N*1@b"]

[[path.stage]]
driver = "xor2_4"
pin = "A"
sense = "positive_unate"
layer = "met1"
length = "40um"
fanout = ["buf_8:A*2"]

[[path.stage]]
driver = "nand3_1"
pin = "A"
layer = "met2"
length = "120um"
fanout = ["a221oi_2:B1*1", "inv_1:A*1"]

[[path]]
name = "p3"
input_slew = "90ps"
end = "inv_1:A"

[[path.stage]]
driver = "a221oi_2"
pin = "B1"
layer = "met1"
length = "150um"
fanout = ["nand2_1:A*1"]

[[path.stage]]
driver = "o2bb2a_1"
pin = "A1_N"
layer = "li1"
length = "20um"

[[path.stage]]
driver = "mux2i_1"
pin = "S"
sense = "positive_unate"
layer = "met2"
length = "600um"
fanout = ["buf_8:A*1", "nand3_1:A*2"]

[[path.stage]]
driver = "nand2_1"
pin = "A"
layer = "met3"
length = "300um"
trunk = "100um"
branches = ["a=150um", "b=50um"]
next = "b"
fanout = ["mux2i_1:A0*1@a"]

[[path.stage]]
driver = "a221oi_2"
pin = "C1"
layer = "met1"
length = "0um"

[[path]]
name = "p4"
input_slew = "40ps"
end = "buf_8:A"

[[path.stage]]
driver = "mux2i_1"
pin = "S"
sense = "negative_unate"
layer = "li1"
length = "60um"
fanout = ["xor2_4:A*1"]

[[path.stage]]
driver = "buf_8"
pin = "A"
layer = "met3"
length = "1000um"
trunk = "500um"
branches = ["a=300um", "b=200um@250um"]
next = "a"
fanout = ["nand2_1:B*1@b", "a221oi_2:A2*2@trunk"]

[[path.stage]]
driver = "o2bb2a_1"
pin = "A2_N"
layer = "met1"
length = "100um"

[[path.stage]]
driver = "a221oi_2"
pin = "B2"
layer = "met2"
length = "350um"
fanout = ["o2bb2a_1:B2*1"]

[[path.stage]]
driver = "nand2_1"
pin = "B"
layer = "li1"
length = "120um"

[[path.stage]]
driver = "xor2_4"
pin = "A"
sense = "negative_unate"
layer = "met2"
length = "800um"
fanout = ["nand3_1:C*3"]

[[path.stage]]
driver = "mux2i_1"
pin = "S"
sense = "positive_unate"
layer = "met1"
length = "10um"

[[path.stage]]
driver = "o2bb2a_1"
pin = "A1_N"
layer = "met3"
length = "450um"
fanout = ["mux2i_1:A1*1"]

[[path]]
name = "p5"
input_slew = "200ps"
end = "a221oi_2:A1"

[[path.stage]]
driver = "nand2_1"
pin = "A"
layer = "met1"
length = "50um"

[[path.stage]]
driver = "inv_1"
pin = "A"
layer = "met2"
length = "250um"
fanout = ["xor2_4:A*1"]

[[path.stage]]
driver = "buf_8"
pin = "A"
layer = "met1"
length = "700um"
fanout = ["nand2_1:A*3"]

[[path.stage]]
driver = "a221oi_2"
pin = "C1"
layer = "li1"
length = "150um"
fanout = ["buf_8:A*1"]

[[path.stage]]
driver = "o2bb2a_1"
pin = "A1_N"
layer = "met2"
length = "200um"

[[path]]
name = "p6"
input_slew = "30ps"
end = "o2bb2a_1:B1"

[[path.stage]]
driver = "buf_8"
pin = "A"
layer = "met3"
length = "500um"

[[path.stage]]
driver = "xor2_4"
pin = "B"
sense = "positive_unate"
layer = "met1"
length = "200um"
fanout = ["inv_1:A*2"]

[[path.stage]]
driver = "nand3_1"
pin = "B"
layer = "li1"
length = "100um"

[[path.stage]]
driver = "mux2i_1"
pin = "S"
sense = "negative_unate"
layer = "met2"
length = "300um"
fanout = ["nand3_1:A*1"]
