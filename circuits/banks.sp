* capacitor banks of the two integrators, one instance a side
.subckt c1_bank top vss
* 25.3 pf, with c2 at 66 pf: c2/c1 centres q over the corners with the leads below, and
* their product keeps r low enough that the input noise at tt stays near 185 uvrms
* the lead, about 200 ohm: it damps the filter as the amplifiers' lag undamps it, and being
* poly it grows at the slow corners, where the servo leaves the amplifiers the most lag
* two strips of w 5.73 and l 5.84, so the body carries 86% of the value and its temperature
* coefficient with it
xrz1 top plate vss sky130_fd_pr__res_high_po w=5.73 l=5.84
xrz2 top plate vss sky130_fd_pr__res_high_po w=5.73 l=5.84
xc1 plate vss sky130_fd_pr__cap_mim_m3_1 w=56.12 l=56.12
xc2 plate vss sky130_fd_pr__cap_mim_m3_1 w=56.12 l=56.12
xc3 plate vss sky130_fd_pr__cap_mim_m3_1 w=56.12 l=56.12
xc4 plate vss sky130_fd_pr__cap_mim_m3_1 w=56.12 l=56.12
.ends c1_bank

.subckt c2_bank top vss
* 66 pf, with the 1 pf load beside it
* its lead as c1's
xrz1 top plate vss sky130_fd_pr__res_high_po w=5.73 l=5.84
xrz2 top plate vss sky130_fd_pr__res_high_po w=5.73 l=5.84
xc1 plate vss sky130_fd_pr__cap_mim_m3_1 w=90.69 l=90.69
xc2 plate vss sky130_fd_pr__cap_mim_m3_1 w=90.69 l=90.69
xc3 plate vss sky130_fd_pr__cap_mim_m3_1 w=90.69 l=90.69
xc4 plate vss sky130_fd_pr__cap_mim_m3_1 w=90.69 l=90.69
.ends c2_bank
