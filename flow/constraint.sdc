# pintherm_ctrl timing constraints, 1 MHz
# Read by the flow at every stage, again after the clock tree is built, and by flow/sta.tcl.
source /opt/signoff/sdc.tcl

set period 1000.0
set host_inputs [get_ports {pd start osr[*] cont rst_n}]
set front_end_outputs [get_ports {steer[*] swap int_rst force0 pwr}]
set host_outputs [get_ports {count[*] done drdy}]

# clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# 5 % on every cell and net, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port delays count from the mean clock arrival at the registers once the tree is built,
# and from the ideal clock edge before that.
set outside [at_mean_arrival clk]

# The host launches pd, start, osr, cont and rst_n from flops on its own clk rise, and we take no credit for
# its clock-to-output time. rst_n also releases d_fall, which is clocked at clk fall, so the host's 300 ns
# leave that half-period path 200 ns.
set_input_delay {*}$outside -max 300.0 $host_inputs
set_input_delay {*}$outside -min 0.0 $host_inputs

# The comparator strobes a few ns after clk rise and its SR latch holds d until the next strobe.
# d is captured at clk fall, so we ask for it 100 ns before that edge.
set_input_delay {*}$outside -max 400.0 [get_ports d]
set_input_delay {*}$outside -min 0.0 [get_ports d]

# steer and swap must settle before the phi1d switches close, and force0 before the comparator strobes.
# The clock generator times both a few ns after clk rise, so these outputs get 3 ns, and pwr with them.
set_output_delay {*}$outside -max [expr {$period - 3.0}] $front_end_outputs
set_output_delay {*}$outside -min 0.0 $front_end_outputs

# The host takes count, done and drdy at its next clk rise and keeps half a period for itself.
set_output_delay {*}$outside -max 500.0 $host_outputs
set_output_delay {*}$outside -min 0.0 $host_outputs
