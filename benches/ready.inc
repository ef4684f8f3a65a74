* ldo_core held in its regulated state (after READY), trim code from a parameter
* Each control comes from a kit buffer tied high or low, as the logic leaves it.
.subckt tb_ready VIN VSS VREF VOUT params: code=16
vt0 t0i VSS {vdd*(code - 2*floor(code/2))}
vt1 t1i VSS {vdd*(floor(code/2) - 2*floor(code/4))}
vt2 t2i VSS {vdd*(floor(code/4) - 2*floor(code/8))}
vt3 t3i VSS {vdd*(floor(code/8) - 2*floor(code/16))}
vt4 t4i VSS {vdd*(floor(code/16) - 2*floor(code/32))}
xb0 t0i VSS VSS VIN VIN t0 sky130_fd_sc_hd__buf_2
xb1 t1i VSS VSS VIN VIN t1 sky130_fd_sc_hd__buf_2
xb2 t2i VSS VSS VIN VIN t2 sky130_fd_sc_hd__buf_2
xb3 t3i VSS VSS VIN VIN t3 sky130_fd_sc_hd__buf_2
xb4 t4i VSS VSS VIN VIN t4 sky130_fd_sc_hd__buf_2
xbhi VIN VSS VSS VIN VIN hi sky130_fd_sc_hd__buf_2
xblo VSS VSS VSS VIN VIN lo sky130_fd_sc_hd__buf_2
xcore VIN VSS VREF VOUT hi t0 t1 t2 t3 t4 lo lo lo lo lo hi lo hi hi lo q ldo_core
.ends tb_ready
