* Test-enable input

.subckt test_input test_en test_en_int test_en_b vdd vss
* Pull-down, so an open test_en keeps the test gate off the sleeping rail
xpull_top test_en vdd pull_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two 10 um devices in series, because the model check refuses one 20 um channel at ss
xpull_bottom pull_mid vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Enable and its complement
xinv test_en vss vss vdd vdd test_en_b sky130_fd_sc_hd__inv_1
xbuf test_en_b vss vss vdd vdd test_en_int sky130_fd_sc_hd__inv_1
.ends test_input
