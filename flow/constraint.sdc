# constraint.sdc: timing of cal_ctrl, the calibration controller, at its 50 MHz bench clock.
# Ports are timed against clk at the block's pin. The outputs drive analog switches (bank
# switches, track-and-hold, comparator clock and auto-zero) and dec comes from the comparator's
# latch.
current_design cal_ctrl

set period 20.0
create_clock -name clk -period $period [get_ports clk]
# bench clock jitter and the tree's spread before it is built
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on every cell and net, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---- inputs ------------------------------------------------------------------------------
# dec is set at stb's rise and read a full cycle later; half the period goes to the
# comparator's decision and its wire, half to the logic. warm is static across a wake.
# -min 0: the analog side may change right at the edge.
set sync_inputs [get_ports {dec warm}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $sync_inputs
set_input_delay -max 10.0 -clock clk $sync_inputs
set_input_delay -min 0.0 -clock clk $sync_inputs

# rst_n and pd are asynchronous to clk. Both only set pd_sync at once (pd | ~rst_n), whose
# release is resynchronised by its two flops; rst_n also clears stored/valid, whose enable
# (search_ends) stays low for 18 cycles after any release, so neither input has a recovery or
# removal relation to clk. A 5 ns bound keeps their wires short; hold/removal from them is false.
set async_inputs [get_ports {rst_n pd}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $async_inputs
set_input_delay 0.0 -clock clk $async_inputs
set_max_delay 5.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# ---- outputs -----------------------------------------------------------------------------
# Each output settles within 5 ns (a quarter period) of the edge that launches it: trk falls
# at a rising edge and b moves at the next falling edge, so the hold has opened 5 ns before
# the bank switches. b is launched at the falling edge, so it is timed against that edge.
# -min 0: the analog blocks have no hold time. 0.2 pF: bit 3's eight 10 um bank switches and
# their wire, the largest load, put on every output.
set rise_outputs [get_ports {stb trk done az}]
set fall_outputs [get_ports {b[*]}]
set_load 0.2 [all_outputs]
set_output_delay -max [expr {$period - 5.0}] -clock clk $rise_outputs
set_output_delay -min 0.0 -clock clk $rise_outputs
set_output_delay -max [expr {$period - 5.0}] -clock clk -clock_fall $fall_outputs
set_output_delay -min 0.0 -clock clk -clock_fall $fall_outputs
