# Timing, area and power of the routed controller with one corner's Liberty loaded
foreach name {FLOW_CORNER FLOW_LIBERTY FLOW_RESULTS FLOW_SDC} {
  if { ![info exists ::env($name)] } {
    error "$name is not set"
  }
}
set results $::env(FLOW_RESULTS)

read_liberty $::env(FLOW_LIBERTY)
read_db $results/6_final.odb
read_spef $results/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)

puts "== corner $::env(FLOW_CORNER)"
puts "liberty [file tail $::env(FLOW_LIBERTY)]"

# Anything that these two print is a gap in the constraints or the parasitics.
puts "== check_setup"
check_setup -verbose
puts "== unannotated"
report_parasitic_annotation -report_unannotated
puts "== end"

puts "== slack"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_tns -digits 4

puts "== paths"
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3

puts "== cells"
report_cell_usage

# The host's inputs barely move during a conversion, while d changes in about every other cycle.
puts "== power"
set_power_activity -input -activity 0.001
set_power_activity -input_ports [get_ports d] -activity 0.5
report_power -digits 4

# Asleep, clk still runs but every other input stands, and the clock gate holds its output low.
# STA would otherwise carry the clock's own activity through the gate.
puts "== sleep power"
set_power_activity -input -activity 0
set_power_activity -pins [get_pins clock_gate/GCLK] -activity 0 -duty 0
report_power -digits 4

puts "== awake while asleep"
report_power -instances [get_cells {clock_gate pd_sync* start_sync* start_prev* osr_sync*}] -digits 4
