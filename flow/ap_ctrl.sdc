# ----------------------------------------------------------------------------
# ap_ctrl.sdc  timing constraints of the channel logic
# ----------------------------------------------------------------------------
# The product ticks at 1 kHz. The logic is constrained at 1 MHz instead,
# because at a 1 ms period any netlist meets setup and the slack says
# nothing about it.
current_design ap_ctrl

set clk_period 1000
set io_delay   200

# ---- clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---- ports
# The MCU's lines and the comparator decision arrive with no hold margin
# at the pin, so the flow has to cover the clock tree's latency itself.
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_input_delay -max $io_delay -clock clk $inputs
set_input_delay -min 0         -clock clk $inputs
set_output_delay -max $io_delay -clock clk [all_outputs]
set_output_delay -min 0         -clock clk [all_outputs]
set_load 0.01 [all_outputs]

# ---- derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05
