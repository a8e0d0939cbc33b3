* capacitor banks of the two integrators, one instance a side
.subckt c1_bank top vss
* 24.5 pf, with c2 at 68 pf: c2/c1 centres q over the corners and the mismatch samples
* with the leads below, and their product keeps r low enough for the input noise
* the lead, about 200 ohm: it damps the filter as the amplifiers' lag undamps it, and being
* poly it grows at the slow corners, where the servo leaves the amplifiers the most lag
* two strips of w 5.73 and l 5.84, so the body carries 86% of the value and its temperature
* coefficient with it
xrz1 top plate vss sky130_fd_pr__res_high_po w=5.73 l=5.84
xrz2 top plate vss sky130_fd_pr__res_high_po w=5.73 l=5.84
xc1 plate vss sky130_fd_pr__cap_mim_m3_1 w=55.1 l=55.1
xc2 plate vss sky130_fd_pr__cap_mim_m3_1 w=55.1 l=55.1
xc3 plate vss sky130_fd_pr__cap_mim_m3_1 w=55.1 l=55.1
xc4 plate vss sky130_fd_pr__cap_mim_m3_1 w=55.1 l=55.1
.ends c1_bank

.subckt c2_bank top vss
* 68 pf, with the 1 pf load beside it
* its lead as c1's
xrz1 top plate vss sky130_fd_pr__res_high_po w=5.73 l=5.84
xrz2 top plate vss sky130_fd_pr__res_high_po w=5.73 l=5.84
xc1 plate vss sky130_fd_pr__cap_mim_m3_1 w=92.37 l=92.37
xc2 plate vss sky130_fd_pr__cap_mim_m3_1 w=92.37 l=92.37
xc3 plate vss sky130_fd_pr__cap_mim_m3_1 w=92.37 l=92.37
xc4 plate vss sky130_fd_pr__cap_mim_m3_1 w=92.37 l=92.37
.ends c2_bank
