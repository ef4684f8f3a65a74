ldo_a2 transconductance into the pass-gate load, on a stand-in bias

vdd vin 0 {vdd}
vdrv vdrv 0 {vdd}
va2en a2enin 0 {vdd}
xbufa2 a2enin 0 0 vdrv vdrv a2en sky130_fd_sc_hd__buf_2

* 1.05 uA sink in place of the bias core's A2 output at tt
iba2 iba2 0 1.05u

.include benches/a2_load.inc
