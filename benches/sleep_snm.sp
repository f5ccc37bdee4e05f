Kaoret hold SNM in sleep

* Highest sleep rail
* 0.6 V lies above both the kick's peak and the settled code 0 rail at 1.62 V in
* the startup and trim runs at every corner, so the butterfly is judged no better
* than the worst sleeping cell sees.
.param vrail=0.6

* Supplies and held lines, bitlines precharged and wordline low
vdd vdd 0 {vdd}
vrail rail 0 {vrail}
vbit bit 0 {vdd}
vwl wl 0 0

* Two open-loop halves, each loaded by the other half's input
vin in 0 0
xhalf_a in out_a bit wl vdd rail 0 halfcell
xhalf_b in out_b bit wl vdd rail 0 halfcell
xload_a out_a load_a bit wl vdd rail 0 halfcell
xload_b out_b load_b bit wl vdd rail 0 halfcell

.dc vin 0 {vdd} 2m
.control
run
wrdata butterfly.txt v(out_a) v(out_b)
.endc
.end
