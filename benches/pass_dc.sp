* pass_dc: pass device operating point at {iload} and 1.2 V out
.param iload=10m
vsup vin 0 {vdd}
vg gate 0 0.8
vo vout 0 dc 1.2 ac 1
xdut vin 0 vin 0 0 gate vout vfb itrk low2 low1 high1 high2 ldo_pass
vtrk itrk 0 0.5
vil il 0 {iload}
.control
save v(gate) v(vin) v(il) v(vout) v(vfb) i(vsup) i(vo) @m.xdut.xmrep.msky130_fd_pr__pfet_01v8[id] @m.xdut.xmp.msky130_fd_pr__pfet_01v8[id] @m.xdut.xmp.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xmp.msky130_fd_pr__pfet_01v8[gm] @m.xdut.xmp.msky130_fd_pr__pfet_01v8[gds] @m.xdut.xmp.msky130_fd_pr__pfet_01v8[cgg] @m.xdut.xmp.msky130_fd_pr__pfet_01v8[cgd]
dc vg 0 2 2m
let id = i(vo)
let target = v(il)[0]
meas dc vgate find v(gate) when id=$&target
set vgs = $&vgate
alter vg dc = $vgs
op
let vdsat = abs(@m.xdut.xmp.msky130_fd_pr__pfet_01v8[vdsat])
let margin = (v(vin) - 1.2 - vdsat)*1e3
let gm = @m.xdut.xmp.msky130_fd_pr__pfet_01v8[gm]*1e3
let ro = 1/(@m.xdut.xmp.msky130_fd_pr__pfet_01v8[gds])/1e3
let cg = @m.xdut.xmp.msky130_fd_pr__pfet_01v8[cgg]*1e12
let cgd = -@m.xdut.xmp.msky130_fd_pr__pfet_01v8[cgd]*1e12
echo "vgate_v = $vgs"
echo "sat_margin_mv = $&margin"
echo "gm_ms = $&gm"
echo "ro_kohm = $&ro"
echo "cgate_pf = $&cg"
echo "cgd_pf = $&cgd"

* replica share, divider ratio, and the output's capacitance and conductance besides the pass device
let alpha = abs(@m.xdut.xmrep.msky130_fd_pr__pfet_01v8[id])/abs(@m.xdut.xmp.msky130_fd_pr__pfet_01v8[id])*100
let beta = v(vfb)/v(vout)
let idiv = @m.xdut.xmdiv.msky130_fd_pr__nfet_01v8[id]*1e6
echo "alpha_pct = $&alpha"
echo "beta = $&beta"
echo "divider_ua = $&idiv"
alter vg ac = 0
ac lin 1 1meg 1meg
let cout = abs(imag(i(vo)))/(2*pi*1e6)*1e12
echo "cout_pf = $&cout"
.endc
.end
