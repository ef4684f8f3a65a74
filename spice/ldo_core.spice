* ldo_core: the analog blocks of birate-ldo wired together
.subckt ldo_core VIN VSS VREF VOUT EN T0 T1 T2 T3 T4 HALF CAL EQ STROBE HOLD A2EN PRESET
+ SSEN SSBYP BLEED Q

xbias VIN VSS EN iba1 iba2 ibdac ldo_bias
xa1 VIN VSS EN CAL EQ vfb VREF vrs gate cmp iba1 itp itn itrk ldo_a1
xdac VIN VSS ibdac T0 T1 T2 T3 T4 HALF itp itn ldo_trimdac
xlat VIN VSS STROBE cmp Q ldo_latch
xa2 VIN VSS A2EN VOUT vfilt gate iba2 ldo_a2
xfilt VIN VSS EN PRESET VOUT vfilt ldo_filter
xss VIN VSS SSEN SSBYP VREF vrs ldo_softstart
xpass VIN VSS EN HOLD BLEED gate VOUT vfb itrk ldo_pass

* wire load estimates between blocks
cw_gate gate VSS 30f
cw_vfb vfb VSS 10f
cw_vrs vrs VSS 10f
cw_vfilt vfilt VSS 10f
cw_cmp cmp VSS 5f
cw_itp itp VSS 10f
cw_itn itn VSS 10f
.ends ldo_core
