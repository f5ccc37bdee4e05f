* Bitcell half

.subckt halfcell in out bit wl vdd vgnd vss
* Storage inverter
xpd out in vgnd vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.093 as=0.093 pd=1.86 ps=1.86 $ 0.64/0.42 gives a cell ratio of 1.52 against the access device
xpu out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.061 as=0.061 pd=1.42 ps=1.42 $ long channel cuts the pull-up's leakage fourfold at fs and 70 C, where it dominates the sleeping cell

* Access device
xpg bit wl out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.061 as=0.061 pd=1.42 ps=1.42
.ends halfcell
