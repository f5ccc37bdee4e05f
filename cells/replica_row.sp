* Replica wordline load

.subckt replica_row rwl vdd vss
* Access gates of the row's cells that store a 1
* The replica's sixteen discharge cells stand for the cells that store a 0. Source and
* drain sit at vdd here, as a precharged bitline and a high storage node hold them.
xaccess0 vdd rwl vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.061 as=0.061 pd=1.42 ps=1.42
xaccess1 vdd rwl vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.061 as=0.061 pd=1.42 ps=1.42
xaccess2 vdd rwl vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.061 as=0.061 pd=1.42 ps=1.42
xaccess3 vdd rwl vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.061 as=0.061 pd=1.42 ps=1.42
xaccess4 vdd rwl vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.061 as=0.061 pd=1.42 ps=1.42
xaccess5 vdd rwl vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.061 as=0.061 pd=1.42 ps=1.42
xaccess6 vdd rwl vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.061 as=0.061 pd=1.42 ps=1.42
xaccess7 vdd rwl vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.061 as=0.061 pd=1.42 ps=1.42
xaccess8 vdd rwl vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.061 as=0.061 pd=1.42 ps=1.42
xaccess9 vdd rwl vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.061 as=0.061 pd=1.42 ps=1.42
xaccess10 vdd rwl vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.061 as=0.061 pd=1.42 ps=1.42
xaccess11 vdd rwl vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.061 as=0.061 pd=1.42 ps=1.42
xaccess12 vdd rwl vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.061 as=0.061 pd=1.42 ps=1.42
xaccess13 vdd rwl vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.061 as=0.061 pd=1.42 ps=1.42
xaccess14 vdd rwl vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.061 as=0.061 pd=1.42 ps=1.42
xaccess15 vdd rwl vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.061 as=0.061 pd=1.42 ps=1.42

* Wordline wire of sixteen drawn columns
cwire rwl vss 30.6f $ 1.91 fF a column in the extracted column
.ends replica_row
