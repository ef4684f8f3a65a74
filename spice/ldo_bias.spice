* ldo_bias: constant-gm reference with start-up and enable

.subckt ldo_bias VIN VSS EN IBA1 IBA2 IBDAC

* enable
xinv EN VSS VSS VIN VIN enb sky130_fd_sc_hd__inv_1
xmen1 pb EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmen2 nb enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmen3 kick enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pfet mirror, lvt for headroom at 1.62 V and -40 C
xmp1 nb pb VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2 pb pb VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* nfet diode and the 4x device over the resistor
xmn1 nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2a pb nb rs VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2b pb nb rs VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2c pb nb rs VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2d pb nb rs VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrs rs VSS VSS sky130_fd_pr__res_high_po_0p35 l=66

* start-up
* The pull-up is a stack of four l=4 pfets because the kit's l=20 bin fails the
* model check at ss and -40 C.
xms1a kick enb ms1 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms1b ms1 enb ms2 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms1c ms2 enb ms3 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms1d ms3 enb VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms2 kick nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms3 pb kick nb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output sinks
* IBA1 is eight units. A1's mirror line, the gates of 34 devices of w=8 l=4, is held at VIN
* in power-down, and 1 uA took about 2 us to bring it down at a wake.
xmo1 IBA1 nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo2 IBA2 nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo3 IBDAC nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire load estimates
cw_pb pb VSS 3f
cw_nb nb VSS 4f
cw_rs rs VSS 2f
cw_kick kick VSS 2f
cw_enb enb VSS 2f
.ends ldo_bias
