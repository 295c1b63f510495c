# Timing constraints of one DQ's logic (rtl/dq_lane.sv), the block that the flow hardens once and places NDQ times
# under the top (flow/config.mk). Units: ps and fF (the ASAP7 Liberty's). The top's own constraints are
# synth/ipam_logic.sdc, the same file that make synth times.
# Clocks (docs/interfaces.md): clk, the 875 MHz word clock; tx_ck1g75 (tx_ser2to1's divided clock: the 16:8 stage
# changes d0..d15 after its falling edge) and rx_ck1g75 (rx_demux1to2's clock: q0..q23 sampled on its rising
# edge), both 1.75 GHz. The three are asynchronous to each other; every crossing is a 4-entry Gray-pointer FIFO or
# a two-flop synchroniser, bounded by one period of the faster clock, data path only, as in synth/ipam_logic.sdc.
# Port budgets: the word-clock inputs come from the top's flops and ports (the register bus, the sequencer,
# thr_adapt, the controller's words), the word-clock outputs go to the top's logic, flops and ports (thr_adapt's
# DQ select, the read select, the top's ports): each side's logic and wire outside the block gets 30 % of the word
# period, as the top's bus ports do in synth/ipam_logic.sdc (a budget from the ideal clock charges the clock tree's
# insertion delay, about 150 ps at SS, to the block);
# rx_q and tx_d carry the budgets of synth/ipam_logic.sdc (25 % of the 1.75 GHz period). rst_a is asynchronous
# (released in each 1.75 GHz domain by its own synchroniser inside the block).
# Derate: 5 % on every path, early and late.

set word_ps 1142.857
set half_ps 571.429

create_clock -name clk       -period $word_ps [get_ports clk]
create_clock -name tx_ck1g75 -period $half_ps [get_ports tx_ck1g75]
create_clock -name rx_ck1g75 -period $half_ps [get_ports rx_ck1g75]

foreach c {tx_ck1g75 rx_ck1g75} {
  set_max_delay $half_ps -from [get_clocks clk] -to [get_clocks $c] -ignore_clock_latency
  set_max_delay $half_ps -from [get_clocks $c] -to [get_clocks clk] -ignore_clock_latency
  set_false_path -hold -from [get_clocks clk] -to [get_clocks $c]
  set_false_path -hold -from [get_clocks $c] -to [get_clocks clk]
}

set word_in [list]
foreach p [all_inputs] {
  if {[lsearch -exact {clk tx_ck1g75 rx_ck1g75 rst_a} [get_name $p]] >= 0} { continue }
  if {[string match {rx_q*} [get_name $p]]} { continue }
  lappend word_in $p
}
set word_out [list]
foreach p [all_outputs] {
  if {[string match {tx_d*} [get_name $p]]} { continue }
  lappend word_out $p
}
set_input_delay  [expr {0.3 * $word_ps}] -clock clk $word_in
set_output_delay [expr {0.3 * $word_ps}] -clock clk $word_out
# the ports to thr_adapt (the word's decisions and valid, the reference and its lock) leave half of the word period
# outside: thr_adapt's first stage (the NDQ:1 choice of the DQ and the votes) and the wire across the band take more
# than 30 % (the top's setup slack after global routing -8.2 ps, the decisions 552 ps after the macro's clock pin;
# +33.4 ps with this budget)
set_output_delay [expr {0.5 * $word_ps}] -clock clk [get_ports {raw* exp_bits* locked}]
set_input_delay  [expr {0.25 * $half_ps}] -clock rx_ck1g75 [get_ports rx_q*]
set_output_delay [expr {0.25 * $half_ps}] -clock tx_ck1g75 -clock_fall [get_ports tx_d*]
set_false_path -from [get_ports rst_a]

set_load 1.0 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
