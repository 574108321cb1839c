library ("two_arcs") {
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
}
