Kaoret sense amplifier input offset

* Bitline split
* A positive split holds bl above blb. The high line sits at vdd and the low
* line below it, as in a read.
.param split=0

* Supplies and bitline levels
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vbl_level bl_level 0 {vdd - max(-split, 0)}
vblb_level blb_level 0 {vdd - max(split, 0)}

* Bitlines, precharged to their levels and then left floating
* The sense amplifier then fires on a floating pair, so its kickback moves the
* bitlines as it does in a read.
xbl_switch bl pre_n bl_level vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xblb_switch blb pre_n blb_level vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbl_cap bl 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ about 20 fF, near a bitline with its cells and column devices
xblb_cap blb 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* Sense amplifier and its output load
xsense bl blb se se dout vdd 0 sense_amp
xdout_load dout 0 0 vdrv vdrv dout_sink sky130_fd_sc_hd__inv_1
xdout_cap dout 0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5

* Input drivers, 100 ps edges into kit buffers
vpre_src pre_src 0 pwl(0 0 2n 0 2.1n {vdd})
xpre_drive pre_src 0 0 vdrv vdrv pre_n sky130_fd_sc_hd__buf_2
vse_src se_src 0 pwl(0 0 3n 0 3.1n {vdd})
xse_drive se_src 0 0 vdrv vdrv se sky130_fd_sc_hd__buf_2

.control
* Create every vector that outlives a run before the first run
* A vector made after a tran belongs to that run's plot and is lost at the next
* reset, while those made here stay in the constant plot.
let limit = 0.2
let steps = 14
let upper_high = 0
let lower_high = 0
let middle_high = 0
let low = -limit
let high = limit
let middle = 0
let step = 0
let offset_mv = 0
let offset_size_mv = 0

* Read the latch at both ends of the range
alterparam split = $&limit
reset
tran 5p 6n 0 20p
meas tran upper_out find v(dout) at=5.8n
let upper_high = upper_out gt 0.5 * v(vdd)[0]
let negative = -limit
alterparam split = $&negative
reset
tran 5p 6n 0 20p
meas tran lower_out find v(dout) at=5.8n
let lower_high = lower_out gt 0.5 * v(vdd)[0]
if upper_high eq lower_high
  echo "sense_offset: the latch reads the same at both ends of the range, so its offset lies outside it"
else

  * Bisect on the split at which the latch flips
  while step lt steps
    let middle = 0.5 * (low + high)
    alterparam split = $&middle
    reset
    tran 5p 6n 0 20p
    meas tran middle_out find v(dout) at=5.8n
    let middle_high = middle_out gt 0.5 * v(vdd)[0]
    if middle_high eq upper_high
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let offset_mv = 500 * (low + high)
  let offset_size_mv = abs(offset_mv)
  print offset_mv offset_size_mv
end
.endc
.end
