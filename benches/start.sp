* start: cold start at {iload}, clock stopped after READY, 5 us power-down, warm wake
.param iload=1m
.include spice/ldo_core.spice
.include spice/ldo_logic.spice
.include spice/birate_ldo.spice

vsup vsrc 0 {vdd}
rsup vsrc vin 0.5
vref vrefs 0 {vref}
rref vrefs vref 1k

* clock gated by a kit AND gate: stopped from 17 us, running again at the wake
vclk clkp 0 pulse(0 {vdd} 0.25u 2n 2n 248n 500n)
vrun runs 0 pwl(0 0 17u 0 17.002u {vdd} 25u {vdd} 25.002u 0)
xirun runs 0 0 vin vin run sky130_fd_sc_hd__inv_1
xgclk clkp run 0 0 vin vin clk sky130_fd_sc_hd__and2_1
vrst rsts 0 pwl(0 {vdd} 0.5u {vdd} 0.502u 0)
ven ens 0 pwl(0 {vdd} 1u {vdd} 1.002u 0 20u 0 20.002u {vdd} 25u {vdd} 25.002u 0)
xirst rsts 0 0 vin vin rst_n sky130_fd_sc_hd__inv_1
xien ens 0 0 vin vin en sky130_fd_sc_hd__inv_1

xdut vin 0 vref vout clk en rst_n ready birate_ldo
rload vout 0 {1.2/iload}

.control
save v(vout) v(en) v(ready) i(vsup)
tran 5n 40u
write start.raw v(vout) v(en) v(ready) i(vsup)
.endc
.end
