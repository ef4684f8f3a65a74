* function: whole IP, cold start with calibration at 0.1 mA, then a ramp to 10 mA
.include spice/ldo_core.spice
.include spice/ldo_logic.spice

* The core and the logic are wired as in birate_ldo, with a selector on the controls that the
* regulated state needs at another level than the reset logic gives (below). With SEL
* low the logic drives the core through the whole transient. After it, SEL high hands the
* controls to the bench, which holds the regulated state at its own code, so the code that nulls
* A1's input is found on the same core and the same mismatch draw as the search.

vsup vsrc 0 {vdd}
rsup vsrc vin 0.5
vref vrefs 0 {vref}
rref vrefs vref 1k

* logic inputs through kit gates, as a neighbouring block drives them
* The clock stops at 17 us, after READY, as the port rules allow. Its edges set most of the time
* steps, and the windows read the same with it running (design notes, CPU time of the sign-off).
vclk clks 0 pulse({vdd} 0 0.25u 2n 2n 248n 500n)
vrst rsts 0 pwl(0 {vdd} 0.5u {vdd} 0.502u 0)
ven ens 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
vrun runs 0 pwl(0 {vdd} 17u {vdd} 17.002u 0)
xiclk clks runs 0 0 vin vin clk sky130_fd_sc_hd__nand2_1
xirst rsts 0 0 vin vin rst_n sky130_fd_sc_hd__inv_1
xien ens 0 0 vin vin en sky130_fd_sc_hd__inv_1

xlogic vin 0 clk en rst_n q lt0 lt1 lt2 lt3 lt4 half cal eq strobe lhold la2en preset lssen
+ lssbyp bleed ready lenbuf ldo_logic

* regulated state at the bench's code, set after the transient
* These levels are static through the transient and only the operating points read them, so they
* come from the bench's sources with no kit buffer, which would cost transient time for nothing.
vsel sel 0 0
vselb selb 0 {vdd}
vt0 bt0 0 0
vt1 bt1 0 0
vt2 bt2 0 0
vt3 bt3 0 0
vt4 bt4 0 0

* control selectors
* Two kit transmission gates a control, the logic's while SEL is low and the bench's while it is
* high. Ten kit mux2_1 cells did the same but took a quarter more transient time than the IP alone.
* HALF, CAL, EQ, STROBE, PRESET and BLEED go straight to the core. In the operating points every
* source takes its value at time zero, so RST_N is low and the logic's reset decode holds these
* low, as the regulated state needs.
.subckt tb_select LOGIC BENCH SEL SELB OUT VIN VSS
* about 3 kOhm into the core's gate inputs, well under a nanosecond with their tens of fF
xnl LOGIC SELB OUT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl LOGIC SEL OUT VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb BENCH SEL OUT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb BENCH SELB OUT VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends tb_select
xmen lenbuf vin sel selb enc vin 0 tb_select
xmt0 lt0 bt0 sel selb t0 vin 0 tb_select
xmt1 lt1 bt1 sel selb t1 vin 0 tb_select
xmt2 lt2 bt2 sel selb t2 vin 0 tb_select
xmt3 lt3 bt3 sel selb t3 vin 0 tb_select
xmt4 lt4 bt4 sel selb t4 vin 0 tb_select
xmhold lhold 0 sel selb hold vin 0 tb_select
xma2en la2en vin sel selb a2en vin 0 tb_select
xmssen lssen vin sel selb ssen vin 0 tb_select
xmssby lssbyp vin sel selb ssbyp vin 0 tb_select

xcore vin 0 vref vout enc t0 t1 t2 t3 t4 half cal eq strobe hold a2en preset ssen ssbyp bleed q
+ ldo_core

* load: 12 kOhm (0.1 mA), then a sink ramped to 9.9 mA with a 1 us edge, and a DC sink for the
* load regulation at the held code
rload vout 0 12k
iload vout 0 pwl(0 0 24u 0 25u 9.9m)
iheavy vout 0 0

* the regulated state, not the one with VOUT at VIN
* VOUT alone was not enough at ff_105C_1v98: two of 8 samples found VOUT and VFILT at VIN at one
* code. The transient at tt_27C_1v80 gives the same figures as the bench without the selectors and
* the nodeset.
.nodeset v(vout)=1.2 v(xcore.vfilt)=1.2

.control
save v(vout) v(ready) v(t0) v(t1) v(t2) v(t3) v(t4) i(vsup)

