ldo_trimdac step at each code, ITP - ITN with both outputs held at A1's mirror level

vsup vin 0 {vdd}
ibd ib 0 1u
vitp itp 0 0.6
vitn itn 0 0.6

* code 0 to 31 from one swept source, bit by bit through kit drivers
* The sweep runs at half-integer points so that floor() never meets an edge.
vcode code 0 0.5
bt0 t0_s 0 v = {vdd}*(floor(v(code)) - 2*floor(v(code)/2))
bt1 t1_s 0 v = {vdd}*(floor(v(code)/2) - 2*floor(v(code)/4))
bt2 t2_s 0 v = {vdd}*(floor(v(code)/4) - 2*floor(v(code)/8))
bt3 t3_s 0 v = {vdd}*(floor(v(code)/8) - 2*floor(v(code)/16))
bt4 t4_s 0 v = {vdd}*(floor(v(code)/16) - 2*floor(v(code)/32))
vhalf_s half_s 0 0
xbt0 t0_s 0 0 vin vin t0 sky130_fd_sc_hd__buf_2
xbt1 t1_s 0 0 vin vin t1 sky130_fd_sc_hd__buf_2
xbt2 t2_s 0 0 vin vin t2 sky130_fd_sc_hd__buf_2
xbt3 t3_s 0 0 vin vin t3 sky130_fd_sc_hd__buf_2
xbt4 t4_s 0 0 vin vin t4 sky130_fd_sc_hd__buf_2
xbh half_s 0 0 vin vin half sky130_fd_sc_hd__buf_2

xdut vin 0 ib t0 t1 t2 t3 t4 half itp itn ldo_trimdac

.control
dc vcode 0.5 31.5 1
let difference = i(vitp) - i(vitn)
let lsb = (difference[31] - difference[0])/31
let lsb_na = lsb*1e9
echo "lsb_na = $&lsb_na"
let code = 0
while code < 31
  let step = (difference[code + 1] - difference[code])/lsb
  echo "step_lsb = $&step"
  let code = code + 1
end
.endc
.end
