library ("pair_kit") {
    time_unit : "1ns";
    leakage_power_unit : "1nW";
    capacitive_load_unit(1.0000000000, "pf");
    cell ("sky130_fd_sc_hd__buf_1") {
        leakage_power () { value : 0.1; when : "A"; }
        leakage_power () { value : 0.3; when : "!A"; }
        area : 4.0;
        cell_leakage_power : 0.25;
        pin ("A") { capacitance : 0.005; direction : "input"; }
        pin ("X") {
            direction : "output";
            internal_power () {
                fall_power ("p") { index_1("0.1, 0.2"); index_2("0.01, 0.03"); values("-0.010, -0.020", "-0.010, -0.020"); }
                related_pin : "A";
                rise_power ("p") { index_1("0.1, 0.2"); index_2("0.01, 0.03"); values("0.020, 0.030", "0.020, 0.030"); }
            }
            timing () {
                cell_fall ("t") { index_1("0.1, 0.2"); index_2("0.01, 0.03"); values("0.10, 0.10", "0.10, 0.10"); }
                cell_rise ("t") { index_1("0.1, 0.2"); index_2("0.01, 0.03"); values("0.20, 0.20", "0.20, 0.20"); }
                fall_transition ("t") { index_1("0.1, 0.2"); index_2("0.01, 0.03"); values("0.05, 0.05", "0.05, 0.05"); }
                related_pin : "A";
                rise_transition ("t") { index_1("0.1, 0.2"); index_2("0.01, 0.03"); values("0.04, 0.04", "0.04, 0.04"); }
                timing_sense : "positive_unate";
            }
        }
    }
    cell ("sky130_fd_sc_hd__conb_1") {
        area : 3.75;
        cell_leakage_power : 0.0032;
        pin ("HI") { direction : "output"; function : "1"; }
        pin ("LO") { direction : "output"; function : "0"; }
    }
}
