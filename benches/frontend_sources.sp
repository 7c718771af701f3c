pintherm front end: each unit source's current and cascode V_SD in the eight DEM states

.include ../analog/pintherm_bias.spice
.include ../analog/pintherm_frontend.spice

Vsupply VDD 0 {vdd}

* one bias and front end held in each state p: steer[i] = swap xor (p mod 4 = i)
Xb0 VDD 0 VDD f0 bp0 bpc0 bn0 bnc0 cm0 pintherm_bias
Xf0 f0 0 bp0 bpc0 VDD 0 0 0 e1_0 e2_0 pintherm_frontend
Xb1 VDD 0 VDD f1 bp1 bpc1 bn1 bnc1 cm1 pintherm_bias
Xf1 f1 0 bp1 bpc1 0 VDD 0 0 e1_1 e2_1 pintherm_frontend
Xb2 VDD 0 VDD f2 bp2 bpc2 bn2 bnc2 cm2 pintherm_bias
Xf2 f2 0 bp2 bpc2 0 0 VDD 0 e1_2 e2_2 pintherm_frontend
Xb3 VDD 0 VDD f3 bp3 bpc3 bn3 bnc3 cm3 pintherm_bias
Xf3 f3 0 bp3 bpc3 0 0 0 VDD e1_3 e2_3 pintherm_frontend
Xb4 VDD 0 VDD f4 bp4 bpc4 bn4 bnc4 cm4 pintherm_bias
Xf4 f4 0 bp4 bpc4 0 VDD VDD VDD e1_4 e2_4 pintherm_frontend
Xb5 VDD 0 VDD f5 bp5 bpc5 bn5 bnc5 cm5 pintherm_bias
Xf5 f5 0 bp5 bpc5 VDD 0 VDD VDD e1_5 e2_5 pintherm_frontend
Xb6 VDD 0 VDD f6 bp6 bpc6 bn6 bnc6 cm6 pintherm_bias
Xf6 f6 0 bp6 bpc6 VDD VDD 0 VDD e1_6 e2_6 pintherm_frontend
Xb7 VDD 0 VDD f7 bp7 bpc7 bn7 bnc7 cm7 pintherm_bias
Xf7 f7 0 bp7 bpc7 VDD VDD VDD 0 e1_7 e2_7 pintherm_frontend

.option klu
.control
set num_threads=1
op

* the probes name schematic instances, so this deck runs on the schematic only
foreach source 0 1 2 3
  let low = 1
  let high = 0
  foreach state 0 1 2 3 4 5 6 7
    let current = abs(@m.xf{$state}.xu{$source}.msky130_fd_pr__pfet_01v8_lvt[id])
    let low = min(low, current)
    let high = max(high, current)
  end
  let low_ua = 1e6*low
  let high_ua = 1e6*high
  echo "isrc{$source}_min_ua = $&low_ua"
  echo "isrc{$source}_max_ua = $&high_ua"
end

let vsd_casc = 10
let vsd_src = 10
foreach state 0 1 2 3 4 5 6 7
  foreach source 0 1 2 3
    let vsd_casc = min(vsd_casc, v(xf{$state}.s{$source}) - v(xf{$state}.cd{$source}))
    let vsd_src = min(vsd_src, v(f{$state}) - v(xf{$state}.s{$source}))
  end
end
let vsd_casc_min_mv = 1000*vsd_casc
echo "vsd_casc_min_mv = $&vsd_casc_min_mv"
let vsd_src_min_mv = 1000*vsd_src
echo "vsd_src_min_mv = $&vsd_src_min_mv"

* supply slope of one source's current, without the drivers' leakage that the front end's supply pin carries
save all @m.xf0.xu0.msky130_fd_pr__pfet_01v8_lvt[id]
dc Vsupply 1.62 1.98 0.01
let source_current = abs(@m.xf0.xu0.msky130_fd_pr__pfet_01v8_lvt[id])
let isrc_slope_pct_per_v = 100*(source_current[36] - source_current[0])/(0.36*source_current[18])
echo "isrc_slope_pct_per_v = $&isrc_slope_pct_per_v"
.endc
.end
