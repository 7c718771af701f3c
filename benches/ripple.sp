pintherm supply ripple: shift of the eight-state dVBE with a 5 MHz square wave on VDD

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../analog/pintherm_bias.spice
.include ../analog/pintherm_frontend.spice
.include ../analog/pintherm_sampler.spice

* Timing: clk rises at 0.1 us + n us, falls 0.5 us later
.param period=1u clk_delay=0.1u edge=0.2n

* Supply: 100 mV p-p square wave at 5 MHz with 1 ns edges, kept inside 1.62..1.98 V
.param centre = {min(max(vdd, 1.67), 1.93)}
Vsupply supply_dc 0 {centre}
Vripple supply supply_dc pulse(-0.05 0.05 0 1n 1n 99n 200n)
Rsupply supply VDD 1

* Die temperature in degrees C, for kT/q
Btemp temp_c 0 v = temper

* Blocks
Xbias VDD 0 VDD vddf vbp vbpc vbn vbnc vcm pintherm_bias
* the front end's supply current, four unit currents and the drivers' leakage
Vunit vddf vddf_front 0
Xfront vddf_front 0 vbp vbpc steer0 steer1 steer2 steer3 e1 e2 pintherm_frontend
Xsampler VDD 0 0 vddf e1 e2 xp xn ground ground 0 0 p1da p1dx 0 p2a p2v VDD pintherm_sampler

* OTA virtual ground: the top plates sit at 0.6 V through 100 ohm, and so do the outputs
* with Cint held in reset, so the sampler loads only the emitters
Vground ground 0 0.6
Rxp xp ground 100
Rxn xn ground 100

* vcm load, the OTA's CMFB capacitors
Ccmfb vcm 0 200f

* Clock reference, used only for the sampling instants
Vclk clk 0 pulse(0 {vdd} {clk_delay} {edge} {edge} {period/2-edge} {period})

* DEM pointer p = (n + 4) mod 8 in cycle n, so cycles 4..11 run p = 0..7.
* steer[i] = swap xor (p mod 4 = i), changing at clk rise.
Vswap  swap_in  0 pulse({vdd} 0 {clk_delay+4*period} {edge} {edge} {4*period-edge} {8*period})
Vhot0  hot0_in  0 pulse(0 {vdd} {clk_delay+0*period} {edge} {edge} {period-edge} {4*period})
Vhot1  hot1_in  0 pulse(0 {vdd} {clk_delay+1*period} {edge} {edge} {period-edge} {4*period})
Vhot2  hot2_in  0 pulse(0 {vdd} {clk_delay+2*period} {edge} {edge} {period-edge} {4*period})
Vhot3  hot3_in  0 pulse(0 {vdd} {clk_delay+3*period} {edge} {edge} {period-edge} {4*period})
Xsteer0 hot0_in swap_in 0 0 VDD VDD steer0 sky130_fd_sc_hd__xor2_1
Xsteer1 hot1_in swap_in 0 0 VDD VDD steer1 sky130_fd_sc_hd__xor2_1
Xsteer2 hot2_in swap_in 0 0 VDD VDD steer2 sky130_fd_sc_hd__xor2_1
Xsteer3 hot3_in swap_in 0 0 VDD VDD steer3 sky130_fd_sc_hd__xor2_1

* Sampler phases for d = 0
* phi1d closes 12 ns after clk rise and opens 3 ns after clk fall (phi1 opens
* at clk fall). phi2d closes 12 ns after clk fall and opens 3 ns after clk rise.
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
save e1 e2 temp_c i(vunit)

* no ripple first (phase -1), then the ripple phase in 25 ns steps over one period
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
  let dvbe = vector(8)
  let p = 0
  while p < 8
    let t_sample = 0.1e-6 + (p + 4)*1e-6 + 0.5e-6
    let n = floor(mean(time lt t_sample)*length(time) + 0.5)
    let w = (t_sample - time[n-1])/(time[n] - time[n-1])
    let up_s = up[n-1] + w*(up[n] - up[n-1])
    if p < 4
      let dvbe[p] = up_s
    else
      let dvbe[p] = -up_s
    end
    let p = p + 1
  end
  let dvbe_mv = 1000*mean(dvbe)
  echo "dvbe_{$tag}_mv = $&dvbe_mv"
  destroy all
end

* unit current against VDD, no ripple
alter @vripple[pulse] = [ 0 0 0 1n 1n 99n 200n ]
dc Vsupply 1.62 1.98 0.01
let iu = i(vunit)/4
let iu_mid = iu[18]
let islope_pct_per_v = 100*(iu[36] - iu[0])/(0.36*iu_mid)
echo "islope_pct_per_v = $&islope_pct_per_v"
.endc
.end
