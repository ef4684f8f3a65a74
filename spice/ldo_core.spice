* ldo_core: the analog blocks of birate-ldo wired together
.subckt ldo_core VIN VSS VREF VOUT EN T0 T1 T2 T3 T4 HALF CAL EQ STROBE HOLD A2EN PRESET
+ SSEN SSBYP BLEED Q

xbias VIN VSS EN iba1 iba2 ibdac ldo_bias
xa1 VIN VSS EN CAL eqa vfb VREF vrs gate cmp iba1 itp itn itrk ldo_a1
xdac VIN VSS ibdac T0 T1 T2 T3 T4 HALF itp itn ldo_trimdac
xlat VIN VSS STROBE CAL eqa cmp Q ldo_latch
xa2 VIN VSS a2enf VOUT vfilt gate iba2 ldo_a2
xfilt VIN VSS EN presetf VOUT vfilt ldo_filter
xss VIN VSS ssena SSBYP VREF vrs ldo_softstart
xpass VIN VSS EN holda BLEED gate VOUT vfb itrk low2 low1 high1 high2 ldo_pass
xwatch VIN VSS VREF iba1 low2 low1 high1 high2 holda CAL PRESET ovr ldo_watch
xorpre PRESET ovr VSS VSS VIN VIN presetf sky130_fd_sc_hd__or2_1
xa2en ovr A2EN VSS VSS VIN VIN a2enf sky130_fd_sc_hd__and2b_1

* override preset
* The filter's own preset runs through 40 kOhm for the soft enable, which left VFILT 0.1 V behind
* a VOUT falling at 0.4 V/us when the override let go, and A2 then pulled VOUT out of the band
* again. The override ties VFILT to VOUT directly (lvt, as the filter's preset switch).
xinvovr ovr VSS VSS VIN VIN ovrb sky130_fd_sc_hd__inv_1
xmovn VOUT ovr vfilt VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xmovp VOUT ovrb vfilt VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.6 ps=8.6

* bias good
* A unit of A1's bias mirror into 1.6 MOhm crosses the inverter's threshold near half of its
* 1 uA, once IB has come down from VIN. Until then the gate is held, A1's first stage is
* equalised and the ramp is held at VSS, so the gate never floats and the ramp never runs ahead
* of an unbiased A1. It belongs in ldo_bias, whose ports six block benches still use.
xmbg bgs iba1 VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xrbg0 bgs rbg0 VSS sky130_fd_pr__res_high_po w=0.35 l=171
xrbg1 rbg0 rbg1 VSS sky130_fd_pr__res_high_po w=0.35 l=171
xrbg2 rbg1 rbg2 VSS sky130_fd_pr__res_high_po w=0.35 l=171
xrbg3 rbg2 rbg3 VSS sky130_fd_pr__res_high_po w=0.35 l=171
xrbg4 rbg3 rbg4 VSS sky130_fd_pr__res_high_po w=0.35 l=171
xrbg5 rbg4 rbg5 VSS sky130_fd_pr__res_high_po w=0.35 l=171
xrbg6 rbg5 rbg6 VSS sky130_fd_pr__res_high_po w=0.35 l=171
xrbg7 rbg6 rbg7 VSS sky130_fd_pr__res_high_po w=0.35 l=171
xrbg8 rbg7 rbg8 VSS sky130_fd_pr__res_high_po w=0.35 l=171
xrbg9 rbg8 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=171
xinvbg bgs VSS VSS VIN VIN bgb sky130_fd_sc_hd__inv_1
xinvbg2 bgb VSS VSS VIN VIN bg sky130_fd_sc_hd__inv_1
xorhold HOLD bgb VSS VSS VIN VIN holda sky130_fd_sc_hd__or2_1
xnoreq bg CAL VSS VSS VIN VIN holdeq sky130_fd_sc_hd__nor2_1
xoreq EQ holdeq VSS VSS VIN VIN eqa sky130_fd_sc_hd__or2_1
xandss SSEN bg VSS VSS VIN VIN ssena sky130_fd_sc_hd__and2_1

* sink-limit boost in the soft enable
* With PRESET on, VFILT follows VOUT through 40 kOhm, so A2 pushes the gate up against the ramp
* with up to its full 60 to 100 uA. Eight more units of A1's bias into ITRK raise M6's limit from
* 30 to about 270 uA (30 x 9 uA) until PRESET falls, so M6 stays out of its limit and A1 does not
* wind up at the pass device's threshold. Four units (150 uA) left 2.4 us of wake at tt and 0.1 mA,
* eight give 2.0 us. 8 uA in the soft enable only.
* The boost is kept out of calibration, where it moved M6's trip and the search ended four codes
* low (code 8 against 12, function, tt_27C_1v80).
xinvpr PRESET VSS VSS VIN VIN presetb sky130_fd_sc_hd__inv_1
xorbst presetb CAL VSS VSS VIN VIN bstb sky130_fd_sc_hd__or2_1
xmbst0 bst iba1 VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmbst1 bst iba1 VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmbst2 bst iba1 VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmbst3 bst iba1 VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmbst4 bst iba1 VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmbst5 bst iba1 VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmbst6 bst iba1 VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmbst7 bst iba1 VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
* The switch's gate follows through 160 kOhm and 1.25 pF (0.2 us), because a sharp release
* stepped M6's limiter and dipped VOUT by 14 mV at PRESET's fall at 10 mA (8.7 mV with the RC).
xrbsg bstb bsg VSS sky130_fd_pr__res_high_po w=0.35 l=171
xcbsg bsg VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xmbsw itrk bsg bst VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire load estimates between blocks
cw_gate gate VSS 30f
cw_vfb vfb VSS 10f
cw_vrs vrs VSS 10f
cw_vfilt vfilt VSS 10f
cw_cmp cmp VSS 5f
cw_itp itp VSS 10f
cw_itn itn VSS 10f
.ends ldo_core
