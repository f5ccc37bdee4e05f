* Test-enable input

.subckt test_input test_en test_en_int test_en_b vdd vss
* Pull-down for an open pin
* The pull-down holds an open test_en low, so the test gate stays open and the sleeping rail never sees the pin.
xpull_top test_en vdd pull_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two 10 um devices in series draw about 2 uA from a driven pin; a single 20 um channel fails the model check at ss
xpull_bottom pull_mid vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Enable and its complement
xinv test_en vss vss vdd vdd test_en_b sky130_fd_sc_hd__inv_1
xbuf test_en_b vss vss vdd vdd test_en_int sky130_fd_sc_hd__inv_1
.ends test_input
