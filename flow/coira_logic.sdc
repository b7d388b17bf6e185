# CLOCK
create_clock -name CLK -period 50 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# Each thermometer and binary line drives a pre-driver NAND on both sides,
# and each phase line the plate inverters of both paths' varactor banks.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.03 [all_outputs]

# PORT BUDGETS
# Counted from the mean clock arrival at the registers once the tree is built.
# EN and RST_N also clear flops directly, and the same budget bounds their
# recovery and removal.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival CLK]
set inputs [get_ports {RST_N EN CODE[*] PT_EN PT_DATA PT_SHIFT}]
set_input_delay {*}$outside -max 10 $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max 10 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
