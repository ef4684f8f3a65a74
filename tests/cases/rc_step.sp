* rc_step: 1 V step into 1 kOhm and 1 nF (tau = 1 us), settling to 1 % at 4.605 us
vin in 0 pwl(0 0 1u 0 1.001u 1)
r1 in out 1k
c1 out 0 1n
.control
tran 1n 12u
write rc_step.raw v(out) v(in)
.endc
.end
