* the tunable resistor of one integrator, one triode a side, each with its bypass
.subckt triode_pair ap bp an bn g pwell vdd vss

* triodes, one a side, drawn as single fingers p n n p in one deep n-well
* l 1 keeps the channel long enough that velocity saturation and dibl stay out of the i-v curve
* w 14 against the banks' 24.5 and 68 pf: 5 mhz near vc = 1.28 v at tt, with the p-well at vcm
* and the bypass across it
* the p-well sits at vcm, so the body adds no threshold at the 0.6 v ends
* each end is two outer diffusions of 7 by 0.29 um, as drawn
xmp ap g bp pwell sky130_fd_pr__nfet_01v8_lvt w=14 l=1 nf=2 ad=4.06 as=4.06 pd=29.16 ps=29.16
xmn an g bn pwell sky130_fd_pr__nfet_01v8_lvt w=14 l=1 nf=2 ad=4.06 as=4.06 pd=29.16 ps=29.16

* bypass across each triode: 0.9 pf loads the x node when the triode is open, and its
* 1.35 kohm puts a zero near 130 mhz, under the amplifier's open-triode crossover; it
* carries (vx - vout) like the triode, so z's copy stays exact
* 0.9 pf rather than 1 pf: less of the input passes it at 20 mhz, which keeps the stopband at
* ff_hot over 22 db, for about 2 deg of the open-triode margins
* above about 1.6 kohm the loop's gain at 200 to 300 mhz reaches 1 at ss_cold
* the top plate faces the x node, so the bottom plate's load sits on the resistor's end
xcp ap cp sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2
xrp cp bp vss sky130_fd_pr__res_high_po w=1 l=3.0
xcn an cn sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2
xrn cn bn vss sky130_fd_pr__res_high_po w=1 l=3.0
.ends triode_pair
