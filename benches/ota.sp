* pintherm_ota with its integrator load: DC gain, loop gains of the differential and common-mode loops
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../analog/pintherm_bias.spice
.include ../analog/pintherm_sampler.spice
.include ../analog/pintherm_comparator.spice
.include ../analog/pintherm_ota.spice

* Two copies of the OTA share one bias. Copy A sits in the offset-sampling
* configuration (p1: each input tied to the opposite output, Cint floating) and
* gives the gain, the differential loop and the common-mode loop. Copy B sits in
* the transfer configuration (p2: Cint from each input to the opposite output)
* and gives the GBW at the beta of about 0.16 that the integrator sets.

* Supplies and bias
* The pwl ramps only apply to the start-up transient below, and every
* operating point takes the dc values.
Vdd  vdd  0 dc {vdd} pwl(0 0 10u {vdd})
Vdda vdda 0 dc {vdd} pwl(0 0 10u {vdd})
Vddb vddb 0 dc {vdd} pwl(0 0 10u {vdd})
Xbias vdd 0 vdd vddf vbp vbpc vbn vbnc vcm pintherm_bias

* Start-up guess for the bias
* The beta multiplier's zero-current state is also a DC solution, and one fixed
* guess does not reach the live one at every corner. These defaults are replaced
* by the end point of the start-up transient before the first operating point.
.param set_vddf=1.75 set_vbp=0.8 set_vbpc=0.6 set_vbn=0.63 set_vbnc=0.8 set_vcm=0.6
.nodeset v(vddf)={set_vddf} v(vbp)={set_vbp} v(vbpc)={set_vbpc} v(vbn)={set_vbn} v(vbnc)={set_vbnc} v(vcm)={set_vcm}
* The OTAs' own inner nodes are seeded the same way. With the quiet cascode well, the tail capacitor and the
* gate capacitors to VDD, Newton no longer reached the live point from the bias guess alone at ss, -40 C on the
* extracted OTA, and ngspice's fallback returned a point with every supply at zero.
.param set_a_tail=1.2 set_a_vw=1.7 set_a_vpb=0.9 set_a_vpbc=0.6 set_a_sp=1.4 set_a_sn=1.4 set_a_fp=0.2 set_a_fn=0.2 set_a_cmfb=0.6
.param set_b_tail=1.2 set_b_vw=1.7 set_b_vpb=0.9 set_b_vpbc=0.6 set_b_sp=1.4 set_b_sn=1.4 set_b_fp=0.2 set_b_fn=0.2 set_b_cmfb=0.6
.nodeset v(xoa.tail)={set_a_tail} v(xoa.vw)={set_a_vw} v(xoa.vpb)={set_a_vpb} v(xoa.vpbc)={set_a_vpbc} v(xoa.sp)={set_a_sp} v(xoa.sn)={set_a_sn} v(xoa.fp)={set_a_fp} v(xoa.fn)={set_a_fn} v(xoa.cmfb)={set_a_cmfb}
.nodeset v(xob.tail)={set_b_tail} v(xob.vw)={set_b_vw} v(xob.vpb)={set_b_vpb} v(xob.vpbc)={set_b_vpbc} v(xob.sp)={set_b_sp} v(xob.sn)={set_b_sn} v(xob.fp)={set_b_fp} v(xob.fn)={set_b_fn} v(xob.cmfb)={set_b_cmfb}
* Each ac run solves the operating point again. Plain Newton with more iterations
* stays on the live solution at ss, -40 C, where gmin stepping wanders off.
* rshunt puts 1 Tohm from every node to ground: at ss, -40 C with low R and C the
* Newton matrix was near singular and the operating point failed; 1 Tohm is four
* decades above the OTA's output resistance, so it moves the gain by about 0.02 dB.
.option itl1=500 gminsteps=0 rshunt=1e12

* Emitters at their 27 C values through the PNP's own impedance
Ve1 e1s 0 0.66
Ve2 e2s 0 0.689
Re1 e1s e1 10k
Re2 e2s e2 10k
Vhi hi 0 dc {vdd} pwl(0 0 10u {vdd})
Vlo lo 0 0

* The sampler holds the integrator's switches and Cint. The loop is opened between the
* sampler's xp and the OTA's xp input (net inpa or inpb here, and the same for xn), so each
* copy takes the sampler and the OTA apart with the comparator on the outputs.
* Copy A, offset sampling
* dl = 0: the banks hang on the emitters, the heavier of the two p1 loads
Xsa vdd 0 0 vddf e1 e2 xpa xna outpa outna hi lo hi lo lo lo lo lo pintherm_sampler
Xca vdd 0 outna outpa 0 0 da dba pintherm_comparator
Cwa_outp outpa 0 5f
Cwa_outn outna 0 5f
Xoa vdda 0 inpa inna outpa outna vcm vbn vbnc hi hi pintherm_ota

