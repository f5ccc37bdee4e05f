* Diode bank unit

.subckt bank_unit top select bottom vss
* Diode string
xdiode_top top top mid vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ wide, so the unit spreads little over process
xdiode_bottom mid mid low vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98

* Select switch
xselect low select bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow, so unselected units add about 1% of a unit each
.ends bank_unit
