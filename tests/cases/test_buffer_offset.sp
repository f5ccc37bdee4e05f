Test buffer follower error over the rail range

.include ../../cells/test_buffer.sp

* Supply and enables
vdd vdd 0 {vdd}
vtest_en test_en_drive 0 {vdd}
xrtest_en test_en_drive test_en 0 sky130_fd_pr__res_high_po_0p35 l=8
vtest_en_b test_en_b_drive 0 0
xrtest_en_b test_en_b_drive test_en_b 0 sky130_fd_pr__res_high_po_0p35 l=8

* Rail through the test gate and bus
vrail rail 0 0.3
xrgate rail bus 0 sky130_fd_pr__res_high_po_0p35 l=10
xcbus bus 0 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1

* Pad and tester, the voltmeter as a plain R and C
xpad pin 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31
rtester pin 0 1meg
ctester pin 0 10p

xdut bus pin test_en test_en_b vdd 0 test_buffer

.control
* Sweep the rail over its sleep range
dc vrail 0.2 0.5 0.005
let error_mv = (v(pin) - v(bus)) * 1e3
let points = length(error_mv)
if points ne 61
  echo "error: the sweep gave $&points points instead of 61"
  quit 1
end

* Report the worst error and both ends
let range_error_mv = vecmax(abs(error_mv))
let error_low_mv = error_mv[0]
let error_high_mv = error_mv[points-1]
print range_error_mv error_low_mv error_high_mv
.endc
.end
