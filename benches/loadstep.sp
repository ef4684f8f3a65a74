* loadstep: 0.5 to 10 to 0.5 mA with 1 us edges, code from a parameter
.param code=16
.include spice/ldo_core.spice
.include benches/ready.inc

vsup vsrc 0 {vdd}
rsup vsrc vin 0.5
vref vrefs 0 {vref}
rref vrefs vref 1k

xdut vin 0 vref vout tb_ready code={code}

* load: 2.4 kOhm (0.5 mA) and a sink of 9.5 mA
rload vout 0 2.4k
iload vout 0 pwl(0 0 20u 0 21u 9.5m 40u 9.5m 41u 0)

* The regulated state as the first guess. Before A2's sink was cascoded, VOUT = VIN was a second
* operating point, and the solver found it at ff_105C_1v98.
.nodeset v(vout)=1.2

.control
save v(vout) v(xdut.xcore.gate) v(xdut.xcore.vfilt) i(vsup)
tran 5n 60u
write loadstep.raw v(vout) v(xdut.xcore.gate) i(vsup)
meas tran vpre avg v(vout) from=18u to=20u
meas tran vmin min v(vout) from=20u to=40u
meas tran vmax max v(vout) from=40u to=60u
meas tran vend avg v(vout) from=58u to=60u
meas tran gate_pre avg v(xdut.xcore.gate) from=18u to=20u
meas tran gate_min min v(xdut.xcore.gate) from=20u to=40u
meas tran gate_max max v(xdut.xcore.gate) from=40u to=60u
let undershoot = (vpre - vmin)*1e3
let overshoot = (vmax - vpre)*1e3
echo "undershoot_mv = $&undershoot"
echo "overshoot_mv = $&overshoot"
echo "vout_pre_v = $&vpre"
echo "vout_end_v = $&vend"
echo "gate_pre_v = $&gate_pre"
echo "gate_min_v = $&gate_min"
echo "gate_max_v = $&gate_max"
.endc
.end
