pintherm front end: eight-state dVBE at the top-plate sampling instant

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../analog/pintherm_bias.spice
.include ../analog/pintherm_frontend.spice
.include ../analog/pintherm_sampler.spice

* Timing: clk rises at 0.1 us + n us, falls 0.5 us later
.param period=1u clk_delay=0.1u edge=0.2n

* Supply
Vsupply supply 0 {vdd}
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

* First pass with this run's mismatch, second pass with mismatch scaled to zero (the same circuit, nominal).
* Their difference is the mismatch-induced shift of the averaged dVBE.
foreach factor 1 0
  if $factor = 1
    set tag = dvbe
  else
    set tag = nom
  end
  alterparam mismatch_factor = $factor
  reset
  save e1 e2 temp_c vddf xfront.s0 xfront.s1 xfront.s2 xfront.s3 xfront.cd0 xfront.cd1 xfront.cd2 xfront.cd3
  tran 1n 11.7u 0 5n

  let up = v(e2) - v(e1)
  let ve1 = v(e1)
  let ve2 = v(e2)
  let vsd0 = v(xfront.s0) - v(xfront.cd0)
  let vsd1 = v(xfront.s1) - v(xfront.cd1)
  let vsd2 = v(xfront.s2) - v(xfront.cd2)
  let vsd3 = v(xfront.s3) - v(xfront.cd3)
  let vsd_source = vecmin(v(vddf) - v(xfront.s0))
  let vsd_source = min(vsd_source, vecmin(v(vddf) - v(xfront.s1)))
  let vsd_source = min(vsd_source, vecmin(v(vddf) - v(xfront.s2)))
  let vsd_source = min(vsd_source, vecmin(v(vddf) - v(xfront.s3)))

  * sample at clk fall of cycles 4..11, which run p = 0..7
  let dvbe = vector(8)
  let vbe = vector(8)
  let vsd_min = 10
  let p = 0
  while p < 8
    let t_sample = 0.1e-6 + (p + 4)*1e-6 + 0.5e-6
    let n = floor(mean(time lt t_sample)*length(time) + 0.5)
    let w = (t_sample - time[n-1])/(time[n] - time[n-1])
    let up_s = up[n-1] + w*(up[n] - up[n-1])
    if p < 4
      let dvbe[p] = up_s
      let vbe[p] = ve1[n-1] + w*(ve1[n] - ve1[n-1])
    else
      let dvbe[p] = -up_s
      let vbe[p] = ve2[n-1] + w*(ve2[n] - ve2[n-1])
    end
    let vsd_min = min(vsd_min, vsd0[n-1] + w*(vsd0[n] - vsd0[n-1]))
    let vsd_min = min(vsd_min, vsd1[n-1] + w*(vsd1[n] - vsd1[n-1]))
    let vsd_min = min(vsd_min, vsd2[n-1] + w*(vsd2[n] - vsd2[n-1]))
    let vsd_min = min(vsd_min, vsd3[n-1] + w*(vsd3[n] - vsd3[n-1]))
    let p = p + 1
  end

  let s0 = 1000*dvbe[0]
  let s1 = 1000*dvbe[1]
  let s2 = 1000*dvbe[2]
  let s3 = 1000*dvbe[3]
  let s4 = 1000*dvbe[4]
  let s5 = 1000*dvbe[5]
  let s6 = 1000*dvbe[6]
  let s7 = 1000*dvbe[7]
  echo "{$tag}_s0_mv = $&s0"
  echo "{$tag}_s1_mv = $&s1"
  echo "{$tag}_s2_mv = $&s2"
  echo "{$tag}_s3_mv = $&s3"
  echo "{$tag}_s4_mv = $&s4"
  echo "{$tag}_s5_mv = $&s5"
  echo "{$tag}_s6_mv = $&s6"
  echo "{$tag}_s7_mv = $&s7"
end

* unit current, headroom and VBE of the nominal pass
let temp = temp_c[0]
echo "temp_c = $&temp"
let vbe_mv = 1000*mean(vbe)
echo "vbe_mv = $&vbe_mv"
let vsd_casc_min_mv = 1000*vsd_min
echo "vsd_casc_min_mv = $&vsd_casc_min_mv"
let vsd_src_min_mv = 1000*vsd_source
echo "vsd_src_min_mv = $&vsd_src_min_mv"

* The unit current comes from an operating point: in the transient the 0 V source's current read several
* microamperes off during phi1 while the emitters held their voltage, which no charge balance allows.
save i(vunit)
op
let iunit_ua = 1e6*i(vunit)/4
echo "iunit_ua = $&iunit_ua"
.endc
.end
