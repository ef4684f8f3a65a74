* noise: output noise from 10 Hz to 100 kHz at {iload}, an estimate from .noise
.param iload=10m code=16
.include spice/ldo_core.spice
.include benches/ready.inc

vsup vsrc 0 dc {vdd} ac 1
rsup vsrc vin 0.5
vref vrefs 0 {vref}
rref vrefs vref 1k
xdut vin 0 vref vout tb_ready code={code}
rload vout 0 {1.2/iload}

* The regulated state as the first guess. Before A2's sink was cascoded, VOUT = VIN was a second
* operating point, and the solver found it at ff_105C_1v98.
.nodeset v(vout)=1.2

.control
op
noise v(vout) vsup dec 20 10 100k
setplot noise2
let vn = onoise_total*1e6
echo "vn_uvrms = $&vn"
.endc
.end
