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

* input pair, four units a side for a common-centroid layout, 4.8 uA a side at tt
* 320 um2 a side gives 0.86 mV of offset sigma from the pair alone
* lvt at w/l = 11 keeps the source low enough for the tail at 1.62 V, ss and -40 C (1.35 V there).
* The well sits on VIN rather than on the tail: the body effect lifts the tail to 1.09 V at ff and
* 105 C (0.89 V with the well on the tail), which the cascodes below need.
xm1a d1 inp tail VIN sky130_fd_pr__pfet_01v8_lvt w=30 l=2.67 ad=8.7 as=8.7 pd=60.6 ps=60.6
xm1b d1 inp tail VIN sky130_fd_pr__pfet_01v8_lvt w=30 l=2.67 ad=8.7 as=8.7 pd=60.6 ps=60.6
xm1c d1 inp tail VIN sky130_fd_pr__pfet_01v8_lvt w=30 l=2.67 ad=8.7 as=8.7 pd=60.6 ps=60.6
xm1d d1 inp tail VIN sky130_fd_pr__pfet_01v8_lvt w=30 l=2.67 ad=8.7 as=8.7 pd=60.6 ps=60.6
xm2a d2 VRS tail VIN sky130_fd_pr__pfet_01v8_lvt w=30 l=2.67 ad=8.7 as=8.7 pd=60.6 ps=60.6
xm2b d2 VRS tail VIN sky130_fd_pr__pfet_01v8_lvt w=30 l=2.67 ad=8.7 as=8.7 pd=60.6 ps=60.6
xm2c d2 VRS tail VIN sky130_fd_pr__pfet_01v8_lvt w=30 l=2.67 ad=8.7 as=8.7 pd=60.6 ps=60.6
xm2d d2 VRS tail VIN sky130_fd_pr__pfet_01v8_lvt w=30 l=2.67 ad=8.7 as=8.7 pd=60.6 ps=60.6

* pair cascodes, two a side, VSD 0.37 V at tt and 10 mA
* The pair's own output resistance held the first stage near 43 dB. l = 2 gives gm/gds of 60 to
* 120, so the pair's side of ITP is no longer the limit.
xc1 ITP VBC d1 VIN sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
xc1b ITP VBC d1 VIN sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
xc2 ITN VBC d2 VIN sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
xc2b ITN VBC d2 VIN sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6

* cascode gate, one diode below the tail, 0.35 to 0.59 uA taken from the tail
* The pair keeps VSG(diode) - VSG(cascode) at every common mode: 0.20, 0.26 and 0.29 V at ss, tt
* and ff, against VDS,sat of 0.055 to 0.11 V. A shorter diode (l = 1) left the pair 0.10 V at ss
* and 0.11 V at ff, where its gds rose tenfold.
xdbc VBC VBC tail VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsbc VBC VCN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58

* mirror cascodes
* gate at VCN near 0.8 V, so the mirror keeps 0.14 to 0.22 V of VDS
* l = 2 for the ITP side at ff and 0.1 mA, where ITP is lowest (about 0.4 V). w = 8 raised its
* VDS,sat and gave 54 dB there.
xc3 ITN VCN a3 VSS sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.6 ps=48.6
xc4 ITP VCN a4 VSS sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.6 ps=48.6

* cascode bias
* VCN is a long nfet diode at 1 uA, VGS of a cascode plus 0.14 to 0.22 V
xmcn VCN IB VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xdcn VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58

* mirror load, diode on the inverting side, 5 uA a side, VDS 0.14 to 0.22 V
* The hold equalises ITP to ITN, so ITN must sit at M6's trip. w/l = 8 at M6's w = 48 puts it
* 1 to 4 mV above the trip at the three corners (a1_offset); w/l = 2 left it 66 mV above, and the
* wake then overshot by 150 mV at ss (start, 0.1 mA).
* The trim DAC feeds ITP (the first-stage output) and ITN (the diode side), so a larger code
* raises ITP and lowers CMP
xm3a a3 ITN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=3 ad=6.96 as=6.96 pd=48.6 ps=48.6
xm3b a3 ITN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=3 ad=6.96 as=6.96 pd=48.6 ps=48.6
xm4a a4 ITN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=3 ad=6.96 as=6.96 pd=48.6 ps=48.6
xm4b a4 ITN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=3 ad=6.96 as=6.96 pd=48.6 ps=48.6

* first-stage equaliser, ITP to ITN while EQ is high out of calibration (the hold before bias good)
xeqn ITP eqs ITN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xeqp ITP eqsb ITN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* second stage diode-connected while CAL and EQ are both high, ITP = CMP at VGS6
* ITP then rests where M6 carries I6 plus the trial's residual, whatever M6's match to the mirror.
* CMP still climbs from there to the latch threshold, about 8 mV of ITP at M6's gain of 98, so a
* small residual reads late (design notes). Minimum size, like the equaliser, for little charge on
* ITP at release.
xdn ITP dio CMP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdp ITP diob CMP VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* second stage, 8 uA at no load to about 50 uA at 10 mA
* w = 48 holds ITP at 0.65 V at ss and 10 mA (0.72 V with w = 16). Above about 0.64 V there the
* trim DAC's nfet steering switches run out of gate drive and ITP's load falls to a few MOhm.
* A wider M6 slows ITP after EQ (its Miller capacitance) and lowers ITP at ff and 0.1 mA, where
* the mirror's cascode needs the room.
xm6 CMP ITP s6 VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=1 ad=13.9 as=13.9 pd=97.2 ps=97.2

* sink limiter, 30 times ITRK: 30 uA (about 3 I6) at no load, about 100 uA at 10 mA
* It follows the load through ITRK, so the limiter stays in triode under M6's steady current at
* every load and still caps the falling edge near 3 I6 once the load is light
xml s6 ITRK VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.6 ps=30.6
xmnl ITRK ITRK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58

* Miller capacitor
* Cc = 2.8 pF (37.4 um square) sets K_i = gm1 beta / Cc, and the ramp's error at the end of the
* falling edge, where gm_p is smallest, is about dI/dt / (gm_p K_i). 4 pF gave 77 mV of overshoot
* at tt and 2.5 pF 60 mV (loadstep, schematic). With the cascoded first stage A1's DC gain at no
* load rose from 74 to 105 dB, and 2.5 pF then left 25.8 deg at tt with no load (28.8 before),
* so Cc grew with it. The bottom plate is on CMP, where M6 drives its 0.24 pF.
xcc mc CMP sky130_fd_pr__cap_mim_m3_1 w=37.4 l=37.4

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
