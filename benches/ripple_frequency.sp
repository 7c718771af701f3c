pintherm supply ripple against frequency: coherent 100 mV square waves from 0.5 to 50 MHz on VDD

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../analog/pintherm_bias.spice
.include ../analog/pintherm_frontend.spice
.include ../analog/pintherm_sampler.spice

* Timing: clk rises at 0.1 us + n us, falls 0.5 us later
.param period=1u clk_delay=0.1u edge=0.2n

* Supply: 100 mV p-p square wave with 1 ns edges, kept inside 1.62..1.98 V; the frequency is set below
.param centre = {min(max(vdd, 1.67), 1.93)}
Vsupply supply_dc 0 {centre}
Vripple supply supply_dc pulse(-0.05 0.05 0 1n 1n 99n 200n)
Rsupply supply VDD 1

* Die temperature in degrees C, for kT/q
Btemp temp_c 0 v = temper

* Blocks
Xbias VDD 0 VDD vddf vbp vbpc vbn vbnc vcm pintherm_bias
Xfront vddf 0 vbp vbpc steer0 steer1 steer2 steer3 e1 e2 pintherm_frontend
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
save e1 e2

* no ripple first
foreach phase 0
    set tag = quiet
    alter @vripple[pulse] = [ 0 0 0 1n 1n 99n 200n ]
    tran 1n 11.7u 0 2n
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

* Each frequency divides or is a multiple of the 1 MHz clock, so every run meets the same ripple phase in the
* same state. Eight ripple phases a frequency, in eighths of its period.
foreach frequency 500k 1meg 2meg 5meg 10meg 20meg 50meg
  foreach phase 0 1 2 3 4 5 6 7
    set tag = f$frequency{}_phase$phase
    let ripple_period = 1/$frequency
    let width = ripple_period/2 - 1e-9
    let delay = $phase*ripple_period/8
    alter @vripple[pulse] = [ -0.05 0.05 $&delay 1n 1n $&width $&ripple_period ]
    tran 1n 11.7u 0 2n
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
end
.endc
.end
