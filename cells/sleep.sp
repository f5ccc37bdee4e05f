* Sleep block

.subckt sleep vgnd vssa footer_g kick_line trim0 trim1 trim2 test_en test_en_b bus vdd vss
* Footer
xfooter vgnd footer_g vssa vss footer

* Bank
* 22 identical units, so that the code sets the bank's strength by count alone. Base of one unit,
* weights of 3, 6 and 12 units. The weakest code holds the 1.62 V corners and the strongest the 1.98 V ones,
* because the array's leakage grows twelvefold from 1.62 to 1.98 V through DIBL.
xdummy_left vssa vssa vssa vss bank_unit $ dummy ends of each of the three drawn rows
xbase vgnd vdd vssa vss bank_unit
xweight1_0 vgnd trim0 vssa vss bank_unit
xweight1_1 vgnd trim0 vssa vss bank_unit
xweight1_2 vgnd trim0 vssa vss bank_unit
xweight2_0 vgnd trim1 vssa vss bank_unit
xweight2_1 vgnd trim1 vssa vss bank_unit
xweight2_2 vgnd trim1 vssa vss bank_unit
xweight2_3 vgnd trim1 vssa vss bank_unit
xweight2_4 vgnd trim1 vssa vss bank_unit
xweight2_5 vgnd trim1 vssa vss bank_unit
xweight4_0 vgnd trim2 vssa vss bank_unit
xweight4_1 vgnd trim2 vssa vss bank_unit
xweight4_2 vgnd trim2 vssa vss bank_unit
xweight4_3 vgnd trim2 vssa vss bank_unit
xweight4_4 vgnd trim2 vssa vss bank_unit
xweight4_5 vgnd trim2 vssa vss bank_unit
xweight4_6 vgnd trim2 vssa vss bank_unit
xweight4_7 vgnd trim2 vssa vss bank_unit
xweight4_8 vgnd trim2 vssa vss bank_unit
xweight4_9 vgnd trim2 vssa vss bank_unit
xweight4_10 vgnd trim2 vssa vss bank_unit
xweight4_11 vgnd trim2 vssa vss bank_unit
xdummy_right vssa vssa vssa vss bank_unit
xdummy_1_left vssa vssa vssa vss bank_unit
xdummy_1_right vssa vssa vssa vss bank_unit
xdummy_2_left vssa vssa vssa vss bank_unit
xdummy_2_right vssa vssa vssa vss bank_unit

* Kick capacitor
xkick kick_line vgnd sky130_fd_pr__cap_mim_m3_1 w=17 l=24 $ about 0.95 pF against 2.1 pF of drawn rail, so a 1.62 V kick lands near 490 mV, and still 410 mV with the kit's low capacitance

* Test gate onto the test bus
xgate_n vgnd test_en bus vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size keeps the bus under 20 fF
xgate_p vgnd test_en_b bus vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sleep

* Footer

.subckt footer top gate bottom vss
xfinger_0 top gate bottom vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.4704 as=0.9576 pd=3.64 ps=7.29 $ 6.72 um in all, W/L of 45 from the ground-shift equation with q = 1.05 over the 16 read paths of one row
xfinger_1 top gate bottom vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.4704 as=0.9576 pd=3.64 ps=7.29 $ drawn as two fingers sharing the drain, written as they simulate once extracted
.ends footer

* Bank unit

.subckt bank_unit top select bottom vss
xdiode_top top top mid vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ 3.2 um puts the base near 300 mV at the leakiest 1.62 V corner; narrower devices spread thirtyfold over process
xdiode_bottom mid mid low vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
xselect low select bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow, so the 21 unselected units add about 1% of one unit at code 0 at 25 C, where the trim is set
.ends bank_unit
