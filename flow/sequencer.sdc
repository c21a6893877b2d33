# Sequencer constraints at the 2 MHz bench clock, 50% duty.
current_design sequencer

create_clock -name clock -period 500 -waveform {0 250} [get_ports clock]

# Decisions
# The comparators latch at either edge and hold their decision from 15 ns after it until the
# next edge, where both rising and falling registers read it.
set decisions [get_ports {high low}]
set_input_delay -max 15 -clock clock $decisions
set_input_delay -max 15 -clock clock -clock_fall -add_delay $decisions
set_input_delay -min 0 -clock clock -add_delay $decisions
set_input_delay -min 0 -clock clock -clock_fall -add_delay $decisions
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y $decisions

# Modes, code and strobe
# Each mode output is the exclusive OR of a rising and a falling register, so it changes at both
# edges and must settle within the 15 ns gap before the core's phases follow.
set outputs [all_outputs]
set_output_delay -max 235 -clock clock $outputs
set_output_delay -max 235 -clock clock -clock_fall -add_delay $outputs
set_output_delay -min 0 -clock clock -add_delay $outputs
set_output_delay -min 0 -clock clock -clock_fall -add_delay $outputs
set_load 0.02 $outputs

# Reset
# Reset is released at any phase of the clock, which seq_reset covers, so it is not timed.
set_false_path -from [get_ports reset]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
