/* A small library for the mapping tests: three made-up cells with one figure per table. */
library ("map_cells") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    cell ("map_buf") {
        area : 4;
        pin ("A") { direction : "input"; capacitance : 0.002; }
        pin ("Y") {
            direction : "output";
            function : "A";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_rise (scalar) { values ("0.05"); }
                cell_fall (scalar) { values ("0.04"); }
                rise_transition (scalar) { values ("0.06"); }
                fall_transition (scalar) { values ("0.05"); }
            }
        }
    }
    cell ("map_inv") {
        area : 3;
        pin ("A") { direction : "input"; capacitance : 0.002; }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise (scalar) { values ("0.05"); }
                cell_fall (scalar) { values ("0.04"); }
                rise_transition (scalar) { values ("0.06"); }
                fall_transition (scalar) { values ("0.05"); }
            }
        }
    }
    cell ("map_nand2") {
        area : 4;
        pin ("A") { direction : "input"; capacitance : 0.002; }
        pin ("B") { direction : "input"; capacitance : 0.002; }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise (scalar) { values ("0.05"); }
                cell_fall (scalar) { values ("0.04"); }
                rise_transition (scalar) { values ("0.06"); }
                fall_transition (scalar) { values ("0.05"); }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                cell_rise (scalar) { values ("0.05"); }
                cell_fall (scalar) { values ("0.04"); }
                rise_transition (scalar) { values ("0.06"); }
                fall_transition (scalar) { values ("0.05"); }
            }
        }
    }
    cell ("map_nor2") {
        area : 4;
        pin ("A") { direction : "input"; capacitance : 0.002; }
        pin ("B") { direction : "input"; capacitance : 0.002; }
        pin ("Y") {
            direction : "output";
            function : "(!A) & (!B)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise (scalar) { values ("0.05"); }
                cell_fall (scalar) { values ("0.04"); }
                rise_transition (scalar) { values ("0.06"); }
                fall_transition (scalar) { values ("0.05"); }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                cell_rise (scalar) { values ("0.05"); }
                cell_fall (scalar) { values ("0.04"); }
                rise_transition (scalar) { values ("0.06"); }
                fall_transition (scalar) { values ("0.05"); }
            }
        }
    }
}
