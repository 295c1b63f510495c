# Timing constraints of the slice's logic (rtl/, top ipam_logic, NDQ DQs). Units: ps and fF (the ASAP7 Liberty's).
# Clocks (docs/interfaces.md): clk, the 875 MHz word clock; per DQ d, tx_ck1g75[d] (tx_ser2to1's divided clock, the
# 16:8 stage changes d0..d15 after its falling edge) and rx_ck1g75[d] (rx_demux1to2's clock, q0..q23 sampled on its
# rising edge), both 1.75 GHz. The three kinds of clock are asynchronous to each other: every crossing is a 4-entry
# Gray-pointer FIFO or a two-flop synchroniser (rtl/sync2.sv), whose paths are bounded below by one period of the
# faster clock (an entry is written at most half a word after its pointer moves, and read no sooner than two
# periods of the reading clock after the move: the pointer's two-flop synchroniser).
# Derate: 5 % on every path, early and late (set here, so that synthesis's timing and the flow's read the same).
# Port budgets: the register bus and the mission words come from and go to the controller's own flops on clk, with
# 30 % of the period each side for its logic and wires; rx_q arrives from rx_demux1to2 25 % of the 1.75 GHz period
# after its clock (its clock-to-q and wire), tx_d must reach tx_ser2to1 25 % before the falling edge after the one
# that launched it; zq_out (the comparator, asynchronous) and rst (asynchronous, synchronised in each domain) have
# no timing of their own.

set ndq       [expr {[info exists ::env(IPAM_NDQ)] ? $::env(IPAM_NDQ) : 8}]
set word_ps   1142.857
set half_ps   571.429

create_clock -name clk -period $word_ps [get_ports clk]
# a DQ's bit of a port ([d], or the port itself where the logic has one DQ and the netlist a scalar; OpenSTA
# 3.1 fails on a pattern with an index on a scalar port, so the count decides)
proc dq_port {name d ndq} {
  if {$ndq == 1} { return [get_ports $name] }
  return [get_ports "$name\[$d\]"]
}
for {set d 0} {$d < $ndq} {incr d} {
  create_clock -name tx_ck1g75_$d -period $half_ps [dq_port tx_ck1g75 $d $ndq]
  create_clock -name rx_ck1g75_$d -period $half_ps [dq_port rx_ck1g75 $d $ndq]
}

# the crossings' bound: one period of the 1.75 GHz clock, data path only (no hold check across: the receiving
# side's synchroniser or its pointer's lag covers it)
for {set d 0} {$d < $ndq} {incr d} {
  foreach c [list tx_ck1g75_$d rx_ck1g75_$d] {
    set_max_delay $half_ps -from [get_clocks clk] -to [get_clocks $c] -ignore_clock_latency
    set_max_delay $half_ps -from [get_clocks $c] -to [get_clocks clk] -ignore_clock_latency
    set_false_path -hold -from [get_clocks clk] -to [get_clocks $c]
    set_false_path -hold -from [get_clocks $c] -to [get_clocks clk]
  }
}

# the ports of a list of names (a bus by its name stands for its bits)
proc ports_of {names} {
  set out [list]
  foreach n $names { set out [concat $out [get_ports $n]] }
  return $out
}
set bus_in  [ports_of {addr wdata we tx_word}]
set bus_out [ports_of {rdata rx_word rx_word_valid zq_code zq_on zq_term_en zq_term_trim zq_rsel zq_clk drv_code
                       term_trim dac_code trim_code ctle_cal dly_code train_status}]
set_input_delay  [expr {0.3 * $word_ps}] -clock clk $bus_in
set_output_delay [expr {0.3 * $word_ps}] -clock clk $bus_out
for {set d 0} {$d < $ndq} {incr d} {
  set lo [expr {24 * $d}]
  set rxp [list]
  for {set i 0} {$i < 24} {incr i} { lappend rxp "rx_q\[[expr {$lo + $i}]\]" }
  set_input_delay [expr {0.25 * $half_ps}] -clock rx_ck1g75_$d [get_ports $rxp]
  set txp [list]
  for {set i 0} {$i < 16} {incr i} { lappend txp "tx_d\[[expr {16 * $d + $i}]\]" }
  set_output_delay [expr {0.25 * $half_ps}] -clock tx_ck1g75_$d -clock_fall [get_ports $txp]
}
set_false_path -from [get_ports {rst zq_out}]

set_load 1.0 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
