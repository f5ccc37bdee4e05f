* Two-cell column with its hierarchy
.subckt column bl blb wl0 wl1 vdd vgnd vss
xcell0 bl blb wl0 vdd vgnd vss bitcell
xcell1 bl blb wl1 vdd vgnd vss bitcell
.ends column
