* ldo_a2: wideband class-AB error amplifier with a push-pull common-source output

.subckt ldo_a2 VIN VSS EN VP VN GATE IB

* enable
xinv EN VSS VSS VIN VIN enb sky130_fd_sc_hd__inv_1
* The diode is cut from IB while off, so the bias sink starves and draws nothing.
* The cut is a transmission gate because pb sits near 0.7 V at ss and -40 C, where
* neither device conducts well alone.
xswp pb enb IB VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswn pb EN IB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffpb pb EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoffcp cp EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoffd1 d1 EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoffd2 d2 EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoffcn cn enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoffn8 n8 enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bias diode and sources, 1 uA a unit
* Long units keep the sources in strong inversion, since their mismatch goes straight
* into the offset current. At tt pb sits at 0.94 V and each unit carries 1.05 uA.
xmb0 pb pb VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpa1 ya pb VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpa2 ya pb VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpc1 yb pb VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpc2 yb pb VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpn cn pb VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode biases
* Both diodes are long, so the cascoded mirrors keep 0.4 V (pmos) and 0.26 V (nmos)
* across their main devices at rest and still follow at the peak.
* cp 0.74 V, cn 1.00 V, 1.05 uA each at tt
xmcn cn cn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmcs cp cn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmcp cp cp VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* class-AB input cell
* Each input device shares its source with a flipped voltage follower on the other
* input, so its VGS is VGS(follower) + (VP - VN). The input units copy the density of
* the constant-gm core's nfet (w=2 l=1 at 1 uA), so gm tracks 1/R of that core.
* gm = 2 (4 / 1.13) gm_in with gm_in = 44 uS for a two-unit device at 2.3 uA, 311 uS at tt.
* sa 0.48 V, ya and yb 0.71 V, d1 and d2 1.30 V, followers 4.4 uA at tt
xma1 ya VN sa VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma2 ya VN sa VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1a d1 VP sa VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1b d1 VP sa VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb sa ya fa VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc1 yb VP sb VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc2 yb VP sb VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2a d2 VN sb VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2b d2 VN sb VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd sb yb fc VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* follower current limits
* Each follower sink is capped by a source on cn, which bounds an input device's
* current and so the output's peak. At rest they sit in triode (6 mV) and switch A2
* off with cn. Short devices keep cn light, so A2 settles within 0.3 us of EN at ss.
xla fa cn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlc fc cn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* source path
* The diodes are 1.13 times an output unit, so one unit adds 77 uS at tt. The gm can be
* set from about 150 to 450 uS by repeating two to six output units below, at 2.2 uA of
* idle current each. The node d1 carries the diode and every output gate, so the band
* (176 MHz at tt with four units) falls as units are added.
* 2.33 uA, d1m 1.39 V at tt
xd1 d1m d1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2.26 l=0.5 ad=0.655 as=0.655 pd=5.1 ps=5.1
xd1c d1 cp d1m VIN sky130_fd_pr__pfet_01v8_lvt w=2.26 l=0.5 ad=0.655 as=0.655 pd=5.1 ps=5.1

* sink path
* m7 2.41 uA, n8 0.69 V, n8m 0.26 V at tt
xd2 d2m d2 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2.26 l=0.5 ad=0.655 as=0.655 pd=5.1 ps=5.1
xd2c d2 cp d2m VIN sky130_fd_pr__pfet_01v8_lvt w=2.26 l=0.5 ad=0.655 as=0.655 pd=5.1 ps=5.1
xm7 m7m d2 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2.26 l=0.5 ad=0.655 as=0.655 pd=5.1 ps=5.1
xm7c n8 cp m7m VIN sky130_fd_pr__pfet_01v8_lvt w=2.26 l=0.5 ad=0.655 as=0.655 pd=5.1 ps=5.1
xm8 n8m n8 VSS VSS sky130_fd_pr__nfet_01v8 w=1.62 l=0.5 ad=0.47 as=0.47 pd=3.82 ps=3.82
xm8c n8 cn n8m VSS sky130_fd_pr__nfet_01v8 w=1.62 l=0.5 ad=0.47 as=0.47 pd=3.82 ps=3.82

* output units, one pmos and one nmos with their cascodes each
* Without the nmos cascodes both inputs near VIN put each input device at its limiter's current and
* the nmos units took more of it than the cascoded pmos units: 38 uA of sink at 1.7 V and 136 uA at
* 1.9 V (ff_105C_1v98), more than A1's I6, so VOUT = VIN held. Cascoded, the sink stays near 1 uA.
* 2.21 uA a unit at tt, opm 1.33 V
xop1 opm d1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xopc1 GATE cp opm VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xon1 onm1 n8 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xonc1 GATE cn onm1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

xop2 opm d1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xopc2 GATE cp opm VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xon2 onm2 n8 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xonc2 GATE cn onm2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

xop3 opm d1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xopc3 GATE cp opm VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xon3 onm3 n8 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xonc3 GATE cn onm3 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends ldo_a2
