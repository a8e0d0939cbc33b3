* capacitor banks of the two integrators, one instance a side
.subckt c1_bank top vss
* 30.8 pf: q near 0.68 at tt centres the spread over the corners in 1/q
* the lead, about 100 ohm, puts a zero near 55 mhz that returns the amplifiers' excess phase
xrz top plate vss sky130_fd_pr__res_high_po w=5.73 l=0.5
xc1 plate vss sky130_fd_pr__cap_mim_m3_1 w=61.83 l=61.83
xc2 plate vss sky130_fd_pr__cap_mim_m3_1 w=61.83 l=61.83
xc3 plate vss sky130_fd_pr__cap_mim_m3_1 w=61.83 l=61.83
xc4 plate vss sky130_fd_pr__cap_mim_m3_1 w=61.83 l=61.83
.ends c1_bank

.subckt c2_bank top vss
* 37.6 pf, so that c1 c2 and the tuning law keep their values, with the 1 pf load beside it
xrz top plate vss sky130_fd_pr__res_high_po w=5.73 l=0.5
xc1 plate vss sky130_fd_pr__cap_mim_m3_1 w=68.6 l=68.6
xc2 plate vss sky130_fd_pr__cap_mim_m3_1 w=68.6 l=68.6
xc3 plate vss sky130_fd_pr__cap_mim_m3_1 w=68.6 l=68.6
xc4 plate vss sky130_fd_pr__cap_mim_m3_1 w=68.6 l=68.6
.ends c2_bank
