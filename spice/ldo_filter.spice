* ldo_filter: A2's slow reference, VOUT through a 13 us RC low-pass
.subckt ldo_filter VIN VSS EN PRESET VOUT VFILT

* local complements
xinve EN VSS VSS VIN VIN enb sky130_fd_sc_hd__inv_1
xinvp PRESET VSS VSS VIN VIN presetb sky130_fd_sc_hd__inv_1

* isolation switch, open in power-down so VFILT holds
* minimum size keeps its junction leakage onto VFILT small
xmisn VOUT EN vin_f VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmisp VOUT enb vin_f VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* filter resistor, 2.4 MOhm in ten segments
* tau = 2.4 MOhm x 6 pF = 14 us, still 10 us with low res and low cap
xrf0 vin_f rf0 VSS sky130_fd_pr__res_high_po w=0.35 l=258
xrf1 rf0 rf1 VSS sky130_fd_pr__res_high_po w=0.35 l=258
xrf2 rf1 rf2 VSS sky130_fd_pr__res_high_po w=0.35 l=258
xrf3 rf2 rf3 VSS sky130_fd_pr__res_high_po w=0.35 l=258
xrf4 rf3 rf4 VSS sky130_fd_pr__res_high_po w=0.35 l=258
xrf5 rf4 rf5 VSS sky130_fd_pr__res_high_po w=0.35 l=258
xrf6 rf5 rf6 VSS sky130_fd_pr__res_high_po w=0.35 l=258
xrf7 rf6 rf7 VSS sky130_fd_pr__res_high_po w=0.35 l=258
xrf8 rf7 rf8 VSS sky130_fd_pr__res_high_po w=0.35 l=258
xrf9 rf8 VFILT VSS sky130_fd_pr__res_high_po w=0.35 l=258

* preset switch from VOUT, around both the resistor and the isolation switch
* The minimum-size isolation gate in series barely conducted at mid-rail at ss and -40 C, and
* lvt devices keep this gate on there. Its 40 kOhm leaves VFILT about 0.25 us behind VOUT, so A2
* keeps its zero through the soft enable (a high-pass gain of about 0.8 at 1 MHz, against 0.35
* with 10 kOhm, where the A1-only loop rang near 1 MHz). A1's sink limit is raised while PRESET
* is on, so A1 still wins against A2's push on the ramp.
xmprn VOUT PRESET vpre VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xmprp VOUT presetb vpre VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.6 ps=8.6
xrpre vpre VFILT VSS sky130_fd_pr__res_high_po w=0.35 l=44

* filter capacitor, 4 x 27.2 um x 27.2 um = 6 pF
xcf1 VFILT VSS sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
xcf2 VFILT VSS sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
xcf3 VFILT VSS sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
xcf4 VFILT VSS sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
.ends ldo_filter
