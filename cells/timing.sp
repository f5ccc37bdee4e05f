* Array timing

.subckt timing clk access we_q footer_en kick pre_n wl_en se iso we_en kill_n footer_g kick_line vdd vss
* Clock buffer and access phase
xclk clk vss vss vdd vdd clk_buf sky130_fd_sc_hd__clkbuf_2
xphase clk_buf access vss vss vdd vdd phase sky130_fd_sc_hd__and2_1

* Precharge off during the access phase
* The precharge waits for the wordline, write and sense enables to fall, so it never
* fights a write driver, an open cell or a resolving latch at the end of the cycle.
xpre_hold phase wl_en we_en se vss vss vdd vdd pre_hold sky130_fd_sc_hd__or4_1
xpre pre_hold vss vss vdd vdd pre_n sky130_fd_sc_hd__buf_4 $ 16 precharge pairs, about 60 fF

* Decode margin before the wordline
* The delay lets addr_q settle through the predecoders before any wordline can rise.
xmargin phase vss vss vdd vdd phase_late sky130_fd_sc_hd__dlygate4sd1_1

* Wordline enable
xwl se_pre phase phase_late vss vss vdd vdd wl_en_int sky130_fd_sc_hd__and3b_1
xwlbuf wl_en_int vss vss vdd vdd wl_en sky130_fd_sc_hd__buf_4 $ 17 NAND4 inputs, the rows' and the replica's, about 45 fF

* Write enable
xwe wl_en_int we_q vss vss vdd vdd we_en_int sky130_fd_sc_hd__and2_1
xwebuf we_en_int vss vss vdd vdd we_en sky130_fd_sc_hd__buf_4 $ 32 write pull-downs of 1 um, about 60 fF

* Replica wordline, for reads only
* A copy of a row's NAND4 and driver on the buffered wl_en, loaded as a drawn wordline,
* so it rises with the selected row at every corner and can never lead it. It is never killed.
xread we_q vss vss vdd vdd read sky130_fd_sc_hd__inv_1
xrwl_nand read vdd wl_en vdd vss vss vdd vdd rwl_b sky130_fd_sc_hd__nand4_1
xrwl_driver rwl_b vss vss vdd vdd rwl sky130_fd_sc_hd__inv_8
xrwl_load rwl vdd vss replica_row
xreplica rwl pre_n rbl vdd vss replica_bitline

* Replica detector and kill line
* The detector is the replica bitline's only load besides the bitline's own. Its buffered
* output ends a read's wordline at the rows' NAND4 drivers and starts the sense enable.
xdetect rbl vss vss vdd vdd replica_done sky130_fd_sc_hd__inv_1
xkill replica_done vss vss vdd vdd kill_n sky130_fd_sc_hd__inv_2 $ 16 NAND4 inputs, about 40 fF

* Sense enable after the kill
* It trails the kill by two buffers, so the wordline has fallen and the latch's nodes have
* caught up with the frozen bitline split before the isolation closes and the latch fires.
* se_pre holds itself until the phase ends, so no later edge on the kill line can end it.
xsense_off phase read vss vss vdd vdd sense_off sky130_fd_sc_hd__nand2_1
xkill_late1 kill_n vss vss vdd vdd kill_late1 sky130_fd_sc_hd__buf_1
xkill_late2 kill_late1 vss vss vdd vdd kill_late_n sky130_fd_sc_hd__buf_1
xsense_start kill_late_n se_hold sense_off vss vss vdd vdd se_pre sky130_fd_sc_hd__a21oi_2
xhold se_pre vss vss vdd vdd se_hold sky130_fd_sc_hd__inv_1
xsebuf se_pre vss vss vdd vdd se sky130_fd_sc_hd__buf_8 $ 16 sense amplifiers, about 200 fF

* Sense amplifier isolation
* iso rises with the sense enable and holds until the precharge is on again, so the latch's
* nodes neither fight a bitline while se falls nor follow a write. In cycles without a read it
* follows pre_n.
xiso pre_n sense_off se_pre vss vss vdd vdd iso sky130_fd_sc_hd__a21o_4 $ 32 isolation gates, about 80 fF

* Footer gate driver
xfooter footer_en vss vss vdd vdd footer_g sky130_fd_sc_hd__buf_2

* Kick line driver
* The kick trails the footer edge by about 1 ns, so the footer is off before the kick lifts the rail, and on again before the kick falls at wake.
xkick_delay1 kick vss vss vdd vdd kick_late1 sky130_fd_sc_hd__dlygate4sd3_1
xkick_delay2 kick_late1 vss vss vdd vdd kick_late2 sky130_fd_sc_hd__dlygate4sd3_1
xkick_buf kick_late2 vss vss vdd vdd kick_line sky130_fd_sc_hd__buf_8 $ drives the 0.95 pF kick capacitor
.ends timing
