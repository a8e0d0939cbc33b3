* capacitor banks of the two integrators, one instance a side
.subckt c1_bank top vss
* 24.0 pf, with c2 at 70.5 pf: c2/c1 centres q over the corners and the mismatch samples
* with the leads below, and the product sets r at 5 mhz, so the input noise
* the lead, about 200 ohm: it damps the filter as the amplifiers' lag undamps it, and being
* poly it grows at the slow corners, where the servo leaves the amplifiers the most lag
* two strips of w 5.73 and l 5.84, so the body carries 86% of the value and its temperature
* coefficient with it
xrz1 top plate vss sky130_fd_pr__res_high_po w=5.73 l=5.84
xrz2 top plate vss sky130_fd_pr__res_high_po w=5.73 l=5.84
xc1 plate vss sky130_fd_pr__cap_mim_m3_1 w=54.62 l=54.62
xc2 plate vss sky130_fd_pr__cap_mim_m3_1 w=54.62 l=54.62
xc3 plate vss sky130_fd_pr__cap_mim_m3_1 w=54.62 l=54.62
xc4 plate vss sky130_fd_pr__cap_mim_m3_1 w=54.62 l=54.62
.ends c1_bank

.subckt c2_bank top vss
* 70.5 pf in four units of 17.6 pf, with the 1 pf load beside it
* one unit sits straight on the output, so the node stays capacitive above f0, where the
* second amplifier's x, y and z pairs all drive it
xc1 top vss sky130_fd_pr__cap_mim_m3_1 w=93.71 l=93.71
* three units behind their own lead, about 360 ohm: rb c2b^2 near the single lead's rz c2^2
* keeps the damping and the lower r below f0
* two strips of w 5.73 and l 11.7, so the body carries 92% of the value
xrb1 top plate vss sky130_fd_pr__res_high_po w=5.73 l=11.7
xrb2 top plate vss sky130_fd_pr__res_high_po w=5.73 l=11.7
xc2 plate vss sky130_fd_pr__cap_mim_m3_1 w=93.71 l=93.71
xc3 plate vss sky130_fd_pr__cap_mim_m3_1 w=93.71 l=93.71
xc4 plate vss sky130_fd_pr__cap_mim_m3_1 w=93.71 l=93.71
.ends c2_bank
