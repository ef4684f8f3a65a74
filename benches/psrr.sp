* psrr: supply rejection at {iload}, regulated state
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
save v(vout) v(vin)
op
ac dec 20 10 100meg
meas ac gain_100k find vdb(vout) at=100k
meas ac gain_1k find vdb(vout) at=1k
let psrr_100k = -gain_100k
let psrr_1k = -gain_1k
echo "psrr_100k_db = $&psrr_100k"
echo "psrr_1k_db = $&psrr_1k"
.endc
.end
