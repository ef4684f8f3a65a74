* start: cold start at {iload}, two 5 us power-downs, each followed by a warm wake
* In the second power-down a bench switch stands in for the leakage of a long one: it pulls the
* internal node VFILT to {vfilt_pd} from 35.5 to 39.5 us. The held VFILT drifts at up to 3.8 mV/ms
* toward 0.25 V at ff_105C_1v98 (filter_hold bench), so a power-down of a second leaves it near
* 0.25 V. Every start ends in the same state (code, load, clock stopped), so all three settle
* toward one final value. It comes from the last 5 us, which start 31 us after the second wake.
.param iload=1m
.param vfilt_pd=0.25
.include spice/ldo_core.spice
.include spice/ldo_logic.spice
.include spice/birate_ldo.spice

vsup vsrc 0 {vdd}
rsup vsrc vin 0.5
vref vrefs 0 {vref}
rref vrefs vref 1k

* clock gated by a kit AND gate: stopped from 17, 33 and 48 us, about 3 us after each READY, and
* running again at each wake
vclk clkp 0 pulse(0 {vdd} 0.25u 2n 2n 248n 500n)
vrun runs 0 pwl(0 0 17u 0 17.002u {vdd} 25u {vdd} 25.002u 0 33u 0 33.002u {vdd} 40u {vdd}
+ 40.002u 0 48u 0 48.002u {vdd})
xirun runs 0 0 vin vin run sky130_fd_sc_hd__inv_1
xgclk clkp run 0 0 vin vin clk sky130_fd_sc_hd__and2_1
vrst rsts 0 pwl(0 {vdd} 0.5u {vdd} 0.502u 0)
ven ens 0 pwl(0 {vdd} 1u {vdd} 1.002u 0 20u 0 20.002u {vdd} 25u {vdd} 25.002u 0 35u 0
+ 35.002u {vdd} 40u {vdd} 40.002u 0)
xirst rsts 0 0 vin vin rst_n sky130_fd_sc_hd__inv_1
xien ens 0 0 vin vin en sky130_fd_sc_hd__inv_1

xdut vin 0 vref vout clk en rst_n ready birate_ldo
rload vout 0 {1.2/iload}

* leakage stand-in, closed from 35.5 to 39.5 us
vpd vpd 0 {vfilt_pd}
vleak leakc 0 pwl(0 0 35.5u 0 35.51u 1 39.5u 1 39.51u 0)
sleak xdut.xcore.vfilt vpd leakc 0 swleak
.model swleak sw vt=0.5 vh=0 ron=1k roff=1e15

.control
save v(vout) v(en) v(ready) i(vsup) v(xdut.xcore.vfilt)
* steps of up to 10 ns, the edges get their own
tran 5n 76u 0 10n
write start.raw v(vout) v(en) v(ready) i(vsup)
meas tran vfilt_wake find v(xdut.xcore.vfilt) at=24.9u
meas tran vfilt_wake_leak find v(xdut.xcore.vfilt) at=39.9u
.endc
.end
