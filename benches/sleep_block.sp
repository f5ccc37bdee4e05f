Kaoret sleep block footer and bank currents

* Supply the copies, the last one lifted by 300 mV
vdd vdd 0 {vdd}
vlift lift 0 0.3
vdd_lifted vdd_lifted lift {vdd}

* Drive the control pins through kit buffers
* The lifted buffers run from lift to vdd_lifted, so that their outputs follow the lifted copy.
vlow_src low_src 0 0
vhigh_src high_src 0 {vdd}
xoff_drive low_src 0 0 vdd vdd off sky130_fd_sc_hd__buf_2
xon_drive high_src 0 0 vdd vdd on sky130_fd_sc_hd__buf_2
xlifted_off_drive low_src lift lift vdd_lifted vdd_lifted lifted_off sky130_fd_sc_hd__buf_2
xlifted_on_drive high_src lift lift vdd_lifted vdd_lifted lifted_on sky130_fd_sc_hd__buf_2

* Hold vgnd at 50 mV with the footer on, code 0
* The bus sits at vgnd in every copy, so that the test gate carries no current.
vvgnd_on vgnd_on 0 0.05
vbus_on bus_on 0 0.05
xfooter_on vgnd_on 0 on off off off off off on bus_on vdd 0 sleep

* Hold vgnd at 300 mV with the footer off, code 0 and code 7
vvgnd_code0 vgnd_code0 0 0.3
vbus_code0 bus_code0 0 0.3
xcode0 vgnd_code0 0 off off off off off off on bus_code0 vdd 0 sleep
vvgnd_code7 vgnd_code7 0 0.3
vbus_code7 bus_code7 0 0.3
xcode7 vgnd_code7 0 off off on on on off on bus_code7 vdd 0 sleep

* Repeat code 0 with every pin lifted by 300 mV but the footer gate left at 0 V
* The bank sees exactly the biases of xcode0, while the footer's channel leakage falls
* thirtyfold or more, so the difference of the two is the footer's off-current.
vvgnd_lifted vgnd_lifted lift 0.3
vbus_lifted bus_lifted lift 0.3
xlifted vgnd_lifted lift off lifted_off lifted_off lifted_off lifted_off lifted_off lifted_on bus_lifted vdd_lifted lift sleep

.control
op

* Convert the source currents to figures
let footer_on_ohm = 0.05 / -i(vvgnd_on)
let bank_code0_pa = -1e12 * i(vvgnd_lifted)
let footer_off_pa = -1e12 * i(vvgnd_code0) - bank_code0_pa
let bank_code7_pa = -1e12 * i(vvgnd_code7) - footer_off_pa
let bank_ratio = bank_code7_pa / bank_code0_pa
print footer_on_ohm footer_off_pa bank_code0_pa bank_code7_pa bank_ratio
.endc
.end
