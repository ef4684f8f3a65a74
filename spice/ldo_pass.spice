* ldo_pass: pass device, feedback divider, bleed and output capacitor
.subckt ldo_pass VIN VSS EN HOLD BLEED GATE VOUT VFB ITRK LOW2 LOW1 HIGH1 HIGH2

* local complements
xinvh HOLD VSS VSS VIN VIN holdb sky130_fd_sc_hd__inv_1

* pass device
* 1000 um keeps VSD - VDS,sat above 50 mV at 10 mA, 1.62 V, ss (gate at 0.44 V, -40 C)
xmp VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 m=50 ad=2.9 as=2.9 pd=30 ps=30

* load tracking
* The replica diode carries about 0.5 % of the pass current into GATE (0.44 % at tt, 0.53 % at ss,
* 10 mA), which A1's M6 sinks, so the gate's conductance grows with gm_p and A2's flat gain
* k = gm_a2 / (gm6 + alpha gm_p) falls with the load. Its current also moves M6's VGS, which A1's
* first stage must supply: w = 5 gave -0.76 % of load regulation from 0.1 to 10 mA at ss, w = 3
* gives -0.29 %, and w = 2 left 8.6 dB of gain margin at ff 10 mA (loop, extracted core).
xmrep GATE GATE VIN VIN sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* The second replica raises A1's sink limit with the load, 2.3 uA at 10 mA
xmtrk ITRK GATE VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* gate pull-up in hold and power-down
* 4 um takes about 8 pF of gate to VIN within 100 ns
xmhold GATE holdb VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6
xmpd GATE EN VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6

* divider, R1 = R2 = 30 kOhm, and the minimum load
* Its 20 uA is the load that keeps the loop's margin with no external load: the pass device
* then carries enough for gm_p to put A2's flat path above A1's zero (loop, tt_27C_1v80: 42 degrees
* at 12.5 uA, 55 at 22.5 uA). It also puts the VFB pole, with A1's pair of about 2 pF, near 5 MHz.
* w = 4 um and 366 um of length per leg give twice the area of the earlier 243 kOhm legs
* The taps next to VFB feed the slow-error detector. A tap R above VFB meets VREF at
* VOUT = 1.2 V (1 - 2R/60k), so each 300 Ohm piece marks another 1 %. A piece is 82 Ohm/um
* plus about 95 Ohm of ends, so 2.5 um (3.67 um put the limits at 1.3 and 2.6 %). Both legs are
* cut the same way, so the ends cancel in VFB, and the long piece gives back their length.
xr1a VOUT r1a VSS sky130_fd_pr__res_high_po w=4 l=91.5
xr1b r1a r1b VSS sky130_fd_pr__res_high_po w=4 l=91.5
xr1c r1b r1c VSS sky130_fd_pr__res_high_po w=4 l=91.5
xr1d r1c LOW2 VSS sky130_fd_pr__res_high_po w=4 l=84.18
xr1e LOW2 LOW1 VSS sky130_fd_pr__res_high_po w=4 l=2.5
xr1f LOW1 VFB VSS sky130_fd_pr__res_high_po w=4 l=2.5
xr2f VFB HIGH1 VSS sky130_fd_pr__res_high_po w=4 l=2.5
xr2e HIGH1 HIGH2 VSS sky130_fd_pr__res_high_po w=4 l=2.5
xr2a HIGH2 r2a VSS sky130_fd_pr__res_high_po w=4 l=84.18
xr2b r2a r2b VSS sky130_fd_pr__res_high_po w=4 l=91.5
xr2c r2b r2c VSS sky130_fd_pr__res_high_po w=4 l=91.5
xr2d r2c r2h VSS sky130_fd_pr__res_high_po w=4 l=91.5

* divider power-down switch
* 80 um gives about 19 Ohm, a 0.03 % shift of VOUT against 30 kOhm
xmdiv r2h EN VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.6 ps=160.6

* bleed, about 0.9 mA at 1.2 V from EN to READY
xrbl VOUT rbl VSS sky130_fd_pr__res_high_po w=2 l=5.4
xmbl rbl BLEED VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6

* output capacitor, 130 x 30 um x 30 um = 236 pF
* At ff 1 mA A2's flat path crosses at k gm_p / (2 pi Co), so a larger Co buys margin there;
* with the replica at w = 3, ss 10 mA no longer crosses above the output pole (90 deg), and
* 236 pF gives 49 deg at ff 1 mA and 32 deg with no external load at ss (loop, extracted core)
xco VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=130

* wire load estimates
cw_gate GATE VSS 20f
cw_vout VOUT VSS 50f
cw_vfb VFB VSS 5f
cw_low2 LOW2 VSS 5f
cw_low1 LOW1 VSS 5f
cw_high1 HIGH1 VSS 5f
cw_high2 HIGH2 VSS 5f
cw_holdb holdb VSS 2f
.ends ldo_pass
