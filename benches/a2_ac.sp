ldo_a2 transconductance into the pass-gate load

vdd vin 0 {vdd}
vdrv vdrv 0 {vdd}
ven enin 0 {vdd}
xbuf enin 0 0 vdrv vdrv en sky130_fd_sc_hd__buf_2
va2en a2enin 0 {vdd}
xbufa2 a2enin 0 0 vdrv vdrv a2en sky130_fd_sc_hd__buf_2

* bias from the bias core, its other outputs loaded by diodes
xbias vin 0 en iba1 iba2 ibdac ldo_bias
xlda1 iba1 iba1 vin vin sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlddac ibdac ibdac vin vin sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.include benches/a2_load.inc
