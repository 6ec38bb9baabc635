# reference, 50 MHz
create_clock -name ref_clk -period 20.0 [get_ports ref_clk]

# the ring's top band divided by 12: at ff_cold the top band reaches 1841 MHz on the extracted ring
# (vco bench, clean-clone CI run of 6c153a2) and about 2.1 GHz on the schematic (vco bench, schematic);
# 5.5 ns is 12 periods at 2.18 GHz, above the faster schematic figure
create_clock -name div_out -period 5.5 [get_ports div_out]

# the prescaler at divide by 4 in the trim counts, the only time its counter leaves reset: the chosen
# band at vlo runs at 856 MHz at most over N and the corners (model bench, extracted ring), so 4.0 ns is
# a ring at 1 GHz; in the band search pre reaches 1841 / 4 MHz at ff_cold with every flop it clocks
# held in reset
create_clock -name pre -period 4.0 [get_ports pre]

set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# 5% on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
# a short wire to a gate of the next block
set_load 0.010 [all_outputs]

# register interface from a host clocked by ref_clk: its clock to output and wire take up to
# 30% of the period, and at least nothing
set host_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_wr}]
set_input_delay -clock ref_clk -max 6.0 $host_inputs
set_input_delay -clock ref_clk -min 0.0 $host_inputs

# read data back to the host, and the controls to the analog blocks, which change on ref_clk edges;
# the receiver's setup and wire take up to 30% of the period
set ref_outputs [get_ports {reg_rdata[*] band[*] ip_code[*] pfd_en vint_force sel[*] nsel[*] div_rst lock}]
set_output_delay -clock ref_clk -max 6.0 $ref_outputs
set_output_delay -clock ref_clk -min 0.0 $ref_outputs

# the phase window detector's output changes within 1.4 ns of a locked reference edge (window bench,
# settle_ns, 1.34 ns at ss_hot) and anywhere when unlocked; its first stage takes it on the falling
# edge and the next rising edge retimes it
set_input_delay -clock ref_clk -max 2.0 [get_ports phase_ok]
set_input_delay -clock ref_clk -min 0.0 [get_ports phase_ok]

# rst_n is asynchronous to both clocks and enters only the two reset synchronisers; its assertion
# is bounded, its release is what the synchronisers take
set reset_syncs [get_cells {ref_reset.meta* ref_reset.reset_n* div_reset.meta* div_reset.reset_n*}]
set_max_delay 5.5 -from [get_ports rst_n] -to $reset_syncs
set_false_path -hold -from [get_ports rst_n] -to $reset_syncs

# the prescaler's reset synchroniser is cleared by the sequencer's prescale flag and released by pre
set pre_resets [get_cells {pre_reset.meta* pre_reset.reset_n*}]
set_max_delay 4.0 -ignore_clock_latency -from [get_cells sequencer.prescale*] -to $pre_resets
set_false_path -hold -from [get_cells sequencer.prescale*] -to $pre_resets

# crossings into the first stages of the two-flop synchronisers, bounded by the faster period
# (not clock groups, which would also drop the held count bus below and the gray code's skew bound)
set div_firsts [get_cells {counter.gate_sync.meta* counter.gray_sync.meta* counter.watch_sync.meta*}]
set ref_firsts [get_cells {done_sync.meta* missing_sync.meta*}]
set_max_delay 5.5 -ignore_clock_latency -from [get_clocks ref_clk] -to $div_firsts
set_false_path -hold -from [get_clocks ref_clk] -to $div_firsts
set_max_delay 5.5 -ignore_clock_latency -from [get_clocks div_out] -to $ref_firsts
set_false_path -hold -from [get_clocks div_out] -to $ref_firsts
set pre_firsts [get_cells {prescale_counter.gate_sync.meta*}]
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks ref_clk] -to $pre_firsts
set_false_path -hold -from [get_clocks ref_clk] -to $pre_firsts
set pre_done_first [get_cells {pre_done_sync.meta*}]
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks pre] -to $pre_done_first
set_false_path -hold -from [get_clocks pre] -to $pre_done_first

# the count bus crosses unsynchronised: it is held from the gate's close and read at least two
# reference periods after done_toggle, so one reference period bounds it
set count_regs [get_cells {counter.count* prescale_counter.count*}]
set_max_delay 20.0 -ignore_clock_latency -from $count_regs -to [get_clocks ref_clk]
set_false_path -hold -from $count_regs -to [get_clocks ref_clk]

# the watchdog's flag gates pfd_en and lock, and the lock bit the host reads, while the reference
# is stopped; one reference period (less the output delay) bounds it
set missing_reg [get_cells {counter.ref_missing*}]
set missing_outputs [get_ports {pfd_en lock reg_rdata[0]}]
set_max_delay 20.0 -ignore_clock_latency -from $missing_reg -to $missing_outputs
set_false_path -hold -from $missing_reg -to $missing_outputs
