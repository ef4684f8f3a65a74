ldo_bias start-up from an EN edge

vdd vin 0 {vdd}
vdrv vdrv 0 {vdd}
ven enin 0 pulse(0 {vdd} 0.5u 1n 1n 10u 20u)
xbuf enin 0 0 vdrv vdrv en sky130_fd_sc_hd__buf_2

xdut vin 0 en iba1 iba2 ibdac ldo_bias

* next-stage diode loads
vm1 ld1 iba1 0
vm2 ld2 iba2 0
vm3 ld3 ibdac 0
xl1 ld1 ld1 vin vin sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2 ld2 ld2 vin vin sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl3 ld3 ld3 vin vin sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
tran 2n 6u
meas tran ioff avg i(vdd) from=0.2u to=0.45u
meas tran ion avg i(vdd) from=5u to=6u
meas tran ib find i(vm1) at=6u
meas tran ib2 find i(vm2) at=6u
meas tran ib3 find i(vm3) at=6u
meas tran ven find v(en) at=6u
let half = ven/2
let target = 0.9*ib
meas tran ten when v(en)=$&half rise=1
meas tran t90 when i(vm1)=$&target rise=1

* supply current includes the three output sinks
let t_start_us = (t90-ten)*1e6
let ib_ua = ib*1e6
let iq_ua = -ion*1e6
let ioff_ua = -ioff*1e6
let ib2_ua = ib2*1e6
let ib3_ua = ib3*1e6
print t_start_us ib_ua ib2_ua ib3_ua iq_ua ioff_ua
.endc
.end
