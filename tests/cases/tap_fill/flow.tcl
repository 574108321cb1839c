# tests/test_tap_fill.py sets the paths before it sources this file.
read_lef $tech_lef
foreach path $lefs {
    read_lef $path
}
read_liberty $liberty
read_verilog $netlist
link_design top

# three rows of 60 sites
initialize_floorplan -die_area {0 0 36.8 25.5} -core_area {4.6 5.1 32.2 20.4} -site ifr_site
tapcell -distance 10 -tapcell_master ifr_tap

# the pins are left unplaced: the design is never routed
place_inst -name first -location {9.2 5.1}
place_inst -name second -location {18.4 10.2}
detailed_placement
filler_placement {ifr_fill_*}
check_placement

foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    puts "instance [$inst getName] [$master getName] [$master getType]"
}
write_verilog $placed
