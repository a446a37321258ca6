Traced RC step: ngspice's trace must run without a terminal type
v1 a 0 pulse(0 1 0 1u 1u 5u 10u)
r1 a b 1k
c1 b 0 1n
.control
trace v(b)
tran 100n 3u
let b_end = v(b)[length(v(b)) - 1]
print b_end
.endc
.end
