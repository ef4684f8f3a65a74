A1 tail headroom at 0.6 V input common mode

vdd vin 0 {vdd}
vref vrefs 0 {vref}
rref vrefs vref 1k
rfb vrefs vfb 1k
rrs vrefs vrs 1k
iba ib 0 8u
ibd ibd 0 1u

* controls through kit drivers: EN high, CAL and EQ low, code 16
ven en_s 0 {vdd}
vlo lo_s 0 0
xben en_s 0 0 vin vin en sky130_fd_sc_hd__buf_2
xbcal lo_s 0 0 vin vin cal sky130_fd_sc_hd__buf_2
xbeq lo_s 0 0 vin vin eq sky130_fd_sc_hd__buf_2
xbt0 lo_s 0 0 vin vin t0 sky130_fd_sc_hd__buf_2
xbt1 lo_s 0 0 vin vin t1 sky130_fd_sc_hd__buf_2
xbt2 lo_s 0 0 vin vin t2 sky130_fd_sc_hd__buf_2
xbt3 lo_s 0 0 vin vin t3 sky130_fd_sc_hd__buf_2
xbt4 en_s 0 0 vin vin t4 sky130_fd_sc_hd__buf_2
xbh lo_s 0 0 vin vin half sky130_fd_sc_hd__buf_2

xdut vin 0 en cal eq vfb vref vrs gate cmp ib itp itn itrk ldo_a1
xdac vin 0 ibd t0 t1 t2 t3 t4 half itp itn ldo_trimdac
xlat vin 0 lo cal eq cmp q ldo_latch
vlat lo 0 0

* output current with the gate held at 1.2 V and the input overdriven by 50 mV each way
vpos vpos 0 {vref + 0.05}
vneg vneg 0 {vref - 0.05}
vghigh ghigh 0 1.2
vglow glow 0 1.2
xhigh vin 0 en cal eq vpos vref vrefs ghigh chigh ib2 itp2 itn2 itrk2 ldo_a1
xlow vin 0 en cal eq vneg vref vrefs glow clow ib3 itp3 itn3 itrk3 ldo_a1
iba2 ib2 0 8u
iba3 ib3 0 8u

* pass gate load, about 1000 um of pfet_01v8 with its drain at 1.2 V
vout vout 0 1.2
xmp vout gate vin vin sky130_fd_pr__pfet_01v8 w=20 nf=4 m=50 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6

* tail replica on the same IB, its drain moved to the tail's voltage after the first operating
* point, which gives VDS,sat by name where the extracted A1 renumbers its own devices
vrep rep 0 1.2
xrep rep ib vin vin sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6

.control
op
let vtail = v(xdut.tail)
alter vrep dc = $&vtail
op
let vds = v(vin) - v(xdut.tail)
let vdsat = abs(@m.xrep.msky130_fd_pr__pfet_01v8[vdsat])
let margin = (vds - vdsat)*1000
print vdsat v(xdut.tail) v(itp) v(itn) v(cmp)
echo "tail_margin_mv = $&margin"
* M6 sinks the gate's current on top of I6
let i6 = abs(i(vghigh))*1e6
let isink = abs(i(vglow))*1e6 + i6
let ratio = isink/i6
echo "i6_ua = $&i6"
echo "sink_limit_ua = $&isink"
echo "sink_ratio = $&ratio"
.endc
.end
