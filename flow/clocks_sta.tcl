# The clocks' worst setup slack of a stage's database with no wires (flow/run.py runs it after the floorplan, one
# corner loaded at a time): the clocks' own path groups only, since the resets' recovery checks wait for the
# flow to build the reset's tree (placement's repair of high-fanout nets; before it, one cell drives every flop of
# a domain). Prints "ipam_sta clocks_setup_ps <slack>" (ps: a path's slack property is in the Liberty's unit of
# time, which the kit's Liberty sets to the ps). Environment:
# IPAM_STA_LIBS, IPAM_STA_ODB, IPAM_STA_SDC.
foreach lib $::env(IPAM_STA_LIBS) { read_liberty $lib }
read_db $::env(IPAM_STA_ODB)
read_sdc $::env(IPAM_STA_SDC)
set worst ""
foreach c [all_clocks] {
  foreach p [find_timing_paths -path_delay max -group_path_count 1 -path_group [get_name $c]] {
    set s [get_property $p slack]
    if {$worst eq "" || $s < $worst} { set worst $s }
  }
}
if {$worst eq ""} { error "no timed path of any clock" }
puts "ipam_sta clocks_setup_ps $worst"
