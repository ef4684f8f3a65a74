* two-pole loop test
* amplifier: g1 from b drives node a through 1k, with a pole
g1 0 n1 b 0 1m
r1 n1 0 100k
c1 n1 0 1n
e2 a2 0 n1 0 -1
rs a2 a 1k
vinj b a dc 0 ac 1
iinj 0 a dc 0 ac 0
rl b 0 10k
cl b 0 10p
.control
ac dec 40 10 1g
write loop.raw v(a) v(b) i(vinj)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 10 1g
set appendwrite
write loop.raw v(a) v(b) i(vinj)
.endc
.end
