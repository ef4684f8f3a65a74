* ldo_a2: wideband class-AB error amplifier with a push-pull common-source output

.subckt ldo_a2 VIN VSS EN VP VN GATE IB

* enable
xinv EN VSS VSS VIN VIN enb sky130_fd_sc_hd__inv_1
* The diode is cut from IB while off, so the bias sink starves and draws nothing.
* The cut is a transmission gate because pb sits near 0.85 V at ss and -40 C, where
* neither device conducts well alone.
xswp pb enb IB VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswn pb EN IB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffpb pb EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoffd1 d1 EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoffd2 d2 EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoffn8 n8 enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* One footswitch under both follower sinks leaves the input devices no path while off.
xfoot foot EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bias diode and follower sources, 1:0.5
xmb0 pb pb VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpa ya pb VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpc yb pb VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Each input device shares its source with a flipped voltage follower on the other
* input, so its VGS is VGS(follower) + (VP - VN). All four sit in weak inversion, so
* the branch currents go as exp(+-Vd/nUT) and the stage is class AB.
xma ya VN sa VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmb sa ya foot VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1 d1 VP sa VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmc yb VP sb VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmd sb yb foot VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm2 d2 VN sb VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* The exponent alone lifts a branch only about 2.6x over rest at 50 mV. The diode's source resistor adds
* I R to the output devices' gate drive, so the mirror gain rises with the signal.
* I R tracks nUT because the bias current is set by a res_high_po of the same kind.

* source path
* One output unit a side holds A2's small-signal gm near 70 uS, so that its flat path
* keeps 60 degrees at 10 mA (loop bench). Fourteen units gave 900 uS and an oscillating loop.
xrs1 VIN d1s VIN sky130_fd_pr__res_high_po_0p35 l=40
xd1 d1 d1 d1s VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmop0 GATE d1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sink path
xd2 d2 d2 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm7 n8 d2 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs2 n8s VSS VSS sky130_fd_pr__res_high_po_0p35 l=20
xm8 n8 n8 n8s VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmon0 GATE n8 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire load estimates
cw_pb pb VSS 2f
cw_ya ya VSS 2f
cw_yb yb VSS 2f
cw_sa sa VSS 3f
cw_sb sb VSS 3f
cw_d1 d1 VSS 5f
cw_d1s d1s VSS 2f
cw_d2 d2 VSS 2f
cw_n8 n8 VSS 4f
cw_n8s n8s VSS 2f
cw_foot foot VSS 3f
cw_enb enb VSS 3f
.ends ldo_a2
