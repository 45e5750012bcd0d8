# Sequencer constraints

current_design sequencer

set clock_period 25000.0
set output_settling [expr {0.1 * $clock_period}]
set release_port [get_ports PD]

# constrain CLK at the fast-clock mode, 40 kHz
create_clock -name CLK -period $clock_period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# drive the inputs and load the outputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# derate cells and wires by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# time any other input against CLK
foreach port [all_inputs -no_clocks] {
    if {[get_full_name $port] eq "PD"} continue
    set_input_delay -clock CLK -max [expr {0.2 * $clock_period}] $port
    set_input_delay -clock CLK -min 0.0 $port
}

# bound the outputs after the CLK edge
# The outputs drive analog blocks at the pin, not registers, so their output delay is 0
# and a bound of a tenth of the period keeps them settled well inside the first phase.
set_output_delay -clock CLK 0.0 [all_outputs]
set_max_delay $output_settling -to [all_outputs]

# bound the asynchronous PD
# PD is released at any time and synchronised inside, so it has no hold check. Its reset
# and release must still reach every register and BIAS_EN within 10 ns, which keeps them
# together against a 12.5 us clock phase.
set_input_delay -clock CLK 0.0 $release_port
set_max_delay 10.0 -ignore_clock_latency -from $release_port
set_false_path -hold -from $release_port
