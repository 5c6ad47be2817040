create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# INPUTS
# code, the trims and en are launched by the bench on the same clock.
set inputs [get_ports {en code[*] trim180_in[*] trim90_in[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_input_delay -clock clk -max 2.0 $inputs
set_input_delay -clock clk -min 0.2 $inputs

# en is the asynchronous power-down and also feeds the clock AND. An en edge
# while clk is high shortens or delays one clock pulse, which the clear and the
# two-flop synchroniser absorb, so the inferred gating check at the AND is cut.
# A false path is used because write_sdc drops set_disable_inferred_clock_gating.
set_false_path -from [get_ports en] -through [get_pins u_clk_and/B]

# OUTPUTS
# Switch buffers of the analog core
set_load 0.01 [all_outputs]
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
