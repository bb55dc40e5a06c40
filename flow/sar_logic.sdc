# sar_logic at 8 MHz, the fastest mode
current_design sar_logic

set clk_period 125.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Every register is clocked on the falling edge. The comparator decides
# after the rising edge of CLKC, so COMP is given most of the high half.
set_input_delay 50.0 -clock clk [get_ports comp]
set_input_delay 25.0 -clock clk [get_ports {rst_n pd}]

# CLKC is clk gated by decide_enable, a clock leaving the block. The timer
# checks its gating, so it gets no output delay.
set_output_delay 25.0 -clock clk [get_ports {track pre connect[*] pol[*] code[*] done}]
