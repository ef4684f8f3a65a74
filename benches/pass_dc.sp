* pass_dc: pass device operating point at 10 mA and 1.2 V out
.param iload=10m
vsup vin 0 {vdd}
vg gate 0 0.8
vo vout 0 1.2
xdut vin 0 vin 0 0 gate vout vfb ldo_pass
.control
save v(gate) v(vin) i(vsup) @m.xdut.xmp.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xmp.msky130_fd_pr__pfet_01v8[gm] @m.xdut.xmp.msky130_fd_pr__pfet_01v8[gds] @m.xdut.xmp.msky130_fd_pr__pfet_01v8[cgg]
dc vg 0 2 2m
let id = -i(vsup)
meas dc vgate find v(gate) when id=10m
set vgs = $&vgate
alter vg dc = $vgs
op
let vdsat = abs(@m.xdut.xmp.msky130_fd_pr__pfet_01v8[vdsat])
let margin = (v(vin) - 1.2 - vdsat)*1e3
let gm = @m.xdut.xmp.msky130_fd_pr__pfet_01v8[gm]*1e3
let ro = 1/(@m.xdut.xmp.msky130_fd_pr__pfet_01v8[gds])/1e3
let cg = @m.xdut.xmp.msky130_fd_pr__pfet_01v8[cgg]*1e12
echo "vgate_v = $vgs"
echo "sat_margin_mv = $&margin"
echo "gm_ms = $&gm"
echo "ro_kohm = $&ro"
echo "cgate_pf = $&cg"
.endc
.end
