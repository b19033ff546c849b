current_design texfill_timing

set clock_period 390.625
set io_delay [expr {0.2 * $clock_period}]

create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# INPUTS AND OUTPUTS
# phi1 and phi2 are ANDs of a rising-edge and a falling-edge register, so their paths and the
# register-to-register paths into the falling-edge register are half-period paths. They stay timed.
set_input_delay $io_delay -clock clk [all_inputs -no_clocks]
set_output_delay $io_delay -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs -no_clocks]
set_load 0.05 [all_outputs]
