A1 tail margin at 0.6 V input common mode, A1 alone

vdd vin 0 {vdd}
vref vrefs 0 {vref}
rref vrefs vref 1k
rfb vrefs vfb 1k
rrs vrefs vrs 1k
iba ib 0 8u

* controls through kit drivers: EN high, CAL and EQ low
ven en_s 0 {vdd}
vlo lo_s 0 0
xben en_s 0 0 vin vin en sky130_fd_sc_hd__buf_2
xbcal lo_s 0 0 vin vin cal sky130_fd_sc_hd__buf_2
xbeq lo_s 0 0 vin vin eq sky130_fd_sc_hd__buf_2

xdut vin 0 en cal eq vfb vref vrs gate cmp ib itp itn itrk ldo_a1

* pass gate load, about 1000 um of pfet_01v8 with its drain at 1.2 V
vout vout 0 1.2
xmp vout gate vin vin sky130_fd_pr__pfet_01v8 w=20 nf=4 m=50 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6

* Tail replica on the same IB, its drain moved to the tail's voltage after the first operating point.
* It gives VDS,sat by name, because the extracted netlist renumbers A1's own devices.
vrep rep 0 1.2
xrep rep ib vin vin sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6

.control
op
let vtail = v(xdut.tail)
alter vrep dc = $&vtail
op
let vds = v(vin) - v(xdut.tail)
let vdsat = abs(@m.xrep.msky130_fd_pr__pfet_01v8[vdsat])
let margin = (vds - vdsat)*1000
print vdsat v(xdut.tail) v(itp) v(itn) v(cmp)
echo "tail_margin_mv = $&margin"
.endc
.end
