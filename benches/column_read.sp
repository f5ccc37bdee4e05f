Kaoret column write and read of the far row

* Supplies, vgnd through its own 0 V source
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vvgnd vgnd 0 0

* Column, idle wordlines tied low
xdut bl blb idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle wl15 pre_n se iso we_en din dout vdd vgnd 0 column

* Output load, an inverter input and 5 fF
xdout_load dout 0 0 vdrv vdrv dout_sink sky130_fd_sc_hd__inv_1
xdout_cap dout 0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5

* Input drivers, 100 ps edges into kit buffers
* One operation every 12 ns from 4 ns: write 1, read, write 0, read, write 1, read.
* The first write and read set the output latch, so that both judged reads move dout.
vidle_src idle_src 0 0
xidle_drive idle_src 0 0 vdrv vdrv idle sky130_fd_sc_hd__buf_2
vpre_src pre_src 0 pwl(0 0 4n 0 4.1n {vdd} 10.5n {vdd} 10.6n 0 16n 0 16.1n {vdd} 22.5n {vdd} 22.6n 0 28n 0 28.1n {vdd} 34.5n {vdd} 34.6n 0 40n 0 40.1n {vdd} 46.5n {vdd} 46.6n 0 52n 0 52.1n {vdd} 58.5n {vdd} 58.6n 0 64n 0 64.1n {vdd} 70.5n {vdd} 70.6n 0)
xpre_drive pre_src 0 0 vdrv vdrv pre_n sky130_fd_sc_hd__buf_2
vwl_src wl_src 0 pwl(0 0 4.5n 0 4.6n {vdd} 9n {vdd} 9.1n 0 16.5n 0 16.6n {vdd} 21n {vdd} 21.1n 0 28.5n 0 28.6n {vdd} 33n {vdd} 33.1n 0 40.5n 0 40.6n {vdd} 45n {vdd} 45.1n 0 52.5n 0 52.6n {vdd} 57n {vdd} 57.1n 0 64.5n 0 64.6n {vdd} 69n {vdd} 69.1n 0)
xwl_drive wl_src 0 0 vdrv vdrv wl15 sky130_fd_sc_hd__buf_2
vwe_src we_src 0 pwl(0 0 4.5n 0 4.6n {vdd} 8n {vdd} 8.1n 0 28.5n 0 28.6n {vdd} 32n {vdd} 32.1n 0 52.5n 0 52.6n {vdd} 56n {vdd} 56.1n 0)
xwe_drive we_src 0 0 vdrv vdrv we_en sky130_fd_sc_hd__buf_2
vse_src se_src 0 pwl(0 0 18n 0 18.1n {vdd} 22n {vdd} 22.1n 0 42n 0 42.1n {vdd} 46n {vdd} 46.1n 0 66n 0 66.1n {vdd} 70n {vdd} 70.1n 0)
xse_drive se_src 0 0 vdrv vdrv se sky130_fd_sc_hd__buf_2
xiso_drive se_src we_src 0 0 vdrv vdrv iso sky130_fd_sc_hd__or2_2
vdin_src din_src 0 pwl(0 {vdd} 26n {vdd} 26.1n 0 50n 0 50.1n {vdd})
xdin_drive din_src 0 0 vdrv vdrv din sky130_fd_sc_hd__buf_2

.control
save v(vdd) v(bl) v(blb) v(wl15) v(se) v(dout)
tran 0.01n 76n 0 0.05n
let vdd_half = 0.5 * v(vdd)[0]
let split = abs(v(bl) - v(blb))

* Find wordline edges of the judged reads
meas tran wordline0 when v(wl15)=vdd_half rise=4
meas tran wordline1 when v(wl15)=vdd_half rise=6
let sample0 = wordline0 + 1.5e-9
let sample1 = wordline1 + 1.5e-9

* Sample the bitline split as se rises
meas tran split0 find split at=$&sample0
meas tran split1 find split at=$&sample1
let split_mv = 1000 * min(split0, split1)

* Measure access from wordline to dout
meas tran out0 when v(dout)=vdd_half fall=1 td=40n
meas tran out1 when v(dout)=vdd_half rise=1 td=64n
let read_ns = 1e9 * max(out0 - wordline0, out1 - wordline1)

* Check data after each read
meas tran read0 find v(dout) at=46.8n
meas tran read1 find v(dout) at=70.8n
let bit_errors = (read0 gt vdd_half) + (read1 lt vdd_half)
print split_mv read_ns bit_errors
.endc
.end