* cold start and search by the logic, 0.1 mA, then 10 mA
* Steps of up to 10 ns once the clock has stopped; the edges still get their own
tran 5n 34u 0 10n
meas tran v_0m1 avg v(vout) from=19u to=24u
meas tran v_10m avg v(vout) from=29u to=34u
meas tran top_0m1 max v(vout) from=19u to=24u
meas tran bottom_0m1 min v(vout) from=19u to=24u
meas tran top_10m max v(vout) from=29u to=34u
meas tran bottom_10m min v(vout) from=29u to=34u
meas tran ready_end find v(ready) at=34u
meas tran b0 find v(t0) at=34u
meas tran b1 find v(t1) at=34u
meas tran b2 find v(t2) at=34u
meas tran b3 find v(t3) at=34u
meas tran b4 find v(t4) at=34u
let err_0m1 = (v_0m1 - 1.2)/1.2*100
let err_10m = (v_10m - 1.2)/1.2*100
let worst = max(abs(err_0m1), abs(err_10m))
let drift_0m1 = (top_0m1 - bottom_0m1)*1e3
let drift_10m = (top_10m - bottom_10m)*1e3
let flat = (drift_0m1 le 1) and (drift_10m le 1)
let found = (b0 gt 0.9) + 2*(b1 gt 0.9) + 4*(b2 gt 0.9) + 8*(b3 gt 0.9) + 16*(b4 gt 0.9)
let ready_ok = ready_end gt 0.9
echo "err_0m1_pct = $&err_0m1"
echo "err_10m_pct = $&err_10m"
echo "code = $&found"
echo "ready = $&ready_ok"
echo "drift_0m1_mv = $&drift_0m1"
echo "drift_10m_mv = $&drift_10m"
* no READY or a window that still moves by more than 1 mV in 5 us, no figure: the row then fails
* as not measured
if ready_ok and flat
  echo "vout_err_pct = $&worst"
end
set found = $&found
set searched = $&ready_ok

* load regulation at the searched code, 0.1 to 10 mA
* One reset clears the transient's state, without which every operating point took five times as
* long. The code and the load are then set by altering the bench's sources, since a reset for each
* would cost twice the operating point itself.
reset
let supply = @vsup[dc]
set supply = $&supply
alter vsel dc = $supply
alter vselb dc = 0
set code = $found
let weight = 1
foreach source vt0 vt1 vt2 vt3 vt4
  let level = $supply*(floor($code/weight) - 2*floor($code/(2*weight)))
  alter $source dc = $&level
  let weight = 2*weight
end
alter iheavy dc = 9.9m
op
let vheavy = v(vout)
set vheavy = $&vheavy
alter iheavy dc = 0
op
let vlight = v(vout)
set vlight = $&vlight
let elight = v(xcore.vfb) - v(xcore.vrs)
set elight = $&elight
let divider = (v(vout)/(2*v(xcore.vfb)) - 1)*100
echo "divider_pct = $&divider"
echo "vout_search_0m1_v = $vlight"
echo "vout_search_10m_v = $vheavy"
let inside = ($vlight gt 1.08)*($vlight lt 1.32)*($vheavy gt 1.08)*($vheavy lt 1.32)
if $searched and inside
  let regulation = ($vheavy - $vlight)/$vlight*100
  echo "load_reg_pct = $&regulation"
end

* then one code at a time from the searched one toward A1's own null, VFB = VRS
* The search sees A1's inputs, not the divider, so its error is taken against the code at which
* VFB meets VRS in the regulated state. The divider's ratio error is printed apart (divider_pct),
* and VOUT's own null is extrapolated from the same two codes for information.
* Far codes are left alone: at ff_105C_1v98 the solver found VOUT at VIN there in two of 8
* samples, and every operating point off the regulated range voids the figure.
set good = 1
let up = $elight lt 0
set up = $&up
set now = $found
set vnow = $vlight
set enow = $elight
set next = $found
set vnext = $vlight
set enext = $elight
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
      let weight = 1
      foreach source vt0 vt1 vt2 vt3 vt4
        let level = $supply*(floor($next/weight) - 2*floor($next/(2*weight)))
        alter $source dc = $&level
        let weight = 2*weight
      end
      op
      let vnext = v(vout)
      set vnext = $&vnext
      let enext = v(xcore.vfb) - v(xcore.vrs)
      set enext = $&enext
      echo "vout at code $next = $vnext, vfb - vrs = $enext"
      let inside = ($vnext gt 1.08)*($vnext lt 1.32)
      if inside eq 0
        set good = 0
        set crossed = 1
      else
        let over = ($enext ge 0) eq $up
        if over
          set crossed = 1
        else
          set now = $next
          set vnow = $vnext
          set enow = $enext
        end
      end
    end
  end
end
if $up
  set low = $now
  set vlow = $vnow
  set vhigh = $vnext
  set elow = $enow
  set ehigh = $enext
else
  set low = $next
  set vlow = $vnext
  set vhigh = $vnow
  set elow = $enext
  set ehigh = $enow
end

* no bracket, a second state or no finished search: no figure
if $good
  let nullcode = $low - $elow/($ehigh - $elow)
  let voutnull = $low + (1.2 - $vlow)/($vhigh - $vlow)
  echo "null_code = $&nullcode"
  echo "vout_null_code = $&voutnull"
  if $searched
    let searcherror = $found - nullcode
    echo "search_error_lsb = $&searcherror"
    let vouterror = $found - voutnull
    echo "vout_null_error_lsb = $&vouterror"
  end
end
.endc
.end
