* Replica bitline

.subckt replica_bitline rwl pre_n rbl vdd vss
* Discharge cells, each storing 0 toward the replica
* All sixteen cells of the bitline discharge it, which ends the read soonest and needs no
* dummy row, and the wordline still reaches vdd first at every corner.
xcell0 vdd cell0 rbl rwl vdd vss vss halfcell
xcell1 vdd cell1 rbl rwl vdd vss vss halfcell
xcell2 vdd cell2 rbl rwl vdd vss vss halfcell
xcell3 vdd cell3 rbl rwl vdd vss vss halfcell
xcell4 vdd cell4 rbl rwl vdd vss vss halfcell
xcell5 vdd cell5 rbl rwl vdd vss vss halfcell
xcell6 vdd cell6 rbl rwl vdd vss vss halfcell
xcell7 vdd cell7 rbl rwl vdd vss vss halfcell
xcell8 vdd cell8 rbl rwl vdd vss vss halfcell
xcell9 vdd cell9 rbl rwl vdd vss vss halfcell
xcell10 vdd cell10 rbl rwl vdd vss vss halfcell
xcell11 vdd cell11 rbl rwl vdd vss vss halfcell
xcell12 vdd cell12 rbl rwl vdd vss vss halfcell
xcell13 vdd cell13 rbl rwl vdd vss vss halfcell
xcell14 vdd cell14 rbl rwl vdd vss vss halfcell
xcell15 vdd cell15 rbl rwl vdd vss vss halfcell

* Junctions of a drawn bitline's column devices, held off
xprecharge rbl pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xequalize rbl pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xisolation rbl vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xwrite rbl vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Bitline wire of the drawn column
cwire rbl vss 10.6f $ as the extracted column gives each bitline
.ends replica_bitline
