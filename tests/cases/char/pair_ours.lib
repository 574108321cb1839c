library ("pair_ours") {
    time_unit : "1ns";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0, "pf");
    cell ("ifr_buf_1") {
        area : 9.0;
        cell_leakage_power : 0.3;
        leakage_power () { when : "!A"; value : 0.2; }
        leakage_power () { when : "A"; value : 0.5; }
        pin ("A") { direction : "input"; capacitance : 0.003; }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("t") { index_1("0.1, 0.2"); index_2("0.01, 0.03"); values("0.10, 0.20", "0.30, 0.40"); }
                cell_fall ("t") { index_1("0.1, 0.2"); index_2("0.01, 0.03"); values("0.05, 0.15", "0.25, 0.35"); }
                rise_transition ("t") { index_1("0.1, 0.2"); index_2("0.01, 0.03"); values("0.02, 0.06", "0.04, 0.08"); }
                fall_transition ("t") { index_1("0.1, 0.2"); index_2("0.01, 0.03"); values("0.01, 0.05", "0.03, 0.07"); }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("p") { index_1("0.1, 0.2"); index_2("0.01, 0.03"); values("0.010, 0.020", "0.030, 0.040"); }
                fall_power ("p") { index_1("0.1, 0.2"); index_2("0.01, 0.03"); values("0.002, 0.004", "0.006, 0.008"); }
            }
        }
    }
    cell ("ifr_tie") {
        area : 7.0;
        cell_leakage_power : 0.0;
        pin ("HI") { direction : "output"; function : "(1)"; }
        pin ("LO") { direction : "output"; function : "(0)"; }
    }
}
