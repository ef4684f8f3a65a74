* trim_check: the code that the search finds against the code that nulls VOUT when regulated
.include spice/ldo_core.spice
.include spice/ldo_logic.spice

* The core and the logic are wired as in birate_ldo, with a kit mux on every control. With sel
* low the logic drives the core, as in the function bench. With sel high the bench holds the
* regulated state at its own code, so the null is found on the same core with the same mismatch.
.param sel = 0
.param code = 16
.param ild = 0

vsup vsrc 0 {vdd}
rsup vsrc vin 0.5
vref vrefs 0 {vref}
rref vrefs vref 1k

* logic inputs through kit inverters, as in the function bench
vclk clks 0 pulse({vdd} 0 0.25u 2n 2n 248n 500n)
vrst rsts 0 pwl(0 {vdd} 0.5u {vdd} 0.502u 0)
ven ens 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
xiclk clks 0 0 vin vin clk sky130_fd_sc_hd__inv_1
xirst rsts 0 0 vin vin rst_n sky130_fd_sc_hd__inv_1
xien ens 0 0 vin vin en sky130_fd_sc_hd__inv_1

xlogic vin 0 clk en rst_n q lt0 lt1 lt2 lt3 lt4 lhalf lcal leq lstrobe lhold la2en lpreset lssen
+ lssbyp lbleed ready lenbuf ldo_logic

* regulated state at the bench's code
vsel sels 0 {vdd*sel}
vt0 t0s 0 {vdd*(code - 2*floor(code/2))}
vt1 t1s 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vt2 t2s 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vt3 t3s 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vt4 t4s 0 {vdd*(floor(code/16) - 2*floor(code/32))}
xbsel sels 0 0 vin vin sel sky130_fd_sc_hd__buf_2
xbt0 t0s 0 0 vin vin bt0 sky130_fd_sc_hd__buf_2
xbt1 t1s 0 0 vin vin bt1 sky130_fd_sc_hd__buf_2
xbt2 t2s 0 0 vin vin bt2 sky130_fd_sc_hd__buf_2
xbt3 t3s 0 0 vin vin bt3 sky130_fd_sc_hd__buf_2
xbt4 t4s 0 0 vin vin bt4 sky130_fd_sc_hd__buf_2
xbhi vin 0 0 vin vin hi sky130_fd_sc_hd__buf_2
xblo 0 0 0 vin vin lo sky130_fd_sc_hd__buf_2

* control muxes
xmen lenbuf hi sel 0 0 vin vin enc sky130_fd_sc_hd__mux2_1
xmt0 lt0 bt0 sel 0 0 vin vin t0 sky130_fd_sc_hd__mux2_1
xmt1 lt1 bt1 sel 0 0 vin vin t1 sky130_fd_sc_hd__mux2_1
xmt2 lt2 bt2 sel 0 0 vin vin t2 sky130_fd_sc_hd__mux2_1
xmt3 lt3 bt3 sel 0 0 vin vin t3 sky130_fd_sc_hd__mux2_1
xmt4 lt4 bt4 sel 0 0 vin vin t4 sky130_fd_sc_hd__mux2_1
xmhalf lhalf lo sel 0 0 vin vin half sky130_fd_sc_hd__mux2_1
xmcal lcal lo sel 0 0 vin vin cal sky130_fd_sc_hd__mux2_1
xmeq leq lo sel 0 0 vin vin eq sky130_fd_sc_hd__mux2_1
xmstr lstrobe lo sel 0 0 vin vin strobe sky130_fd_sc_hd__mux2_1
xmhold lhold lo sel 0 0 vin vin hold sky130_fd_sc_hd__mux2_1
xma2en la2en hi sel 0 0 vin vin a2en sky130_fd_sc_hd__mux2_1
xmpre lpreset lo sel 0 0 vin vin preset sky130_fd_sc_hd__mux2_1
xmssen lssen hi sel 0 0 vin vin ssen sky130_fd_sc_hd__mux2_1
xmssby lssbyp hi sel 0 0 vin vin ssbyp sky130_fd_sc_hd__mux2_1
xmbleed lbleed lo sel 0 0 vin vin bleed sky130_fd_sc_hd__mux2_1

xcore vin 0 vref vout enc t0 t1 t2 t3 t4 half cal eq strobe hold a2en preset ssen ssbyp bleed q
+ ldo_core