* Nodes that float in this phase get their DC value through a huge inductor, which
* is open in AC. Left floating, they make the operating point ill-conditioned enough
* that it lands on a dead solution at ss, -40 C.
Lfaa xsa.bot_a e1 1e9
Lfba xsa.bot_b 0 1e9
Lfia xsa.ip xpa 1e9
Lfna xsa.in xna 1e9
Lsta xoa.sbt_p vcm 1e9
Lsna xoa.sbt_n vcm 1e9
Lspa xoa.sbb_p vbn 1e9
Lsqa xoa.sbb_n vbn 1e9

* differential loop: series voltage and shunt current injection at the OTA gates
Vdpa xpa inpa dc 0 ac 0
Vdna xna inna dc 0 ac 0
Idpa 0 xpa dc 0 ac 0
Idna 0 xna dc 0 ac 0

* Common-mode loop. With p1 and p2 both high every CMFB switch is open, and bank a
* is closed by the bench instead: its top plates tied to the outputs, its bottom
* plates to cmfb through the injection source. That opens the loop between the
* capacitors and the sink gates, exactly where the real switch sits; the switch's
* own few kohm against 55 fF is left out. The huge inductor gives cmfb the DC value
* the switched feedback settles to, v(vbn) + v(out cm) - v(vcm), and is open in AC.
Vtpa xoa.sat_p outpa 0
Vtna xoa.sat_n outna 0
Vbba xoa.sab_n xoa.sab_p 0
Vcma xoa.sab_p xoa.cmfb dc 0 ac 0
Icma 0 xoa.sab_p dc 0 ac 0
Lcma xoa.cmfb cmda 1e9
Ecma cmda 0 vol='v(vbn) + 0.5*(v(outpa) + v(outna)) - v(vcm)'

* Copy B, charge transfer
* The inductors hold the DC point that the switched circuit keeps from cycle to cycle.
Xsb vdd 0 0 vddf e1 e2 xpb xnb outpb outnb lo hi lo lo lo hi lo lo pintherm_sampler
Xcb vdd 0 outnb outpb 0 0 db dbb pintherm_comparator
Cwb_outp outpb 0 5f
Cwb_outn outnb 0 5f
Xob vddb 0 inpb innb outpb outnb vcm vbn vbnc hi hi pintherm_ota
Vdpb xpb inpb dc 0 ac 0
Vdnb xnb innb dc 0 ac 0
Idpb 0 xpb dc 0 ac 0
Idnb 0 xnb dc 0 ac 0
Ldpb outnb xpb 1e9
Ldnb outpb xnb 1e9
Lbhb xsb.bot_hi e2 1e9
Lblb xsb.bot_lo e1 1e9
Lbab xsb.bot_a e1 1e9
Lbbb xsb.bot_b 0 1e9
Lstb xob.sbt_p vcm 1e9
Lsnb xob.sbt_n vcm 1e9
Lspb xob.sbb_p vbn 1e9
Lsqb xob.sbb_n vbn 1e9
Vtpb xob.sat_p outpb 0
Vtnb xob.sat_n outnb 0
Vbbb xob.sab_n xob.sab_p 0
Vcmb xob.sab_p xob.cmfb dc 0 ac 0
Icmb 0 xob.sab_p dc 0 ac 0
Lcmb xob.cmfb cmdb 1e9
Ecmb cmdb 0 vol='v(vbn) + 0.5*(v(outpb) + v(outnb)) - v(vcm)'

.control
set num_threads=1

* Bias start-up from a supply ramp, whose end point seeds every operating point
tran 50n 100u 0 200n uic
foreach node vddf vbp vbpc vbn vbnc vcm
  let settled = v($node)[length(time) - 1]
  alterparam set_$node = $&settled
end
foreach node tail vw vpb vpbc sp sn fp fn cmfb
  let settled = v(xoa.$node)[length(time) - 1]
  alterparam set_a_$node = $&settled
  let settled = v(xob.$node)[length(time) - 1]
  alterparam set_b_$node = $&settled
end
reset
op

