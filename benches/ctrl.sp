ldo_logic cold start, power-down and warm wake with a comparator of fixed offset

.param vdd=1.8
.param t_reset=1.1u t_en=2.1u t_off=20.1u t_wake=25.1u
.include spice/ldo_logic.spice

vin vin 0 {vdd}

* Clock through a kit inverter
vclk clk_n 0 pulse({vdd} 0 0 300p 300p 249.7n 500n)
xclk clk_n 0 0 vin vin clk sky130_fd_sc_hd__inv_1

* Enable and reset through kit inverters
* They move 100 ns after a rising clock edge, so the synchroniser sees no race.
ven en_n 0 pwl(0 {vdd} {t_en} {vdd} {t_en+300p} 0 {t_off} 0 {t_off+300p} {vdd} {t_wake} {vdd}
+ {t_wake+300p} 0)
xen en_n 0 0 vin vin en sky130_fd_sc_hd__inv_1
vrst rst_src 0 pwl(0 {vdd} {t_reset} {vdd} {t_reset+300p} 0)
xrst rst_src 0 0 vin vin rst_n sky130_fd_sc_hd__inv_1

* Comparator with an offset of 20 LSB
* Q is high while STROBE is high and the trial code is below 19.5, so the search must end at 19.
bcode code 0 v = (v(t0) > {vdd/2}) + 2*(v(t1) > {vdd/2}) + 4*(v(t2) > {vdd/2}) + 8*(v(t3) > {vdd/2})
+ + 16*(v(t4) > {vdd/2})
bq q_src 0 v = {vdd} * (v(strobe) > {vdd/2}) * (v(code) < 19.5)
rq q_src q 10k
cq q 0 20f

xlogic vin 0 clk en rst_n q t0 t1 t2 t3 t4 half cal eq strobe hold a2en preset ssen ssbyp bleed
+ ready enbuf ldo_logic

* Loads of the analog switch gates
cl_t0 t0 0 5f
cl_t1 t1 0 5f
cl_t2 t2 0 5f
cl_t3 t3 0 5f
cl_t4 t4 0 5f
cl_half half 0 5f
cl_cal cal 0 20f
cl_eq eq 0 10f
cl_strobe strobe 0 10f
cl_hold hold 0 20f
cl_a2en a2en 0 10f
cl_preset preset 0 10f
cl_ssen ssen 0 10f
cl_ssbyp ssbyp 0 10f
cl_bleed bleed 0 10f
cl_ready ready 0 10f
cl_enbuf enbuf 0 50f

.control
save v(vin) v(clk) v(en) v(q) v(code) v(t0) v(t1) v(t2) v(t3) v(t4) v(cal) v(eq) v(strobe) v(hold)
+ v(a2en) v(preset) v(ssbyp) v(bleed) v(ready) v(enbuf) i(vin)
tran 1n 32u

* Cold start
meas tran vin_level avg v(vin) from=1u to=2u
let high_level = 0.95 * vin_level
meas tran t_en_rise when v(en)=0.9 rise=1
meas tran t_ready when v(ready)=0.9 rise=1
meas tran t_a2en when v(a2en)=0.9 rise=1
meas tran t_first_strobe when v(strobe)=0.9 rise=1
meas tran t_last_strobe when v(strobe)=0.9 fall=5
meas tran code_cold find v(code) at=19u
let search_from = t_en_rise + 10n
let search_to = t_last_strobe - 1n
meas tran hold_min_search min v(hold) from=$&search_from to=$&search_to
let t_ready_us = (t_ready - t_en_rise) * 1e6
let search_us = (t_last_strobe - t_first_strobe) * 1e6
let hold_during_search = hold_min_search gt high_level
echo "code = $&code_cold"
echo "t_ready_us = $&t_ready_us"
echo "search_us = $&search_us"
echo "hold_during_search = $&hold_during_search"

* Power-down
meas tran hold_pd min v(hold) from=20.2u to=25u
meas tran ready_pd max v(ready) from=20.2u to=25u
meas tran code_pd find v(code) at=24u
let hold_in_pd = hold_pd gt high_level
let ready_in_pd = ready_pd gt 0.9
echo "hold_in_pd = $&hold_in_pd"
echo "ready_in_pd = $&ready_in_pd"
echo "code_in_pd = $&code_pd"

* Warm wake
meas tran t_wake_rise when v(en)=0.9 rise=2
meas tran t_ready_wake when v(ready)=0.9 rise=2
meas tran t_hold_wake when v(hold)=0.9 fall=2
meas tran strobe_wake max v(strobe) from=25.1u to=32u
meas tran code_wake find v(code) at=31.9u
let ready_after_wake_us = (t_ready_wake - t_wake_rise) * 1e6
let hold_release_wake_ns = (t_hold_wake - t_wake_rise) * 1e9
let search_at_wake = strobe_wake gt 0.9
echo "ready_after_wake_us = $&ready_after_wake_us"
echo "hold_release_wake_ns = $&hold_release_wake_ns"
echo "search_at_wake = $&search_at_wake"
echo "code_after_wake = $&code_wake"

* Supply current with the logic idle after READY
meas tran ivin_idle avg i(vin) from=30u to=31.9u
let idle_ua = -ivin_idle * 1e6
echo "idle_ua = $&idle_ua"
.endc

.end
