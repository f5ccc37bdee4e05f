* SRAM column

.subckt column bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n se iso we_en din dout vdd vgnd vss
* Bitcells
xcell0 bl blb wl0 vdd vgnd vss bitcell
xcell1 bl blb wl1 vdd vgnd vss bitcell
xcell2 bl blb wl2 vdd vgnd vss bitcell
xcell3 bl blb wl3 vdd vgnd vss bitcell
xcell4 bl blb wl4 vdd vgnd vss bitcell
xcell5 bl blb wl5 vdd vgnd vss bitcell
xcell6 bl blb wl6 vdd vgnd vss bitcell
xcell7 bl blb wl7 vdd vgnd vss bitcell
xcell8 bl blb wl8 vdd vgnd vss bitcell
xcell9 bl blb wl9 vdd vgnd vss bitcell
xcell10 bl blb wl10 vdd vgnd vss bitcell
xcell11 bl blb wl11 vdd vgnd vss bitcell
xcell12 bl blb wl12 vdd vgnd vss bitcell
xcell13 bl blb wl13 vdd vgnd vss bitcell
xcell14 bl blb wl14 vdd vgnd vss bitcell
xcell15 bl blb wl15 vdd vgnd vss bitcell

* Periphery
xprecharge bl blb pre_n vdd precharge
xsense bl blb se iso dout vdd vss sense_amp
xwrite bl blb din we_en vdd vss write_driver
.ends column
