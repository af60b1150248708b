/* A header whose eight thresholds all differ, so that a rise read from a fall attribute, or an input from an output one, shows. */
library ("kit_unequal") {
    time_unit : "1ps";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0, "ff");
    input_threshold_pct_rise : 45.0;
    input_threshold_pct_fall : 55.0;
    output_threshold_pct_rise : 40.0;
    output_threshold_pct_fall : 60.0;
    slew_lower_threshold_pct_rise : 10.0;
    slew_upper_threshold_pct_rise : 90.0;
    slew_lower_threshold_pct_fall : 30.0;
    slew_upper_threshold_pct_fall : 70.0;
    slew_derate_from_library : 0.8;
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0.0);
    operating_conditions ("tt") { process : 1.0; voltage : 1.8; temperature : 25.0; tree_type : "balanced_tree"; }
    default_operating_conditions : "tt";
}
