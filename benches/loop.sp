* loop: loop gain at {iload}, broken at the pass gate by double injection
.param iload=1m code=16 a1on=1 a2on=1

vsup vsrc 0 {vdd}
rsup vsrc vin 0.5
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

* path selection for the review runs: a1on=0 isolates A1's output, a2on=0 disables A2
va2on a2oni 0 {vdd*a2on}
va1off a1offi 0 {vdd*(1 - a1on)}
xba2 a2oni 0 0 vin vin a2en sky130_fd_sc_hd__buf_2
xba1 a1offi 0 0 vin vin a1off sky130_fd_sc_hd__buf_2

* the core's blocks, with A1 and A2 on node a and the pass gate on node b
xbias vin 0 hi iba1 iba2 ibdac ldo_bias
xa1 vin 0 hi a1off lo vfb vref vrs a cmp iba1 itp itn itrk ldo_a1
xdac vin 0 ibdac t0 t1 t2 t3 t4 lo itp itn ldo_trimdac
xlat vin 0 lo a1off lo cmp q ldo_latch
xa2 vin 0 a2en vout vfilt a iba2 ldo_a2
xfilt vin 0 hi lo vout vfilt ldo_filter
xss vin 0 hi hi vref vrs ldo_softstart
xpass vin 0 hi lo lo b vout vfb itrk low2 low1 high1 high2 ldo_pass
xwatch vin 0 vref iba1 low2 low1 high1 high2 lo lo lo ovr ldo_watch

* probe: 0 V source from b to a, current injection into a
vinj b a dc 0 ac 1
iinj 0 a dc 0 ac 0

* load
rload vout 0 {1.2/iload}

* The regulated state, since A2 with both inputs near VIN can hold a second state at no load
.nodeset v(vout)=1.2

.control
save v(a) v(b) i(vinj) v(vout) v(vfb)
op
print v(vout) v(a)
ac dec 40 10 1g
write loop.raw v(a) v(b) i(vinj) v(vfb)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 10 1g
set appendwrite
write loop.raw v(a) v(b) i(vinj) v(vfb)
.endc
.end
