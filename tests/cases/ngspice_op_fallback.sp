Operating point with no DC solution

* Ring of three hard inverters
* A step in each inverter leaves the ring no DC solution, so Newton, gmin stepping
* and source stepping all fail and ngspice falls back to a transient operating point.
b1 d1 0 v = v(n3) > 0.9 ? 0 : 1.8
b2 d2 0 v = v(n1) > 0.9 ? 0 : 1.8
b3 d3 0 v = v(n2) > 0.9 ? 0 : 1.8
r1 d1 n1 100k
r2 d2 n2 100k
r3 d3 n3 100k
c1 n1 0 100f
c2 n2 0 100f
c3 n3 0 100f

.control
set num_threads=1
op
let n1_v = v(n1)
print n1_v
.endc
.end
