ldo_latch sampling, decision time, output levels and input offset

.param vbase = 0.55
.param step = 0.05

vdd vin 0 {vdd}
vml vin vinl 0

* controls through kit drivers, as the search at two clock cycles a bit
* CAL high, EQ high for 250 ns at the start of each 1 us bit, STROBE high for its second half
ven cal_s 0 {vdd}
veq eq_s 0 pulse(0 {vdd} 0 2n 2n 246n 1u)
vstr str_s 0 pulse(0 {vdd} 0.5u 2n 2n 496n 1u)
xbcal cal_s 0 0 vin vin cal sky130_fd_sc_hd__buf_2
xbeq eq_s 0 0 vin vin eq sky130_fd_sc_hd__buf_2
xbstr str_s 0 0 vin vin strobe sky130_fd_sc_hd__buf_2

* CMP at vbase through EQ, then vbase + step at 0.3 us into the second bit and vbase - step
* into the third, the same level through the EQ of each bit. The first bit charges REF from its
* start.
* 100 kOhm and 0.24 pF stand for A1's output in calibration, so kickback is seen, and CMP has
* settled by the strobe
vcmp cmps 0 pwl(0 {vbase} 1.3u {vbase} 1.32u {vbase + step} 2u {vbase + step} 2.002u {vbase}
+ 2.3u {vbase} 2.32u {vbase - step} 3u {vbase - step} 3.002u {vbase})
rcmp cmps cmp 100k
ccmp cmp 0 0.24p

xdut vinl 0 strobe cal eq cmp q ldo_latch

* next stage, a kit inverter standing in for the logic input
xload q 0 0 vin vin qload sky130_fd_sc_hd__inv_1

.control
save v(vin) v(q) v(strobe) v(cmp) v(xdut.ref) i(vml)

* decision, levels and current with a 50 mV departure each way
tran 1n 3u
let vh = v(vin)[0]/2
set vh = $&vh
let vfull = v(vin)[0]
set vfull = $&vfull
meas tran tstr when v(strobe)=$vh rise=2
meas tran tq when v(q)=$vh rise=1 td=1u
let t_decide_ns = (tq - tstr)*1e9
echo "t_decide_ns = $&t_decide_ns"
meas tran qhigh find v(q) at=1.98u
meas tran qreset find v(q) at=2.2u
meas tran qlow find v(q) at=2.98u
let ok = (qhigh gt 0.9*$vfull) * (qreset lt 0.1*$vfull) * (qlow lt 0.1*$vfull)
echo "latch_ok = $&ok"

* held level against CMP's through EQ, just before the strobe
meas tran cmpeq find v(cmp) at=1.24u
meas tran refheld find v(xdut.ref) at=1.45u
let hold_error_mv = (refheld - cmpeq)*1000
echo "hold_error_mv = $&hold_error_mv"

* static current with STROBE low, and the mean over a bit
meas tran istatic avg i(vml) from=2.3u to=2.45u
meas tran iavg avg i(vml) from=1u to=2u
let istatic_na = abs(istatic)*1e9
let iavg_ua = abs(iavg)*1e6
echo "istatic_na = $&istatic_na"
echo "iavg_ua = $&iavg_ua"

* input offset: the departure from the held level at which Q turns, by bisection
* Each run is the first two bits. The held level's own charge is part of the figure.
set low = -0.02
set high = 0.02
repeat 10
  let mid = ($low + $high)/2
  set mid = $&mid
  alterparam step = $mid
  reset
  tran 1n 2u
  meas tran qend find v(q) at=1.98u
  let decided = qend gt $vh
  if decided
    set high = $mid
  else
    set low = $mid
  end
end
let offset_mv = ($low + $high)/2*1000
let inside = (abs($low) lt 0.0199)*(abs($high) lt 0.0199)
if inside
  echo "offset_mv = $&offset_mv"
end
.endc
.end
