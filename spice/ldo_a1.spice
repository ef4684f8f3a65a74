* ldo_a1: high-gain two-stage Miller error amplifier with calibration switches
.subckt ldo_a1 VIN VSS EN CAL EQ VFB VREF VRS GATE CMP IB ITP ITN ITRK

* local controls
xinven EN VSS VSS VIN VIN enb sky130_fd_sc_hd__inv_1
xinvcal CAL VSS VSS VIN VIN calb sky130_fd_sc_hd__inv_1
xinveq EQ VSS VSS VIN VIN eqb sky130_fd_sc_hd__inv_1
xnorcon CAL enb VSS VSS VIN VIN con sky130_fd_sc_hd__nor2_1
xinvcon con VSS VSS VIN VIN conb sky130_fd_sc_hd__inv_1
xnordio calb eqb VSS VSS VIN VIN dio sky130_fd_sc_hd__nor2_1
xinvdio dio VSS VSS VIN VIN diob sky130_fd_sc_hd__inv_1
xnoreqs CAL eqb VSS VSS VIN VIN eqs sky130_fd_sc_hd__nor2_1
xinveqs eqs VSS VSS VIN VIN eqsb sky130_fd_sc_hd__inv_1

* bias mirror, 1 uA per unit, each unit its own instance so that each draws its own mismatch
* w/l = 2 keeps the tail's VDS,sat near 0.1 V at ss and -40 C
* The diode is eight units at 8 uA, so IB settles within 0.5 us of a wake
xmpb0 IB IB VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmpb1 IB IB VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmpb2 IB IB VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmpb3 IB IB VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmpb4 IB IB VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmpb5 IB IB VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmpb6 IB IB VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmpb7 IB IB VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmpoff IB EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* tail, 10 uA
xtail0 tail IB VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xtail1 tail IB VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xtail2 tail IB VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xtail3 tail IB VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xtail4 tail IB VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xtail5 tail IB VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xtail6 tail IB VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xtail7 tail IB VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xtail8 tail IB VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xtail9 tail IB VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6

* I6 floor, 8 uA
* The pass stage's replica diode adds about 0.3 % of the load current on GATE, so gm6 follows gm_p
xmi6_0 CMP IB VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmi6_1 CMP IB VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmi6_2 CMP IB VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmi6_3 CMP IB VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmi6_4 CMP IB VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmi6_5 CMP IB VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmi6_6 CMP IB VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmi6_7 CMP IB VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6

* sink limiter bias, 1 uA plus the pass stage's tracking current into ITRK
xmpl ITRK IB VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6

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

* mirror cascodes
* The first stage alone gave 39 dB, so the 80 mV shift of VGS6 between the trim (8 uA) and 10 mA
* (40 uA) left 1.35 mV at the input (a1_offset, tt_27C_1v80). Cascoding the mirror leaves the
* pair's own output resistance. A pfet cascode on the pair was tried and dropped, because ITP at
* 10 mA and the pair's source at ff and 105 C (0.91 V) leave no room for it.
* gate at VCN near 0.8 V, so the mirror keeps 0.15 to 0.22 V of VDS
xc3 ITN VCN a3 VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.6 ps=24.6
xc4 ITP VCN a4 VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.6 ps=24.6

* cascode bias
* VCN is a long nfet diode at 1 uA, VGS of a cascode plus about 0.2 V
xmcn VCN IB VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xdcn VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58

* mirror load, diode on the inverting side, 5 uA a side, VDS about 0.25 V
* lvt, like M6, keeps ITP near 0.5 V, so the pair keeps its VSD at ff and 105 C
* The trim DAC feeds ITP (the first-stage output) and ITN (the diode side), so a larger code
* raises ITP and lowers CMP
xm3a a3 ITN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=3 ad=1.74 as=1.74 pd=12.6 ps=12.6
xm3b a3 ITN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=3 ad=1.74 as=1.74 pd=12.6 ps=12.6
xm4a a4 ITN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=3 ad=1.74 as=1.74 pd=12.6 ps=12.6
xm4b a4 ITN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=3 ad=1.74 as=1.74 pd=12.6 ps=12.6

* first-stage equaliser, ITP to ITN while EQ is high out of calibration (the hold before bias good)
xeqn ITP eqs ITN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xeqp ITP eqsb ITN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* second stage diode-connected while CAL and EQ are both high, ITP = CMP near 0.53 V at tt
* ITP then rests where M6 carries I6 plus the trial's residual, whatever M6's match to the mirror.
* CMP still climbs from there to the latch threshold, about 8 mV of ITP at M6's gain of 98, so a
* small residual reads late (design notes). Minimum size, like the equaliser, for little charge on
* ITP at release.
xdn ITP dio CMP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdp ITP diob CMP VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* second stage, 8 uA at no load to about 40 uA at 10 mA
* lvt and w = 16 put its trip at the latch threshold 8.3 mV of ITP below ITN (tt, 8 uA of I6),
* and VGS6 moves about 0.1 V from the trim to 10 mA, which the cascoded first stage divides
xm6 CMP ITP s6 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6

* sink limiter, 30 times ITRK: 30 uA (about 3 I6) at no load, about 100 uA at 10 mA
* It follows the load through ITRK, so the limiter stays in triode under M6's steady current at
* every load and still caps the falling edge near 3 I6 once the load is light
xml s6 ITRK VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.6 ps=30.6
xmnl ITRK ITRK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58

* Miller capacitor
* Cc = 2.5 pF (35.4 um square) sets K_i = gm1 beta / Cc, and the ramp's error at the end of the
* falling edge, where gm_p is smallest, is about dI/dt / (gm_p K_i). 4 pF gave 77 mV of overshoot
* at tt and 2.5 pF 60 mV, with the phase margin at ss 10 mA and ff 1 mA unchanged within 1 deg
* (loadstep and loop, schematic). The bottom plate is on CMP, where M6 drives its 0.24 pF.
xcc mc CMP sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4

* nulling resistor, 3.9 kOhm of poly at tt in series with a wide switch
* The switch alone (nfet w=1 l=1) was the resistor at first: 13 kOhm at tt but 114 kOhm at
* ss_n40C_1v62, where its gate drive is 0.84 V, which put the loop's crossover at 20 MHz with -8 deg.
* A smaller Rz lowers A1's flat path, which crossed above the output pole at ss 10 mA (extracted
* core: 7.9 and 3.9 kOhm gave 43.3 and 45.7 deg there with 236 pF at VOUT and the larger replica).
xrz mc mz VSS sky130_fd_pr__res_high_po w=0.35 l=3
xsc mz calb ITP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Cc is shorted in calibration. A floating plate follows CMP's rail-to-rail swing below VSS
* and turns the open switch on, which leaks the last trial's charge into ITP.
xccn mc CAL CMP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xccp mc calb CMP VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output isolation, open in calibration and power-down
xson CMP con GATE VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6
xsop CMP conb GATE VIN sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6

* power-down clamps
xclx ITP enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcll ITRK enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* CMP rests at VIN, so closing the output switch at a wake turns the pass device off, not on
xclc CMP EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends ldo_a1
