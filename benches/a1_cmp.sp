A1 comparator memory, small residuals read through the latch after a large opposite trial

.param vh = {vdd}
.param t0a = {vdd} t1a = {vdd} t2a = {vdd} t3a = {vdd} t4a = 0
.param vrsv = {vref}

vdd vin 0 {vdd}
vref vrefs 0 {vref}
rref vrefs vref 1k
rfb vrefs vfb 1k
vrss vrss 0 {vrsv}
rrs vrss vrs 1k
iba ib 0 8u
ibd ibd 0 1u

* controls through kit drivers
* The code holds its trial value up to 1 us and then steps to 15 (01111), one LSB below the
* DAC's zero with HALF high. EQ is high for the first 250 ns of the trial, and low at t = 0 so
* that the DC trip points are taken with the first stage free. The strobes at 1.5 and 2 us are
* the reads of a search at two and at three clock cycles a bit.
ven hi_s 0 {vdd}
vt0 t0_s 0 pwl(0 {t0a} 1u {t0a} 1.002u {vh})
vt1 t1_s 0 pwl(0 {t1a} 1u {t1a} 1.002u {vh})
vt2 t2_s 0 pwl(0 {t2a} 1u {t2a} 1.002u {vh})
vt3 t3_s 0 pwl(0 {t3a} 1u {t3a} 1.002u {vh})
vt4 t4_s 0 pwl(0 {t4a} 1u {t4a} 1.002u 0)
veq eq_s 0 pwl(0 0 1n 0 3n {vh} 250n {vh} 252n 0 1u 0 1.002u {vh} 1.25u {vh} 1.252u 0)
vstr str_s 0 pulse(0 {vh} 0.5u 1n 1n 250n 500n)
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
xlat vin 0 strobe cmp q ldo_latch
xql q 0 0 vin vin qload sky130_fd_sc_hd__inv_1

* replica latch on a slow ramp, which gives the threshold that the DC trip points use
* 100 fF stands in for the drain and switch capacitance on CMP, which absorbs the kickback
vramp rmps 0 pwl(0 1.0 20u 1.5)
rramp rmps rmp 100k
crmp rmp 0 100f
xlref vin 0 strobe rmp qref ldo_latch

* pass gate load, isolated from A1 in calibration
vout vout 0 1.2
xmp vout gate vin vin sky130_fd_pr__pfet_01v8 w=20 nf=4 m=50 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6

.control
op
let vv = v(vin)
set vdd = $&vv

* latch threshold
tran 2n 20u
meas tran tth when v(qref)=0.9 rise=1 td=0.4u
meas tran thr find v(rmp) at=tth
set thr = $&thr
echo "latch_threshold_v = $thr"

* DC trip points at codes 15 and 16, so one LSB at the input is their difference
* Steps of 10 uV (0.02 LSB), interpolated by the measure, because every point needs gmin stepping
let vlow = v(vrefs)[0] - 0.005
let vhigh = v(vrefs)[0] + 0.005
set vlow = $&vlow
set vhigh = $&vhigh
dc vrss $vlow $vhigh 10u
meas dc trip15 find v(vrs) when v(cmp)=$thr cross=1
set trip15 = $&trip15
alterparam t0a = 0
alterparam t1a = 0
alterparam t2a = 0
alterparam t3a = 0
alterparam t4a = $vdd
reset
dc vrss $vlow $vhigh 10u
meas dc trip16 find v(vrs) when v(cmp)=$thr cross=1
let lsb = $trip15 - trip16
set lsb = $&lsb
let lsb_mv = lsb*1000
echo "lsb_mv = $&lsb_mv"

* trial at code 23 (-8 LSB), then +r; trial at code 7 (+8 LSB), then -r
* The search reads at three cycles a bit, so cmp_ok judges the read 0.75 us after EQ falls.
set ok = 1
set early = 1
foreach r 0.05 0.1 0.25
  foreach side 1 -1
    if $side > 0
      alterparam t3a = 0
      alterparam t4a = $vdd
    else
      alterparam t3a = 0
      alterparam t4a = 0
    end
    alterparam t0a = $vdd
    alterparam t1a = $vdd
    alterparam t2a = $vdd
    let vset = $trip15 - $side*$r*$lsb
    set vset = $&vset
    alterparam vrsv = $vset
    reset
    tran 1n 2.3u
    meas tran qa find v(q) at=1.74u
    meas tran qb find v(q) at=2.24u
    let qa = qa gt 0.9
    let qb = qb gt 0.9
    let want = $side gt 0
    let good = qb eq want
    let fast = qa eq want
    echo "residual $side x $r LSB: q at 0.5 us = $&qa, q at 1 us = $&qb, correct = $&good"
    if good eq 0
      set ok = 0
    end
    if fast eq 0
      set early = 0
    end
  end
end
echo "cmp_ok_two_cycles = $early"
echo "cmp_ok = $ok"
.endc
.end
