# ============================================================================
# ntcsar_ctrl.sdc  timing constraints of the conversion control logic
# ============================================================================

# ---------------------------------------------------------------- clock
create_clock -name clk -period 125.0 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---------------------------------------------------------------- drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ---------------------------------------------------------------- inputs
# rst_n, pd and shift_en come from the chip's logic on clk, with a fifth of
# the period spent outside
set chip_inputs [get_ports {rst_n pd shift_en}]
set_input_delay -clock clk -max 25.0 $chip_inputs
set_input_delay -clock clk -min 0.0  $chip_inputs

# The comparator is fired by cmp_clk, which rises on the falling edge of clk,
# and the latch may take 40 ns of the half period, so cmp counts from that edge.
set_input_delay -clock clk -clock_fall -max 40.0 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0.0  [get_ports cmp]

# ---------------------------------------------------------------- outputs
# Every output must settle within 5 ns of the edge that moves it, because the
# DAC and preamplifier settle in the rest of the half period. Delays against
# both edges give that bound to the rising- and the falling-edge flops alike.
set_output_delay -clock clk -max 57.5 [all_outputs]
set_output_delay -clock clk -min 0.0  [all_outputs]
set_output_delay -clock clk -clock_fall -max 57.5 -add_delay [all_outputs]
set_output_delay -clock clk -clock_fall -min 0.0  -add_delay [all_outputs]
