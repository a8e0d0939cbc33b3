* capacitor banks of both integrators, both sides in one common-centroid array
* every unit is 1.56 pf (w = l = 27.78), so the counts set c2/c1 and the split: c1 15 units,
* c2 11 straight on the output and 33 behind their lead, 44/15 = 2.933 against the 2.9375
* that centres q over the corners and the mismatch samples
* the units alone sum to 2.5% under c1 and c2, and the drawn array's wiring makes up the rest
.subckt banks c1p c1n c2p c2n vss
* c1, side p: 24.0 pf with the wiring, behind its lead; with c2 it sets r at 5 mhz, so the
* input noise
* the lead, about 200 ohm: it damps the filter as the amplifiers' lag undamps it, and being
* poly it grows at the slow corners, where the servo leaves the amplifiers the most lag
* two strips of w 5.73 and l 5.84, so the body carries 86% of the value and its temperature
* coefficient with it
xrz1p c1p plate1p vss sky130_fd_pr__res_high_po w=5.73 l=5.84
xrz2p c1p plate1p vss sky130_fd_pr__res_high_po w=5.73 l=5.84
xc1p1 plate1p vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xc1p2 plate1p vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xc1p3 plate1p vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xc1p4 plate1p vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xc1p5 plate1p vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xc1p6 plate1p vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xc1p7 plate1p vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xc1p8 plate1p vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xc1p9 plate1p vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xc1p10 plate1p vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xc1p11 plate1p vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xc1p12 plate1p vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xc1p13 plate1p vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xc1p14 plate1p vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xc1p15 plate1p vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
* c2, side p: 70.5 pf with the wiring, and the 1 pf load beside it
* 11 units sit straight on the output, so the node stays capacitive above f0, where the
* second amplifier's x, y and z pairs all drive it
xc2p1 c2p vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xc2p2 c2p vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xc2p3 c2p vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xc2p4 c2p vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xc2p5 c2p vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xc2p6 c2p vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xc2p7 c2p vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xc2p8 c2p vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xc2p9 c2p vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xc2p10 c2p vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xc2p11 c2p vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
* 33 units behind their own lead, about 360 ohm: rb c2b^2 near the single lead's rz c2^2
* keeps the damping and the lower r below f0
* two strips of w 5.73 and l 11.7, so the body carries 92% of the value
xrb1p c2p plate2p vss sky130_fd_pr__res_high_po w=5.73 l=11.7
xrb2p c2p plate2p vss sky130_fd_pr__res_high_po w=5.73 l=11.7
xcbp1 plate2p vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xcbp2 plate2p vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xcbp3 plate2p vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xcbp4 plate2p vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xcbp5 plate2p vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xcbp6 plate2p vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xcbp7 plate2p vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xcbp8 plate2p vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xcbp9 plate2p vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xcbp10 plate2p vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xcbp11 plate2p vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xcbp12 plate2p vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xcbp13 plate2p vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xcbp14 plate2p vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xcbp15 plate2p vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xcbp16 plate2p vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xcbp17 plate2p vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xcbp18 plate2p vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xcbp19 plate2p vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xcbp20 plate2p vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xcbp21 plate2p vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xcbp22 plate2p vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xcbp23 plate2p vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xcbp24 plate2p vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xcbp25 plate2p vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xcbp26 plate2p vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xcbp27 plate2p vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xcbp28 plate2p vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xcbp29 plate2p vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xcbp30 plate2p vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xcbp31 plate2p vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xcbp32 plate2p vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xcbp33 plate2p vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
* c1, side n: 24.0 pf with the wiring, behind its lead; with c2 it sets r at 5 mhz, so the
* input noise
* the lead, about 200 ohm: it damps the filter as the amplifiers' lag undamps it, and being
* poly it grows at the slow corners, where the servo leaves the amplifiers the most lag
* two strips of w 5.73 and l 5.84, so the body carries 86% of the value and its temperature
* coefficient with it
xrz1n c1n plate1n vss sky130_fd_pr__res_high_po w=5.73 l=5.84
xrz2n c1n plate1n vss sky130_fd_pr__res_high_po w=5.73 l=5.84
xc1n1 plate1n vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xc1n2 plate1n vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xc1n3 plate1n vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xc1n4 plate1n vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xc1n5 plate1n vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xc1n6 plate1n vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xc1n7 plate1n vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xc1n8 plate1n vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xc1n9 plate1n vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xc1n10 plate1n vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xc1n11 plate1n vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xc1n12 plate1n vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xc1n13 plate1n vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xc1n14 plate1n vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xc1n15 plate1n vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
* c2, side n: 70.5 pf with the wiring, and the 1 pf load beside it
* 11 units sit straight on the output, so the node stays capacitive above f0, where the
* second amplifier's x, y and z pairs all drive it
xc2n1 c2n vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xc2n2 c2n vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xc2n3 c2n vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xc2n4 c2n vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xc2n5 c2n vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xc2n6 c2n vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xc2n7 c2n vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xc2n8 c2n vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xc2n9 c2n vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xc2n10 c2n vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xc2n11 c2n vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
* 33 units behind their own lead, about 360 ohm: rb c2b^2 near the single lead's rz c2^2
* keeps the damping and the lower r below f0
* two strips of w 5.73 and l 11.7, so the body carries 92% of the value
xrb1n c2n plate2n vss sky130_fd_pr__res_high_po w=5.73 l=11.7
xrb2n c2n plate2n vss sky130_fd_pr__res_high_po w=5.73 l=11.7
xcbn1 plate2n vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xcbn2 plate2n vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xcbn3 plate2n vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xcbn4 plate2n vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xcbn5 plate2n vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xcbn6 plate2n vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xcbn7 plate2n vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xcbn8 plate2n vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xcbn9 plate2n vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xcbn10 plate2n vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xcbn11 plate2n vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xcbn12 plate2n vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xcbn13 plate2n vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xcbn14 plate2n vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xcbn15 plate2n vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xcbn16 plate2n vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xcbn17 plate2n vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xcbn18 plate2n vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xcbn19 plate2n vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xcbn20 plate2n vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xcbn21 plate2n vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xcbn22 plate2n vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xcbn23 plate2n vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xcbn24 plate2n vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xcbn25 plate2n vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xcbn26 plate2n vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xcbn27 plate2n vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xcbn28 plate2n vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xcbn29 plate2n vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xcbn30 plate2n vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xcbn31 plate2n vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xcbn32 plate2n vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
xcbn33 plate2n vss sky130_fd_pr__cap_mim_m3_1 w=27.78 l=27.78
.ends banks
