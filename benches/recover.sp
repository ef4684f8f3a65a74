* recover: VOUT and VFILT started off target in the regulated state, time back within 1 %
.param code=16

.include spice/ldo_core.spice
.include benches/ready.inc

* A vstart of zero or below counts from VIN, so vstart=-0.02 starts at VIN - 20 mV.
.param vbegin={vstart > 0 ? vstart : vdd + vstart}

vsup vsrc 0 {vdd}
rsup vsrc vin 0.5
vref vrefs 0 {vref}
rref vrefs vref 1k

xdut vin 0 vref vout tb_ready code={code}

* load, a resistor drawing iload at 1.2 V
rload vout 0 {1.2/iload}

* The operating point is solved with both nodes held at vbegin, and the transient releases them.
* The slow-error detector starts idle, its delay empty, as if VOUT had only just been pushed off.
.ic v(vout)={vbegin} v(xdut.xcore.vfilt)={vbegin}
.ic v(xdut.xcore.xwatch.delay)=0 v(xdut.xcore.ovr)=0

.control
save v(vout) v(xdut.xcore.vfilt) v(xdut.xcore.gate) v(xdut.xcore.ovr)
tran 10n 40u
write recover.raw v(vout) v(xdut.xcore.vfilt) v(xdut.xcore.gate) v(xdut.xcore.ovr)
.endc
.end
