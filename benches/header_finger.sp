Kaoret header finger off-current

* Supply and the switched rail's settled floors
vdd vdd 0 {vdd}

* One finger of each size at each floor, gate, source and n-well at vdd
* Each drain and source has its own zero-volt source, so the n-well's share (gate-induced
* drain leakage and the drain junction) is the drain current less the source current.
vd_w0p42_l0p15_d0 d_w0p42_l0p15_d0 0 0
vs_w0p42_l0p15_d0 vdd s_w0p42_l0p15_d0 0
xw0p42_l0p15_d0 d_w0p42_l0p15_d0 vdd s_w0p42_l0p15_d0 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vd_w0p42_l0p35_d0 d_w0p42_l0p35_d0 0 0
vs_w0p42_l0p35_d0 vdd s_w0p42_l0p35_d0 0
xw0p42_l0p35_d0 d_w0p42_l0p35_d0 vdd s_w0p42_l0p35_d0 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vd_w0p42_l0p5_d0 d_w0p42_l0p5_d0 0 0
vs_w0p42_l0p5_d0 vdd s_w0p42_l0p5_d0 0
xw0p42_l0p5_d0 d_w0p42_l0p5_d0 vdd s_w0p42_l0p5_d0 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vd_w0p84_l0p15_d0 d_w0p84_l0p15_d0 0 0
vs_w0p84_l0p15_d0 vdd s_w0p84_l0p15_d0 0
xw0p84_l0p15_d0 d_w0p84_l0p15_d0 vdd s_w0p84_l0p15_d0 vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
vd_w0p84_l0p35_d0 d_w0p84_l0p35_d0 0 0
vs_w0p84_l0p35_d0 vdd s_w0p84_l0p35_d0 0
xw0p84_l0p35_d0 d_w0p84_l0p35_d0 vdd s_w0p84_l0p35_d0 vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
vd_w0p84_l0p5_d0 d_w0p84_l0p5_d0 0 0
vs_w0p84_l0p5_d0 vdd s_w0p84_l0p5_d0 0
xw0p84_l0p5_d0 d_w0p84_l0p5_d0 vdd s_w0p84_l0p5_d0 vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
vd_w1_l0p15_d0 d_w1_l0p15_d0 0 0
vs_w1_l0p15_d0 vdd s_w1_l0p15_d0 0
xw1_l0p15_d0 d_w1_l0p15_d0 vdd s_w1_l0p15_d0 vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vd_w1_l0p35_d0 d_w1_l0p35_d0 0 0
vs_w1_l0p35_d0 vdd s_w1_l0p35_d0 0
xw1_l0p35_d0 d_w1_l0p35_d0 vdd s_w1_l0p35_d0 vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vd_w1_l0p5_d0 d_w1_l0p5_d0 0 0
vs_w1_l0p5_d0 vdd s_w1_l0p5_d0 0
xw1_l0p5_d0 d_w1_l0p5_d0 vdd s_w1_l0p5_d0 vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vd_w2_l0p15_d0 d_w2_l0p15_d0 0 0
vs_w2_l0p15_d0 vdd s_w2_l0p15_d0 0
xw2_l0p15_d0 d_w2_l0p15_d0 vdd s_w2_l0p15_d0 vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vd_w2_l0p35_d0 d_w2_l0p35_d0 0 0
vs_w2_l0p35_d0 vdd s_w2_l0p35_d0 0
xw2_l0p35_d0 d_w2_l0p35_d0 vdd s_w2_l0p35_d0 vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vd_w2_l0p5_d0 d_w2_l0p5_d0 0 0
vs_w2_l0p5_d0 vdd s_w2_l0p5_d0 0
xw2_l0p5_d0 d_w2_l0p5_d0 vdd s_w2_l0p5_d0 vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vd_w5_l0p15_d0 d_w5_l0p15_d0 0 0
vs_w5_l0p15_d0 vdd s_w5_l0p15_d0 0
xw5_l0p15_d0 d_w5_l0p15_d0 vdd s_w5_l0p15_d0 vdd sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vd_w5_l0p35_d0 d_w5_l0p35_d0 0 0
vs_w5_l0p35_d0 vdd s_w5_l0p35_d0 0
xw5_l0p35_d0 d_w5_l0p35_d0 vdd s_w5_l0p35_d0 vdd sky130_fd_pr__pfet_01v8_hvt w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vd_w5_l0p5_d0 d_w5_l0p5_d0 0 0
vs_w5_l0p5_d0 vdd s_w5_l0p5_d0 0
xw5_l0p5_d0 d_w5_l0p5_d0 vdd s_w5_l0p5_d0 vdd sky130_fd_pr__pfet_01v8_hvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vd_w0p42_l0p15_d300 d_w0p42_l0p15_d300 0 0.3
vs_w0p42_l0p15_d300 vdd s_w0p42_l0p15_d300 0
xw0p42_l0p15_d300 d_w0p42_l0p15_d300 vdd s_w0p42_l0p15_d300 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vd_w0p42_l0p35_d300 d_w0p42_l0p35_d300 0 0.3
vs_w0p42_l0p35_d300 vdd s_w0p42_l0p35_d300 0
xw0p42_l0p35_d300 d_w0p42_l0p35_d300 vdd s_w0p42_l0p35_d300 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vd_w0p42_l0p5_d300 d_w0p42_l0p5_d300 0 0.3
vs_w0p42_l0p5_d300 vdd s_w0p42_l0p5_d300 0
xw0p42_l0p5_d300 d_w0p42_l0p5_d300 vdd s_w0p42_l0p5_d300 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vd_w0p84_l0p15_d300 d_w0p84_l0p15_d300 0 0.3
vs_w0p84_l0p15_d300 vdd s_w0p84_l0p15_d300 0
xw0p84_l0p15_d300 d_w0p84_l0p15_d300 vdd s_w0p84_l0p15_d300 vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
vd_w0p84_l0p35_d300 d_w0p84_l0p35_d300 0 0.3
vs_w0p84_l0p35_d300 vdd s_w0p84_l0p35_d300 0
xw0p84_l0p35_d300 d_w0p84_l0p35_d300 vdd s_w0p84_l0p35_d300 vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
vd_w0p84_l0p5_d300 d_w0p84_l0p5_d300 0 0.3
vs_w0p84_l0p5_d300 vdd s_w0p84_l0p5_d300 0
xw0p84_l0p5_d300 d_w0p84_l0p5_d300 vdd s_w0p84_l0p5_d300 vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
vd_w1_l0p15_d300 d_w1_l0p15_d300 0 0.3
vs_w1_l0p15_d300 vdd s_w1_l0p15_d300 0
xw1_l0p15_d300 d_w1_l0p15_d300 vdd s_w1_l0p15_d300 vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vd_w1_l0p35_d300 d_w1_l0p35_d300 0 0.3
vs_w1_l0p35_d300 vdd s_w1_l0p35_d300 0
xw1_l0p35_d300 d_w1_l0p35_d300 vdd s_w1_l0p35_d300 vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vd_w1_l0p5_d300 d_w1_l0p5_d300 0 0.3
vs_w1_l0p5_d300 vdd s_w1_l0p5_d300 0
xw1_l0p5_d300 d_w1_l0p5_d300 vdd s_w1_l0p5_d300 vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vd_w2_l0p15_d300 d_w2_l0p15_d300 0 0.3
vs_w2_l0p15_d300 vdd s_w2_l0p15_d300 0
xw2_l0p15_d300 d_w2_l0p15_d300 vdd s_w2_l0p15_d300 vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vd_w2_l0p35_d300 d_w2_l0p35_d300 0 0.3
vs_w2_l0p35_d300 vdd s_w2_l0p35_d300 0
xw2_l0p35_d300 d_w2_l0p35_d300 vdd s_w2_l0p35_d300 vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vd_w2_l0p5_d300 d_w2_l0p5_d300 0 0.3
vs_w2_l0p5_d300 vdd s_w2_l0p5_d300 0
xw2_l0p5_d300 d_w2_l0p5_d300 vdd s_w2_l0p5_d300 vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vd_w5_l0p15_d300 d_w5_l0p15_d300 0 0.3
vs_w5_l0p15_d300 vdd s_w5_l0p15_d300 0
xw5_l0p15_d300 d_w5_l0p15_d300 vdd s_w5_l0p15_d300 vdd sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vd_w5_l0p35_d300 d_w5_l0p35_d300 0 0.3
vs_w5_l0p35_d300 vdd s_w5_l0p35_d300 0
xw5_l0p35_d300 d_w5_l0p35_d300 vdd s_w5_l0p35_d300 vdd sky130_fd_pr__pfet_01v8_hvt w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vd_w5_l0p5_d300 d_w5_l0p5_d300 0 0.3
vs_w5_l0p5_d300 vdd s_w5_l0p5_d300 0
xw5_l0p5_d300 d_w5_l0p5_d300 vdd s_w5_l0p5_d300 vdd sky130_fd_pr__pfet_01v8_hvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

