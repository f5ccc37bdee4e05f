* Replica bitline

.subckt replica_bitline rwl pre_n rbl vdd vss
* Discharge cells
* Ten cells pull the replica down at about ten times a bitline's rate, against its own
* load and the 16 NAND4 inputs of the kill line that it drives
xdrain0 vdd drain0 rbl rwl vdd vss vss halfcell
xdrain1 vdd drain1 rbl rwl vdd vss vss halfcell
xdrain2 vdd drain2 rbl rwl vdd vss vss halfcell
xdrain3 vdd drain3 rbl rwl vdd vss vss halfcell
xdrain4 vdd drain4 rbl rwl vdd vss vss halfcell
xdrain5 vdd drain5 rbl rwl vdd vss vss halfcell
xdrain6 vdd drain6 rbl rwl vdd vss vss halfcell
xdrain7 vdd drain7 rbl rwl vdd vss vss halfcell
xdrain8 vdd drain8 rbl rwl vdd vss vss halfcell
xdrain9 vdd drain9 rbl rwl vdd vss vss halfcell

* Row load with the wordline held low
* The load cells store a 1 toward the replica, so their leakage cannot speed it up.
xload0 vss load0 rbl vss vdd vss vss halfcell
xload1 vss load1 rbl vss vdd vss vss halfcell
xload2 vss load2 rbl vss vdd vss vss halfcell
xload3 vss load3 rbl vss vdd vss vss halfcell
xload4 vss load4 rbl vss vdd vss vss halfcell
xload5 vss load5 rbl vss vdd vss vss halfcell
xload6 vss load6 rbl vss vdd vss vss halfcell
xload7 vss load7 rbl vss vdd vss vss halfcell
xload8 vss load8 rbl vss vdd vss vss halfcell
xload9 vss load9 rbl vss vdd vss vss halfcell
xload10 vss load10 rbl vss vdd vss vss halfcell
xload11 vss load11 rbl vss vdd vss vss halfcell
xload12 vss load12 rbl vss vdd vss vss halfcell
xload13 vss load13 rbl vss vdd vss vss halfcell
xload14 vss load14 rbl vss vdd vss vss halfcell
xload15 vss load15 rbl vss vdd vss vss halfcell

* Precharge and column load
xprecharge rbl pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ a bitline's precharge device
xwrite_load rbl vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ held off, the write driver's junction on a bitline

* Wire load of a drawn bitline
xwire rbl vss sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 $ about 10.7 fF, as the extracted column gives each bitline
.ends replica_bitline
