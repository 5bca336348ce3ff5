# alcmash logic constraints

# Times are in ps and loads in fF, the units of the kit's Liberty.

# Define the clocks
# The divided clock is timed at its fastest cycle, 4.8 GHz over the least ratio, 9.
create_clock -name reference_clock -period 4000 [get_ports reference_clock]
create_clock -name divided_clock -period 1875 [get_ports divided_clock]

# Allow for jitter and skew
set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]

# Propagate the clocks through the built tree
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Drive and load the ports
# Each output drives the gates of an analog block's switch or register input over a few microns of wire.
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 4 [all_outputs]

# Budget the register port and the analog codes
# The host and the analog blocks work on the reference clock, so their budgets count from the mean arrival
# of that clock at the registers, which follows the tree once it is built. The host may change its inputs
# as soon as that clock arrives, so the least input delay is zero.
source /opt/signoff/sdc.tcl
set reference [at_mean_arrival reference_clock]
set register_inputs [get_ports {address[*] write_data[*] write_enable reset_n}]
set reference_outputs [get_ports {read_data[*] band[*] icp[*] trim[*] bias_enable detector_enable pcode[*] preset
                                   duty0[*] duty90[*] duty180[*] duty270[*] dcc_enable locked cal_fail}]
set_input_delay {*}$reference -max 1600 $register_inputs
set_input_delay {*}$reference -min 0 $register_inputs
set_output_delay {*}$reference -max 1600 $reference_outputs
set_output_delay {*}$reference -min 0 $reference_outputs

# Hold the ratio to the divider's window
# The divider reads r4..r0 at points of its own cycle that count from its output edge, which is this
# clock's port, so the ratio's budget counts from the port and the tree's latency counts against it.
# The divider bench at 4.8 GHz found the window, with the ratio stepped every period at a delay d after
# each output edge (signoff sim signoff/alcmash.toml divider --corner tt,ss,ff --at fclock=4.8e9
# --at delay=D): every period counted its ratio for each d tried from -1000 to 500 ps at all three
# corners, and periods miscounted from 550 ps at ss and from 600 ps at tt and ff. A ratio launched on a
# divided edge must therefore arrive within 500 ps of that edge, and may change from 1000 ps before it.
set window_opens -1000
set window_closes 500
set_output_delay -clock divided_clock -max [expr {1875 - $window_closes}] [get_ports {ratio[*]}]
set_output_delay -clock divided_clock -min [expr {-$window_opens}] [get_ports {ratio[*]}]

# Bound the detector's inputs
# up, dn and bbpd change with the analog edges, unrelated to the logic's clock edges. Each reaches one
# register, which samples it for a synchroniser, so the path has a bound and no hold check.
set detector_firsts [get_pins {lock_detect.late*/D cp_trim.bbpd_synchroniser.first*/D}]
set_max_delay -ignore_clock_latency 1875 -from [get_ports {up dn bbpd}] -to $detector_firsts
set_false_path -hold -from [get_ports {up dn bbpd}] -to $detector_firsts

# Bound the duty senses' signs
# Each sense's comparator decides on the buffered reference's edge, unrelated to the logic's own clock tree,
# and its sign reaches one synchroniser, bounded as the detector's inputs are.
set sense_firsts [get_pins {dcc_trim.sign*_synchroniser.first*/D}]
set_max_delay -ignore_clock_latency 1875 -from [get_ports {duty_sign[*]}] -to $sense_firsts
set_false_path -hold -from [get_ports {duty_sign[*]}] -to $sense_firsts

# Bound the crossings into the synchronisers
# Each crossing of one clock's data into the other's registers lands on a synchroniser's first stage.
# Its delay is held to one divided cycle, the shorter period, and it has no hold check.
set divided_firsts [get_pins {step_synchroniser.first*/D fraction_synchroniser.first*/D lock_detect.counter.gate_first*/D}]
set reference_firsts [get_pins {lock_detect.counter.return_synchroniser.first*/D}]
set_max_delay -ignore_clock_latency 1875 -from [get_clocks reference_clock] -to $divided_firsts
set_false_path -hold -from [get_clocks reference_clock] -to $divided_firsts
set_max_delay -ignore_clock_latency 1875 -from [get_clocks divided_clock] -to $reference_firsts
set_false_path -hold -from [get_clocks divided_clock] -to $reference_firsts

# Bound the settings that the modulator reads
# N_int, the fraction and the fractional and dither bits cross to the modulator without a synchroniser.
# They are written only while run is low, so they hold still while the divided clock uses them.
set settings [get_pins {registers.n_integer*/CLK registers.fraction*/CLK registers.control[1]*/CLK registers.control[2]*/CLK}]
set_max_delay -ignore_clock_latency 1875 -from $settings -to [get_clocks divided_clock]
set_false_path -hold -from $settings -to [get_clocks divided_clock]

# Bound the returned count
# The reference side reads the divided count only after the count's return synchroniser shows that the
# divided side has stopped counting, so the bus is still when it is read.
set divided_count [get_pins {lock_detect.counter.divided_count*/CLK}]
set held_count [get_pins {lock_detect.counter.count*/D}]
set_max_delay -ignore_clock_latency 1875 -from $divided_count -to $held_count
set_false_path -hold -from $divided_count -to $held_count

# Bound the reset's release on the divided clock
# The reset reaches the divided clock's registers without a synchroniser. Through reset the bias, and so
# the ring, is off, so the divided clock has stopped when the reset is released after a long reset. The
# release must still reach every divided register within one divided cycle of the host's latest release.
set_max_delay -ignore_clock_latency [expr {1600 + 1875}] -from [get_ports reset_n] -to [get_clocks divided_clock]
set_false_path -hold -from [get_ports reset_n] -to [get_clocks divided_clock]
