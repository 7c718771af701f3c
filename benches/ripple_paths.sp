pintherm supply ripple study: the shift with each coupling path made ideal in turn

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../analog/pintherm_bias.spice
.include ../analog/pintherm_sampler.spice

.param period=1u clk_delay=0.1u edge=0.2n

* Supply as in the ripple bench
.param centre = {min(max(vdd, 1.67), 1.93)}
Vsupply supply_dc 0 {centre}
Vripple supply supply_dc pulse(-0.05 0.05 0 1n 1n 99n 200n)
Rsupply supply VDD 1

Xbias VDD 0 VDD vddf vbp vbpc vbn vbnc vcm pintherm_bias

* Ripple-free copies
* Ideal sources at the operating-point levels of vddf, vbp and vbpc without ripple, which the deck
* measures first and passes in with alterparam.
.param level_f=1.6 level_p=0.8 level_c=0.6
Vquiet_f vddf_quiet 0 {level_f}
Vquiet_p vbp_quiet  0 {level_p}
Vquiet_c vbpc_quiet 0 {level_c}

* Path selection
* Each block pin is wired either to the real net or to its quiet copy. 1e12 ohm opens a wire.
.param units_real=1m units_ideal=1e12 kick_real=1m kick_ideal=1e12 gates_real=1m gates_ideal=1e12
Ru_f_real  vddf       unit_vddf {units_real}
Ru_f_ideal vddf_quiet unit_vddf {units_ideal}
Ru_p_real  vbp        unit_vbp  {units_real}
Ru_p_ideal vbp_quiet  unit_vbp  {units_ideal}
Ru_c_real  vbpc       unit_vbpc {units_real}
Ru_c_ideal vbpc_quiet unit_vbpc {units_ideal}
Rk_real    vddf       drv_vddf  {kick_real}
Rk_ideal   vddf_quiet drv_vddf  {kick_ideal}
Rg_real    vddf       smp_vddf  {gates_real}
Rg_ideal   vddf_quiet smp_vddf  {gates_ideal}

Xfront unit_vddf drv_vddf 0 unit_vbp unit_vbpc steer0 steer1 steer2 steer3 e1 e2 pintherm_frontend_split
Xsampler VDD 0 0 smp_vddf e1 e2 xp xn ground ground 0 0 p1da p1dx 0 p2a p2v VDD pintherm_sampler

Vground ground 0 0.6
Rxp xp ground 100
Rxn xn ground 100
Ccmfb vcm 0 200f

* DEM pointer and sampler phases as in the ripple bench
Vswap  swap_in  0 pulse({vdd} 0 {clk_delay+4*period} {edge} {edge} {4*period-edge} {8*period})
Vhot0  hot0_in  0 pulse(0 {vdd} {clk_delay+0*period} {edge} {edge} {period-edge} {4*period})
Vhot1  hot1_in  0 pulse(0 {vdd} {clk_delay+1*period} {edge} {edge} {period-edge} {4*period})
Vhot2  hot2_in  0 pulse(0 {vdd} {clk_delay+2*period} {edge} {edge} {period-edge} {4*period})
Vhot3  hot3_in  0 pulse(0 {vdd} {clk_delay+3*period} {edge} {edge} {period-edge} {4*period})
Xsteer0 hot0_in swap_in 0 0 VDD VDD steer0 sky130_fd_sc_hd__xor2_1
Xsteer1 hot1_in swap_in 0 0 VDD VDD steer1 sky130_fd_sc_hd__xor2_1
Xsteer2 hot2_in swap_in 0 0 VDD VDD steer2 sky130_fd_sc_hd__xor2_1
Xsteer3 hot3_in swap_in 0 0 VDD VDD steer3 sky130_fd_sc_hd__xor2_1
Vphi1d phi1d_in 0 pulse(0 {vdd} {clk_delay+12n} {edge} {edge} {period/2-9n} {period})
Vphi2d phi2d_in 0 pulse(0 {vdd} {clk_delay+period/2+12n} {edge} {edge} {period/2-9n} {period})
Xswap_buf swap_in 0 0 VDD VDD swap sky130_fd_sc_hd__buf_2
Xp1da swap phi1d_in 0 0 VDD VDD p1da sky130_fd_sc_hd__and2b_1
Xp1dx swap phi1d_in 0 0 VDD VDD p1dx sky130_fd_sc_hd__and2_1
Xp2a  phi2d_in 0 0 VDD VDD p2a sky130_fd_sc_hd__buf_2
Xp2v  0        0 0 VDD VDD p2v sky130_fd_sc_hd__buf_2

.option klu
.control
set num_threads=1
save e1 e2 vddf vbp vbpc

* quiet levels, all paths real
alter @vripple[pulse] = [ 0 0 0 1n 1n 99n 200n ]
op
let level_f = v(vddf)
let level_p = v(vbp)
let level_c = v(vbpc)
alterparam level_f = $&level_f
alterparam level_p = $&level_p
alterparam level_c = $&level_c
destroy all

* real, then each path ideal on its own, then all three
foreach code 0 1 2 3 4
  set variant = real
  alterparam units_real=1m
  alterparam units_ideal=1e12
  alterparam kick_real=1m
  alterparam kick_ideal=1e12
  alterparam gates_real=1m
  alterparam gates_ideal=1e12
  if $code = 1
    set variant = units
    alterparam units_real=1e12
    alterparam units_ideal=1m
  end
  if $code = 2
    set variant = kick
    alterparam kick_real=1e12
    alterparam kick_ideal=1m
  end
  if $code = 3
    set variant = gates
    alterparam gates_real=1e12
    alterparam gates_ideal=1m
  end
  if $code = 4
    set variant = none
    alterparam units_real=1e12
    alterparam units_ideal=1m
    alterparam kick_real=1e12
    alterparam kick_ideal=1m
    alterparam gates_real=1e12
    alterparam gates_ideal=1m
  end
  reset

  foreach phase -1 0 1 2 3 4 5 6 7
    if $phase < 0
      set tag = quiet
      alter @vripple[pulse] = [ 0 0 0 1n 1n 99n 200n ]
    else
      set tag = phase$phase
      let delay = $phase*25e-9
      alter @vripple[pulse] = [ -0.05 0.05 $&delay 1n 1n 99n 200n ]
    end
    tran 1n 11.7u 0 5n
    let up = v(e2) - v(e1)
    let supply = v(vddf)
    let dvbe = vector(8)
    let vddf_sampled = vector(8)
    let p = 0
    while p < 8
      let t_sample = 0.1e-6 + (p + 4)*1e-6 + 0.5e-6
      let n = floor(mean(time lt t_sample)*length(time) + 0.5)
      let w = (t_sample - time[n-1])/(time[n] - time[n-1])
      let up_s = up[n-1] + w*(up[n] - up[n-1])
      let vddf_sampled[p] = supply[n-1] + w*(supply[n] - supply[n-1])
      if p < 4
        let dvbe[p] = up_s
      else
        let dvbe[p] = -up_s
      end
      let p = p + 1
    end
    let dvbe_mv = 1000*mean(dvbe)
    let vddf_mv = 1000*mean(vddf_sampled)
    echo "dvbe_{$variant}_{$tag}_mv = $&dvbe_mv"
    echo "vddf_{$variant}_{$tag}_mv = $&vddf_mv"
    destroy all
  end
end
.endc
.end
