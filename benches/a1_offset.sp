A1 input offset, DC gain and unity-gain frequency, open loop at a balanced trim code
.include benches/a1_open.inc

.control
op

* offset, VFB - VRS with the gate at VIN - 0.6 V
let vos = (v(vfb) - v(vrs))*1000
echo "vos_mv = $&vos"

* small signal at the trip point
let ia1 = abs(i(vma))*1e6
echo "a1_idd_ua = $&ia1"
print v(gate) v(itp) v(itn)
ac dec 20 1 1g
let gain = vdb(gate) - vdb(vfb)
meas ac a1_gain_db find gain at=1
let g1 = vdb(itp) - vdb(vfb)
meas ac stage1_db find g1 at=1
meas ac gain_100k_db find gain at=100k
meas ac gain_1meg_db find gain at=1meg
meas ac ugf_hz when gain=0 fall=1
let ugf = ugf_hz/1000
echo "a1_ugf_khz = $&ugf"

.endc
.end
