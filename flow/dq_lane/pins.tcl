# The block's pins (the flow's PRE_IO_PLACEMENT_TCL, flow/dq_lane/config.mk): the ports to this DQ's analog slice
# (the serialiser's bits and clock, the deserialiser's bits and clock, the DAC and delay codes) and its mission words
# on the block's lower edge, which the top turns to the die's edge beside the macro (flow/run.py: the lower row as
# hardened, the upper row mirrored); every other port (the word clock and resets, the register bus, the training's
# controls and results, thr_adapt's decisions, reference and writes) on its upper edge, towards the band of the
# top's own cells. The pin placer orders them within each edge.
set slice {tx_d rx_q tx_ck1g75 rx_ck1g75 dac_code dly_code tx_word_in rx_word rx_word_valid}
set lower {}
set upper {}
foreach bt [[ord::get_db_block] getBTerms] {
  set n [$bt getName]
  if {[lsearch -exact {POWER GROUND} [$bt getSigType]] >= 0} { continue }
  regexp {^([^\[]+)} $n -> base
  if {[lsearch -exact $slice $base] >= 0} { lappend lower $n } else { lappend upper $n }
}
# 16 + 24 + 1 + 1 + 84 + 6 + 32 + 32 + 1 ports to the slice
if {[llength $lower] != 197} { error "the block has [llength $lower] ports to its slice, not 197" }
set_io_pin_constraint -region bottom:* -pin_names $lower
set_io_pin_constraint -region top:* -pin_names $upper
