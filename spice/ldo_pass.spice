* ldo_pass: pass device, feedback divider, bleed and output capacitor
.subckt ldo_pass VIN VSS EN HOLD BLEED GATE VOUT VFB

* local complements
xinvh HOLD VSS VSS VIN VIN holdb sky130_fd_sc_hd__inv_1

* pass device
* 1000 um keeps VSD - VDS,sat above 50 mV at 10 mA, 1.62 V, ss (gate at 0.44 V, -40 C)
xmp VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 m=50 ad=2.9 as=2.9 pd=30 ps=30

* gate pull-up in hold and power-down
* 4 um takes about 8 pF of gate to VIN within 100 ns
xmhold GATE holdb VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6
xmpd GATE EN VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6

* divider, R1 = R2 = 243 kOhm
* w = 1 um and 740 um of length per leg keep the ratio error near 0.05 % (one sigma)
xr1a VOUT r1a VSS sky130_fd_pr__res_high_po w=1 l=92.5
xr1b r1a r1b VSS sky130_fd_pr__res_high_po w=1 l=92.5
xr1c r1b r1c VSS sky130_fd_pr__res_high_po w=1 l=92.5
xr1d r1c r1d VSS sky130_fd_pr__res_high_po w=1 l=92.5
xr1e r1d r1e VSS sky130_fd_pr__res_high_po w=1 l=92.5
xr1f r1e r1f VSS sky130_fd_pr__res_high_po w=1 l=92.5
xr1g r1f r1g VSS sky130_fd_pr__res_high_po w=1 l=92.5
xr1h r1g VFB VSS sky130_fd_pr__res_high_po w=1 l=92.5
xr2a VFB r2a VSS sky130_fd_pr__res_high_po w=1 l=92.5
xr2b r2a r2b VSS sky130_fd_pr__res_high_po w=1 l=92.5
xr2c r2b r2c VSS sky130_fd_pr__res_high_po w=1 l=92.5
xr2d r2c r2d VSS sky130_fd_pr__res_high_po w=1 l=92.5
xr2e r2d r2e VSS sky130_fd_pr__res_high_po w=1 l=92.5
xr2f r2e r2f VSS sky130_fd_pr__res_high_po w=1 l=92.5
xr2g r2f r2g VSS sky130_fd_pr__res_high_po w=1 l=92.5
xr2h r2g r2h VSS sky130_fd_pr__res_high_po w=1 l=92.5

* divider power-down switch
* 10 um gives about 150 Ohm, a 0.03 % shift of VOUT against 243 kOhm
xmdiv r2h EN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6

* bleed, about 0.9 mA at 1.2 V from EN to READY
xrbl VOUT rbl VSS sky130_fd_pr__res_high_po w=2 l=5.4
xmbl rbl BLEED VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6

* output capacitor, 110 x 30 um x 30 um = 200 pF
xco VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=110

* wire load estimates
cw_gate GATE VSS 20f
cw_vout VOUT VSS 50f
cw_vfb VFB VSS 5f
cw_holdb holdb VSS 2f
.ends ldo_pass
