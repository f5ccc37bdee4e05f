* Sleep footer

.subckt footer top gate bottom vss
* Two fingers sharing the drain
xfinger_0 top gate bottom vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.4704 as=0.9576 pd=3.64 ps=7.29 $ W/L of 45 in all, sized over the 16 read paths of one row
xfinger_1 top gate bottom vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.4704 as=0.9576 pd=3.64 ps=7.29 $ written as drawn, so schematic and extracted runs agree
.ends footer
