# HOKSA sequencer: 1 MHz clock and port budgets

current_design hoksa_seq

set period 1000.0
create_clock -name clk -period $period [get_ports clk]
# Jitter and skew budget: 0.25 ns for setup; hold is checked on the same edge, where jitter
# cancels, so it keeps the skew part alone
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 2.0 [get_clocks clk]

# EN and RST_N are asynchronous to CLK, so they get no arrival on it and their recovery
# and removal at the flops' clears are not timed. The release is resynchronised by the
# warm-up chain itself: a release near a rising edge may miss that edge or leave the
# first stage metastable, with two more stages to settle, so RUN comes at the third or
# fourth edge.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {en rst_n}]
set_false_path -from [get_ports {en rst_n}] -to [all_registers -async_pins]

# GAIN0 and GAIN1 come from a register asynchronous to CLK, so they get no arrival on it
# either: they feed the first stage of the gain synchroniser alone, whose data pins are
# not timed against them (a stage that goes metastable has a whole period to settle
# before the second takes it, a timed flop-to-flop path). The two bits may land an edge
# apart; the RTL holds READY low until the code has stood and applied, so no bound on
# their skew is needed.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {gain0 gain1}]
set_false_path -from [get_ports {gain0 gain1}] -to [all_registers -data_pins]

# Bound every path to the outputs instead of budgeting against CLK: the clear from EN or
# RST_N and CLK to RUN and READY, which drive the clock generator and the converter's flag,
# and CLK to the selects, which the clock generator latches while P1 is high.
set_load 0.05 [get_ports {bias_en run ready selb selc}]
set_max_delay 5.0 -to [get_ports {bias_en run ready selb selc}]

# Derate every path by 5 %: early arrivals faster, late ones slower.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
