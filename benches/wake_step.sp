* wake_step: 0.5 to 10 mA load step with a 1 us edge straight after a warm wake's READY, clock stopped
* Cold start at 0.5 mA, whose READY rises at 13.75 us, then a 5 us power-down from 15 us and the
* wake at 20 us. The wake's READY rises at the clock edge of 25.25 us; the clock stops at 25.4 us
* and the step starts at 25.3 us.
.include spice/ldo_core.spice
.include spice/ldo_logic.spice
.include spice/birate_ldo.spice

vsup vsrc 0 {vdd}
rsup vsrc vin 0.5
vref vrefs 0 {vref}
rref vrefs vref 1k

* clock gated by a kit AND gate: stopped from 14.5 us, running at the wake, stopped again at READY
vclk clkp 0 pulse(0 {vdd} 0.25u 2n 2n 248n 500n)
vrun runs 0 pwl(0 0 14.5u 0 14.502u {vdd} 20u {vdd} 20.002u 0 25.4u 0 25.402u {vdd})
xirun runs 0 0 vin vin run sky130_fd_sc_hd__inv_1
xgclk clkp run 0 0 vin vin clk sky130_fd_sc_hd__and2_1
vrst rsts 0 pwl(0 {vdd} 0.5u {vdd} 0.502u 0)
ven ens 0 pwl(0 {vdd} 1u {vdd} 1.002u 0 15u 0 15.002u {vdd} 20u {vdd} 20.002u 0)
xirst rsts 0 0 vin vin rst_n sky130_fd_sc_hd__inv_1
xien ens 0 0 vin vin en sky130_fd_sc_hd__inv_1

xdut vin 0 vref vout clk en rst_n ready birate_ldo

* load: 2.4 kOhm (0.5 mA) and a sink of 9.5 mA from 25.3 us
rload vout 0 2.4k
iload vout 0 pwl(0 0 25.3u 0 26.3u 9.5m)

.control
save v(vout) v(ready) v(en) v(xdut.preset) v(xdut.a2en)
* steps of up to 10 ns, the edges get their own
tran 5n 36u 0 10n
meas tran t_ready when v(ready)=0.9 rise=2
meas tran vpre avg v(vout) from=24.8u to=25.3u
meas tran vmin min v(vout) from=25.3u to=36u
meas tran preset_at_step find v(xdut.preset) at=25.3u
meas tran a2en_at_step find v(xdut.a2en) at=25.3u
let t_ready_us = (t_ready - 20u)*1e6
let undershoot = (vpre - vmin)*1e3
echo "t_ready_wake_us = $&t_ready_us"
echo "vout_pre_v = $&vpre"
echo "undershoot_mv = $&undershoot"
.endc
.end
