/* A one-arc library for the driver tests: every table's corners differ, and rise and fall differ. */
library ("kit_tt") {
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0, "pf");
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 1.0;
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0.0);
    operating_conditions ("tt") { process : 1.0; voltage : 1.8; temperature : 25.0; tree_type : "balanced_tree"; }
    default_operating_conditions : "tt";
    lu_table_template ("delay_3x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    cell ("case_inv") {
        area : 1.0;
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            cell_rise ("delay_3x3") {
                index_1 ("0.01, 0.1, 1");
                index_2 ("0.001, 0.01, 0.1");
                values ("0.02, 0.06, 0.42", \
                    "0.035, 0.078, 0.45", \
                    "0.1, 0.16, 0.6");
            }
            rise_transition ("delay_3x3") {
                index_1 ("0.01, 0.1, 1");
                index_2 ("0.001, 0.01, 0.1");
                values ("0.03, 0.09, 0.65", \
                    "0.045, 0.1, 0.66", \
                    "0.2, 0.26, 0.8");
            }
            cell_fall ("delay_3x3") {
                index_1 ("0.01, 0.1, 1");
                index_2 ("0.001, 0.01, 0.1");
                values ("0.015, 0.045, 0.3", \
                    "0.028, 0.06, 0.33", \
                    "0.09, 0.13, 0.47");
            }
            fall_transition ("delay_3x3") {
                index_1 ("0.01, 0.1, 1");
                index_2 ("0.001, 0.01, 0.1");
                values ("0.02, 0.06, 0.45", \
                    "0.035, 0.072, 0.47", \
                    "0.15, 0.19, 0.6");
            }
            }
        }
    }
}
