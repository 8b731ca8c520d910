/* Test library for the parity chain check. A to X with B low rises in
   0.1 ns + 10 ns/pF and falls in 0.05 ns + 10 ns/pF whatever the input slew,
   with transitions of 0.2 and 0.06 ns. Every other arc has slow transitions,
   and X has a large capacitance, which the check must both leave out. */
library ("chain_test") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    nom_process : 1;
    nom_voltage : 1.8;
    nom_temperature : 25;
    input_threshold_pct_rise : 50;
    output_threshold_pct_rise : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    input_threshold_pct_fall : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    lu_table_template ("chain_2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 1");
        index_2 ("0.001, 0.1");
    }

    cell ("rc_xor2f_1") {
        area : 15;
        pin ("A") {
            direction : "input";
            capacitance : 0.004;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.004;
        }
        pin ("SLEEP_B") {
            direction : "input";
            capacitance : 0.004;
        }
        pin ("X") {
            direction : "output";
            capacitance : 0.05;
            rise_capacitance : 0.05;
            fall_capacitance : 0.05;
            function : "A ^ B";
            three_state : "!SLEEP_B";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!B&SLEEP_B";
                cell_rise ("chain_2x2") {
                    values ("0.11, 1.1", \
                        "0.11, 1.1");
                }
                cell_fall ("chain_2x2") {
                    values ("0.06, 1.05", \
                        "0.06, 1.05");
                }
                rise_transition ("chain_2x2") {
                    values ("0.2, 0.2", \
                        "0.2, 0.2");
                }
                fall_transition ("chain_2x2") {
                    values ("0.06, 0.06", \
                        "0.06, 0.06");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "B&SLEEP_B";
                cell_rise ("chain_2x2") {
                    values ("0.5, 0.5", \
                        "0.5, 0.5");
                }
                cell_fall ("chain_2x2") {
                    values ("0.5, 0.5", \
                        "0.5, 0.5");
                }
                rise_transition ("chain_2x2") {
                    values ("0.9, 0.9", \
                        "0.9, 0.9");
                }
                fall_transition ("chain_2x2") {
                    values ("0.9, 0.9", \
                        "0.9, 0.9");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!A&SLEEP_B";
                cell_rise ("chain_2x2") {
                    values ("0.5, 0.5", \
                        "0.5, 0.5");
                }
                cell_fall ("chain_2x2") {
                    values ("0.5, 0.5", \
                        "0.5, 0.5");
                }
                rise_transition ("chain_2x2") {
                    values ("0.9, 0.9", \
                        "0.9, 0.9");
                }
                fall_transition ("chain_2x2") {
                    values ("0.9, 0.9", \
                        "0.9, 0.9");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A&SLEEP_B";
                cell_rise ("chain_2x2") {
                    values ("0.5, 0.5", \
                        "0.5, 0.5");
                }
                cell_fall ("chain_2x2") {
                    values ("0.5, 0.5", \
                        "0.5, 0.5");
                }
                rise_transition ("chain_2x2") {
                    values ("0.9, 0.9", \
                        "0.9, 0.9");
                }
                fall_transition ("chain_2x2") {
                    values ("0.9, 0.9", \
                        "0.9, 0.9");
                }
            }
            timing () {
                related_pin : "SLEEP_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_enable";
                cell_rise ("chain_2x2") {
                    values ("0.3, 0.3", \
                        "0.3, 0.3");
                }
                cell_fall ("chain_2x2") {
                    values ("0.3, 0.3", \
                        "0.3, 0.3");
                }
                rise_transition ("chain_2x2") {
                    values ("0.9, 0.9", \
                        "0.9, 0.9");
                }
                fall_transition ("chain_2x2") {
                    values ("0.9, 0.9", \
                        "0.9, 0.9");
                }
            }
        }
    }
}
