A1 trim range, comparator trip points at codes 0 and 31 in calibration

vdd vin 0 {vdd}
vref vrefs 0 {vref}
rref vrefs vref 1k
rfb vrefs vfb 1k
* VRS is set by a slow bench loop that holds CMP at mid-rail, so one operating point gives the
* comparator's trip point at each code
bhold vrss 0 v = {vref} + (v(cmp) - {vdd}/2)*0.01
rrs vrss vrs 1k
iba ib 0 8u
ibd ibd 0 1u

* controls through kit drivers: EN, CAL and HALF high, EQ low
ven hi_s 0 {vdd}
vlo lo_s 0 0
vt0 t0_s 0 0
vt1 t1_s 0 0
vt2 t2_s 0 0
vt3 t3_s 0 0
vt4 t4_s 0 0
xben hi_s 0 0 vin vin en sky130_fd_sc_hd__buf_2
xbcal hi_s 0 0 vin vin cal sky130_fd_sc_hd__buf_2
xbeq lo_s 0 0 vin vin eq sky130_fd_sc_hd__buf_2
xbh hi_s 0 0 vin vin half sky130_fd_sc_hd__buf_2
xbt0 t0_s 0 0 vin vin t0 sky130_fd_sc_hd__buf_2
xbt1 t1_s 0 0 vin vin t1 sky130_fd_sc_hd__buf_2
xbt2 t2_s 0 0 vin vin t2 sky130_fd_sc_hd__buf_2
xbt3 t3_s 0 0 vin vin t3 sky130_fd_sc_hd__buf_2
xbt4 t4_s 0 0 vin vin t4 sky130_fd_sc_hd__buf_2

xdut vin 0 en cal eq vfb vref vrs gate cmp ib itp itn itrk ldo_a1
xdac vin 0 ibd t0 t1 t2 t3 t4 half itp itn ldo_trimdac
xlat vin 0 lo cal eq cmp q ldo_latch
vlat lo 0 0

* pass gate load, about 1000 um of pfet_01v8 with its drain at 1.2 V
vout vout 0 1.2
xmp vout gate vin vin sky130_fd_pr__pfet_01v8 w=20 nf=4 m=50 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6

.control
op
let vhalf = v(vin)/2
set vhalf = $&vhalf
set vhi = $&v(vin)

* trip at code 0, VRS where CMP crosses mid-rail
op
let trip0 = v(vrs)
set trip0 = $&trip0

* trip at code 31
alter vt0 = $vhi
alter vt1 = $vhi
alter vt2 = $vhi
alter vt3 = $vhi
alter vt4 = $vhi
op
let trip31 = v(vrs)

* a larger code lowers CMP, so code 31 trips at a lower VRS
let span = $trip0 - trip31
let half_range = span/2*1000
let lsb = span/31*1000
let polarity = span gt 0
echo "half_range_mv = $&half_range"
echo "lsb_mv = $&lsb"
echo "polarity_ok = $&polarity"
.endc
.end
