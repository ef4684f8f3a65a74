* ldo_latch: StrongARM latch that reads A1's comparator output
.subckt ldo_latch VIN VSS STROBE CMP Q

* clocked footer
xmt tl STROBE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* The reference side is a quarter-width device with its gate at VIN, which puts the threshold
* near 1.1 V at typical with no bias current. CMP swings rail to rail, so its exact level is unimportant.
xma p CMP tl VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb n VIN tl VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* regenerative pair
xmc outp outn p VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd outn outp n VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xme outp outn VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf outn outp VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset to VIN while STROBE is low
xrp outp STROBE VIN VIN sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xrn outn STROBE VIN VIN sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xrpp p STROBE VIN VIN sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xrnn n STROBE VIN VIN sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* output, Q = 0 in reset
* outn drives an equal inverter so that both sides see the same load
xoq outp VSS VSS VIN VIN Q sky130_fd_sc_hd__inv_1
xod outn VSS VSS VIN VIN qdummy sky130_fd_sc_hd__inv_1

* wire load estimates
cw_tl tl VSS 1f
cw_p p VSS 1f
cw_n n VSS 1f
cw_outp outp VSS 2f
cw_outn outn VSS 2f
cw_qdummy qdummy VSS 1f
.ends ldo_latch
