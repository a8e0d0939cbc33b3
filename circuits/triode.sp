* one tunable resistor of the filter
.subckt triode a b g pwell vdd vss
* l 1 keeps the channel long enough that velocity saturation and dibl stay out of the i-v curve
* w 14 against the banks' 24.5 and 68 pf: 5 mhz near vc = 1.28 v at tt, with the p-well at vcm
* and the bypass across it
* the p-well sits at vcm in deep n-well, so the body adds no threshold at the 0.6 v ends
xm a g b pwell sky130_fd_pr__nfet_01v8_lvt w=14 l=1 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16

* p-well to deep n-well junction, estimated load
* the kit's pw2dn card is not instanced: its series resistance reaches ngspice near 1e-11 ohm
* and leaves microamperes of false current on the well node, so its capacitance stands in,
* 63 um2 and 32 um of p-well at 1.2 v reverse
cpw pwell vdd 26f
* deep n-well to substrate, 143 um2 and 48 um, same reason
cdnw vdd vss 12f
.ends triode
