* iq: quiescent current, no load, clock stopped after READY
.include spice/ldo_core.spice
.include spice/ldo_logic.spice
.include spice/birate_ldo.spice

vsup vsrc 0 {vdd}
rsup vsrc vin 0.5
vref vrefs 0 {vref}
rref vrefs vref 1k

vclk clkp 0 pulse(0 {vdd} 0.25u 2n 2n 248n 500n)
vrun runs 0 pwl(0 0 17u 0 17.002u {vdd})
xirun runs 0 0 vin vin run sky130_fd_sc_hd__inv_1
xgclk clkp run 0 0 vin vin clk sky130_fd_sc_hd__and2_1
vrst rsts 0 pwl(0 {vdd} 0.5u {vdd} 0.502u 0)
ven ens 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
xirst rsts 0 0 vin vin rst_n sky130_fd_sc_hd__inv_1
xien ens 0 0 vin vin en sky130_fd_sc_hd__inv_1

xdut vin 0 vref vout clk en rst_n ready birate_ldo

.control
save v(vout) v(ready) i(vsup)
* steps of up to 10 ns, the edges get their own
tran 5n 50u 0 10n
meas tran isup avg i(vsup) from=45u to=50u
meas tran ready_end find v(ready) at=50u
meas tran vout_end avg v(vout) from=45u to=50u
meas tran vout_max max v(vout) from=25u to=50u
meas tran vout_min min v(vout) from=25u to=50u
let vout_pp = (vout_max - vout_min)*1e3
let iq = -isup*1e6
echo "vout_v = $&vout_end"
* a limit cycle shows as ripple with the clock stopped, and its mean is no idle current
echo "vout_pp_mv = $&vout_pp"
if ready_end gt 0.9
  echo "iq_ua = $&iq"
end
.endc
.end
