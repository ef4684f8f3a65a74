A1 and ldo_latch as the search's comparator, small residuals read after a large opposite trial

.param vh = {vdd}
.param t0a = {vdd} t1a = {vdd} t2a = {vdd} t3a = {vdd} t4a = 0
.param eq0 = 0
.param vrsv = {vref}
.param servo = 1

vdd vin 0 {vdd}
vref vrefs 0 {vref}
rref vrefs vref 1k
rfb vrefs vfb 1k
iba ib 0 8u
ibd ibd 0 1u

* VRS, or a bench servo that balances M6 in the operating points
* With servo = 1 the operating point holds CMP at ITP with the first stage free, which is M6
* carrying exactly I6 with no residual current into ITP. 1 GOhm and 1 F keep the servo's value
* through a transient, where servo = 0 leaves VRS at vrsv.
bservo hold 0 v = {vrsv} + {servo}*(v(cmp) - v(itp))
rhold hold fbl 1g
chold fbl 0 1
rrs fbl vrs 1k

* controls through kit drivers, timed as the search at two clock cycles a bit
* The trial code holds up to 1 us and then steps to 15 (01111), one LSB below the DAC's zero
* with HALF on ITN. EQ is high for the first 250 ns of each trial, STROBE for the second cycle
* of each bit, and Q is taken at the end of that cycle, 0.75 us after EQ falls.
ven hi_s 0 {vdd}
vt0 t0_s 0 pwl(0 {t0a} 1u {t0a} 1.002u {vh})
vt1 t1_s 0 pwl(0 {t1a} 1u {t1a} 1.002u {vh})
vt2 t2_s 0 pwl(0 {t2a} 1u {t2a} 1.002u {vh})
vt3 t3_s 0 pwl(0 {t3a} 1u {t3a} 1.002u {vh})
vt4 t4_s 0 pwl(0 {t4a} 1u {t4a} 1.002u 0)
veq eq_s 0 pwl(0 {eq0} 0.25u {eq0} 0.252u 0 1u 0 1.002u {vh} 1.25u {vh} 1.252u 0)
vstr str_s 0 pulse(0 {vh} 0.5u 2n 2n 0.496u 1u)
xben hi_s 0 0 vin vin en sky130_fd_sc_hd__buf_2
xbcal hi_s 0 0 vin vin cal sky130_fd_sc_hd__buf_2
xbh hi_s 0 0 vin vin half sky130_fd_sc_hd__buf_2
xbeq eq_s 0 0 vin vin eq sky130_fd_sc_hd__buf_2
xbstr str_s 0 0 vin vin strobe sky130_fd_sc_hd__buf_2
xbt0 t0_s 0 0 vin vin t0 sky130_fd_sc_hd__buf_2
xbt1 t1_s 0 0 vin vin t1 sky130_fd_sc_hd__buf_2
xbt2 t2_s 0 0 vin vin t2 sky130_fd_sc_hd__buf_2
xbt3 t3_s 0 0 vin vin t3 sky130_fd_sc_hd__buf_2
xbt4 t4_s 0 0 vin vin t4 sky130_fd_sc_hd__buf_2

xdut vin 0 en cal eq vfb vref vrs gate cmp ib itp itn itrk ldo_a1
xdac vin 0 ibd t0 t1 t2 t3 t4 half itp itn ldo_trimdac
xlat vin 0 strobe cal eq cmp q ldo_latch
xql q 0 0 vin vin qload sky130_fd_sc_hd__inv_1
cw_cmp cmp 0 5f

* pass gate load, isolated from A1 in calibration
vout vout 0 1.2
xmp vout gate vin vin sky130_fd_pr__pfet_01v8 w=20 nf=4 m=50 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6

.control
save v(vin) v(q) v(cmp) v(itp) v(vrs) v(xlat.ref)

