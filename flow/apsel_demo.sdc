# ----------------------------------------------------------------------------
# apsel_demo.sdc    Timing constraints of the demonstration block
# ----------------------------------------------------------------------------

set period 5.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_input_transition 0.3 [get_ports clk]

set_input_delay  [expr {0.2 * $period}] -clock clk [get_ports d*]
set_output_delay [expr {0.2 * $period}] -clock clk [get_ports {q* agree}]
set_driving_cell -lib_cell aplv_inv_s1 -pin Y [get_ports d*]
set_load 0.01 [all_outputs]
