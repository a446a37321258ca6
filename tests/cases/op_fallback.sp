Operating point that source stepping loses at a fold
* A 15 mA source drives a node whose current rises to a 10 mA hump near 0.1 V, falls, and rises
* again steeply near 0.8 V. Stepped up from zero, the source passes the hump's top, where the
* solution jumps to the far branch, so source stepping fails; ngspice's transient fallback then
* finds a point near 0.797 V and reports no error.
.option gminsteps=0
is 0 n dc 15m
c1 n 0 1p
b1 n 0 i = 10m * (v(n) / 0.1) * exp(1 - v(n) / 0.1) + 20m * (1 + tanh((v(n) - 0.8) / 10m))

.control
op
print v(n)
.endc
.end
