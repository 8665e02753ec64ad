# Sequencer constraints, 50 MHz

current_design sequencer

create_clock -name CLK -period 20.0 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.005 [get_ports {WIN MODE[*]}]
set_load 0.010 [get_ports {CAPTURE READY N_CLAMPED}]

# Inputs come from chip-level registers on CLK, whose clock arrives with our own
# registers' mean, so the budgets count from there once the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival CLK]
set inputs [get_ports {RST_N TEST N[*]}]
set_input_delay {*}$outside -max 2.0 $inputs
set_input_delay {*}$outside -min 0.1 $inputs

# WIN and MODE meet CLK itself in the phase generator, so they count from the CLK
# port. They must settle before CLK falls and starts track, with 1 ns to spare,
# and change no earlier than 0.3 ns after CLK rises, or the track gate makes a runt.
set phase_inputs [get_ports {WIN MODE[*]}]
set_output_delay -clock CLK -clock_fall -max 1.0 $phase_inputs
set_output_delay -clock CLK -min -0.3 -add_delay $phase_inputs

# CAPTURE, READY and N_CLAMPED go to chip-level registers on CLK, so they count
# from the mean arrival as the inputs do
set chip_outputs [get_ports {CAPTURE READY N_CLAMPED}]
set_output_delay {*}$outside -max 2.0 $chip_outputs
set_output_delay {*}$outside -min -0.1 $chip_outputs
