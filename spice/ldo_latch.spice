* ldo_latch: StrongARM latch that reads CMP against its own level held at the end of EQ
.subckt ldo_latch VIN VSS STROBE CAL EQ CMP Q

* local controls
xinvs STROBE VSS VSS VIN VIN strb sky130_fd_sc_hd__inv_1
xnands CAL EQ VSS VSS VIN VIN sampb sky130_fd_sc_hd__nand2_1
xinvsa sampb VSS VSS VIN VIN samp sky130_fd_sc_hd__inv_1

* output offset storage
* While CAL and EQ are high, M6 is diode-connected and CMP sits at VGS6 with the trial's residual
* in M6. REF samples that level and holds it when EQ falls, so the read is CMP's departure from it.
* The nfet is lvt and twice the minimum width, because a regular minimum one, with little
* overdrive at CMP's 0.6 V, left REF 11 mV short in one of 8 samples at ss and -40 C. The pfet
* is off at that level and only balances the overlap charge. About -0.3 fC lands on REF at the
* release, -1.2 mV on 0.25 pF (latch bench), 0.003 LSB at the read.
xsn CMP samp REF VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsp CMP sampb REF VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* 11 um square, 0.25 pF, about CMP's own capacitance in calibration, so kickback is common mode
xch REF VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* clocked header, on while STROBE is high
xmt tl strb VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* lvt pfets, since CMP sits at 0.45 to 0.7 V in calibration; regular ones took 85 ns to decide
* 50 mV at ss and -40 C, with 0.1 to 0.2 V of overdrive
* 4 um2 a device, 4.4 mV of offset sigma (8 samples), which a read of about 0.4 V a LSB divides
* to 0.01 LSB
xma p CMP tl VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb n REF tl VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* regenerative pair, CMP above REF leaves outn high
xmc outp outn p VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd outn outp n VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xme outp outn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf outn outp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset to VSS while STROBE is low
xrp outp strb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrn outn strb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrpp p strb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrnn n strb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output, Q = 0 in reset
* outp drives an equal inverter so that both sides see the same load
xoqb outn VSS VSS VIN VIN qb sky130_fd_sc_hd__inv_1
xod outp VSS VSS VIN VIN qdummy sky130_fd_sc_hd__inv_1
xoq qb VSS VSS VIN VIN Q sky130_fd_sc_hd__inv_1

* wire load estimates
cw_ref REF VSS 2f
cw_tl tl VSS 1f
cw_p p VSS 1f
cw_n n VSS 1f
cw_outp outp VSS 2f
cw_outn outn VSS 2f
cw_qb qb VSS 1f
cw_qdummy qdummy VSS 1f
cw_samp samp VSS 1f
cw_sampb sampb VSS 1f
.ends ldo_latch
