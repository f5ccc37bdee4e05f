* 6T bitcell

.subckt bitcell bl blb wl vdd vgnd vss
xleft qb q bl wl vdd vgnd vss halfcell
xright q qb blb wl vdd vgnd vss halfcell
.ends bitcell
