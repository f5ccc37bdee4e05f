* Array timing

.subckt timing clk access we_q footer_en kick pre_n wl_en se we_en footer_g kick_line vdd vss
* Clock buffer and access phase
xclk clk vss vss vdd vdd clk_buf sky130_fd_sc_hd__clkbuf_2
xphase clk_buf access vss vss vdd vdd phase sky130_fd_sc_hd__and2_1

* Precharge off during the access phase
* The precharge waits for the wordline enable and the write enable to fall, so it
* never fights a write driver or an open cell at the end of the cycle.
xpre_hold phase wl_en we_en vss vss vdd vdd pre_hold sky130_fd_sc_hd__or3_1
xpre pre_hold vss vss vdd vdd pre_n sky130_fd_sc_hd__buf_4 $ 16 precharge pairs, about 60 fF

* Decode margin before the wordline
* The delay lets addr_q settle through the predecoders before any wordline can rise.
xmargin phase vss vss vdd vdd phase_late sky130_fd_sc_hd__dlygate4sd1_1
xwl phase phase_late vss vss vdd vdd wl_en_int sky130_fd_sc_hd__and2_1
xwlbuf wl_en_int vss vss vdd vdd wl_en sky130_fd_sc_hd__buf_2

* Write enable
xwe wl_en_int we_q vss vss vdd vdd we_en_int sky130_fd_sc_hd__and2_1
xwebuf we_en_int vss vss vdd vdd we_en sky130_fd_sc_hd__buf_8 $ 32 write pull-downs of 2 um, about 120 fF

* Sense enable chain
* Two long-channel stages hold the sense enable about 1.6 ns behind the wordline at tt, so the sense amplifier
* waits for a 100 mV bitline split plus five sigma of sense offset at fs and 70 C.
* The wordline's own driver path is only three gates, so a chain of plain
* inverters fired the sense amplifier with the wordline, on the coupling left by
* the previous write.
xchain1 wl_en_int vss vss vdd vdd chain1 sky130_fd_sc_hd__inv_1
xslow1_p chain2 chain1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1.5 um channel, about 0.7 ns a stage at tt
xslow1_n chain2 chain1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xchain3 chain2 vss vss vdd vdd chain3 sky130_fd_sc_hd__inv_1
xslow2_p chain4 chain3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xslow2_n chain4 chain3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xchain5 chain4 vss vss vdd vdd chain5 sky130_fd_sc_hd__inv_1
xchain6 chain5 vss vss vdd vdd chain6 sky130_fd_sc_hd__inv_1
xread we_q vss vss vdd vdd read sky130_fd_sc_hd__inv_1
xse chain6 phase read vss vss vdd vdd se_int sky130_fd_sc_hd__and3_1
xsebuf se_int vss vss vdd vdd se sky130_fd_sc_hd__buf_4 $ 16 sense amplifiers, about 100 fF

* Footer gate driver
xfooter footer_en vss vss vdd vdd footer_g sky130_fd_sc_hd__buf_2

* Kick line driver
* The kick trails the footer edge by about 1 ns, so the footer is off before the kick lifts the rail, and on again before the kick falls at wake.
xkick_delay1 kick vss vss vdd vdd kick_late1 sky130_fd_sc_hd__dlygate4sd3_1
xkick_delay2 kick_late1 vss vss vdd vdd kick_late2 sky130_fd_sc_hd__dlygate4sd3_1
xkick_buf kick_late2 vss vss vdd vdd kick_line sky130_fd_sc_hd__buf_8 $ drives the 0.4 pF kick capacitor
.ends timing
