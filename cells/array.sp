* Bitcell array with sleep block

.subckt array wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n se we_en din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 footer_g kick_line trim0 trim1 trim2 test_en test_en_b bus vdd vssa vss
* Columns
xcolumn0 bl0 blb0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n se we_en din0 dout0 vdd vgnd vss column
xcolumn1 bl1 blb1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n se we_en din1 dout1 vdd vgnd vss column
xcolumn2 bl2 blb2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n se we_en din2 dout2 vdd vgnd vss column
xcolumn3 bl3 blb3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n se we_en din3 dout3 vdd vgnd vss column
xcolumn4 bl4 blb4 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n se we_en din4 dout4 vdd vgnd vss column
xcolumn5 bl5 blb5 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n se we_en din5 dout5 vdd vgnd vss column
xcolumn6 bl6 blb6 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n se we_en din6 dout6 vdd vgnd vss column
xcolumn7 bl7 blb7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n se we_en din7 dout7 vdd vgnd vss column
xcolumn8 bl8 blb8 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n se we_en din8 dout8 vdd vgnd vss column
xcolumn9 bl9 blb9 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n se we_en din9 dout9 vdd vgnd vss column
xcolumn10 bl10 blb10 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n se we_en din10 dout10 vdd vgnd vss column
xcolumn11 bl11 blb11 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n se we_en din11 dout11 vdd vgnd vss column
xcolumn12 bl12 blb12 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n se we_en din12 dout12 vdd vgnd vss column
xcolumn13 bl13 blb13 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n se we_en din13 dout13 vdd vgnd vss column
xcolumn14 bl14 blb14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n se we_en din14 dout14 vdd vgnd vss column
xcolumn15 bl15 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n se we_en din15 dout15 vdd vgnd vss column

* Sleep block
xsleep vgnd vssa footer_g kick_line trim0 trim1 trim2 test_en test_en_b bus vdd vss sleep

* Estimated wire loads
* Metal at about 0.2 fF/um, drawn as kit MIM capacitors until the column layout replaces them.
* Wordlines run 16 columns of 3.5 um, about 11 fF
xwire_wl0 wl0 vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xwire_wl1 wl1 vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xwire_wl2 wl2 vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xwire_wl3 wl3 vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xwire_wl4 wl4 vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xwire_wl5 wl5 vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xwire_wl6 wl6 vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xwire_wl7 wl7 vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xwire_wl8 wl8 vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xwire_wl9 wl9 vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xwire_wl10 wl10 vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xwire_wl11 wl11 vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xwire_wl12 wl12 vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xwire_wl13 wl13 vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xwire_wl14 wl14 vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xwire_wl15 wl15 vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
* Bitlines run 16 rows of 1.6 um, about 5 fF
xwire_bl0 bl0 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xwire_blb0 blb0 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xwire_bl1 bl1 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xwire_blb1 blb1 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xwire_bl2 bl2 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xwire_blb2 blb2 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xwire_bl3 bl3 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xwire_blb3 blb3 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xwire_bl4 bl4 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xwire_blb4 blb4 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xwire_bl5 bl5 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xwire_blb5 blb5 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xwire_bl6 bl6 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xwire_blb6 blb6 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xwire_bl7 bl7 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xwire_blb7 blb7 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xwire_bl8 bl8 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xwire_blb8 blb8 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xwire_bl9 bl9 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xwire_blb9 blb9 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xwire_bl10 bl10 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xwire_blb10 blb10 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xwire_bl11 bl11 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xwire_blb11 blb11 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xwire_bl12 bl12 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xwire_blb12 blb12 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xwire_bl13 bl13 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xwire_blb13 blb13 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xwire_bl14 bl14 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xwire_blb14 blb14 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xwire_bl15 bl15 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xwire_blb15 blb15 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
* Control lines across 56 um of columns, about 11 fF each
xwire_pre pre_n vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xwire_se se vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xwire_we we_en vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
* Virtual ground mesh over the array, about 40 fF
xwire_vgnd vgnd vss sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
.ends array
