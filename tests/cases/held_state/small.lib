/* Two timing groups of rc_xor2f_1's X from B, at two slews and two loads.
   Each entry's digits name its table (1 cell_rise, 2 cell_fall, 3 and 4 the
   transitions), its group (A high 1, A low 2) and its place in the table. */
library ("held_state_small") {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    nom_voltage : 1.8;
    nom_temperature : 25;
    cell ("rc_xor2f_1") {
        area : 23.7728;
        pin ("X") {
            direction : "output";
            function : "(A ^ B) | !SLEEP_B";
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                when : "A&SLEEP_B";
                cell_rise ("del_2_2") {
                    index_1 ("0.01, 0.05");
                    index_2 ("0.0005, 0.005");
                    values ("0.1111, 0.1112", \
                        "0.1121, 0.1122");
                }
                cell_fall ("del_2_2") {
                    index_1 ("0.01, 0.05");
                    index_2 ("0.0005, 0.005");
                    values ("0.2111, 0.2112", \
                        "0.2121, 0.2122");
                }
                rise_transition ("del_2_2") {
                    index_1 ("0.01, 0.05");
                    index_2 ("0.0005, 0.005");
                    values ("0.3111, 0.3112", "0.3121, 0.3122");
                }
                fall_transition ("del_2_2") {
                    index_1 ("0.01, 0.05");
                    index_2 ("0.0005, 0.005");
                    values ("0.4111, 0.4112", "0.4121, 0.4122");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                when : "!A&SLEEP_B";
                cell_rise ("del_2_2") {
                    index_1 ("0.01, 0.05");
                    index_2 ("0.0005, 0.005");
                    values ("0.1211, 0.1212", "0.1221, 0.1222");
                }
                cell_fall ("del_2_2") {
                    index_1 ("0.01, 0.05");
                    index_2 ("0.0005, 0.005");
                    values ("0.2211, 0.2212", "0.2221, 0.2222");
                }
            }
        }
    }
}
