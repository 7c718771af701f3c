* pintherm_frontend: DEM PTAT generator, four steered unit sources and two PNP groups

.subckt pintherm_frontend vddf VSS vbp vbpc steer0 steer1 steer2 steer3 e1 e2

* Source 0
* Unit source W = 14 um (two fingers), L = 8 um lvt, cascode L = 4 um. The
* drain-current flicker corner is near 1 kHz at 2 uA, far below the 1 MHz DEM
* rate, and the low Vt keeps VSG under 0.95 V at ss, -40 C for the bias stack.
* The layout draws each of the two fingers (7 um) on its own, one in each half
* of the common-centroid row; LVS merges them into this device.
Xu0      s0     vbp     vddf   vddf   sky130_fd_pr__pfet_01v8_lvt w=14 l=8 nf=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xc0      cd0    vbpc    s0     vddf   sky130_fd_pr__pfet_01v8_lvt w=14 l=4 nf=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
* Steering pair in its own well tied to cd, so the gate drive is the full
* cascode drain voltage without body effect. Low Vt because that drive is only
* about 0.9 V at ss, -40 C.
Xs1_0    e1     g1_0    cd0    cd0    sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xs2_0    e2     g2_0    cd0    cd0    sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Cross-coupled NOR pair: a gate rises only after the other one has fallen,
* so the new path is made before the old one breaks.
Xib_n0   sb0    steer0  VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xib_p0   sb0    steer0  vddf   vddf   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg1_na0  g1_0   steer0  VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg1_nb0  g1_0   g2_0    VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg1_pa0  g1m0   steer0  vddf   vddf   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg1_pb0  g1_0   g2_0    g1m0   vddf   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg2_na0  g2_0   sb0     VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg2_nb0  g2_0   g1_0    VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg2_pa0  g2m0   sb0     vddf   vddf   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg2_pb0  g2_0   g1_0    g2m0   vddf   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Source 1
Xu1      s1     vbp     vddf   vddf   sky130_fd_pr__pfet_01v8_lvt w=14 l=8 nf=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xc1      cd1    vbpc    s1     vddf   sky130_fd_pr__pfet_01v8_lvt w=14 l=4 nf=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xs1_1    e1     g1_1    cd1    cd1    sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xs2_1    e2     g2_1    cd1    cd1    sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xib_n1   sb1    steer1  VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xib_p1   sb1    steer1  vddf   vddf   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg1_na1  g1_1   steer1  VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg1_nb1  g1_1   g2_1    VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg1_pa1  g1m1   steer1  vddf   vddf   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg1_pb1  g1_1   g2_1    g1m1   vddf   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg2_na1  g2_1   sb1     VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg2_nb1  g2_1   g1_1    VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg2_pa1  g2m1   sb1     vddf   vddf   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg2_pb1  g2_1   g1_1    g2m1   vddf   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Source 2
Xu2      s2     vbp     vddf   vddf   sky130_fd_pr__pfet_01v8_lvt w=14 l=8 nf=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xc2      cd2    vbpc    s2     vddf   sky130_fd_pr__pfet_01v8_lvt w=14 l=4 nf=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xs1_2    e1     g1_2    cd2    cd2    sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xs2_2    e2     g2_2    cd2    cd2    sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xib_n2   sb2    steer2  VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xib_p2   sb2    steer2  vddf   vddf   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg1_na2  g1_2   steer2  VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg1_nb2  g1_2   g2_2    VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg1_pa2  g1m2   steer2  vddf   vddf   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg1_pb2  g1_2   g2_2    g1m2   vddf   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg2_na2  g2_2   sb2     VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg2_nb2  g2_2   g1_2    VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg2_pa2  g2m2   sb2     vddf   vddf   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg2_pb2  g2_2   g1_2    g2m2   vddf   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Source 3
Xu3      s3     vbp     vddf   vddf   sky130_fd_pr__pfet_01v8_lvt w=14 l=8 nf=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xc3      cd3    vbpc    s3     vddf   sky130_fd_pr__pfet_01v8_lvt w=14 l=4 nf=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xs1_3    e1     g1_3    cd3    cd3    sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xs2_3    e2     g2_3    cd3    cd3    sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xib_n3   sb3    steer3  VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xib_p3   sb3    steer3  vddf   vddf   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg1_na3  g1_3   steer3  VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg1_nb3  g1_3   g2_3    VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg1_pa3  g1m3   steer3  vddf   vddf   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg1_pb3  g1_3   g2_3    g1m3   vddf   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg2_na3  g2_3   sb3     VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg2_nb3  g2_3   g1_3    VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg2_pa3  g2m3   sb3     vddf   vddf   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg2_pb3  g2_3   g1_3    g2m3   vddf   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* PNP groups, four separate units each
Xq1_0    VSS VSS e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
Xq1_1    VSS VSS e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
Xq1_2    VSS VSS e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
Xq1_3    VSS VSS e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
Xq2_0    VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
Xq2_1    VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
Xq2_2    VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
Xq2_3    VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40

.ends pintherm_frontend
