* analog core of the filter
.subckt wasp_core vinp vinn voutp voutn vc en hold ib vdd vss

xbias ib en vcm nbias ncas pbias pcas pgm vdd vss bias

* first integrator, input to node a
* y pair crossed into the output: it cancels rf's current there
* x1's common mode is held at the far end of rf
xamp1 vinp vinn x1p x1n x1p x1n voutn voutp nap nan nap nan x1p x1n voutp voutn vcm nbias ncas pbias pcas pgm vdd vss ddofa
* rf, each triode with its bypass
xrf x1p voutp x1n voutn vg vcm vdd vss triode_pair

* second integrator, node a to output
* x, y and z all reach the output, so c2 integrates three times ra's current
* x2's common mode is held at the far end of ra
xamp2 nap nan x2p x2n x2p x2n voutp voutn voutp voutn voutp voutn x2p x2n voutp voutn vcm nbias ncas pbias pcas pgm vdd vss ddofa
* ra, as rf
xra x2p voutp x2n voutn vg vcm vdd vss triode_pair
* c1 at node a behind its lead, and c2 at the output, a quarter direct and the rest behind its
* lead, both sides in one array; the 1 pf load sits beside c2
xbanks nap nan voutp voutn vss banks

xsw nap nan voutp voutn hold en vc vg vcm nbias pgm vdd vss switches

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
