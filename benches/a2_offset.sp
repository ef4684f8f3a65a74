ldo_a2 output current at zero input, for mismatch samples

vdd vin 0 {vdd}
vdrv vdrv 0 {vdd}
ven enin 0 {vdd}
xbuf enin 0 0 vdrv vdrv en sky130_fd_sc_hd__buf_2

* 1 uA bias sink from ldo_bias
xbias vin 0 en iba1 iba2 ibdac ldo_bias
xlda1 iba1 iba1 vin vin sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlddac ibdac ibdac vin vin sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* both inputs at 1.2 V through 1 kOhm
vcm vn_src 0 1.2
rp vn_src vp 1k
rn vn_src vn 1k

* gate held at 0.85 V and 1.10 V, the 10 mA and 0.5 mA points
va2 va2 0 {vdd}
vgate gate_src 0 0.85
vmeas gate gate_src 0
xdut va2 0 en vp vn gate iba2 ldo_a2

.control
op
let i_offset_ua = i(vmeas)*1e6
let i_idle_ua = -i(va2)*1e6
print i_offset_ua i_idle_ua
alter vgate dc = 1.1
op
let i_offset_1v1_ua = i(vmeas)*1e6
print i_offset_1v1_ua
.endc
.end
