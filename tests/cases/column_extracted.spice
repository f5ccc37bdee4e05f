* Two-cell column written flat, as an extraction names it
.subckt column bl blb wl0 wl1 vdd vgnd vss
X0 xcell0_q xcell0_qb vgnd vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
X1 xcell0_qb xcell0_q vgnd vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
X2 bl wl0 xcell0_q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 xcell1_q xcell1_qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.1 as=0.1
X4 xsense_qb xsense_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
C0 xcell1_qb vss 0.2f
.ends column
