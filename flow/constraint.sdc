current_design clock_qualifier

# 16 MHz crystal clock
set period 62.5
create_clock -name clk_raw -period $period [get_ports clk_raw]
set_clock_uncertainty 0.25 [get_clocks clk_raw]

# Budgets for the inputs and clk_ok are a fifth of the period. ready and en
# are asynchronous to clk_raw and count_select is static, but we time them
# against the clock anyway, so that the synchroniser's first stage and the
# recovery and removal of the en clear see a bounded delay.
set budget [expr {0.2 * $period}]
set_input_delay $budget -clock clk_raw [get_ports {en ready count_select[*]}]
set_output_delay $budget -clock clk_raw [get_ports clk_ok]

# clk_out is the gated clock itself and leaves with no output budget. OpenSTA
# infers no clock-gating check on the AND gate that makes it, so that gate is
# glitch-free only because released moves just after a falling edge.

# port loads and drivers
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {en ready count_select[*]}]

# 5% on every delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05
