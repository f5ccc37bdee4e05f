* Row decoder

.subckt row_decoder a0 a1 a2 a3 wl_en kill_n wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss
* Address complements
xinv0 a0 vss vss vdd vdd a0_b sky130_fd_sc_hd__inv_1
xinv1 a1 vss vss vdd vdd a1_b sky130_fd_sc_hd__inv_1
xinv2 a2 vss vss vdd vdd a2_b sky130_fd_sc_hd__inv_1
xinv3 a3 vss vss vdd vdd a3_b sky130_fd_sc_hd__inv_1

* Predecode addr[1:0]
xlow_nand0 a0_b a1_b vss vss vdd vdd low0_b sky130_fd_sc_hd__nand2_1
xlow_inv0 low0_b vss vss vdd vdd low0 sky130_fd_sc_hd__inv_2
xlow_nand1 a0 a1_b vss vss vdd vdd low1_b sky130_fd_sc_hd__nand2_1
xlow_inv1 low1_b vss vss vdd vdd low1 sky130_fd_sc_hd__inv_2
xlow_nand2 a0_b a1 vss vss vdd vdd low2_b sky130_fd_sc_hd__nand2_1
xlow_inv2 low2_b vss vss vdd vdd low2 sky130_fd_sc_hd__inv_2
xlow_nand3 a0 a1 vss vss vdd vdd low3_b sky130_fd_sc_hd__nand2_1
xlow_inv3 low3_b vss vss vdd vdd low3 sky130_fd_sc_hd__inv_2

* Predecode addr[3:2]
xhigh_nand0 a2_b a3_b vss vss vdd vdd high0_b sky130_fd_sc_hd__nand2_1
xhigh_inv0 high0_b vss vss vdd vdd high0 sky130_fd_sc_hd__inv_2
xhigh_nand1 a2 a3_b vss vss vdd vdd high1_b sky130_fd_sc_hd__nand2_1
xhigh_inv1 high1_b vss vss vdd vdd high1 sky130_fd_sc_hd__inv_2
xhigh_nand2 a2_b a3 vss vss vdd vdd high2_b sky130_fd_sc_hd__nand2_1
xhigh_inv2 high2_b vss vss vdd vdd high2 sky130_fd_sc_hd__inv_2
xhigh_nand3 a2 a3 vss vss vdd vdd high3_b sky130_fd_sc_hd__nand2_1
xhigh_inv3 high3_b vss vss vdd vdd high3 sky130_fd_sc_hd__inv_2

* Row select and wordline drivers
* Each driver carries 32 access gates and the wordline wire, about 40 fF. An inv_8's
* single pull-up raises the wordline fast, which a weak cell needs at sf, where the
* replica's fast nfets would otherwise end the wordline before it is high.
* kill_n ends a read's wordline at its own driver stage as soon as the replica has fallen,
* without waiting for wl_en. It is a short line of 16 NAND4 inputs, about 40 fF.
* The row NANDs are the smallest NAND4, because wl_en switches all sixteen every cycle and
* kill_n every read, and the larger NAND4_2 read no faster once its junctions were simulated.
xrow_nand0 low0 high0 wl_en kill_n vss vss vdd vdd wl0_b sky130_fd_sc_hd__nand4_1
xdriver0 wl0_b vss vss vdd vdd wl0 sky130_fd_sc_hd__inv_8
xrow_nand1 low1 high0 wl_en kill_n vss vss vdd vdd wl1_b sky130_fd_sc_hd__nand4_1
xdriver1 wl1_b vss vss vdd vdd wl1 sky130_fd_sc_hd__inv_8
xrow_nand2 low2 high0 wl_en kill_n vss vss vdd vdd wl2_b sky130_fd_sc_hd__nand4_1
xdriver2 wl2_b vss vss vdd vdd wl2 sky130_fd_sc_hd__inv_8
xrow_nand3 low3 high0 wl_en kill_n vss vss vdd vdd wl3_b sky130_fd_sc_hd__nand4_1
xdriver3 wl3_b vss vss vdd vdd wl3 sky130_fd_sc_hd__inv_8
xrow_nand4 low0 high1 wl_en kill_n vss vss vdd vdd wl4_b sky130_fd_sc_hd__nand4_1
xdriver4 wl4_b vss vss vdd vdd wl4 sky130_fd_sc_hd__inv_8
xrow_nand5 low1 high1 wl_en kill_n vss vss vdd vdd wl5_b sky130_fd_sc_hd__nand4_1
xdriver5 wl5_b vss vss vdd vdd wl5 sky130_fd_sc_hd__inv_8
xrow_nand6 low2 high1 wl_en kill_n vss vss vdd vdd wl6_b sky130_fd_sc_hd__nand4_1
xdriver6 wl6_b vss vss vdd vdd wl6 sky130_fd_sc_hd__inv_8
xrow_nand7 low3 high1 wl_en kill_n vss vss vdd vdd wl7_b sky130_fd_sc_hd__nand4_1
xdriver7 wl7_b vss vss vdd vdd wl7 sky130_fd_sc_hd__inv_8
xrow_nand8 low0 high2 wl_en kill_n vss vss vdd vdd wl8_b sky130_fd_sc_hd__nand4_1
xdriver8 wl8_b vss vss vdd vdd wl8 sky130_fd_sc_hd__inv_8
xrow_nand9 low1 high2 wl_en kill_n vss vss vdd vdd wl9_b sky130_fd_sc_hd__nand4_1
xdriver9 wl9_b vss vss vdd vdd wl9 sky130_fd_sc_hd__inv_8
xrow_nand10 low2 high2 wl_en kill_n vss vss vdd vdd wl10_b sky130_fd_sc_hd__nand4_1
xdriver10 wl10_b vss vss vdd vdd wl10 sky130_fd_sc_hd__inv_8
xrow_nand11 low3 high2 wl_en kill_n vss vss vdd vdd wl11_b sky130_fd_sc_hd__nand4_1
xdriver11 wl11_b vss vss vdd vdd wl11 sky130_fd_sc_hd__inv_8
xrow_nand12 low0 high3 wl_en kill_n vss vss vdd vdd wl12_b sky130_fd_sc_hd__nand4_1
xdriver12 wl12_b vss vss vdd vdd wl12 sky130_fd_sc_hd__inv_8
xrow_nand13 low1 high3 wl_en kill_n vss vss vdd vdd wl13_b sky130_fd_sc_hd__nand4_1
xdriver13 wl13_b vss vss vdd vdd wl13 sky130_fd_sc_hd__inv_8
xrow_nand14 low2 high3 wl_en kill_n vss vss vdd vdd wl14_b sky130_fd_sc_hd__nand4_1
xdriver14 wl14_b vss vss vdd vdd wl14 sky130_fd_sc_hd__inv_8
xrow_nand15 low3 high3 wl_en kill_n vss vss vdd vdd wl15_b sky130_fd_sc_hd__nand4_1
xdriver15 wl15_b vss vss vdd vdd wl15 sky130_fd_sc_hd__inv_8
.ends row_decoder