* Four AC runs: differential voltage, differential current, CM voltage, CM current.
* The circuit has dead DC solutions (the beta multiplier's zero state, and a state where the bench's
* common-mode source pulls vbn below ground). An operating point solved after an AC run starts from what
* that run left and can land on one of them, so every run starts from a fresh circuit, as the first op did.
reset
alter @vdpa[acmag]=0.5
alter @vdna[acmag]=-0.5
alter @vdpb[acmag]=0.5
alter @vdnb[acmag]=-0.5
ac dec 50 1 10g
reset
alter @idpa[acmag]=0.5
alter @idna[acmag]=-0.5
alter @idpb[acmag]=0.5
alter @idnb[acmag]=-0.5
ac dec 50 1 10g
reset
alter @vcma[acmag]=1
alter @vcmb[acmag]=1
ac dec 50 1 10g
reset
alter @icma[acmag]=1
alter @icmb[acmag]=1
ac dec 50 1 10g

* Middlebrook double injection: T = (Tv Ti - 1) / (Tv + Ti + 2)
let tv = -(ac1.v(xpa) - ac1.v(xna)) / (ac1.v(inpa) - ac1.v(inna))
let iy = ac2.i(vdpa) - ac2.i(vdna)
let ti = (1 - iy) / iy
let tdm = (tv*ti - 1) / (tv + ti + 2)
let tv = -(ac1.v(xpb) - ac1.v(xnb)) / (ac1.v(inpb) - ac1.v(innb))
let iy = ac2.i(vdpb) - ac2.i(vdnb)
let ti = (1 - iy) / iy
let tint = (tv*ti - 1) / (tv + ti + 2)
let tv = -ac3.v(xoa.sab_p) / ac3.v(xoa.cmfb)
let iy = ac4.i(vcma)
let ti = (1 - iy) / iy
let tcma = (tv*ti - 1) / (tv + ti + 2)
let tv = -ac3.v(xob.sab_p) / ac3.v(xob.cmfb)
let iy = ac4.i(vcmb)
let ti = (1 - iy) / iy
let tcmb = (tv*ti - 1) / (tv + ti + 2)
let again = (ac1.v(outpa) - ac1.v(outna)) / (ac1.v(inpa) - ac1.v(inna))
let agbw = (ac1.v(outpb) - ac1.v(outnb)) / (ac1.v(inpb) - ac1.v(innb))

* Crossover and phase margin of each loop, phase taken relative to its value at 10 kHz
let freq = real(ac4.frequency)
let npts = length(freq)
let lg = vector(5)
let ph = vector(5)
let fc = vector(5)
let pm = vector(5)
let k = 0
foreach loop tdm tint tcma tcmb agbw
  let mag = db($loop)
  let phs = 180/pi*cph($loop)
  let i0 = 0
  while freq[i0] lt 1e4
    let i0 = i0 + 1
  end
  let ref = 360*floor((phs[i0] + 180)/360)
  let phs = phs - ref
  let i = i0
  let found = 0
  while (i lt npts - 1) and (found eq 0)
    if (mag[i] ge 0) and (mag[i+1] lt 0)
      let found = 1
    else
      let i = i + 1
    end
  end
  if found eq 0
    echo "no crossover for $loop"
    quit 1
  end
  let x = mag[i]/(mag[i] - mag[i+1])
  let fc[k] = freq[i]*(freq[i+1]/freq[i])^x
  let pm[k] = 180 + phs[i] + x*(phs[i+1] - phs[i])
  let k = k + 1
end

* loop gain of the differential loop, for the datasheet's curve
let loop_db = db(tdm)
let loop_deg = 180/pi*cph(tdm)
wrdata ota_loop.txt loop_db loop_deg

let gain_db = db(again[0])
let pm_dm_deg = pm[0]
let pm_int_deg = pm[1]
let pm_cm_deg = min(pm[2], pm[3])
let pm_deg = min(pm_dm_deg, pm_cm_deg)
let gbw_mhz = fc[4]/1e6
let fc_dm_mhz = fc[0]/1e6
let fc_cm_mhz = max(fc[2], fc[3])/1e6
let iq_ua = -1e6*op1.i(vdda)
let vocm_v = 0.5*(op1.v(outpa) + op1.v(outna))
echo "gain_db = $&gain_db"
echo "pm_deg = $&pm_deg"
echo "pm_dm_deg = $&pm_dm_deg"
echo "pm_cm_deg = $&pm_cm_deg"
echo "pm_int_deg = $&pm_int_deg"
echo "gbw_mhz = $&gbw_mhz"
echo "fc_dm_mhz = $&fc_dm_mhz"
echo "fc_cm_mhz = $&fc_cm_mhz"
echo "iq_ua = $&iq_ua"
echo "vocm_v = $&vocm_v"
.endc
.end
