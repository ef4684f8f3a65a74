A1 small-signal figures at its trip point, and the input shift from the trim's M6 current to the one at 10 mA
.include benches/a1_open.inc

.control
op
let vtrip = v(vfb)
set vtrip = $&vtrip
let gm6 = @m.xdut.xm6.msky130_fd_pr__nfet_01v8_lvt[gm]*1e6
let i6 = abs(@m.xdut.xmi6_0.msky130_fd_pr__pfet_01v8[id])*8e6
let rz = (1/@m.xdut.xsc.msky130_fd_pr__nfet_01v8[gds] + @r.xdut.xrz.rhead[resistance] + @r.xdut.xrz.rbody[resistance])/1e3
let c1 = @m.xdut.xm6.msky130_fd_pr__nfet_01v8_lvt[cgg]*1e12
let gm1 = @m.xdut.xm1a.msky130_fd_pr__pfet_01v8_lvt[gm]*4e6
echo "gm1_us = $&gm1"
echo "gm6_us = $&gm6"
echo "i6_ua = $&i6"
echo "rz_kohm = $&rz"
echo "c1_pf = $&c1"

* M6 at 40 uA and the limiter raised, as the two replicas make them at 10 mA: gm6 there, and the
* input shift that the trim taken at 8 uA never sees
alter itrack dc = 32u
alter ilimit dc = 2.3u
op
let shift = (v(vfb) - $vtrip)*1000
let gm6hi = @m.xdut.xm6.msky130_fd_pr__nfet_01v8_lvt[gm]*1e6
echo "vos_track_mv = $&shift"
echo "gm6_track_us = $&gm6hi"
.endc
.end
