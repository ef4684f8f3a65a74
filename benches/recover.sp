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

* The run stops at the first whole microsecond from 10 us on at which VOUT's last 5 us lie inside
* 1 % and move by 1 mV or less, and otherwise ends at 40 us.
let check = 10e-6
repeat 30
  stop when time = $&check
  let check = check + 1e-6
end
tran 10n 40u
let back = 0
repeat 30
  if back eq 0
    let n = length(time)
    let now = time[n-1]
    let from = now - 5e-6
    meas tran window_top max v(vout) from=$&from to=$&now
    meas tran window_bottom min v(vout) from=$&from to=$&now
    meas tran window_mean avg v(vout) from=$&from to=$&now
    let back = ((window_top - window_bottom) le 1e-3)*(abs(window_mean - 1.2) le 12e-3)
    if back eq 0
      resume
    end
  end
end
write recover.raw v(vout) v(xdut.xcore.vfilt) v(xdut.xcore.gate) v(xdut.xcore.ovr)
.endc
.end
