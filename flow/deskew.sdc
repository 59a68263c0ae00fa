# Jujcap deskew register constraints
current_design jujcap_deskew

set clk_period 4.0
set pin_window 0.6

# clock
# CKD is taken in phase with the CLK pin. The clock generator's CLK-to-CKD delay is added to the
# figures at CKD when they are published at the pin.
create_clock -name clk -period $clk_period [get_ports clk]

# drivers, loads and fanout
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# D-pin window
# din and rst_n are held from pin_window before to pin_window after each rising edge and may change
# anywhere in between.
set inputs [get_ports {din[*] rst_n}]
set_input_delay -clock clk -max [expr {$clk_period - $pin_window}] $inputs
set_input_delay -clock clk -min $pin_window $inputs

# bit lines
# Each stage buffer latches its bit line for the half period after the edge that updates it, so a bit
# launched on a rising edge must be valid by the falling edge after it, and one launched on a falling
# edge by the rising edge after that.
set half [expr {$clk_period / 2.0}]
set rising_bits  [get_ports {d[1] d[3] d[5]}]
set falling_bits [get_ports {d[0] d[2] d[4] d[6] d[7]}]
set_output_delay -clock clk -max $half $rising_bits
set_output_delay -clock clk -min 0.0   $rising_bits
set_output_delay -clock clk -clock_fall -max $half $falling_bits
set_output_delay -clock clk -clock_fall -min 0.0   $falling_bits

# reset of the falling-edge bit lines
# The retimed reset holds those outputs at mid-scale from the rising edge that samples RSTN low. The words
# around a reset are not data, and at release the outputs do not move (their registers already hold 0x80),
# so the path is not timed.
set_false_path -from [get_cells {rst_n_q*}] -to $falling_bits

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
