# The routed logic's timing at one corner (flow/run.py runs it once a corner and a level, one corner loaded at a
# time): the final database and its extracted parasitics (6_final.odb, 6_final.spef from the flow's own
# extraction), the corner's Liberty (the kit's cells and, for the top, the block's view at that corner), the
# constraints that the flow wrote at its end (6_final.sdc: the same clocks, budgets and 5 % derate), clocks
# propagated through the built tree. It prints, for flow/run.py to read:
#   ipam_sta setup_ps <worst setup slack>     ipam_sta hold_ps <worst hold slack>
#   ipam_sta cells <module> <count>           every placed cell that is not a filler, tap or decap, by the first
#                                             level of its hierarchical name (top: the cells at the top's own level)
# and the three worst setup and hold paths. Environment: IPAM_STA_LIBS (the Liberty files), IPAM_STA_ODB,
# IPAM_STA_SPEF, IPAM_STA_SDC.
foreach lib $::env(IPAM_STA_LIBS) { read_liberty $lib }
read_db $::env(IPAM_STA_ODB)
read_sdc $::env(IPAM_STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(IPAM_STA_SPEF)

# OpenSTA's own unit of time is the second, whatever the Liberty's
puts "ipam_sta setup_ps [expr {[sta::worst_slack_cmd max] * 1e12}]"
puts "ipam_sta hold_ps [expr {[sta::worst_slack_cmd min] * 1e12}]"
report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 2
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 2

set counts [dict create]
foreach inst [[ord::get_db_block] getInsts] {
  set m [$inst getMaster]
  if {[$m isFiller] || [$m isEndCap] || [string match TAPCELL* [$m getName]] || [string match DECAP* [$m getName]]} {
    continue
  }
  set name [$inst getName]
  set parts [split $name /]
  set mod [expr {[llength $parts] > 1 ? [lindex $parts 0] : "top"}]
  dict incr counts $mod
}
dict for {mod n} $counts { puts "ipam_sta cells $mod $n" }
