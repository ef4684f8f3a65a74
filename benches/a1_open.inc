* A1 open loop at a balanced trim code, with its gate held at VIN - 0.6 V by a slow bench loop
vdd vin 0 {vdd}
vma vin vina 0
vmd vin vind 0
vref vrefs 0 {vref}
rref vrefs vref 1k
rrs vrefs vrs 1k
* VFB is set by a slow bench loop that holds the gate at VIN - 0.6 V: at DC it closes through
* 1 GOhm and 1 F, and from 1 Hz up it is open, so one operating point gives the offset and the
* AC analysis stays open loop
bhold hold 0 v = {vref} - (v(gate) - ({vdd} - 0.6))*0.01
rhold hold fbl 1g
chold fbl 0 1
vfbs vfbx fbl dc 0 ac 1
rfb vfbx vfb 1k
iba ib 0 8u
ibd ibd 0 1u

* controls through kit drivers: EN high, CAL and EQ low
* code 15 with HALF high makes I(ITP) - I(ITN) = 0, so the figure is A1's own offset
ven hi_s 0 {vdd}
vlo lo_s 0 0
xben hi_s 0 0 vin vin en sky130_fd_sc_hd__buf_2
xbcal lo_s 0 0 vin vin cal sky130_fd_sc_hd__buf_2
xbeq lo_s 0 0 vin vin eq sky130_fd_sc_hd__buf_2
xbt0 hi_s 0 0 vin vin t0 sky130_fd_sc_hd__buf_2
xbt1 hi_s 0 0 vin vin t1 sky130_fd_sc_hd__buf_2
xbt2 hi_s 0 0 vin vin t2 sky130_fd_sc_hd__buf_2
xbt3 hi_s 0 0 vin vin t3 sky130_fd_sc_hd__buf_2
xbt4 lo_s 0 0 vin vin t4 sky130_fd_sc_hd__buf_2
xbh hi_s 0 0 vin vin half sky130_fd_sc_hd__buf_2

xdut vina 0 en cal eq vfb vref vrs gate cmp ib itp itn itrk ldo_a1
xdac vind 0 ibd t0 t1 t2 t3 t4 half itp itn ldo_trimdac
xlat vin 0 lo cal eq cmp q ldo_latch
vlat lo 0 0

* pass gate load, about 1000 um of pfet_01v8 with its drain at 1.2 V
vout vout 0 1.2
xmp vout gate vin vin sky130_fd_pr__pfet_01v8 w=20 nf=4 m=50 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6

* extra gate and limiter currents, zero unless a deck raises them
itrack vin gate 0
ilimit vin itrk 0

