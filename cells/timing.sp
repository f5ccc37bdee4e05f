* Array timing

.subckt timing clk access we_q footer_en kick pre_n wl_en se iso we_en kill footer_g kick_line vdd vss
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
xwlbuf wl_en_int vss vss vdd vdd wl_en sky130_fd_sc_hd__buf_2

* Write enable
xwe wl_en_int we_q vss vss vdd vdd we_en_int sky130_fd_sc_hd__and2_1
xwebuf we_en_int vss vss vdd vdd we_en sky130_fd_sc_hd__buf_8 $ 32 write pull-downs of 2 um, about 120 fF

* Replica wordline, for reads only
* It goes through a NAND3 and a NOR2 driver like a row's and carries a wordline's load,
* so that it tracks the rows' wordline RC. Its driver is never killed.
xread we_q vss vss vdd vdd read sky130_fd_sc_hd__inv_1
xrwl_nand wl_en_int read vdd vss vss vdd vdd rwl_b sky130_fd_sc_hd__nand3_1
xrwl_driver rwl_b vss vss vss vdd vdd rwl sky130_fd_sc_hd__nor2_2
xrwl_load rwl vss sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 $ about 46 fF, the drawn wordline's 31 fF across 16 columns and 30 more access gates
xreplica rwl pre_n rbl vdd vss replica_bitline

* Sense enable and wordline kill once the replica has fallen
xsense_off phase read vss vss vdd vdd sense_off sky130_fd_sc_hd__nand2_1
xdetect sense_off rbl vss vss vdd vdd se_pre sky130_fd_sc_hd__nor2_1 $ the replica on the inner input, which switches last
xsebuf se_pre vss vss vdd vdd se sky130_fd_sc_hd__buf_8 $ 16 sense amplifiers, about 200 fF
xkill sense_off rbl vss vss vdd vdd kill sky130_fd_sc_hd__nor2_4 $ 16 wordline drivers, a short line beside them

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
