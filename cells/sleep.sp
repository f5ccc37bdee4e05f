* Sleep block

.subckt sleep vgnd vssa footer_g kick_line trim0 trim1 trim2 test_en test_en_b bus vdd vss
* Footer
xfooter vgnd footer_g vssa vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=1 ad=1.949 as=1.949 pd=14.02 ps=14.02 $ W/L of 45 from the ground-shift equation with q = 1.05 over the 16 read paths of one row

* Bank base string, always on
xbase_top vgnd vgnd base_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets the code 0 rail, about 1/35 of the full bank
xbase_bottom base_mid base_mid vssa vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Bank weight 1, selected by trim0
xunit1_top vgnd vgnd unit1_mid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two diodes in series give about 70 mV per e-fold, so adjacent codes lie under 60 mV apart
xunit1_bottom unit1_mid unit1_mid unit1_low vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit1_select unit1_low trim0 vssa vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off-current stays under 1% of a unit's

* Bank weight 2, selected by trim1
xunit2_top vgnd vgnd unit2_mid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit2_bottom unit2_mid unit2_mid unit2_low vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit2_select unit2_low trim1 vssa vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xunit3_top vgnd vgnd unit3_mid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit3_bottom unit3_mid unit3_mid unit3_low vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit3_select unit3_low trim1 vssa vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Bank weight 4, selected by trim2
xunit4_top vgnd vgnd unit4_mid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit4_bottom unit4_mid unit4_mid unit4_low vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit4_select unit4_low trim2 vssa vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xunit5_top vgnd vgnd unit5_mid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit5_bottom unit5_mid unit5_mid unit5_low vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit5_select unit5_low trim2 vssa vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xunit6_top vgnd vgnd unit6_mid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit6_bottom unit6_mid unit6_mid unit6_low vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit6_select unit6_low trim2 vssa vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xunit7_top vgnd vgnd unit7_mid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit7_bottom unit7_mid unit7_mid unit7_low vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit7_select unit7_low trim2 vssa vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Kick capacitor
xkick kick_line vgnd sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ about 0.6 pF against 1.2 pF of rail, so a kick at 1.62 V lands near 530 mV, above the code 0 rail at every corner

* Test gate onto the test bus
xgate_n vgnd test_en bus vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size keeps the bus under 20 fF
xgate_p vgnd test_en_b bus vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sleep
