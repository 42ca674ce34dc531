current_design chop_ctrl

# clock
# clk is the 50 kHz chopper clock itself, with 50% duty.
set clk_period 20000
create_clock -name clk -period $clk_period -waveform [list 0 [expr {$clk_period / 2}]] [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
# clkgen's thick-oxide gate (about 5 fF) and up to 150 um of route to it
set_load 0.03 [all_outputs]

# asynchronous inputs
# en and hold reach only the first register of their synchronisers, and rst_n may be released at
# any phase of clk because every register already holds its reset value while en is low. None of
# them gets a hold or removal check. The 5 ns bound replaces the setup and recovery checks and
# only keeps their routes short. The input delay names clk so that check_setup counts the ports
# as constrained.
set asynchronous [get_ports {rst_n en hold}]
set_input_delay 0 -clock clk $asynchronous
set_max_delay 5 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# outputs
# The outputs leave on the falling edge and must settle at clkgen's level shifters before clk
# rises, where chop_en gates the clock. We leave 100 ns of that half period to the shifters.
# The outputs must also change only after clk has fallen at clkgen, so the hold check counts
# from the falling edge.
set_output_delay -max 100 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk -clock_fall -add_delay [all_outputs]
