* one tunable resistor of the filter
.subckt triode a b g vss
* l 1 keeps the channel long enough that velocity saturation and dibl stay out of the i-v curve
* w 11 gives 1.6 kohm at 0.22 v overdrive (vg near 1.38 v at tt, source at 0.6 v)
xm a g b vss sky130_fd_pr__nfet_01v8_lvt w=11 l=1 nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16
.ends triode
