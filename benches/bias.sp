pintherm bias start-up from a 10 us supply ramp

.include ../analog/pintherm_bias.spice
.include ../analog/pintherm_frontend.spice

* Gear integration: the trapezoidal rule rings by 2 % on the monitor current
* once the time step reaches its maximum.
.option method=gear

* Supply ramp through 10 ohm
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply VDD 10

Xbias VDD 0 VDD vddf vbp vbpc vbn vbnc vcm pintherm_bias

* Front end in DEM state 0
Xfront vddf 0 vbp vbpc VDD 0 0 0 e1 e2 pintherm_frontend

* OTA stand-in: twelve unit sinks on vbn/vbnc and the CMFB capacitors on vcm
Xota_sink  ota_s vbn  0     0 sky130_fd_pr__nfet_01v8_lvt w=24 l=4 nf=12 ad=6.96 as=6.96 pd=48.58 ps=48.58
Xota_casc  ota_d vbnc ota_s 0 sky130_fd_pr__nfet_01v8_lvt w=36 l=1 nf=12 ad=10.44 as=10.44 pd=72.58 ps=72.58
Rota_load  VDD ota_d 20k
Ccmfb vcm 0 200f

* Monitor: one unit sink, the current the OTA copies
Xmon_sink  mon_s vbn  0     0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmon_casc  mon_d vbnc mon_s 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Vmon VDD mon_d 0

.option klu
.control
set num_threads=1
* Run past 100 us and take the final value there: the last time step of a
* run can be tiny and disturb the mirror current by a percent.
tran 10n 102u 0 20n
* measure.py turns the monitor current into startup_us
wrdata bias_current.txt i(Vmon)
let iu = i(Vmon)
let t_final = 100e-6
let n = floor(mean(time lt t_final)*length(time) + 0.5)
let w = (t_final - time[n-1])/(time[n] - time[n-1])
let final = iu[n-1] + w*(iu[n] - iu[n-1])
let iu_ua = final*1e6
let vcm_v = v(vcm)[n]
let vddf_v = v(vddf)[n]
echo "iu_ua = $&iu_ua"
echo "vcm_v = $&vcm_v"
echo "vddf_v = $&vddf_v"
.endc
.end
