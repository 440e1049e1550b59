# ============================================================================
# constraint.sdc    timing constraints of the sequencer
# ============================================================================

current_design sequencer

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

set period 1000.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.10 [get_clocks clk]

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------

# Each input comes from a buf_2 of the control block or from the
# down-shifter, which drives no harder, and each output drives one buf_2
# ahead of its level shifter over a short route.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.015 [all_outputs]

# ----------------------------------------------------------------------------
# Asynchronous inputs
# ----------------------------------------------------------------------------

# pd sets and clears registers directly and alive enters a two-register
# synchroniser, so neither has a hold check. The bound of 5 ns keeps both
# close to their first registers.
set asynchronous [get_ports {pd alive}]

set_input_delay 0.0 -clock clk $asynchronous
set_max_delay 5.0 -ignore_clock_latency -from $asynchronous -to [all_registers]
set_false_path -hold -from $asynchronous

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------

# Every output settles within 20 ns of the clock edge, the delay of the
# co-simulated sequencer, so the make delay after it sets each phase gap.
set_output_delay [expr {$period - 20.0}] -max -clock clk [all_outputs]
set_output_delay 0.0 -min -clock clk [all_outputs]
