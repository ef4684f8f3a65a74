* powerup: VIN ramped from 0 with EN tied to VIN, RST_N released once VIN is in range, at {iload}
* The 10 us ramp is a supply regulator on the board starting into its own soft start. A 100 us
* ramp (tramp=1e-4) gives the pass device's leakage ten times longer to charge VOUT under the hold.
* RST_N comes from a block on another supply (a power-on reset) and is released 2 us after the
* ramp ends. The run ends 1.25 us after READY, which rises 12.75 us after RST_N at every corner
* since the sequence counts clock cycles.
* With aon=1 EN comes from an always-on 1.8 V rail instead. The logic's input bridges read at a
* fixed 0.9 V, so EN tied to VIN reads low below VIN = 0.9 V, while real logic on VIN would read it
* high as soon as it works; EN from the rail covers that case, since the logic then enables the
* analog blocks from the start of the ramp.
.param iload=1e-4
.param tramp=10u
.param aon=0
.param trst={tramp + 2u}
.param tstop={trst + 14u}
.include spice/ldo_core.spice
.include spice/ldo_logic.spice
.include spice/birate_ldo.spice

* supply ramp
vsup vsrc 0 pwl(0 0 {tramp} {vdd})
rsup vsrc vin 0.5
vref vrefs 0 {vref}
rref vrefs vref 1k

* EN tied to VIN, or to the always-on rail with aon=1
ren vin en {100 + 1e12*aon}
vaon aon 0 {vdd}
raon aon en {100 + 1e12*(1 - aon)}

* reset held low until VIN is in range
vrst rsts 0 pwl(0 {vdd} {trst} {vdd} {trst + 2n} 0)
xirst rsts 0 0 vin vin rst_n sky130_fd_sc_hd__inv_1

* clock running from the start, through a kit gate on VIN
vclk clks 0 pulse({vdd} 0 0.25u 2n 2n 248n 500n)
xiclk clks 0 0 vin vin clk sky130_fd_sc_hd__inv_1

* While RST_N is low the logic's decode alone sets HOLD high and every other control low, so the
* flops' unknown power-up state never reaches the analog blocks, and the clock clears them before
* the release (the logic's power-up testbench runs eight random states)
xdut vin 0 vref vout clk en rst_n ready birate_ldo
rload vout 0 {1.2/iload}

* The output starts discharged. With no load it has no DC path while EN is low, and the
* operating point would leave it wherever the solver lands.
.ic v(vout)=0

.tran 5n {tstop}

.control
save v(vout) v(ready) v(rst_n) v(xdut.xcore.holda)
run

* READY at the end decides whether the start finished at all
let n = length(time)
let ready_end = v(ready)[n-1]
let ready_ok = ready_end gt 0.8
meas tran t_rst when v(rst_n)=0.8 rise=1

* peaks up to READY and up to the gate's release after the search, nothing without READY
if ready_ok
  meas tran t_ready when v(ready)=0.8 rise=last
  meas tran t_release when v(xdut.xcore.holda)=0.8 fall=last
  meas tran vout_peak max v(vout) from=0 to=t_ready
  meas tran hold_peak max v(vout) from=0 to=t_release
  let t_ready_us = (t_ready - t_rst)*1e6
  echo "vout_peak_v = $&vout_peak"
  echo "hold_peak_v = $&hold_peak"
  echo "t_ready_us = $&t_ready_us"
end
.endc
.end
