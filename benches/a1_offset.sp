A1 input offset, DC gain and unity-gain frequency, open loop at a balanced trim code

vdd vin 0 {vdd}
vma vin vina 0
vmd vin vind 0
vref vrefs 0 {vref}
rref vrefs vref 1k
rrs vrefs vrs 1k
vfbs vfbs 0 {vref} ac 1
rfb vfbs vfb 1k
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

xdut vina 0 en cal eq vfb vref vrs gate cmp ib itp itn ldo_a1
xdac vind 0 ibd t0 t1 t2 t3 t4 half itp itn ldo_trimdac
xlat vin 0 lo cmp q ldo_latch
vlat lo 0 0

* pass gate load, about 1000 um of pfet_01v8 with its drain at 1.2 V
vout vout 0 1.2
xmp vout gate vin vin sky130_fd_pr__pfet_01v8 w=20 nf=4 m=50 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6

.control
op
let target = v(vin) - 0.6
let vlow = v(vrefs) - 0.012
let vhigh = v(vrefs) + 0.012
set target = $&target
set vlow = $&vlow
set vhigh = $&vhigh

* offset, VFB - VRS where the gate crosses VIN - 0.6 V
dc vfbs $vlow $vhigh 20u
meas dc vtrip find v(vfb) when v(gate)=$target cross=1
meas dc vneg find v(vrs) when v(gate)=$target cross=1
let vos = (vtrip - vneg)*1000
echo "vos_mv = $&vos"
set vtrip = $&vtrip

* small signal at the trip point
alter vfbs dc = $vtrip
op
let ia1 = abs(i(vma))*1e6
let gm6 = @m.xdut.xm6.msky130_fd_pr__nfet_01v8[gm]*1e6
let i6 = @m.xdut.xmi6.msky130_fd_pr__pfet_01v8[id]*1e6
let i6 = abs(i6)
let gm1 = @m.xdut.xm1a.msky130_fd_pr__pfet_01v8_lvt[gm]*4e6
echo "a1_idd_ua = $&ia1"
echo "gm1_us = $&gm1"
echo "gm6_us = $&gm6"
echo "i6_ua = $&i6"
print v(gate) v(itp) v(itn)
ac dec 20 1 1g
let gain = vdb(gate) - vdb(vfb)
meas ac a1_gain_db find gain at=1
let g1 = vdb(itp) - vdb(vfb)
meas ac stage1_db find g1 at=1
meas ac gain_100k_db find gain at=100k
meas ac gain_1meg_db find gain at=1meg
meas ac ugf_hz when gain=0 fall=1
let ugf = ugf_hz/1000
echo "a1_ugf_khz = $&ugf"
.endc
.end
