# HOKSA sequencer: 1 MHz clock and port budgets

current_design hoksa_seq

set period 1000.0
create_clock -name clk -period $period [get_ports clk]
# Jitter and skew budget: 0.25 ns for setup; hold is checked on the same edge, where jitter
# cancels, so it keeps the skew part alone
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 2.0 [get_clocks clk]

# Budget a fifth of the period outside the block on each side; EN and RST_N arrive
# from the chip's control logic, and RUN and READY drive the clock generator and a flag.
set_input_delay  [expr 0.2 * $period] -clock clk [get_ports {en rst_n}]
set_output_delay [expr 0.2 * $period] -clock clk [get_ports {bias_en run ready}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {en rst_n}]
set_load 0.05 [get_ports {bias_en run ready}]

# Derate every path by 5 %: early arrivals faster, late ones slower.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
