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

* Each ac run solves the operating point again. Plain Newton with more iterations
* stays on the live solution at ss, -40 C, where gmin stepping wanders off.
* rshunt puts 1 Tohm from every node to ground: at ss, -40 C with low R and C the
* Newton matrix was near singular and the operating point failed; 1 Tohm is four
* decades above the OTA's output resistance, so it moves the gain by about 0.02 dB.
.option itl1=500 gminsteps=0 rshunt=1e12
* Gear only acts on the start-up transient, which the 1 kohm ties below make stiff.
.option method=gear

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

* Start-up ties
* A resistor across each 1 GH inductor. At 1e15 ohm it is five decades above the inductor's impedance at
* 1 Hz and leaves the ac runs alone; the start-up transient runs it at 1 kohm (see the control section).
Rfaa xsa.bot_a e1 1e15
Rfba xsa.bot_b 0 1e15
Rfia xsa.ip xpa 1e15
Rfna xsa.in xna 1e15
Rsta xoa.sbt_p vcm 1e15
Rsna xoa.sbt_n vcm 1e15
Rspa xoa.sbb_p vbn 1e15
Rsqa xoa.sbb_n vbn 1e15
Rcma xoa.cmfb cmda 1e15
Rdpb outnb xpb 1e15
Rdnb outpb xnb 1e15
Rbhb xsb.bot_hi e2 1e15
Rblb xsb.bot_lo e1 1e15
Rbab xsb.bot_a e1 1e15
Rbbb xsb.bot_b 0 1e15
Rstb xob.sbt_p vcm 1e15
Rsnb xob.sbt_n vcm 1e15
Rspb xob.sbb_p vbn 1e15
Rsqb xob.sbb_n vbn 1e15
Rcmb xob.cmfb cmdb 1e15

* Operating-point seeds
* The beta multiplier's zero-current state is also a DC solution, and so is a state where the bench's
* common-mode source pulls vbn below ground. The bench's own nets, the sampler nets it ties, and the OTAs'
* labelled nets are seeded from the end of the start-up transient. With only the bias and a few OTA nets,
* the operating point at ss, -40 C failed, converged or landed on a dead state depending on which leaves
* were extracted. Under uic the seeds are also the transient's initial conditions, so they stay at 0 V here.
.param set_vddf=0 set_vbp=0 set_vbpc=0 set_vbn=0 set_vbnc=0 set_vcm=0 set_outpa=0 set_outna=0 set_xpa=0
+ set_xna=0 set_inpa=0 set_inna=0 set_outpb=0 set_outnb=0 set_xpb=0 set_xnb=0 set_inpb=0 set_innb=0 set_da=0
+ set_dba=0 set_db=0 set_dbb=0
.nodeset v(vddf)={set_vddf} v(vbp)={set_vbp} v(vbpc)={set_vbpc} v(vbn)={set_vbn} v(vbnc)={set_vbnc}
+ v(vcm)={set_vcm} v(outpa)={set_outpa} v(outna)={set_outna} v(xpa)={set_xpa} v(xna)={set_xna}
+ v(inpa)={set_inpa} v(inna)={set_inna} v(outpb)={set_outpb} v(outnb)={set_outnb} v(xpb)={set_xpb}
+ v(xnb)={set_xnb} v(inpb)={set_inpb} v(innb)={set_innb} v(da)={set_da} v(dba)={set_dba} v(db)={set_db}
+ v(dbb)={set_dbb}
.param set_sa_ip=0 set_sa_in=0 set_sa_bot_a=0 set_sa_bot_b=0 set_sa_bot_hi=0 set_sa_bot_lo=0
.nodeset v(xsa.ip)={set_sa_ip} v(xsa.in)={set_sa_in} v(xsa.bot_a)={set_sa_bot_a} v(xsa.bot_b)={set_sa_bot_b}
+ v(xsa.bot_hi)={set_sa_bot_hi} v(xsa.bot_lo)={set_sa_bot_lo}
.param set_sb_ip=0 set_sb_in=0 set_sb_bot_a=0 set_sb_bot_b=0 set_sb_bot_hi=0 set_sb_bot_lo=0
.nodeset v(xsb.ip)={set_sb_ip} v(xsb.in)={set_sb_in} v(xsb.bot_a)={set_sb_bot_a} v(xsb.bot_b)={set_sb_bot_b}
+ v(xsb.bot_hi)={set_sb_bot_hi} v(xsb.bot_lo)={set_sb_bot_lo}
.param set_oa_vpb=0 set_oa_vpbc=0 set_oa_bpd=0 set_oa_bps=0 set_oa_bcs=0 set_oa_tm=0 set_oa_tail=0 set_oa_vtc=0
+ set_oa_tr=0 set_oa_trm=0 set_oa_tnd=0 set_oa_sp=0 set_oa_sn=0 set_oa_fp=0 set_oa_fn=0 set_oa_cmfb=0
+ set_oa_sbt_p=0 set_oa_sbt_n=0 set_oa_sbb_p=0 set_oa_sbb_n=0 set_oa_ca=0 set_oa_cam=0 set_oa_ra=0 set_oa_ram=0
+ set_oa_rb=0 set_oa_rbm=0 set_oa_rl=0 set_oa_vdl=0 set_oa_p1b=0 set_oa_p2b=0
.nodeset v(xoa.vpb)={set_oa_vpb} v(xoa.vpbc)={set_oa_vpbc} v(xoa.bpd)={set_oa_bpd} v(xoa.bps)={set_oa_bps}
+ v(xoa.bcs)={set_oa_bcs} v(xoa.tm)={set_oa_tm} v(xoa.tail)={set_oa_tail} v(xoa.vtc)={set_oa_vtc}
+ v(xoa.tr)={set_oa_tr} v(xoa.trm)={set_oa_trm} v(xoa.tnd)={set_oa_tnd} v(xoa.sp)={set_oa_sp}
+ v(xoa.sn)={set_oa_sn} v(xoa.fp)={set_oa_fp} v(xoa.fn)={set_oa_fn} v(xoa.cmfb)={set_oa_cmfb}
+ v(xoa.sbt_p)={set_oa_sbt_p} v(xoa.sbt_n)={set_oa_sbt_n} v(xoa.sbb_p)={set_oa_sbb_p}
+ v(xoa.sbb_n)={set_oa_sbb_n} v(xoa.ca)={set_oa_ca} v(xoa.cam)={set_oa_cam} v(xoa.ra)={set_oa_ra}
+ v(xoa.ram)={set_oa_ram} v(xoa.rb)={set_oa_rb} v(xoa.rbm)={set_oa_rbm} v(xoa.rl)={set_oa_rl}
+ v(xoa.vdl)={set_oa_vdl} v(xoa.p1b)={set_oa_p1b} v(xoa.p2b)={set_oa_p2b}
.param set_ob_vpb=0 set_ob_vpbc=0 set_ob_bpd=0 set_ob_bps=0 set_ob_bcs=0 set_ob_tm=0 set_ob_tail=0 set_ob_vtc=0
+ set_ob_tr=0 set_ob_trm=0 set_ob_tnd=0 set_ob_sp=0 set_ob_sn=0 set_ob_fp=0 set_ob_fn=0 set_ob_cmfb=0
+ set_ob_sbt_p=0 set_ob_sbt_n=0 set_ob_sbb_p=0 set_ob_sbb_n=0 set_ob_ca=0 set_ob_cam=0 set_ob_ra=0 set_ob_ram=0
+ set_ob_rb=0 set_ob_rbm=0 set_ob_rl=0 set_ob_vdl=0 set_ob_p1b=0 set_ob_p2b=0
.nodeset v(xob.vpb)={set_ob_vpb} v(xob.vpbc)={set_ob_vpbc} v(xob.bpd)={set_ob_bpd} v(xob.bps)={set_ob_bps}
+ v(xob.bcs)={set_ob_bcs} v(xob.tm)={set_ob_tm} v(xob.tail)={set_ob_tail} v(xob.vtc)={set_ob_vtc}
+ v(xob.tr)={set_ob_tr} v(xob.trm)={set_ob_trm} v(xob.tnd)={set_ob_tnd} v(xob.sp)={set_ob_sp}
+ v(xob.sn)={set_ob_sn} v(xob.fp)={set_ob_fp} v(xob.fn)={set_ob_fn} v(xob.cmfb)={set_ob_cmfb}
+ v(xob.sbt_p)={set_ob_sbt_p} v(xob.sbt_n)={set_ob_sbt_n} v(xob.sbb_p)={set_ob_sbb_p}
+ v(xob.sbb_n)={set_ob_sbb_n} v(xob.ca)={set_ob_ca} v(xob.cam)={set_ob_cam} v(xob.ra)={set_ob_ra}
+ v(xob.ram)={set_ob_ram} v(xob.rb)={set_ob_rb} v(xob.rbm)={set_ob_rbm} v(xob.rl)={set_ob_rl}
+ v(xob.vdl)={set_ob_vdl} v(xob.p1b)={set_ob_p1b} v(xob.p2b)={set_ob_p2b}

