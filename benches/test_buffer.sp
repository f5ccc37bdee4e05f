Test buffer loop gain, offset and supply current

.include ../cells/test_buffer.sp

* Supply and enables
vdd vdd 0 {vdd}
vtest_en test_en_drive 0 {vdd}
xrtest_en test_en_drive test_en 0 sky130_fd_pr__res_high_po_0p35 l=8
vtest_en_b test_en_b_drive 0 0
xrtest_en_b test_en_b_drive test_en_b 0 sky130_fd_pr__res_high_po_0p35 l=8

* Rail at its nominal value through the test gate and bus
vrail rail 0 dc 0.3 ac 1
xrgate rail bus 0 sky130_fd_pr__res_high_po_0p35 l=10 $ on-resistance of the test gate, about 10 kohm
xcbus bus 0 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 $ 20 fF of test bus

* Pad and tester
xpad pin 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pF pad and package, the heavier end of 1 to 2 pF
* The voltmeter is off-chip equipment, so it is modelled as a plain 1 Mohm and 10 pF, not as kit devices.
rtester pin 0 1meg
ctester pin 0 10p

xdut bus pin test_en test_en_b vdd 0 test_buffer

.control
* Measure offset and supply current
op
let offset_mv = (v(pin) - v(bus)) * 1e3
let supply_current_ua = -i(vdd) * 1e6
print offset_mv supply_current_ua
let vsupply = v(vdd)
set supply = "$&vsupply"

* Derive the loop gain from the closed loop
* The follower feeds its output straight back to the inverting input, so the
* loop gain is h/(1-h), with h from bus to the amplifier output. A loop break
* (1e9 H and 1 F) on an open-loop copy of the cell gave the same margin within
* 0.1 deg at all five corners and over 20 mismatch samples at tt.
ac dec 40 1 1g
let h = v(xdut.out) / v(bus)
let loop = h / (1 - h)
let gain_db = db(loop)
let phase = 180 / pi * cph(loop)
let freq = real(frequency)

* Reject a follower without loop gain or with positive feedback
* The closed-loop gain is tested rather than the derived loop gain, because
* the common-mode gain of a mismatched pair can flip the sign of h/(1-h)
* below a few kHz, far from the unity crossing, while the loop itself is sound.
let points = length(gain_db)
let f_low = freq[0]
let f_high = freq[points-1]
let follower_error = abs(1 - h[0])
if follower_error gt 0.01
  echo "error: closed-loop gain at $&f_low Hz is $&follower_error off unity, no working feedback loop"
  quit 1
end

* Find every unity crossing and keep the smallest margin
let crossings = 0
let margin_min = 1e3
let unity_hz = 0
let k = 1
while k lt points
  let g0 = gain_db[k-1]
  let g1 = gain_db[k]
  if (g0 ge 0 and g1 lt 0) or (g0 lt 0 and g1 ge 0)
    let fraction = g0 / (g0 - g1)
    let logf = log10(freq[k-1]) + fraction * (log10(freq[k]) - log10(freq[k-1]))
    let crossing_phase = phase[k-1] + fraction * (phase[k] - phase[k-1])
    while crossing_phase gt 0
      let crossing_phase = crossing_phase - 360
    end
    while crossing_phase le -360
      let crossing_phase = crossing_phase + 360
    end
    let margin = 180 + crossing_phase
    if crossings eq 0
      let unity_hz = 10^logf
    end
    if margin lt margin_min
      let margin_min = margin
    end
    let crossings = crossings + 1
  end
  let k = k + 1
end
if crossings eq 0
  echo "error: loop gain never reaches unity below $&f_high Hz"
  quit 1
end
let phase_margin_deg = margin_min
let unity_gain_mhz = unity_hz / 1e6
print phase_margin_deg unity_gain_mhz crossings

* Measure the off current with test_en low
alter vtest_en dc = 0
alter vtest_en_b dc = $supply
op
let off_current_pa = -i(vdd) * 1e12
print off_current_pa
.endc
.end
