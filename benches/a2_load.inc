* A2 between 1 kOhm input resistors and the pass-gate load, and its AC figures
* inputs through 1 kOhm
vcm vn_src 0 1.2
vdiff vp_src vn_src 0 ac 1
rp vp_src vp 1k
rn vn_src vn 1k

xdut vin 0 a2en vp vn out iba2 ldo_a2

* about 1000 um of pass device, and 5 kOhm for A1's Miller loop
vmeas out gate 0
vdrain drain 0 1.2
xpass drain gate vin vin sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 m=50 ad=5.8 as=5.8 pd=41.2 ps=41.2
rloop gate bias 5k
vbias bias 0 0.8

.control
op
let vgate = v(gate)
print vgate
ac dec 40 1k 1g
let gm = mag(i(vmeas))
let av = mag(v(gate))
let phase = 180/pi*cph(i(vmeas))
meas ac gm_lf find gm at=10k
meas ac av_lf find av at=10k
meas ac ph_lf find phase at=10k
meas ac ph_20m find phase at=20meg
let gm_3db = gm_lf/sqrt(2)
let av_3db = av_lf/sqrt(2)
meas ac fgm when gm=$&gm_3db fall=1
meas ac fav when av=$&av_3db fall=1

* f3db_mhz is the transconductance's, av_f3db_mhz the voltage gain's
let f3db_mhz = fgm/1e6
let av_f3db_mhz = fav/1e6
let gm_lf_us = gm_lf*1e6
let gain_db = 20*log10(av_lf)
let lag_20m_deg = ph_lf - ph_20m
print f3db_mhz av_f3db_mhz gm_lf_us gain_db lag_20m_deg
.endc
.end