.control
op

* Off-current a finger and a um, and the n-well's share, in pA
let off_pa_w0p42_l0p15_d0 = 1e12 * i(vd_w0p42_l0p15_d0)
let off_pa_um_w0p42_l0p15_d0 = off_pa_w0p42_l0p15_d0 / 0.42
let well_pa_w0p42_l0p15_d0 = off_pa_w0p42_l0p15_d0 - 1e12 * i(vs_w0p42_l0p15_d0)
print off_pa_w0p42_l0p15_d0 off_pa_um_w0p42_l0p15_d0 well_pa_w0p42_l0p15_d0
let off_pa_w0p42_l0p35_d0 = 1e12 * i(vd_w0p42_l0p35_d0)
let off_pa_um_w0p42_l0p35_d0 = off_pa_w0p42_l0p35_d0 / 0.42
let well_pa_w0p42_l0p35_d0 = off_pa_w0p42_l0p35_d0 - 1e12 * i(vs_w0p42_l0p35_d0)
print off_pa_w0p42_l0p35_d0 off_pa_um_w0p42_l0p35_d0 well_pa_w0p42_l0p35_d0
let off_pa_w0p42_l0p5_d0 = 1e12 * i(vd_w0p42_l0p5_d0)
let off_pa_um_w0p42_l0p5_d0 = off_pa_w0p42_l0p5_d0 / 0.42
let well_pa_w0p42_l0p5_d0 = off_pa_w0p42_l0p5_d0 - 1e12 * i(vs_w0p42_l0p5_d0)
print off_pa_w0p42_l0p5_d0 off_pa_um_w0p42_l0p5_d0 well_pa_w0p42_l0p5_d0
let off_pa_w0p84_l0p15_d0 = 1e12 * i(vd_w0p84_l0p15_d0)
let off_pa_um_w0p84_l0p15_d0 = off_pa_w0p84_l0p15_d0 / 0.84
let well_pa_w0p84_l0p15_d0 = off_pa_w0p84_l0p15_d0 - 1e12 * i(vs_w0p84_l0p15_d0)
print off_pa_w0p84_l0p15_d0 off_pa_um_w0p84_l0p15_d0 well_pa_w0p84_l0p15_d0
let off_pa_w0p84_l0p35_d0 = 1e12 * i(vd_w0p84_l0p35_d0)
let off_pa_um_w0p84_l0p35_d0 = off_pa_w0p84_l0p35_d0 / 0.84
let well_pa_w0p84_l0p35_d0 = off_pa_w0p84_l0p35_d0 - 1e12 * i(vs_w0p84_l0p35_d0)
print off_pa_w0p84_l0p35_d0 off_pa_um_w0p84_l0p35_d0 well_pa_w0p84_l0p35_d0
let off_pa_w0p84_l0p5_d0 = 1e12 * i(vd_w0p84_l0p5_d0)
let off_pa_um_w0p84_l0p5_d0 = off_pa_w0p84_l0p5_d0 / 0.84
let well_pa_w0p84_l0p5_d0 = off_pa_w0p84_l0p5_d0 - 1e12 * i(vs_w0p84_l0p5_d0)
print off_pa_w0p84_l0p5_d0 off_pa_um_w0p84_l0p5_d0 well_pa_w0p84_l0p5_d0
let off_pa_w1_l0p15_d0 = 1e12 * i(vd_w1_l0p15_d0)
let off_pa_um_w1_l0p15_d0 = off_pa_w1_l0p15_d0 / 1
let well_pa_w1_l0p15_d0 = off_pa_w1_l0p15_d0 - 1e12 * i(vs_w1_l0p15_d0)
print off_pa_w1_l0p15_d0 off_pa_um_w1_l0p15_d0 well_pa_w1_l0p15_d0
let off_pa_w1_l0p35_d0 = 1e12 * i(vd_w1_l0p35_d0)
let off_pa_um_w1_l0p35_d0 = off_pa_w1_l0p35_d0 / 1
let well_pa_w1_l0p35_d0 = off_pa_w1_l0p35_d0 - 1e12 * i(vs_w1_l0p35_d0)
print off_pa_w1_l0p35_d0 off_pa_um_w1_l0p35_d0 well_pa_w1_l0p35_d0
let off_pa_w1_l0p5_d0 = 1e12 * i(vd_w1_l0p5_d0)
let off_pa_um_w1_l0p5_d0 = off_pa_w1_l0p5_d0 / 1
let well_pa_w1_l0p5_d0 = off_pa_w1_l0p5_d0 - 1e12 * i(vs_w1_l0p5_d0)
print off_pa_w1_l0p5_d0 off_pa_um_w1_l0p5_d0 well_pa_w1_l0p5_d0
let off_pa_w2_l0p15_d0 = 1e12 * i(vd_w2_l0p15_d0)
let off_pa_um_w2_l0p15_d0 = off_pa_w2_l0p15_d0 / 2
let well_pa_w2_l0p15_d0 = off_pa_w2_l0p15_d0 - 1e12 * i(vs_w2_l0p15_d0)
print off_pa_w2_l0p15_d0 off_pa_um_w2_l0p15_d0 well_pa_w2_l0p15_d0
let off_pa_w2_l0p35_d0 = 1e12 * i(vd_w2_l0p35_d0)
let off_pa_um_w2_l0p35_d0 = off_pa_w2_l0p35_d0 / 2
let well_pa_w2_l0p35_d0 = off_pa_w2_l0p35_d0 - 1e12 * i(vs_w2_l0p35_d0)
print off_pa_w2_l0p35_d0 off_pa_um_w2_l0p35_d0 well_pa_w2_l0p35_d0
let off_pa_w2_l0p5_d0 = 1e12 * i(vd_w2_l0p5_d0)
let off_pa_um_w2_l0p5_d0 = off_pa_w2_l0p5_d0 / 2
let well_pa_w2_l0p5_d0 = off_pa_w2_l0p5_d0 - 1e12 * i(vs_w2_l0p5_d0)
print off_pa_w2_l0p5_d0 off_pa_um_w2_l0p5_d0 well_pa_w2_l0p5_d0
let off_pa_w5_l0p15_d0 = 1e12 * i(vd_w5_l0p15_d0)
let off_pa_um_w5_l0p15_d0 = off_pa_w5_l0p15_d0 / 5
let well_pa_w5_l0p15_d0 = off_pa_w5_l0p15_d0 - 1e12 * i(vs_w5_l0p15_d0)
print off_pa_w5_l0p15_d0 off_pa_um_w5_l0p15_d0 well_pa_w5_l0p15_d0
let off_pa_w5_l0p35_d0 = 1e12 * i(vd_w5_l0p35_d0)
let off_pa_um_w5_l0p35_d0 = off_pa_w5_l0p35_d0 / 5
let well_pa_w5_l0p35_d0 = off_pa_w5_l0p35_d0 - 1e12 * i(vs_w5_l0p35_d0)
print off_pa_w5_l0p35_d0 off_pa_um_w5_l0p35_d0 well_pa_w5_l0p35_d0
let off_pa_w5_l0p5_d0 = 1e12 * i(vd_w5_l0p5_d0)
let off_pa_um_w5_l0p5_d0 = off_pa_w5_l0p5_d0 / 5
let well_pa_w5_l0p5_d0 = off_pa_w5_l0p5_d0 - 1e12 * i(vs_w5_l0p5_d0)
print off_pa_w5_l0p5_d0 off_pa_um_w5_l0p5_d0 well_pa_w5_l0p5_d0
let off_pa_w0p42_l0p15_d300 = 1e12 * i(vd_w0p42_l0p15_d300)
let off_pa_um_w0p42_l0p15_d300 = off_pa_w0p42_l0p15_d300 / 0.42
let well_pa_w0p42_l0p15_d300 = off_pa_w0p42_l0p15_d300 - 1e12 * i(vs_w0p42_l0p15_d300)
print off_pa_w0p42_l0p15_d300 off_pa_um_w0p42_l0p15_d300 well_pa_w0p42_l0p15_d300
let off_pa_w0p42_l0p35_d300 = 1e12 * i(vd_w0p42_l0p35_d300)
let off_pa_um_w0p42_l0p35_d300 = off_pa_w0p42_l0p35_d300 / 0.42
let well_pa_w0p42_l0p35_d300 = off_pa_w0p42_l0p35_d300 - 1e12 * i(vs_w0p42_l0p35_d300)
print off_pa_w0p42_l0p35_d300 off_pa_um_w0p42_l0p35_d300 well_pa_w0p42_l0p35_d300
let off_pa_w0p42_l0p5_d300 = 1e12 * i(vd_w0p42_l0p5_d300)
let off_pa_um_w0p42_l0p5_d300 = off_pa_w0p42_l0p5_d300 / 0.42
let well_pa_w0p42_l0p5_d300 = off_pa_w0p42_l0p5_d300 - 1e12 * i(vs_w0p42_l0p5_d300)
print off_pa_w0p42_l0p5_d300 off_pa_um_w0p42_l0p5_d300 well_pa_w0p42_l0p5_d300
let off_pa_w0p84_l0p15_d300 = 1e12 * i(vd_w0p84_l0p15_d300)
let off_pa_um_w0p84_l0p15_d300 = off_pa_w0p84_l0p15_d300 / 0.84
let well_pa_w0p84_l0p15_d300 = off_pa_w0p84_l0p15_d300 - 1e12 * i(vs_w0p84_l0p15_d300)
print off_pa_w0p84_l0p15_d300 off_pa_um_w0p84_l0p15_d300 well_pa_w0p84_l0p15_d300
let off_pa_w0p84_l0p35_d300 = 1e12 * i(vd_w0p84_l0p35_d300)
let off_pa_um_w0p84_l0p35_d300 = off_pa_w0p84_l0p35_d300 / 0.84
let well_pa_w0p84_l0p35_d300 = off_pa_w0p84_l0p35_d300 - 1e12 * i(vs_w0p84_l0p35_d300)
print off_pa_w0p84_l0p35_d300 off_pa_um_w0p84_l0p35_d300 well_pa_w0p84_l0p35_d300
let off_pa_w0p84_l0p5_d300 = 1e12 * i(vd_w0p84_l0p5_d300)
let off_pa_um_w0p84_l0p5_d300 = off_pa_w0p84_l0p5_d300 / 0.84
let well_pa_w0p84_l0p5_d300 = off_pa_w0p84_l0p5_d300 - 1e12 * i(vs_w0p84_l0p5_d300)
print off_pa_w0p84_l0p5_d300 off_pa_um_w0p84_l0p5_d300 well_pa_w0p84_l0p5_d300
let off_pa_w1_l0p15_d300 = 1e12 * i(vd_w1_l0p15_d300)
let off_pa_um_w1_l0p15_d300 = off_pa_w1_l0p15_d300 / 1
let well_pa_w1_l0p15_d300 = off_pa_w1_l0p15_d300 - 1e12 * i(vs_w1_l0p15_d300)
print off_pa_w1_l0p15_d300 off_pa_um_w1_l0p15_d300 well_pa_w1_l0p15_d300
let off_pa_w1_l0p35_d300 = 1e12 * i(vd_w1_l0p35_d300)
let off_pa_um_w1_l0p35_d300 = off_pa_w1_l0p35_d300 / 1
let well_pa_w1_l0p35_d300 = off_pa_w1_l0p35_d300 - 1e12 * i(vs_w1_l0p35_d300)
print off_pa_w1_l0p35_d300 off_pa_um_w1_l0p35_d300 well_pa_w1_l0p35_d300
let off_pa_w1_l0p5_d300 = 1e12 * i(vd_w1_l0p5_d300)
let off_pa_um_w1_l0p5_d300 = off_pa_w1_l0p5_d300 / 1
let well_pa_w1_l0p5_d300 = off_pa_w1_l0p5_d300 - 1e12 * i(vs_w1_l0p5_d300)
print off_pa_w1_l0p5_d300 off_pa_um_w1_l0p5_d300 well_pa_w1_l0p5_d300
let off_pa_w2_l0p15_d300 = 1e12 * i(vd_w2_l0p15_d300)
let off_pa_um_w2_l0p15_d300 = off_pa_w2_l0p15_d300 / 2
let well_pa_w2_l0p15_d300 = off_pa_w2_l0p15_d300 - 1e12 * i(vs_w2_l0p15_d300)
print off_pa_w2_l0p15_d300 off_pa_um_w2_l0p15_d300 well_pa_w2_l0p15_d300
let off_pa_w2_l0p35_d300 = 1e12 * i(vd_w2_l0p35_d300)
let off_pa_um_w2_l0p35_d300 = off_pa_w2_l0p35_d300 / 2
let well_pa_w2_l0p35_d300 = off_pa_w2_l0p35_d300 - 1e12 * i(vs_w2_l0p35_d300)
print off_pa_w2_l0p35_d300 off_pa_um_w2_l0p35_d300 well_pa_w2_l0p35_d300
let off_pa_w2_l0p5_d300 = 1e12 * i(vd_w2_l0p5_d300)
let off_pa_um_w2_l0p5_d300 = off_pa_w2_l0p5_d300 / 2
let well_pa_w2_l0p5_d300 = off_pa_w2_l0p5_d300 - 1e12 * i(vs_w2_l0p5_d300)
print off_pa_w2_l0p5_d300 off_pa_um_w2_l0p5_d300 well_pa_w2_l0p5_d300
let off_pa_w5_l0p15_d300 = 1e12 * i(vd_w5_l0p15_d300)
let off_pa_um_w5_l0p15_d300 = off_pa_w5_l0p15_d300 / 5
let well_pa_w5_l0p15_d300 = off_pa_w5_l0p15_d300 - 1e12 * i(vs_w5_l0p15_d300)
print off_pa_w5_l0p15_d300 off_pa_um_w5_l0p15_d300 well_pa_w5_l0p15_d300
let off_pa_w5_l0p35_d300 = 1e12 * i(vd_w5_l0p35_d300)
let off_pa_um_w5_l0p35_d300 = off_pa_w5_l0p35_d300 / 5
let well_pa_w5_l0p35_d300 = off_pa_w5_l0p35_d300 - 1e12 * i(vs_w5_l0p35_d300)
print off_pa_w5_l0p35_d300 off_pa_um_w5_l0p35_d300 well_pa_w5_l0p35_d300
let off_pa_w5_l0p5_d300 = 1e12 * i(vd_w5_l0p5_d300)
let off_pa_um_w5_l0p5_d300 = off_pa_w5_l0p5_d300 / 5
let well_pa_w5_l0p5_d300 = off_pa_w5_l0p5_d300 - 1e12 * i(vs_w5_l0p5_d300)
print off_pa_w5_l0p5_d300 off_pa_um_w5_l0p5_d300 well_pa_w5_l0p5_d300
.endc
.end
