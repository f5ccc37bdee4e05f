* Sleep block

.subckt sleep vgnd vssa footer_g kick_line trim0 trim1 trim2 test_en test_en_b bus vdd vss
* Footer
xfooter vgnd footer_g vssa vss footer

* Bank of 22 units
* Units are identical, so the code sets the strength by count alone
xunit_base vgnd vdd vssa vss bank_unit
xunit_w1_a vgnd trim0 vssa vss bank_unit
xunit_w1_b vgnd trim0 vssa vss bank_unit
xunit_w1_c vgnd trim0 vssa vss bank_unit
xunit_w2_a vgnd trim1 vssa vss bank_unit
xunit_w2_b vgnd trim1 vssa vss bank_unit
xunit_w2_c vgnd trim1 vssa vss bank_unit
xunit_w2_d vgnd trim1 vssa vss bank_unit
xunit_w2_e vgnd trim1 vssa vss bank_unit
xunit_w2_f vgnd trim1 vssa vss bank_unit
xunit_w4_a vgnd trim2 vssa vss bank_unit
xunit_w4_b vgnd trim2 vssa vss bank_unit
xunit_w4_c vgnd trim2 vssa vss bank_unit
xunit_w4_d vgnd trim2 vssa vss bank_unit
xunit_w4_e vgnd trim2 vssa vss bank_unit
xunit_w4_f vgnd trim2 vssa vss bank_unit
xunit_w4_g vgnd trim2 vssa vss bank_unit
xunit_w4_h vgnd trim2 vssa vss bank_unit
xunit_w4_i vgnd trim2 vssa vss bank_unit
xunit_w4_j vgnd trim2 vssa vss bank_unit
xunit_w4_k vgnd trim2 vssa vss bank_unit
xunit_w4_l vgnd trim2 vssa vss bank_unit

* Dummy ends of the three drawn rows
xdummy_bottom_left vssa vssa vssa vss bank_unit
xdummy_bottom_right vssa vssa vssa vss bank_unit
xdummy_middle_left vssa vssa vssa vss bank_unit
xdummy_middle_right vssa vssa vssa vss bank_unit
xdummy_top_left vssa vssa vssa vss bank_unit
xdummy_top_right vssa vssa vssa vss bank_unit

* Kick capacitor
xkick kick_line vgnd sky130_fd_pr__cap_mim_m3_1 w=17 l=24 $ about 0.95 pF, so a 1.62 V kick lifts the 2.1 pF drawn rail near 490 mV

* Test gate onto the test bus
xgate_n vgnd test_en bus vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size keeps the bus under 20 fF
xgate_p vgnd test_en_b bus vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sleep
