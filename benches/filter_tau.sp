ldo_filter time constant, a 100 mV step on VOUT with EN high and PRESET low

vsup vin 0 {vdd}
ven_s en_s 0 {vdd}
vpre_s pre_s 0 0
xben en_s 0 0 vin vin en sky130_fd_sc_hd__buf_2
xbpre pre_s 0 0 vin vin preset sky130_fd_sc_hd__buf_2

* VOUT from the regulated 1.2 V up to 1.3 V, edge well under tau
vout vout 0 pwl(0 1.2 10u 1.2 10.01u 1.3)
xdut vin 0 en preset vout vfilt ldo_filter

.control
save v(vfilt) v(vout)
tran 50n 210u
meas tran v0 find v(vfilt) at=9.9u
meas tran v1 find v(vfilt) at=210u
let target = v0 + (v1 - v0)*(1 - exp(-1))
meas tran t63 when v(vfilt)=$&target rise=1
let tau = (t63 - 10.005u)*1e6
echo "tau_us = $&tau"
.endc
.end
