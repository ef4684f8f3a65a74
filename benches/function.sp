* function: whole IP, cold start with calibration at 0.1 mA, then a ramp to 10 mA
.include spice/ldo_core.spice
.include spice/ldo_logic.spice
.include spice/birate_ldo.spice

vsup vsrc 0 {vdd}
rsup vsrc vin 0.5
vref vrefs 0 {vref}
rref vrefs vref 1k

* logic inputs through kit inverters, as a neighbouring block drives them
vclk clks 0 pulse({vdd} 0 0.25u 2n 2n 248n 500n)
vrst rsts 0 pwl(0 {vdd} 0.5u {vdd} 0.502u 0)
ven ens 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
xiclk clks 0 0 vin vin clk sky130_fd_sc_hd__inv_1
xirst rsts 0 0 vin vin rst_n sky130_fd_sc_hd__inv_1
xien ens 0 0 vin vin en sky130_fd_sc_hd__inv_1

xdut vin 0 vref vout clk en rst_n ready birate_ldo

* load: 12 kOhm (0.1 mA), then a sink ramped to 9.9 mA with a 1 us edge
rload vout 0 12k
iload vout 0 pwl(0 0 24u 0 25u 9.9m)

.control
save v(vout) v(ready) v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) i(vsup)
tran 5n 34u
meas tran v_0m1 avg v(vout) from=19u to=24u
meas tran v_10m avg v(vout) from=29u to=34u
meas tran top_0m1 max v(vout) from=19u to=24u
meas tran bottom_0m1 min v(vout) from=19u to=24u
meas tran top_10m max v(vout) from=29u to=34u
meas tran bottom_10m min v(vout) from=29u to=34u
meas tran ready_end find v(ready) at=34u
meas tran b0 find v(xdut.t0) at=34u
meas tran b1 find v(xdut.t1) at=34u
meas tran b2 find v(xdut.t2) at=34u
meas tran b3 find v(xdut.t3) at=34u
meas tran b4 find v(xdut.t4) at=34u
let err_0m1 = (v_0m1 - 1.2)/1.2*100
let err_10m = (v_10m - 1.2)/1.2*100
let worst = max(abs(err_0m1), abs(err_10m))
let drift_0m1 = (top_0m1 - bottom_0m1)*1e3
let drift_10m = (top_10m - bottom_10m)*1e3
let flat = (drift_0m1 le 1) and (drift_10m le 1)
let code = (b0 gt 0.9) + 2*(b1 gt 0.9) + 4*(b2 gt 0.9) + 8*(b3 gt 0.9) + 16*(b4 gt 0.9)
let ready_ok = ready_end gt 0.9
echo "err_0m1_pct = $&err_0m1"
echo "err_10m_pct = $&err_10m"
echo "code = $&code"
echo "ready = $&ready_ok"
echo "drift_0m1_mv = $&drift_0m1"
echo "drift_10m_mv = $&drift_10m"
* no READY or a window that still moves by more than 1 mV in 5 us, no figure: the row then fails
* as not measured
if ready_ok and flat
  echo "vout_err_pct = $&worst"
end
.endc
.end
