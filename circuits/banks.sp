* capacitor banks of the two integrators, one instance a side
.subckt c1_bank top vss
* 21.5 pf, with c2 at 54 pf: c1 c2 and the tuning law keep their values, and c2/c1 puts q at
* 0.64 to 0.78 over the corners with the leads below
* the lead, about 200 ohm: it damps the filter as the amplifiers' lag undamps it, and being
* poly it grows at the slow corners, where the servo leaves the amplifiers the most lag
* two strips of w 5.73 and l 5.84, so the body carries 86% of the value and its temperature
* coefficient with it
xrz1 top plate vss sky130_fd_pr__res_high_po w=5.73 l=5.84
xrz2 top plate vss sky130_fd_pr__res_high_po w=5.73 l=5.84
xc1 plate vss sky130_fd_pr__cap_mim_m3_1 w=51.61 l=51.61
xc2 plate vss sky130_fd_pr__cap_mim_m3_1 w=51.61 l=51.61
xc3 plate vss sky130_fd_pr__cap_mim_m3_1 w=51.61 l=51.61
xc4 plate vss sky130_fd_pr__cap_mim_m3_1 w=51.61 l=51.61
.ends c1_bank

.subckt c2_bank top vss
* 54 pf, with the 1 pf load beside it
* its lead as c1's
xrz1 top plate vss sky130_fd_pr__res_high_po w=5.73 l=5.84
xrz2 top plate vss sky130_fd_pr__res_high_po w=5.73 l=5.84
xc1 plate vss sky130_fd_pr__cap_mim_m3_1 w=82.18 l=82.18
xc2 plate vss sky130_fd_pr__cap_mim_m3_1 w=82.18 l=82.18
xc3 plate vss sky130_fd_pr__cap_mim_m3_1 w=82.18 l=82.18
xc4 plate vss sky130_fd_pr__cap_mim_m3_1 w=82.18 l=82.18
.ends c2_bank
