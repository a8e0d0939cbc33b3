* the architecture's first topology, kept to repeat the stopband case of the design review:
* the second integrator is a miller integrator and rf feeds its output directly
.subckt wasp_core vinp vinn voutp voutn vc en hold ib vdd vss
xbias ib en vcm nbias ncas pbias pcas pgm vdd vss bias

* this topology has no y pairs: a source at vcm takes their current, a stand-in kept
* out of the product
vdump dump 0 0.6

* first integrator, z crossed into node a for the loop's one inversion
xamp1 vinp vinn x1p x1n x1p x1n dump dump nan nap nap nan vcm nbias ncas pbias pcas pgm vdd vss ddofa
xrf1p x1p voutp vg vcm vdd vss triode
xrf1n x1n voutn vg vcm vdd vss triode
xc1p nap vss sky130_fd_pr__cap_mim_m3_1 w=77.3 l=77.3
xc1n nan vss sky130_fd_pr__cap_mim_m3_1 w=77.3 l=77.3

* second integrator, miller, port a at vcm and port b the virtual ground
xamp2 vcm vcm s2p s2n voutp voutn dump dump voutp voutn voutp voutn vcm nbias ncas pbias pcas pgm vdd vss ddofa
xrap nap s2p vg vcm vdd vss triode
xran nan s2n vg vcm vdd vss triode
xc2p voutp s2p sky130_fd_pr__cap_mim_m3_1 w=126 l=126
xc2n voutn s2n sky130_fd_pr__cap_mim_m3_1 w=126 l=126

xsw nap nan voutp voutn hold en vc vg vcm nbias pgm vdd vss switches
.ends wasp_core

* one triode of the pair's size, without its bypass
.subckt triode a b g pwell vdd vss
xm a g b pwell sky130_fd_pr__nfet_01v8_lvt w=14 l=1 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
.ends triode
