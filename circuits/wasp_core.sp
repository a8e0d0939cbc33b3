* analog core of the filter
.subckt wasp_core vinp vinn voutp voutn vc en hold ib vdd vss

xbias ib en vcm nbias ncas pbias pcas pgm vdd vss bias

* first integrator, input to node a
* y pair crossed into the output: it cancels rf's current there
* x1's common mode is held at the far end of rf
xamp1 vinp vinn x1p x1n x1p x1n voutn voutp nap nan nap nan x1p x1n voutp voutn vcm nbias ncas pbias pcas pgm vdd vss ddofa
xrf1p x1p voutp vg vcm vdd vss triode
xrf1n x1n voutn vg vcm vdd vss triode
* bypass across each triode: 1 pF loads x when the triode is open, and its 1.35 kohm
* puts a zero near 120 mhz, under the amplifier's open-triode crossover; it carries
* (vx - vout) like the triode, so z's copy stays exact
* above about 1.6 kohm the loop's gain at 200 to 300 mhz reaches 1 at ss_cold
xct1p x1p xt1p sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xrt1p xt1p voutp vss sky130_fd_pr__res_high_po w=1 l=3.0
xct1n x1n xt1n sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xrt1n xt1n voutn vss sky130_fd_pr__res_high_po w=1 l=3.0

* second integrator, node a to output
* x, y and z all reach the output, so c2 integrates three times ra's current
* x2's common mode is held at the far end of ra
xamp2 nap nan x2p x2n x2p x2n voutp voutn voutp voutn voutp voutn x2p x2n voutp voutn vcm nbias ncas pbias pcas pgm vdd vss ddofa
xrap x2p voutp vg vcm vdd vss triode
xran x2n voutn vg vcm vdd vss triode
* bypass as across rf
xct2p x2p xt2p sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xrt2p xt2p voutp vss sky130_fd_pr__res_high_po w=1 l=3.0
xct2n x2n xt2n sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xrt2n xt2n voutn vss sky130_fd_pr__res_high_po w=1 l=3.0
* c1 at node a behind its lead, and c2 at the output, a quarter direct and the rest behind its
* lead, both sides in one array; the 1 pf load sits beside c2
xbanks nap nan voutp voutn vss banks

xsw nap nan voutp voutn hold en vc vg vdd vss switches

* estimated wire loads
cwx1p x1p vss 50f
cwx1n x1n vss 50f
cwx2p x2p vss 50f
cwx2n x2n vss 50f
cwnap nap vss 100f
cwnan nan vss 100f
cwop voutp vss 100f
cwon voutn vss 100f
cwvcm vcm vss 50f
.ends wasp_core
