* Bitcell array with sleep block

.subckt array wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n se iso we_en din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 footer_g kick_line trim0 trim1 trim2 test_en test_en_b bus vdd vssa vss
* Columns
xcolumn0 bl0 blb0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n se iso we_en din0 dout0 vdd vgnd vss column
xcolumn1 bl1 blb1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n se iso we_en din1 dout1 vdd vgnd vss column
xcolumn2 bl2 blb2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n se iso we_en din2 dout2 vdd vgnd vss column
xcolumn3 bl3 blb3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n se iso we_en din3 dout3 vdd vgnd vss column
xcolumn4 bl4 blb4 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n se iso we_en din4 dout4 vdd vgnd vss column
xcolumn5 bl5 blb5 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n se iso we_en din5 dout5 vdd vgnd vss column
xcolumn6 bl6 blb6 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n se iso we_en din6 dout6 vdd vgnd vss column
xcolumn7 bl7 blb7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n se iso we_en din7 dout7 vdd vgnd vss column
xcolumn8 bl8 blb8 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n se iso we_en din8 dout8 vdd vgnd vss column
xcolumn9 bl9 blb9 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n se iso we_en din9 dout9 vdd vgnd vss column
xcolumn10 bl10 blb10 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n se iso we_en din10 dout10 vdd vgnd vss column
xcolumn11 bl11 blb11 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n se iso we_en din11 dout11 vdd vgnd vss column
xcolumn12 bl12 blb12 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n se iso we_en din12 dout12 vdd vgnd vss column
xcolumn13 bl13 blb13 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n se iso we_en din13 dout13 vdd vgnd vss column
xcolumn14 bl14 blb14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n se iso we_en din14 dout14 vdd vgnd vss column
xcolumn15 bl15 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n se iso we_en din15 dout15 vdd vgnd vss column

* Sleep block
xsleep vgnd vssa footer_g kick_line trim0 trim1 trim2 test_en test_en_b bus vdd vss sleep

* Estimated strap from the array's vgnd to the sleep block
* The drawn column carries its own bitlines, wordline and control segments and
* vgnd rails (about 23 fF of vgnd a column), so only the strap that joins the
* array to the sleep block, which is not drawn, stays as an estimate.
xwire_vgnd vgnd vss sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
.ends array