.control
set num_threads=1

* Start-up transient to the operating point
* In 100 us the 1 GH inductors carry next to no current, so with them alone the common-mode feedback,
* copy B's DC feedback and the floating plates end the transient far from their DC values, and Newton
* from there failed or found a dead state at ss and fs, -40 C. The ties at 1 kohm hold those nodes to
* their DC values, so the transient ends on the operating point; reset puts them back to 1e15 ohm.
* Shorting the inductors instead (1 nH) did the same, but stalled the transient at sf, 125 C.
foreach tie rfaa rfba rfia rfna rsta rsna rspa rsqa rcma rdpb rdnb rbhb rblb rbab rbbb rstb rsnb rspb rsqb rcmb
  alter $tie 1k
end
tran 50n 100u 0 200n uic

* Seeds from the transient's end point
foreach node vddf vbp vbpc vbn vbnc vcm outpa outna xpa xna inpa inna outpb outnb xpb xnb inpb innb
+ da dba db dbb
  let settled = v($node)[length(time) - 1]
  alterparam set_$node = $&settled
end
foreach node ip in bot_a bot_b bot_hi bot_lo
  let settled = v(xsa.$node)[length(time) - 1]
  alterparam set_sa_$node = $&settled
  let settled = v(xsb.$node)[length(time) - 1]
  alterparam set_sb_$node = $&settled
end
foreach node vpb vpbc bpd bps bcs tm tail vtc tr trm tnd sp sn fp fn cmfb sbt_p sbt_n sbb_p sbb_n ca cam
+ ra ram rb rbm rl vdl p1b p2b
  let settled = v(xoa.$node)[length(time) - 1]
  alterparam set_oa_$node = $&settled
  let settled = v(xob.$node)[length(time) - 1]
  alterparam set_ob_$node = $&settled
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
