* Kaoret macro

.subckt kaoret clk rst_n cs we sleep addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 trim0 trim1 trim2 test_en dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 ready vgnd_test vdd vss vssa
* Controller
xctrl clk rst_n cs we sleep addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 ready access we_q addr_q0 addr_q1 addr_q2 addr_q3 din_q0 din_q1 din_q2 din_q3 din_q4 din_q5 din_q6 din_q7 din_q8 din_q9 din_q10 din_q11 din_q12 din_q13 din_q14 din_q15 footer_en kick vdd vss kaoret_ctrl

* Timing and decoder
xtiming clk access we_q footer_en kick pre_n wl_en se iso we_en kill_n footer_g kick_line vdd vss timing
xdecoder addr_q0 addr_q1 addr_q2 addr_q3 wl_en kill_n wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss row_decoder

* Array
xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n se iso we_en din_q0 din_q1 din_q2 din_q3 din_q4 din_q5 din_q6 din_q7 din_q8 din_q9 din_q10 din_q11 din_q12 din_q13 din_q14 din_q15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 footer_g kick_line trim0 trim1 trim2 test_en_int test_en_b bus vdd vssa vss array

* Test mode
xtest_input test_en test_en_int test_en_b vdd vss test_input
xbuffer bus vgnd_test test_en_int test_en_b vdd vss test_buffer
.ends kaoret
