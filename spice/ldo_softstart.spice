* ldo_softstart: A1's reference, VREF ramped through an RC
.subckt ldo_softstart VIN VSS EN BYP VREF VRS

* local complements
xinve EN VSS VSS VIN VIN enb sky130_fd_sc_hd__inv_1
xinvb BYP VSS VSS VIN VIN bypb sky130_fd_sc_hd__inv_1

* two-section ramp, 61 kOhm and 2 pF a section, with A1's 2.6 pF of input on VRS
* The slow start lets the gate come down to the pass device's threshold before VRS runs ahead.
xrs0 rin rs0 VSS sky130_fd_pr__res_high_po w=0.35 l=65
xcs0 rs0 VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xrs1 rs0 vcap VSS sky130_fd_pr__res_high_po w=0.35 l=65
xcs vcap VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* reset to VSS while EN is low
* The ramp is cut from VREF while it is reset, so that VREF carries no DC current. The reset alone
* drew 10 uA through the first 61 kOhm, which dropped VREF by 9 mV behind its 1 kOhm source in
* calibration and loaded the reference through every power-down.
xmin VREF EN rin VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmip VREF enb rin VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrst0 rs0 enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrst vcap enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output select: VREF directly in bypass, else the ramp
* transmission gates, since VRS runs from 0 to 0.6 V
xmbyn VREF BYP VRS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbyp VREF bypb VRS VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrmn vcap bypb VRS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrmp vcap BYP VRS VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire load estimates
cw_vcap vcap VSS 3f
cw_vrs VRS VSS 3f
cw_enb enb VSS 1f
cw_bypb bypb VSS 1f
.ends ldo_softstart
