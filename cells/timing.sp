* Array timing

.subckt replica_bitline rwl pre_n rbl vdd vss
* Discharge cells
* Two cells pull the replica down at about twice a bitline's rate. With four, the
* latch's own nodes had split by only 40 mV when it fired at ss and 0 C.
xdrain0 vdd drain0 rbl rwl vdd vss vss halfcell
xdrain1 vdd drain1 rbl rwl vdd vss vss halfcell

* Row load with the wordline held low
* The load cells store a 1 toward the replica, so their leakage cannot speed it up.
xload0 vss load0 rbl vss vdd vss vss halfcell
xload1 vss load1 rbl vss vdd vss vss halfcell
xload2 vss load2 rbl vss vdd vss vss halfcell
xload3 vss load3 rbl vss vdd vss vss halfcell
xload4 vss load4 rbl vss vdd vss vss halfcell
xload5 vss load5 rbl vss vdd vss vss halfcell
xload6 vss load6 rbl vss vdd vss vss halfcell
xload7 vss load7 rbl vss vdd vss vss halfcell
xload8 vss load8 rbl vss vdd vss vss halfcell
xload9 vss load9 rbl vss vdd vss vss halfcell
xload10 vss load10 rbl vss vdd vss vss halfcell
xload11 vss load11 rbl vss vdd vss vss halfcell
xload12 vss load12 rbl vss vdd vss vss halfcell
xload13 vss load13 rbl vss vdd vss vss halfcell
xload14 vss load14 rbl vss vdd vss vss halfcell
xload15 vss load15 rbl vss vdd vss vss halfcell

* Precharge and column load
xprecharge rbl pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ a bitline's precharge device
xwrite_load rbl vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ held off, the write driver's junction on a bitline

* Wire load of a drawn bitline
xwire rbl vss sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 $ about 10.7 fF, as the extracted column gives each bitline
.ends replica_bitline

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

* Wordline enable
* A read's wordline ends as the sense enable rises, through the decoder's own
* gates, so a read no longer swings its bitline fully. A write's wordline ends at
* the falling edge.
xwl se_pre phase phase_late vss vss vdd vdd wl_en_int sky130_fd_sc_hd__and3b_1
xwlbuf wl_en_int vss vss vdd vdd wl_en sky130_fd_sc_hd__buf_2

* Write enable
xwe wl_en_int we_q vss vss vdd vdd we_en_int sky130_fd_sc_hd__and2_1
xwebuf we_en_int vss vss vdd vdd we_en sky130_fd_sc_hd__buf_8 $ 32 write pull-downs of 2 um, about 120 fF

* Replica wordline, for reads only
* It goes through a NAND3 and driver like the decoder's and carries a wordline's load, so
* that it tracks the rows' wordline RC. It starts from the unbuffered enable, whose lead of
* one buffer offsets the sense-enable buffer. Unloaded, it fired the sense enable 0.6 ns
* before the real bitline moved at ss and 0 C.
xread we_q vss vss vdd vdd read sky130_fd_sc_hd__inv_1
xrwl_nand wl_en_int read vdd vss vss vdd vdd rwl_b sky130_fd_sc_hd__nand3_1
xrwl_driver rwl_b vss vss vdd vdd rwl sky130_fd_sc_hd__inv_2
xrwl_load rwl vss sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 $ about 46 fF, the drawn wordline's 31 fF across 16 columns and 30 more access gates
xreplica rwl pre_n rbl vdd vss replica_bitline

* Sense enable once the replica has fallen
xsense_off phase read vss vss vdd vdd sense_off sky130_fd_sc_hd__nand2_1
xdetect sense_off rbl vss vss vdd vdd se_pre sky130_fd_sc_hd__nor2_1 $ the replica on the inner input, which switches last
xsebuf se_pre vss vss vdd vdd se sky130_fd_sc_hd__buf_8 $ 16 sense amplifiers, about 200 fF

* Footer gate driver
xfooter footer_en vss vss vdd vdd footer_g sky130_fd_sc_hd__buf_2

* Kick line driver
* The kick trails the footer edge by about 1 ns, so the footer is off before the kick lifts the rail, and on again before the kick falls at wake.
xkick_delay1 kick vss vss vdd vdd kick_late1 sky130_fd_sc_hd__dlygate4sd3_1
xkick_delay2 kick_late1 vss vss vdd vdd kick_late2 sky130_fd_sc_hd__dlygate4sd3_1
xkick_buf kick_late2 vss vss vdd vdd kick_line sky130_fd_sc_hd__buf_8 $ drives the 0.4 pF kick capacitor
.ends timing
