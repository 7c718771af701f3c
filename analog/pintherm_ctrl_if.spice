* pintherm controller interface: RTL through d_cosim, kit buffers on every output

* The d_cosim model line is written by mk/rtl.mk with the absolute path of the controller image. A deck then runs
* from any folder, and signoff links that path into its run folder.
.include ../build/rtl/pintherm_ctrl_model.spice

.subckt pintherm_ctrl_if VDD VSS clk rst_n pd start osr0 osr1 cont d steer0 steer1 steer2 steer3 swap int_rst
+ force0 pwr count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11 count12
+ count13 done drdy

* input bridges
* One threshold at VDD/2 so that an input never reads unknown, which Icarus would take as an extra edge.
Ain [clk rst_n pd start osr1 osr0 cont d] [clk_l rst_n_l pd_l start_l osr1_l osr0_l cont_l d_l] pintherm_ctrl_in
.model pintherm_ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* controller
Actl [clk_l rst_n_l pd_l start_l osr1_l osr0_l cont_l d_l]
+ [steer3_l steer2_l steer1_l steer0_l swap_l int_rst_l force0_l pwr_l count13_l count12_l count11_l
+ count10_l count9_l count8_l count7_l count6_l count5_l count4_l count3_l count2_l count1_l count0_l done_l
+ drdy_l]
+ pintherm_ctrl_rtl

* output bridges into the kit buffers
Aout [steer3_l steer2_l steer1_l steer0_l swap_l int_rst_l force0_l pwr_l count13_l count12_l count11_l count10_l
+ count9_l count8_l count7_l count6_l count5_l count4_l count3_l count2_l count1_l count0_l done_l drdy_l]
+ [steer3_a steer2_a steer1_a steer0_a swap_a int_rst_a force0_a pwr_a count13_a count12_a count11_a
+ count10_a count9_a count8_a count7_a count6_a count5_a count4_a count3_a count2_a count1_a count0_a done_a
+ drdy_a]
+ pintherm_ctrl_out
.model pintherm_ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p

* output buffers
Xb_steer0 steer0_a VSS VSS VDD VDD steer0 sky130_fd_sc_hd__buf_2
Xb_steer1 steer1_a VSS VSS VDD VDD steer1 sky130_fd_sc_hd__buf_2
Xb_steer2 steer2_a VSS VSS VDD VDD steer2 sky130_fd_sc_hd__buf_2
Xb_steer3 steer3_a VSS VSS VDD VDD steer3 sky130_fd_sc_hd__buf_2
Xb_swap swap_a VSS VSS VDD VDD swap sky130_fd_sc_hd__buf_2
Xb_int_rst int_rst_a VSS VSS VDD VDD int_rst sky130_fd_sc_hd__buf_2
Xb_force0 force0_a VSS VSS VDD VDD force0 sky130_fd_sc_hd__buf_2
Xb_pwr pwr_a VSS VSS VDD VDD pwr sky130_fd_sc_hd__buf_2
Xb_count0 count0_a VSS VSS VDD VDD count0 sky130_fd_sc_hd__buf_2
Xb_count1 count1_a VSS VSS VDD VDD count1 sky130_fd_sc_hd__buf_2
Xb_count2 count2_a VSS VSS VDD VDD count2 sky130_fd_sc_hd__buf_2
Xb_count3 count3_a VSS VSS VDD VDD count3 sky130_fd_sc_hd__buf_2
Xb_count4 count4_a VSS VSS VDD VDD count4 sky130_fd_sc_hd__buf_2
Xb_count5 count5_a VSS VSS VDD VDD count5 sky130_fd_sc_hd__buf_2
Xb_count6 count6_a VSS VSS VDD VDD count6 sky130_fd_sc_hd__buf_2
Xb_count7 count7_a VSS VSS VDD VDD count7 sky130_fd_sc_hd__buf_2
Xb_count8 count8_a VSS VSS VDD VDD count8 sky130_fd_sc_hd__buf_2
Xb_count9 count9_a VSS VSS VDD VDD count9 sky130_fd_sc_hd__buf_2
Xb_count10 count10_a VSS VSS VDD VDD count10 sky130_fd_sc_hd__buf_2
Xb_count11 count11_a VSS VSS VDD VDD count11 sky130_fd_sc_hd__buf_2
Xb_count12 count12_a VSS VSS VDD VDD count12 sky130_fd_sc_hd__buf_2
Xb_count13 count13_a VSS VSS VDD VDD count13 sky130_fd_sc_hd__buf_2
Xb_done done_a VSS VSS VDD VDD done sky130_fd_sc_hd__buf_2
Xb_drdy drdy_a VSS VSS VDD VDD drdy sky130_fd_sc_hd__buf_2
.ends pintherm_ctrl_if

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
