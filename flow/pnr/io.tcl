# Sequencer pins where the macro's wires meet them

# Place the phases and boost under their taps in the core, in the order of the taps
place_pin -pin_name ph1 -layer Metal2 -location {6.0 95} -force_to_die_boundary
place_pin -pin_name ph2 -layer Metal2 -location {24.0 95} -force_to_die_boundary
place_pin -pin_name boost -layer Metal2 -location {29.0 95} -force_to_die_boundary

# Place ph3 towards the hold stage
place_pin -pin_name ph3 -layer Metal3 -location {0 18.5} -force_to_die_boundary

# Place the clock, reset and ready towards the power gating, right of the bias line that crosses the block
place_pin -pin_name ready_raw -layer Metal2 -location {64.0 0} -force_to_die_boundary
place_pin -pin_name rst_n -layer Metal2 -location {68.0 0} -force_to_die_boundary
place_pin -pin_name clk_g -layer Metal2 -location {73.0 0} -force_to_die_boundary
