ldo_a2 DC transfer, output resistance and common-mode sweep into a held gate

vdd vin 0 {vdd}
vdrv vdrv 0 {vdd}
ven enin 0 {vdd}
xbuf enin 0 0 vdrv vdrv en sky130_fd_sc_hd__buf_2
va2en a2enin 0 {vdd}
xbufa2 a2enin 0 0 vdrv vdrv a2en sky130_fd_sc_hd__buf_2

* 1 uA bias sink from ldo_bias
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
* transfer
dc vdiff -0.5 0.5 0.002
let iout = i(vmeas)*1e6
meas dc iup find iout at=0.002
meas dc idn find iout at=-0.002
meas dc ioff find iout at=0
meas dc ip50 find iout at=0.05
meas dc in50 find iout at=-0.05
meas dc ip80 find iout at=0.08
meas dc in80 find iout at=-0.08
meas dc ip300 find iout at=0.3
meas dc in300 find iout at=-0.3
meas dc ip500 find iout at=0.5
meas dc in500 find iout at=-0.5
let gm_us = (iup - idn)/0.004
let i_offset_ua = ioff
let i_peak_pos_ua = ip50
let i_peak_neg_ua = -in50
let i_pos80_ua = ip80
let i_neg80_ua = -in80
let gm80_ratio_pos = ip80/0.08/gm_us
let gm80_ratio_neg = -in80/0.08/gm_us
let i_pos300_ua = ip300
let i_neg300_ua = -in300
let i_pos500_ua = ip500
let i_neg500_ua = -in500
print gm_us i_offset_ua i_peak_pos_ua i_peak_neg_ua i_pos80_ua i_neg80_ua gm80_ratio_pos gm80_ratio_neg
print i_pos300_ua i_neg300_ua i_pos500_ua i_neg500_ua

* output resistance at zero input, gate from 0.4 V to 1.5 V or VIN - 0.3 V
alter vdiff dc = 0
op
let vtop = v(vin) - 0.3
if vtop gt 1.5
  let vtop = 1.5
end
set vtop = $&vtop
dc vgate 0.4 $vtop 0.01
let iout = i(vmeas)*1e6
let gout = abs(deriv(iout))
meas dc gout_max max gout
meas dc iout_max max iout
meas dc iout_min min iout
let rout_min_kohm = 1e3/gout_max
let i_out_span_ua = iout_max - iout_min
let rout_vtop = $vtop
print rout_min_kohm i_out_span_ua rout_vtop

* common mode from 0 V to 1.3 V with zero difference
alter vgate dc = 0.8
dc vcm 0 1.3 0.01
let iout = i(vmeas)*1e6
let iabs = abs(iout)
meas dc i_cm_max_ua max iabs
print i_cm_max_ua

* idle supply current from a transient at zero input
tran 10n 2u
meas tran iidle avg i(va2) from=1.5u to=2u
let i_idle_ua = -iidle*1e6
print i_idle_ua

* A2 disabled with the bias running: no supply current and no gate current
alter va2en dc = 0
tran 10n 2u
meas tran ioffs avg i(va2) from=1.5u to=2u
meas tran ioffg avg i(vmeas) from=1.5u to=2u
let i_off_na = -ioffs*1e9
let i_gate_off_na = ioffg*1e9
print i_off_na i_gate_off_na
.endc
.end
