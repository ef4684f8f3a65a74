ldo_a2 DC transfer into a held gate

vdd vin 0 {vdd}
vdrv vdrv 0 {vdd}
ven enin 0 {vdd}
xbuf enin 0 0 vdrv vdrv en sky130_fd_sc_hd__buf_2
va2en a2enin 0 {vdd}
xbufa2 a2enin 0 0 vdrv vdrv a2en sky130_fd_sc_hd__buf_2

* 1 uA bias sink standing in for ldo_bias
xbias vin 0 en iba1 iba2 ibdac ldo_bias
xlda1 iba1 iba1 vin vin sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlddac ibdac ibdac vin vin sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* inputs through 1 kOhm
vcm vn_src 0 1.2
vdiff vp_src vn_src 0
rp vp_src vp 1k
rn vn_src vn 1k

* gate held at 0.8 V
va2 va2 0 {vdd}
vgate gate_src 0 0.8
vmeas gate gate_src 0
xdut va2 0 a2en vp vn gate iba2 ldo_a2

.control
dc vdiff -0.1 0.1 0.001
let iout = i(vmeas)
meas dc ipos find iout at=0.05
meas dc ineg find iout at=-0.05
meas dc ioff find iout at=0
meas dc iup find iout at=0.002
meas dc idn find iout at=-0.002
let i_peak_pos_ua = ipos*1e6
let i_peak_neg_ua = -ineg*1e6

let i_offset_ua = ioff*1e6
let gm_us = (iup-idn)/0.004*1e6
print i_peak_pos_ua i_peak_neg_ua i_offset_ua gm_us

* idle supply current from a transient at zero input
alter vdiff dc = 0
tran 10n 2u
meas tran iidle avg i(va2) from=1.5u to=2u
let i_idle_ua = -iidle*1e6
print i_idle_ua

* A2 disabled with the bias running: no supply current and no gate current
alter va2en dc = 0
tran 10n 2u
meas tran ioffs avg i(va2) from=1.5u to=2u
meas tran ioffg avg i(vmeas) from=1.5u to=2u
let i_off_ua = -ioffs*1e6
let i_gate_off_ua = ioffg*1e6
print i_off_ua i_gate_off_ua
.endc
.end
