# sicfwd_top constraints

source /opt/signoff/sdc.tcl

set lanes 16
set clk_period 8.0
set fast_period 4.0

# Clocks
# clk rises on every second clk_tx edge, so the two are timed as one family.
create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name clk_tx -period $fast_period [get_ports clk_tx]
for {set lane 0} {$lane < $lanes} {incr lane} {
  create_clock -name word_clk_$lane -period $fast_period [get_ports "word_clk\[$lane\]"]
}
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Fanout bound for buffering
# The clk-domain reset reaches nearly every register. Without a bound, repair buffered such a
# net (rst_ni itself, before the synchronisers) as a chain along its route, which took 10 ns at
# the slow corner against recovery checks of 2 to 6 ns.
set_max_fanout 20 [current_design]

# Reset
# rst_ni clears the clk and clk_tx synchronisers and nothing else. Its release can come at
# any time and is taken by the synchronisers on their own clock, so rst_ni is not timed. Each
# synchroniser's output is timed in its own domain to every register that it resets. The
# clk-domain reset also clears each FIFO's write-side synchroniser, which is not timed from clk.
set_false_path -from [get_ports rst_ni]

# Ports on clk
set clk_inputs [get_ports {psel_i penable_i pwrite_i paddr_i[*] pwdata_i[*] sb_i tx_data_i[*]}]
set clk_outputs [get_ports {prdata_o[*] pready_o pslverr_o sb_o gain_high_o[*] dcoc_fast_o[*]
  cal_en_o[*] trim_even_o[*] trim_odd_o[*] deskew_o[*] tx_ready_o rx_data_o[*] rx_valid_o link_up_o}]
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.25 * $clk_period}] $clk_inputs
set_input_delay {*}$outside -min 0.0 $clk_inputs
set_output_delay {*}$outside -max [expr {0.25 * $clk_period}] $clk_outputs
set_output_delay {*}$outside -min 0.0 $clk_outputs

# Serializer words on clk_tx
set outside [at_mean_arrival clk_tx]
set_output_delay {*}$outside -max [expr {0.25 * $fast_period}] [get_ports {tx_word_o[*]}]
set_output_delay {*}$outside -min 0.0 [get_ports {tx_word_o[*]}]

# Deserializer bytes, each against its own word_clk pin
# The deserializer changes q0..q7 in the middle of the word clock's period and the FIFO takes them on
# the rising edge. The lane bench (rows word_hold and word_setup, each bit loaded with 2 fF) finds
# them changing 2.15 ns (ff) to 2.39 ns (ss) after word_clk rises at the deserializer's pins. Its
# own bench, with a gate and 5 fF on each bit, gives at most 2.48 ns over six more corners (at ss,
# -40 C), and the latest delay covers that. The delays count from the port's edge, with no
# reference pin, so the word_clk tree's insertion delay counts against hold and for setup, as it
# does in the lane.
set word_change_min 2.15
set word_change_max 2.49
for {set lane 0} {$lane < $lanes} {incr lane} {
  set words {}
  for {set bit [expr {8 * $lane}]} {$bit < 8 * ($lane + 1)} {incr bit} {
    lappend words "rx_word_i\[$bit\]"
  }
  set_input_delay -clock word_clk_$lane -max $word_change_max [get_ports $words]
  set_input_delay -clock word_clk_$lane -min $word_change_min [get_ports $words]
}

# FIFO crossings between each word clock and clk
# No set_clock_groups here: OpenSTA drops a set_max_delay between asynchronous groups, and
# these bounds must hold. Synthesis merges the top Gray bit with the binary count, so the
# pointer bounds name the synchroniser's first stage rather than the Gray registers.
for {set lane 0} {$lane < $lanes} {incr lane} {
  set fifo "g_lane\[$lane\].u_rx_lane.u_fifo"
  set word_clock [get_clocks word_clk_$lane]

  # Gray pointers within one word_clk period, so a pointer moves by one code at most
  set_max_delay $fast_period -ignore_clock_latency \
    -from $word_clock -to [get_cells "$fifo.u_write_pointer.meta_q*"]
  set_max_delay $fast_period -ignore_clock_latency \
    -from [get_clocks clk] -to [get_cells "$fifo.u_read_pointer.meta_q*"]

  # An entry is read at least two clk edges after its pointer reaches the synchroniser, so its data gets one clk period
  set_max_delay $clk_period -ignore_clock_latency \
    -from [get_cells "$fifo.memory_q*"] -to [get_clocks clk]

  # Reset into the word clock domain, through the FIFO's own synchroniser
  # Its data input is tied high, so the clk-domain reset is the only path into it from clk.
  set_false_path -from [get_clocks clk] -to [get_cells "$fifo.u_write_reset.*"]

  set_false_path -hold -from $word_clock -to [get_clocks clk]
  set_false_path -hold -from [get_clocks clk] -to $word_clock
}
