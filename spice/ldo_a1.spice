* ldo_a1: high-gain two-stage Miller error amplifier with calibration switches
.subckt ldo_a1 VIN VSS EN CAL EQ VFB VREF VRS GATE CMP IB ITP ITN

* local controls
xinven EN VSS VSS VIN VIN enb sky130_fd_sc_hd__inv_1
xinvcal CAL VSS VSS VIN VIN calb sky130_fd_sc_hd__inv_1
xinveq EQ VSS VSS VIN VIN eqb sky130_fd_sc_hd__inv_1
xnorcon CAL enb VSS VSS VIN VIN con sky130_fd_sc_hd__nor2_1
xinvcon con VSS VSS VIN VIN conb sky130_fd_sc_hd__inv_1

* bias mirror, 1 uA per unit
* w/l = 2 keeps the tail's VDS,sat near 0.1 V at ss and -40 C
* The diode is eight units at 8 uA, so IB settles within 0.5 us of a wake
xmpb IB IB VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=4 m=8 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmpoff IB EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtail tail IB VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=4 m=10 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmi6 CMP IB VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=4 m=15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmpl nl IB VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6

* input selection, VFB in normal operation and VREF in calibration
xsfn VFB calb inp VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsfp VFB CAL inp VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrn VREF CAL inp VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrp VREF calb inp VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, four units a side for a common-centroid layout
* 320 um2 a side gives 0.86 mV of offset sigma from the pair alone
* lvt at w/l = 11 keeps the source near 1.3 V at ss and -40 C, so the tail stays saturated at 1.62 V
xm1a ITP inp tail tail sky130_fd_pr__pfet_01v8_lvt w=30 l=2.67 ad=8.7 as=8.7 pd=60.6 ps=60.6
xm1b ITP inp tail tail sky130_fd_pr__pfet_01v8_lvt w=30 l=2.67 ad=8.7 as=8.7 pd=60.6 ps=60.6
xm1c ITP inp tail tail sky130_fd_pr__pfet_01v8_lvt w=30 l=2.67 ad=8.7 as=8.7 pd=60.6 ps=60.6
xm1d ITP inp tail tail sky130_fd_pr__pfet_01v8_lvt w=30 l=2.67 ad=8.7 as=8.7 pd=60.6 ps=60.6
xm2a ITN VRS tail tail sky130_fd_pr__pfet_01v8_lvt w=30 l=2.67 ad=8.7 as=8.7 pd=60.6 ps=60.6
xm2b ITN VRS tail tail sky130_fd_pr__pfet_01v8_lvt w=30 l=2.67 ad=8.7 as=8.7 pd=60.6 ps=60.6
xm2c ITN VRS tail tail sky130_fd_pr__pfet_01v8_lvt w=30 l=2.67 ad=8.7 as=8.7 pd=60.6 ps=60.6
xm2d ITN VRS tail tail sky130_fd_pr__pfet_01v8_lvt w=30 l=2.67 ad=8.7 as=8.7 pd=60.6 ps=60.6

* mirror load, diode on the inverting side
* The trim DAC feeds ITP (the first-stage output) and ITN (the diode side), so a larger code
* raises ITP and lowers CMP
xm3a ITN ITN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.6 ps=12.6
xm3b ITN ITN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.6 ps=12.6
xm4a ITP ITN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.6 ps=12.6
xm4b ITP ITN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.6 ps=12.6

* first-stage equaliser
xeqn ITP EQ ITN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xeqp ITP eqb ITN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* second stage, I6 = 15 uA from xmi6
* M6 is sized so that its trip point sits at ITP = ITN with the limiter's drop, which the
* equaliser relies on
xm6 CMP ITP s6 VSS sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.3 as=9.3 pd=64.6 ps=64.6

* sink limiter, saturates near 3 I6 = 45 uA
xml s6 nl VSS VSS sky130_fd_pr__nfet_01v8 w=22.5 l=1 ad=6.5 as=6.5 pd=46 ps=46
xmnl nl nl VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58

* Miller capacitor and its switch, which is also the nulling resistor
* Cc = 20 pF (100 um square) and Rz of about 5 kOhm at typical
* 20 pF keeps the A1 path below the A2 path at the crossover (loop bench), since 2 pF crossed at 2 to 5 MHz
xcc CMP mc sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xsc mc calb ITP VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Cc is shorted in calibration. A floating plate follows CMP's rail-to-rail swing below VSS
* and turns the open switch on, which leaks the last trial's charge into ITP.
xccn mc CAL CMP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xccp mc calb CMP VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output isolation, open in calibration and power-down
xson CMP con GATE VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6
xsop CMP conb GATE VIN sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6

* power-down clamps
xclx ITP enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcll nl enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclc CMP enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire load estimates
cw_tail tail VSS 10f
cw_inp inp VSS 10f
cw_itp ITP VSS 5f
cw_itn ITN VSS 5f
cw_s6 s6 VSS 2f
cw_nl nl VSS 2f
cw_mc mc VSS 2f
cw_ib IB VSS 5f
cw_cmp CMP VSS 3f
cw_con con VSS 2f
cw_conb conb VSS 2f
cw_calb calb VSS 3f
cw_enb enb VSS 3f
cw_eqb eqb VSS 1f
.ends ldo_a1
