* Bitline precharge and equalizer

.subckt precharge bl blb pre_n vdd
* Precharge to vdd
xpbl bl pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ restores a 60 fF bitline from a full write swing in about 1 ns at ss
xpblb blb pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Equalizer
xpeq bl pre_n blb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends precharge
