# byte_logic: word clock and the strobe domain
current_design byte_logic

# clocks
create_clock -name wclk -period 10 [get_ports wclk]

# The odd demux's divided clock runs at 200 MHz through a burst, and the logic takes the first nibbles on its
# falls. burst_done rises once a read, at least two word clocks apart. The lane puts it 3.39 to 3.88 ns after
# the last rdqs_div fall, so its rise is placed 3.0 ns after a fall to give the first nibbles that budget.
create_clock -name rdqs_div -period 5 -waveform {0 2.5} [get_ports rdqs_div]
create_clock -name burst_done -period 20 -waveform {5.5 14} [get_ports burst_done]

set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# on-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# drivers and loads
set clock_ports [get_ports {wclk rdqs_div burst_done}]
set data_inputs [get_ports {rst_n rd_cmd reg_addr* reg_wdata* reg_we nibble_e* nibble_o* gate_sample}]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_8 -pin X $clock_ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
set_load 0.02 [all_outputs]

# controller ports
set controller_inputs [get_ports {rst_n rd_cmd reg_addr* reg_wdata* reg_we}]
set controller_outputs [get_ports {rd_req rd_data* rd_valid reg_rdata*}]
set_input_delay -clock wclk -max 3.0 $controller_inputs
set_input_delay -clock wclk -min 0.5 $controller_inputs
set_output_delay -clock wclk -max 3.0 $controller_outputs
set_output_delay -clock wclk -min 0 $controller_outputs

# slice controls
# gate_cycle takes gate_en on the fourth phase-0 edge of the word, 3.75 ns after the word clock, less its
# setup and the wire. The codes change only between reads.
set_output_delay -clock wclk -max 6.5 [get_ports gate_en]
set_output_delay -clock wclk -min 0 [get_ports gate_en]
set slice_codes [get_ports {train latency cycle* phase* deskew_code* vref_code*}]
set_output_delay -clock wclk -max 5.0 $slice_codes
set_output_delay -clock wclk -min 0 $slice_codes

# nibbles from the demuxes
# With 60 fF of logic input and route on each demux output, the lane at its four corners has them settle
# 1.42 ns before the last rdqs_div fall and hold 2.38 ns after it, and settle 0.24 ns before burst_done and
# hold 13.23 ns after it. The rdqs_div budgets and the hold after burst_done take 0.1 ns more from the logic
# for the spread between slices. Before burst_done only 50 ps is taken, so the byte's nibble wiring must
# stay within 50 ps of skew against burst_done.
set nibbles [get_ports {nibble_e* nibble_o*}]
set_input_delay -clock rdqs_div -clock_fall -max 3.7 $nibbles
set_input_delay -clock rdqs_div -clock_fall -min 2.25 $nibbles
set_input_delay -clock burst_done -max 19.81 -add_delay $nibbles
set_input_delay -clock burst_done -min 13.1 -add_delay $nibbles

# Each budget holds for its own clock's registers alone, because the first nibbles go only to rdqs_div's
# registers and the second only to burst_done's.
set_false_path -from [get_clocks rdqs_div] -through $nibbles -to [get_clocks burst_done]
set_false_path -from [get_clocks burst_done] -through $nibbles -to [get_clocks rdqs_div]

# crossings
# The FIFO's Gray write pointer and its entries cross to the word clock, and gate_sample is asynchronous.
# Each keeps a bound on its delay and drops its hold check. The pointer's bits must land within half a word
# clock of each other, and an entry is read two word clocks after its pointer is taken, so 10 ns is safe.
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks burst_done] -to [get_cells fifo.write_pointer_sync.meta*]
set_false_path -hold -from [get_clocks burst_done] -to [get_cells fifo.write_pointer_sync.meta*]
set_max_delay 10.0 -ignore_clock_latency -from [get_cells fifo.entry*] -to [get_clocks wclk]
set_false_path -hold -from [get_cells fifo.entry*] -to [get_clocks wclk]

set_input_delay -clock wclk 0 [get_ports gate_sample]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports gate_sample] -to [get_cells sample_synchroniser.meta*]
set_false_path -hold -from [get_ports gate_sample] -to [get_cells sample_synchroniser.meta*]

# The controller asserts and releases rst_n with no read in flight, so the strobe clocks are idle around both
# edges of the reset at the strobe-domain registers. Only its delay is bounded there.
set_max_delay 10.0 -from [get_ports rst_n] -to [get_clocks {rdqs_div burst_done}]
set_false_path -hold -from [get_ports rst_n] -to [get_clocks {rdqs_div burst_done}]

# The FIFO's strobe side leaves reset from a word-clock flop one clock after the reset hold, when no burst can
# be in flight, so that release is bounded like rst_n and has no hold check.
set_max_delay 10.0 -from [get_cells strobe_run*] -to [get_clocks {rdqs_div burst_done}]
set_false_path -hold -from [get_cells strobe_run*] -to [get_clocks {rdqs_div burst_done}]
