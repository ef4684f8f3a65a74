* ldo_trimdac: 5-bit binary current-steering trim DAC for A1
.subckt ldo_trimdac VIN VSS IB T0 T1 T2 T3 T4 HALF ITP ITN

* bit complements
xinv0 T0 VSS VSS VIN VIN t0b sky130_fd_sc_hd__inv_1
xinv1 T1 VSS VSS VIN VIN t1b sky130_fd_sc_hd__inv_1
xinv2 T2 VSS VSS VIN VIN t2b sky130_fd_sc_hd__inv_1
xinv3 T3 VSS VSS VIN VIN t3b sky130_fd_sc_hd__inv_1
xinv4 T4 VSS VSS VIN VIN t4b sky130_fd_sc_hd__inv_1
xinvh HALF VSS VSS VIN VIN halfb sky130_fd_sc_hd__inv_1

* reference diode of 48 units, so Iu = 21 nA
xmref IB IB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=4 m=48 ad=0.29 as=0.29 pd=2.58 ps=2.58

* unit sources, one instance per unit so that each draws its own mismatch
* bit 0
xu0_0 u0 IB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 1
xu1_0 u1 IB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu1_1 u1 IB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 2
xu2_0 u2 IB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu2_1 u2 IB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu2_2 u2 IB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu2_3 u2 IB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 3
xu3_0 u3 IB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu3_1 u3 IB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu3_2 u3 IB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu3_3 u3 IB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu3_4 u3 IB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu3_5 u3 IB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu3_6 u3 IB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu3_7 u3 IB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 4
xu4_0 u4 IB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_1 u4 IB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_2 u4 IB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_3 u4 IB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_4 u4 IB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_5 u4 IB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_6 u4 IB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_7 u4 IB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_8 u4 IB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_9 u4 IB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_10 u4 IB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_11 u4 IB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_12 u4 IB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_13 u4 IB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_14 u4 IB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_15 u4 IB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* half-LSB unit
xuh uh IB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* steering switches
* nfet switches keep the unit drains near 0.7 V, well inside the units' headroom
xsp0 u0 T0 ITP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsn0 u0 t0b ITN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsp1 u1 T1 ITP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsn1 u1 t1b ITN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsp2 u2 T2 ITP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsn2 u2 t2b ITN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsp3 u3 T3 ITP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsn3 u3 t3b ITN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsp4 u4 T4 ITP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsn4 u4 t4b ITN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* the half unit is dumped to VSS while HALF is low so that it never stops
xsph uh HALF ITP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsdh uh halfb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire load estimates
cw_ib IB VSS 10f
cw_u0 u0 VSS 1f
cw_u1 u1 VSS 2f
cw_u2 u2 VSS 3f
cw_u3 u3 VSS 4f
cw_u4 u4 VSS 5f
cw_uh uh VSS 1f
cw_t0b t0b VSS 1f
cw_t1b t1b VSS 1f
cw_t2b t2b VSS 1f
cw_t3b t3b VSS 1f
cw_t4b t4b VSS 1f
cw_halfb halfb VSS 1f
.ends ldo_trimdac
