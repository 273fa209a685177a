# Dratank control logic constraints

# Define the clocks
# fb_clk is the highest band at ff (3.669 GHz) divided by 32.
create_clock -name clk_ref -period 10.0 [get_ports clk_ref]
create_clock -name fb_clk -period 8.7 [get_ports fb_clk]
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Derate cells and wires at every corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive the inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports {clk_ref fb_clk}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]

# Load the outputs
# Each output has an estimated 300 um of met2 and met3 to its block at 0.2 fF/um (60 fF), plus the
# gates it drives at 1.5 fF per um of gate width. The enables, status and APB outputs see a few um of
# inverter input (10 fF). The band bits also drive the varactor switches (6 um for bit 0, doubling
# with each bit), vco_en the tail switch and the enables of the divider and detector (253 um), the
# setpoint bits the detector's reference ladder switches (up to 60 um) and the tail bits up to 12 um.
set wire_load 0.060
set_load [expr {$wire_load + 0.010}] [all_outputs]
set_load [expr {$wire_load + 0.019}] [get_ports {tail[*]}]
set_load [expr {$wire_load + 0.090}] [get_ports {setpoint[*]}]
set_load [expr {$wire_load + 0.380}] [get_ports vco_en]
foreach bit {0 1 2 3 4} {
  set_load [expr {$wire_load + 0.0015 * (1.5 + 6 * (1 << $bit))}] [get_ports "band\[$bit\]"]
}

# Group the ports
# Every budget counts from the clock edge at the clk_ref pin, so the clock tree is part of each path.
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pready}]
set rise_outputs [get_ports {band[*] tail[*] setpoint[*] bias_en vco_en locked relock_ready lol cal_fail div_rstb cp_en vtune_preset icp[*]}]
set async_inputs [get_ports {enable standby amp_high vt_low vt_high near}]

# Budget the APB on the rising reference edge
set_input_delay -clock clk_ref -max 3.0 $apb_inputs
set_input_delay -clock clk_ref -min 1.0 $apb_inputs
set_output_delay -clock clk_ref -max 3.0 $apb_outputs
set_output_delay -clock clk_ref -min 0.0 $apb_outputs

# Settle the codes, enables and status within half a period of their launching edge
set_output_delay -clock clk_ref -max 5.0 $rise_outputs
set_output_delay -clock clk_ref -min 0.0 $rise_outputs

# Bound the asynchronous inputs to their synchronisers
# They are given clk_ref at no delay, so their bounds below are timed as clocked paths.
set input_first_stage [get_cells {in_meta*}]
set reset_stages [get_cells {rst_meta* rst_sync*}]
set_input_delay -clock clk_ref 0.0 [get_ports {enable standby amp_high vt_low vt_high near rst_n}]
# The PHY's requests and the comparators are sampled by two flops on clk_ref, so only the wire to the first stage is bounded.
set_max_delay 2.0 -ignore_clock_latency -from $async_inputs -to $input_first_stage
# An asynchronous input has no hold relation to clk_ref, and the second stage absorbs a sample taken late.
set_false_path -hold -from $async_inputs -to $input_first_stage
# rst_n asserts asynchronously and its release is synchronised by rst_meta and rst_sync, so only its wire to them is bounded.
set_max_delay 2.0 -ignore_clock_latency -from [get_ports rst_n] -to $reset_stages
# The release of rst_n has no removal relation to clk_ref, and rst_sync absorbs a release seen one edge late.
set_false_path -hold -from [get_ports rst_n] -to $reset_stages

# Cross the feedback counts into the reference domain
# rise_count[9] stands in for rise_gray[9], which synthesis merges with it, so every fb_clk register is a source.
set feedback_registers [all_registers -clock fb_clk]
set gray_first_stage [get_cells {rise_meta* fall_meta*}]
# The Gray counts change one bit per fb_clk edge, so each bit reaches the first stage within one fb_clk period whatever the clocks' phase.
set_max_delay 8.7 -ignore_clock_latency -from $feedback_registers -to $gray_first_stage
# The first stage samples asynchronously to fb_clk, so the crossing has no hold relation.
set_false_path -hold -from $feedback_registers -to $gray_first_stage

# Release the feedback counters
# div_running leaves reset on the rising edge on which the retiming flop releases the divider, whose first edge comes
# 4.2 ns after that edge at the earliest, so the release is bounded at 3 ns from the clk_ref pin and the recovery stays timed.
# The counts clear on count_hold's falling edge, once the divider has stopped, so removal has no fb_clk edge to meet.
set counter_resets [get_cells {div_running* count_hold*}]
set_max_delay 3.0 -from $counter_resets -to $feedback_registers
set_false_path -hold -from $counter_resets -to $feedback_registers
