library ("two_arcs") {
    time_unit : "1ns";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0, "pf");
    cell ("two") {
        area : 5.0;
        pin ("A") { direction : "input"; internal_power () { rise_power ("p") { index_1("0.1, 0.2"); index_2("0.01, 0.02"); values("0.001, 0.001", "0.001, 0.001"); } } }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("t") { index_1("0.1, 0.2"); index_2("0.01, 0.02"); values("0.10, 0.20", \
                    "0.30, 0.40"); }
            }
            timing () {
                related_pin : "B";
                cell_rise ("t") { index_1("0.1, 0.2"); index_2("0.01, 0.02"); values("0.15, 0.15", "0.15, 0.15"); }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("p") { index_1("0.1, 0.2"); index_2("0.01, 0.02"); values("0.010, 0.010", "0.010, 0.010"); }
                fall_power ("p") { index_1("0.1, 0.2"); index_2("0.01, 0.02"); values("0.002, 0.002", "0.002, 0.002"); }
            }
        }
    }
    cell ("whens") {
        area : 5.0;
        cell_leakage_power : 1.0;
        pin ("A") { direction : "input"; capacitance : 0.001; }
        pin ("B") { direction : "input"; capacitance : 0.002; }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("t") { index_1("0.1, 0.2"); index_2("0.01, 0.02"); values("0.10, 0.10", "0.10, 0.10"); }
                cell_fall ("t") { index_1("0.1, 0.2"); index_2("0.01, 0.02"); values("0.10, 0.10", "0.10, 0.10"); }
                rise_transition ("t") { index_1("0.1, 0.2"); index_2("0.01, 0.02"); values("0.10, 0.10", "0.10, 0.10"); }
                fall_transition ("t") { index_1("0.1, 0.2"); index_2("0.01, 0.02"); values("0.10, 0.10", "0.10, 0.10"); }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power ("p") { index_1("0.1, 0.2"); index_2("0.01, 0.02"); values("0.010, 0.010", "0.010, 0.010"); }
                fall_power ("p") { index_1("0.1, 0.2"); index_2("0.01, 0.02"); values("0.002, 0.002", "0.002, 0.002"); }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                rise_power ("p") { index_1("0.1, 0.2"); index_2("0.01, 0.02"); values("0.004, 0.004", "0.004, 0.004"); }
                fall_power ("p") { index_1("0.1, 0.2"); index_2("0.01, 0.02"); values("0.001, 0.001", "0.001, 0.001"); }
            }
        }
    }
}
