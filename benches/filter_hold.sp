* filter_hold: VFILT held in power-down with VOUT discharged, its drift and its leakage equilibrium
* EN and PRESET low as in power-down; VOUT at 0 V, where the load leaves it in a long power-down.
vsup vin 0 {vdd}
ven en 0 0
vpre preset 0 0
vout vout 0 0
xdut vin 0 en preset vout vfilt ldo_filter

* VFILT starts at the regulated 1.2 V that the last burst left on it
.ic v(vfilt)=1.2

.control
save v(vfilt)
tran 10u 50m
meas tran v1ms find v(vfilt) at=1m
meas tran v50ms find v(vfilt) at=50m
let drift = (1.2 - v1ms)*1e3
echo "drift_mv_per_ms = $&drift"
echo "vfilt_50ms = $&v50ms"
op
let veq = v(vfilt)
echo "vfilt_eq = $&veq"
.endc
.end
