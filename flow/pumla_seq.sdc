current_design pumla_seq

# SCK AT 10 MHZ
create_clock -name sck -period 100.0 [get_ports SCK]
set_clock_uncertainty -setup 0.5 [get_clocks sck]
set_clock_uncertainty -hold 0.05 [get_clocks sck]

# FRAME PINS AND OUTPUTS
# The tester changes CSB and SDI on the falling edge, and the analog mux takes the outputs
# without a clock, so both get a fifth of the period.
set_input_delay 20.0 -clock sck [get_ports {CSB SDI}]
set_output_delay 20.0 -clock sck [get_ports {DONE TEST_EN GSEL[*] ASEL[*]}]
set_load 0.02 [all_outputs]

# RST_N only clears asynchronously, and its release is synchronised inside.
set_false_path -from [get_ports RST_N]
