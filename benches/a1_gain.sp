* a1_gain: A1's first-stage DC gain in the regulated state at {iload}
.param iload=1m code=16

* VIN is held stiff: through the supply's 0.5 Ohm the load's AC current moved VIN, and the first
* stage's supply gain at 10 mA then outweighed its gain from the tiny closed-loop input
vsup vin 0 {vdd}
vref vrefs 0 {vref}
rref vrefs vref 1k

* regulated-state controls through kit buffers
vt0 t0i 0 {vdd*(code - 2*floor(code/2))}
vt1 t1i 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vt2 t2i 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vt3 t3i 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vt4 t4i 0 {vdd*(floor(code/16) - 2*floor(code/32))}
xb0 t0i 0 0 vin vin t0 sky130_fd_sc_hd__buf_2
xb1 t1i 0 0 vin vin t1 sky130_fd_sc_hd__buf_2
xb2 t2i 0 0 vin vin t2 sky130_fd_sc_hd__buf_2
xb3 t3i 0 0 vin vin t3 sky130_fd_sc_hd__buf_2
xb4 t4i 0 0 vin vin t4 sky130_fd_sc_hd__buf_2
xbhi vin 0 0 vin vin hi sky130_fd_sc_hd__buf_2
xblo 0 0 0 vin vin lo sky130_fd_sc_hd__buf_2

* the core's blocks, as in the loop bench with the loop closed
xbias vin 0 hi iba1 iba2 ibdac ldo_bias
xa1 vin 0 hi lo lo vfb vref vrs gate cmp iba1 itp itn itrk ldo_a1
xdac vin 0 ibdac t0 t1 t2 t3 t4 lo itp itn ldo_trimdac
xlat vin 0 lo lo lo cmp q ldo_latch
xa2 vin 0 hi vout vfilt gate iba2 ldo_a2
xfilt vin 0 hi lo vout vfilt ldo_filter
xss vin 0 hi hi vref vrs ldo_softstart
xpass vin 0 hi lo lo gate vout tap itrk low2 low1 high1 high2 ldo_pass
xwatch vin 0 vref iba1 low2 low1 high1 high2 lo lo lo ovr ldo_watch

rload vout 0 {1.2/iload}

* probe in series with A1's VFB input, so the loop holds VFB - VRS small with no common-mode
* signal, which the mirror's unequal drains would otherwise turn into a false gain
vprobe tap vfb dc 0 ac 1m

.nodeset v(vout)=1.2

.control
save v(vout) v(itp) v(cmp) v(vfb) v(vrs)
op
print v(vout) v(itp) v(cmp)
let regulated = (v(vout) gt 1.08)*(v(vout) lt 1.32)
set vreg = $&v(vout)
set regulated = $&regulated

* The ratio is read at 0.1 Hz and 1 Hz, far below the first stage's Miller pole, and is taken
* only when the two agree within 0.1 dB.
ac dec 10 0.1 1
let stage = db(v(itp)) - db(v(vfb) - v(vrs))
meas ac g_low find stage at=0.1
meas ac g_high find stage at=1
let valid = $regulated*(abs(g_low - g_high) lt 0.1)
if valid gt 0
  echo "first_stage_gain_db = $&g_high"
else
  echo "first stage gain not taken: vout $vreg, 0.1 Hz $&g_low dB, 1 Hz $&g_high dB"
end
.endc
.end
