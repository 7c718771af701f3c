* pintherm comparator: decisions on +-1 mV at a 0.6 V common mode, force0, kickback and current
.include ../analog/pintherm_comparator.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}
* inputs: vcm 0.6 V, +-1 mV, through the OTA output's impedance (10k, 100 fF)
Vcm cm 0 0.6
Bp sp 0 v = v(cm) + 0.5*v(diff)
Bn sn 0 v = v(cm) - 0.5*v(diff)
Vdiff diff 0 pwl(0 1m 2.2u 1m 2.21u -1m 3.2u -1m 3.21u 1m 4.2u 1m 4.21u -1m 5.2u -1m 5.21u 1m 7u 1m)
Rp sp inp 10k
Rn sn inn 10k
Cp inp 0 100f
Cn inn 0 100f
Vstb stb_src 0 pulse(0 {vdd} 0.5u 0.2n 0.2n 0.48u 1u)
Xbs stb_src 0 0 vdda vdda strobe sky130_fd_sc_hd__clkbuf_2
Vf f_src 0 pwl(0 0 1.49u 0 1.4902u {vdd} 2.49u {vdd} 2.4902u 0)
Xbf f_src 0 0 vdda vdda force0 sky130_fd_sc_hd__buf_2
X1 vdd 0 inp inn strobe force0 d db pintherm_comparator
* load: clock generator latch input and controller buffer
Cd d 0 5f
Cdb db 0 2f
.option reltol=1e-4
.tran 0.02n 6.4u
.control
set num_threads=1
save v(x1.xa) v(inp) v(inn) v(strobe) v(d) v(db) v(x1.xa) v(x1.xb) v(sp) v(sn) i(vdd) v(vdd)
run
meas tran vdd_run find v(vdd) at=0.1u
let half = vdd_run/2
* cycles: 1 +1mV, 2 +1mV with force0, 3 -1mV, 4 +1mV, 5 -1mV, 6 +1mV
let kickd = v(inp)-v(inn)-v(sp)+v(sn)
meas tran ts1 when v(strobe)=half rise=1
meas tran ts2 when v(strobe)=half rise=2
meas tran ts3 when v(strobe)=half rise=3
meas tran ts4 when v(strobe)=half rise=4
meas tran ts5 when v(strobe)=half rise=5
meas tran ts6 when v(strobe)=half rise=6
meas tran tb1 when v(x1.xb)=half rise=1
meas tran tb2 when v(x1.xb)=half rise=2
meas tran ta3 when v(x1.xa)=half rise=1
meas tran tb4 when v(x1.xb)=half rise=3
meas tran ta5 when v(x1.xa)=half rise=2
meas tran tb6 when v(x1.xb)=half rise=4
let t1 = (tb1-ts1)*1e9
let t2 = (tb2-ts2)*1e9
let t3 = (ta3-ts3)*1e9
let t4 = (tb4-ts4)*1e9
let t5 = (ta5-ts5)*1e9
let t6 = (tb6-ts6)*1e9
echo "decide_c1_ns = $&t1"
echo "decide_c2_ns = $&t2"
echo "decide_c3_ns = $&t3"
echo "decide_c4_ns = $&t4"
echo "decide_c5_ns = $&t5"
echo "decide_c6_ns = $&t6"
* the latch still decides in the forced cycle, so its decision counts too
let decide_ns = max(max(max(t1, t2), max(t3, t4)), max(t5, t6))
echo "decide_ns = $&decide_ns"
meas tran d1 find v(d) at=1.45u
meas tran d2 find v(d) at=2.45u
meas tran d3 find v(d) at=3.45u
meas tran d4 find v(d) at=4.45u
meas tran d5 find v(d) at=5.45u
meas tran d6 find v(d) at=6.2u
meas tran t_d1 when v(d)=half rise=1 td=3.4u
let tq = (t_d1-ts4)*1e9
echo "strobe_to_d_ns = $&tq"
let kick = v(inp)-v(sp)
meas tran kick_max max kick from=0.4u to=6u
meas tran kick_min min kick from=0.4u to=6u
let kick_mv = 1000*max(abs(kick_max),abs(kick_min))
echo "kickback_mv = $&kick_mv"
meas tran kd_max max kickd from=0.4u to=6u
meas tran kd_min min kickd from=0.4u to=6u
let kickd_mv = 1000*max(abs(kd_max),abs(kd_min))
echo "kickback_diff_mv = $&kickd_mv"
meas tran idd avg i(vdd) from=0.4u to=6.4u
let idd_ua = -idd*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
