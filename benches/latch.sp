ldo_latch strobe timing, output levels and threshold

vdd vin 0 {vdd}
vml vin vinl 0

* strobe at 2 MHz through a kit driver, high for 250 ns
vstr str_s 0 pulse(0 {vdd} 0.5u 1n 1n 250n 500n)
xbstr str_s 0 0 vin vin strobe sky130_fd_sc_hd__buf_2

* CMP high, then low, then a slow ramp across the threshold
* 100 kOhm stands in for A1's output resistance, so kickback is seen
vcmp cmps 0 pwl(0 {vdd} 2u {vdd} 2.01u 0 4u 0 4.01u 0.6 54u 1.6)
rcmp cmps cmp 100k
ccmp cmp 0 50f

xdut vinl 0 strobe cmp q ldo_latch

* next stage, a kit inverter standing in for the logic input
xload q 0 0 vin vin qload sky130_fd_sc_hd__inv_1

.tran 1n 54u
.control
run
let vh = v(vin)[0]/2
set vh = $&vh
meas tran tstr when v(strobe)=$vh rise=1
meas tran tq when v(q)=0.9 rise=1
let t_decide_ns = (tq - tstr)*1e9
echo "t_decide_ns = $&t_decide_ns"

* levels: decided high, reset, decided low
meas tran qhigh find v(q) at=0.74u
meas tran qreset find v(q) at=0.99u
meas tran qlow find v(q) at=2.74u
let ok = (qhigh gt 0.9*2*vh) * (qreset lt 0.1*2*vh) * (qlow lt 0.1*2*vh)
echo "latch_ok = $&ok"

* threshold, CMP at the first Q = 1 on the ramp
meas tran tth when v(q)=0.9 rise=1 td=4.2u
meas tran threshold_v find v(cmp) at=tth

* static current with STROBE low, and the mean over strobing
meas tran istatic avg i(vml) from=2.8u to=2.95u
meas tran iavg avg i(vml) from=0.4u to=1.9u
let istatic_na = abs(istatic)*1e9
let iavg_ua = abs(iavg)*1e6
echo "istatic_na = $&istatic_na"
echo "iavg_ua = $&iavg_ua"
.endc
.end