* load: 12 kOhm (0.1 mA) and a sink for the load regulation
rload vout 0 12k
iload vout 0 {ild}

* the regulated state, not the one with VOUT at VIN
* VOUT alone was not enough at ff_105C_1v98: two of 8 samples found VOUT and VFILT at VIN at one code.
.nodeset v(vout)=1.2 v(xcore.vfilt)=1.2

.control
save v(t0) v(t1) v(t2) v(t3) v(t4) v(cal) v(vout)

* search by the logic, cold start at 0.1 mA
tran 5n 13.5u
meas tran c0 find v(t0) at=12.5u
meas tran c1 find v(t1) at=12.5u
meas tran c2 find v(t2) at=12.5u
meas tran c3 find v(t3) at=12.5u
meas tran c4 find v(t4) at=12.5u
meas tran d0 find v(t0) at=13.5u
meas tran d1 find v(t1) at=13.5u
meas tran d2 find v(t2) at=13.5u
meas tran d3 find v(t3) at=13.5u
meas tran d4 find v(t4) at=13.5u
meas tran cal_a find v(cal) at=12.5u
meas tran cal_b find v(cal) at=13.5u
let found = (c0 gt 0.9) + 2*(c1 gt 0.9) + 4*(c2 gt 0.9) + 8*(c3 gt 0.9) + 16*(c4 gt 0.9)
let later = (d0 gt 0.9) + 2*(d1 gt 0.9) + 4*(d2 gt 0.9) + 8*(d3 gt 0.9) + 16*(d4 gt 0.9)
let searched = (found eq later)*(cal_a lt 0.9)*(cal_b lt 0.9)
set found = $&found
set searched = $&searched
echo "search_done = $searched"
echo "search_code = $found"

* regulated state at the searched code, then one code at a time toward the crossing of 1.2 V
* Far codes are left alone: at ff_105C_1v98 the solver found VOUT at VIN there in two of 8
* samples, and every operating point off the regulated range voids the figure.
set good = 1
alterparam sel = 1
alterparam code = $found
reset
op
let vlight = v(vout)
set vlight = $&vlight
echo "vout at code $found = $vlight"
let up = $vlight lt 1.2
set up = $&up
set now = $found
set vnow = $vlight
set next = $found
set vnext = $vlight
set crossed = 0
let inside = ($vlight gt 1.08)*($vlight lt 1.32)
if inside eq 0
  set good = 0
  set crossed = 1
end
repeat 31
  if $crossed eq 0
    let next = $now + 2*$up - 1
    set next = $&next
    let outside = ($next lt 0) + ($next gt 31)
    if outside
      set good = 0
      set crossed = 1
    else
      alterparam code = $next
      reset
      op
      let vnext = v(vout)
      set vnext = $&vnext
      echo "vout at code $next = $vnext"
      let inside = ($vnext gt 1.08)*($vnext lt 1.32)
      if inside eq 0
        set good = 0
        set crossed = 1
      else
        let over = ($vnext ge 1.2) eq $up
        if over
          set crossed = 1
        else
          set now = $next
          set vnow = $vnext
        end
      end
    end
  end
end
if $up
  set low = $now
  set vlow = $vnow
  set vhigh = $vnext
else
  set low = $next
  set vlow = $vnext
  set vhigh = $vnow
end

* load regulation at the searched code, 0.1 to 10 mA
alterparam code = $found
alterparam ild = 9.9m
reset
op
let vheavy = v(vout)
set vheavy = $&vheavy
let inside = ($vlight gt 1.08)*($vlight lt 1.32)*($vheavy gt 1.08)*($vheavy lt 1.32)
echo "vout_search_0m1_v = $vlight"
echo "vout_search_10m_v = $vheavy"

* no bracket, a second state or no finished search: no figure
if $good
  let nullcode = $low + (1.2 - $vlow)/($vhigh - $vlow)
  let nearest = $low + ((1.2 - $vlow) gt ($vhigh - 1.2))
  echo "null_code = $&nullcode"
  echo "null_code_nearest = $&nearest"
  if $searched
    let searcherror = $found - nullcode
    echo "search_error_lsb = $&searcherror"
  end
end
if inside
  let regulation = ($vheavy - $vlight)/$vlight*100
  echo "load_reg_pct = $&regulation"
end
.endc
.end