* one LSB at A1's input
* Two operating points with the servo, at codes 15 and 16, each give the VRS that balances M6.
* Their difference is the LSB, with no DC sweep through the open-loop gain.
op
let vv = v(vin)
set vdd = $&vv
let vrs15 = v(vrs)
let gap15 = v(cmp) - v(itp)
set vrs15 = $&vrs15
echo "balance at code 15: vrs = $vrs15, cmp - itp = $&gap15"
alterparam t0a = 0
alterparam t1a = 0
alterparam t2a = 0
alterparam t3a = 0
alterparam t4a = $vdd
reset
op
let vrs16 = v(vrs)
let gap16 = v(cmp) - v(itp)
echo "balance at code 16: vrs = $&vrs16, cmp - itp = $&gap16"
let lsb = $vrs15 - vrs16
set lsb = $&lsb
let lsb_mv = lsb*1000
echo "lsb_mv = $&lsb_mv"

* trial at code 23 (-8 LSB) then +r, trial at code 7 (+8 LSB) then -r
* The grid runs from the largest residual down and stops at the first one read wrong, so the
* figure is the smallest residual above which every residual of either sign is read right.
alterparam eq0 = $vdd
alterparam servo = 0
alterparam t0a = $vdd
alterparam t1a = $vdd
alterparam t2a = $vdd
set valid = 0
let lsbok = ($lsb gt 1e-4)*($lsb lt 2e-3)
if lsbok
  set valid = 1
end
set best = 0
set going = $valid
foreach r 2 1 0.5 0.25 0.1 0.05 0.02
  if $going
    set right = 1
    foreach side 1 -1
      if $side > 0
        alterparam t3a = 0
        alterparam t4a = $vdd
      else
        alterparam t3a = 0
        alterparam t4a = 0
      end
      let vset = $vrs15 - $side*$r*$lsb
      set vset = $&vset
      alterparam vrsv = $vset
      reset
      tran 1n 2u
      meas tran qend find v(q) at=1.98u
      meas tran cmpread find v(cmp) at=1.5u
      meas tran refread find v(xlat.ref) at=1.5u
      let qend = qend gt 0.9
      let want = $side gt 0
      let good = qend eq want
      let depart = (cmpread - refread)*1000
      echo "residual $side x $r LSB: q = $&qend, correct = $&good, cmp - ref at strobe = $&depart mV"
      if $r = 0.1
        if $side > 0
          set departhigh = $&depart
        end
      end
      if good eq 0
        set right = 0
      end
    end
    if $right
      set best = $r
    else
      set going = 0
    end
  end
end

* no figure if the LSB is not valid or even the largest residual is read wrong
if $best > 0
  echo "cmp_resolution_lsb = $best"
end

* fixed offset and memory, from CMP's departure at zero residual after each trial
* The switches' charge and the diode's release give the same departure after either trial, the
* last trial's memory gives opposite ones. Both are scaled by the departure of a 0.1 LSB residual.
let reached = $best le 0.1
if reached
  alterparam vrsv = $vrs15
  alterparam t3a = 0
  alterparam t4a = $vdd
  reset
  tran 1n 1.5u
  meas tran cmpread find v(cmp) at=1.5u
  meas tran refread find v(xlat.ref) at=1.5u
  let departlow = (cmpread - refread)*1000
  set departlow = $&departlow
  alterparam t4a = 0
  reset
  tran 1n 1.5u
  meas tran cmpread find v(cmp) at=1.5u
  meas tran refread find v(xlat.ref) at=1.5u
  let departup = (cmpread - refread)*1000
  let scale = ($departhigh - $departlow)/0.1
  let offset = ($departlow + departup)/2/scale
  let memory = (departup - $departlow)/2/scale
  echo "zero residual: cmp - ref at strobe = $departlow mV after code 23, $&departup mV after code 7"
  echo "cmp_read_mv_per_lsb = $&scale"
  echo "cmp_offset_lsb = $&offset"
  echo "cmp_memory_lsb = $&memory"
end
.endc
.end
