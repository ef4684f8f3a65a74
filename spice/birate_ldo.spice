* birate_ldo: the regulator IP, analog core and its sequencing logic
.subckt birate_ldo VIN VSS VREF VOUT CLK EN RST_N READY
xlogic VIN VSS CLK EN RST_N q t0 t1 t2 t3 t4 half cal eq strobe hold a2en preset ssen ssbyp
+ bleed READY enbuf ldo_logic
xcore VIN VSS VREF VOUT enbuf t0 t1 t2 t3 t4 half cal eq strobe hold a2en preset ssen ssbyp
+ bleed q ldo_core
.ends birate_ldo
