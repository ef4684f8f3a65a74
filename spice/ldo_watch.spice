* ldo_watch: slow-error detector, asserting OVR once VOUT stays off target
.subckt ldo_watch VIN VSS VREF IB LOW2 LOW1 HIGH1 HIGH2 HOLD CAL PRESET OVR

* window comparators, output low while VOUT is outside the tap's limit
* The low-side taps sit above VFB and the high-side ones below, so the high side takes its
* inputs the other way round.
* The 1 % pair runs at three times the current of the 2 % pair because the release must follow
* VOUT through the band at 0.4 V/us, and 50 nA stages let go about 0.1 V late at ss_n40C_1v62.
xcl2 VIN VSS IB HOLD holdb VREF LOW2 outl2 ldo_watch_cmp length=12
xcl1 VIN VSS IB HOLD holdb VREF LOW1 outl1 ldo_watch_cmp length=4
xch1 VIN VSS IB HOLD holdb HIGH1 VREF outh1 ldo_watch_cmp length=4
xch2 VIN VSS IB HOLD holdb HIGH2 VREF outh2 ldo_watch_cmp length=12
xinvh HOLD VSS VSS VIN VIN holdb sky130_fd_sc_hd__inv_1

* outside 2 % and inside 1 %
xnout outl2 outh2 VSS VSS VIN VIN out2 sky130_fd_sc_hd__nand2_1
xain outl1 outh1 VSS VSS VIN VIN inside sky130_fd_sc_hd__and2_1
xinvo out2 VSS VSS VIN VIN out2b sky130_fd_sc_hd__inv_1

* delay, tau = 0.96 MOhm x 3 pF = 2.9 us, so the buffer trips 2 us after VOUT leaves 2 %
* The nfet empties the capacitor as soon as VOUT is back inside 2 %, so a train of load steps
* never adds up to a trip.
xrd0 out2 rd0 VSS sky130_fd_pr__res_high_po w=0.35 l=258
xrd1 rd0 rd1 VSS sky130_fd_pr__res_high_po w=0.35 l=258
xrd2 rd1 rd2 VSS sky130_fd_pr__res_high_po w=0.35 l=258
xrd3 rd2 delay VSS sky130_fd_pr__res_high_po w=0.35 l=258
xcd1 delay VSS sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
xcd2 delay VSS sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
xmdump delay out2b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* The slow 2 % pair still reads outside for a few hundred ns after VOUT has passed through the
* 1 % band, and a set held over the release would turn the override on again into the
* undershoot that follows, so the 1 % band empties the capacitor too.
xmdumpin delay inside VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbset delay VSS VSS VIN VIN set sky130_fd_sc_hd__buf_1

* set-reset latch, held reset in hold, power-down, calibration and the soft enable
* The soft enable ramps VOUT from 0 for longer than the delay, and the override would take A2
* off there, so the logic's own PRESET keeps the latch reset until it falls.
xorrst inside HOLD CAL PRESET VSS VSS VIN VIN reset sky130_fd_sc_hd__or4_1
xnorq reset setb VSS VSS VIN VIN OVR sky130_fd_sc_hd__nor2_1
xnorqb set OVR VSS VSS VIN VIN setb sky130_fd_sc_hd__nor2_1

* wire load estimates
cw_delay delay VSS 5f
cw_out2 out2 VSS 2f
.ends ldo_watch

* one window comparator, 100 nA at length=12 and 300 nA at length=4 (tt)
.subckt ldo_watch_cmp VIN VSS IB HOLD HOLDB INM INP OUTB params: length=12

* tail from A1's bias diode (w = 8, l = 4 at 1 uA a unit)
* w = 1, l = 4 gives 300 nA rather than the 125 nA that W/L suggests, and l = 12 gives 100 nA
* VSD 0.3 V at ss_n40C_1v62
xmt tail IB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l={length} ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair, 32 um2 for an offset sigma near 0.9 mV against the 6 mV of the 1 % limit
* The regular pfet barely conducts at 0.6 V in from 1.62 V at ss and -40 C, so lvt, as in A1.
* 50 or 150 nA each at balance, weak inversion
xm1 d1 INM tail tail sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xm2 o1 INP tail tail sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6

* mirror load, long so that its mismatch adds little
* 50 or 150 nA, VGS about 0.45 V
xm3 d1 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 o1 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* second stage with a starved pull-up, so a comparator at balance never draws more than its
* tail current here and the gates after it see full swings
* off while VOUT is inside the comparator's limit
xm5 OUTB o1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6 OUTB IB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l={length} ad=0.29 as=0.29 pd=2.58 ps=2.58

* parked in hold and power-down, where the bias is off and both outputs would float
xmpark1 o1 HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpark2 OUTB HOLDB VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

cw_o1 o1 VSS 2f
.ends ldo_watch_cmp
