# Timing repair after the clock tree, with the port delays counted from the tree's mean arrival
set ::clock_tree_built 1
read_sdc $::env(PINTHERM_SDC)

estimate_parasitics -placement
repair_timing_helper

set result [catch { detailed_placement } message]
if { $result != 0 } {
  error "Detailed placement after timing repair failed: $message"
}
check_placement -verbose
