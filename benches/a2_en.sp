ldo_a2 enable: bias and A2 switched on together, as at a warm wake

vdd vin 0 {vdd}
vdrv vdrv 0 {vdd}
ven enin 0 pwl(0 0 0.5u 0 0.501u {vdd})
xbuf enin 0 0 vdrv vdrv en sky130_fd_sc_hd__buf_2

* 1 uA bias sink from ldo_bias, started by the same edge
xbias vin 0 en iba1 iba2 ibdac ldo_bias
xlda1 iba1 iba1 vin vin sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlddac ibdac ibdac vin vin sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* inputs at 1.2 V through 1 kOhm
vcm vn_src 0 1.2
rp vn_src vp 1k
rn vn_src vn 1k

* gate held at 0.8 V
va2 va2 0 {vdd}
vgate gate_src 0 0.8
vmeas gate gate_src 0
xdut va2 0 en vp vn gate iba2 ldo_a2

.control
tran 2n 3u
let isup = -i(va2)*1e6
let igate = i(vmeas)*1e6
meas tran ifinal avg isup from=2.5u to=3u
meas tran ipd avg isup from=0.2u to=0.5u
let i_pd_na = ipd*1e3
let ierr = abs(isup - ifinal)
let iband = ifinal*0.05
set iband = $&iband
meas tran tset when ierr=$iband fall=last
let t_settle_us = (tset - 0.5e-6)*1e6
meas tran igate_max max igate from=0.5u to=3u
meas tran igate_min min igate from=0.5u to=3u
let igate_peak_ua = max(abs(igate_max), abs(igate_min))
print ifinal i_pd_na t_settle_us igate_peak_ua
.endc
.end
