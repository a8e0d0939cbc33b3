* bias lines, common mode reference and power-down
.subckt bias ib en vcm nbias ncas pbias pcas vdd vss

* enable inverse
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reference current
* series switch opens the ib path while disabled
* lvt and w 8, so it drops only 30 mV at ss_cold and 1.62 v and the bench mirror keeps its compliance
xibsw ib en nref vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* small units keep nref light, so ib alone charges it in a few ns
xnref nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnrpd nref enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pmos reference, 40 uA for the nbias, ncas and vcm feeds
* l 2 on this group, since mismatch of the vcm feed moves vcm
xprsrc pref nref vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=8.58 ps=12.87
xpref pref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xprpu pref en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* nbias, eight 10 uA units like the folded-cascode sinks
* 80 uA slews the amplifiers' sink gates up in about 25 ns
xnbsrc nbias pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xnbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xnbpd nbias enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pbias, sixteen 5 uA units
* 80 uA slews the amplifiers' tail gates down in about 30 ns
xpbsrc pbias nref vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=8 ad=2.32 as=2.9 pd=17.16 ps=21.45
xpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
xpbpu pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pcas
* narrow and long, vsg near 1.15 v leaves 0.4 v across the output tops
* four 10 uA units, for a start under 100 ns on the cascode gates
* l 1.45 puts the four fingers at the voltage of one w 1 l 1.5 finger
xpcsrc pcas nref vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=8.58 ps=12.87
xpcas pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1.45 nf=4 ad=0.58 as=0.87 pd=4.58 ps=6.87
xpcpu pcas en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ncas
* narrow and long, vgs near 1.15 v keeps the output sinks saturated at 270 uA
* eight 10 uA units, for a start under 80 ns on the cascode gates
* l 3.8 puts the eight fingers at the voltage of one w 1 l 3.5 finger
xncsrc ncas pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xncas ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=8 l=3.8 nf=8 ad=1.16 as=1.45 pd=8.58 ps=10.73
xncpd ncas enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* common mode reference
* lvt diode at about 12 uA a square, near its zero-temperature-coefficient point,
* so vref moves with the process alone and vcm follows it through an exact ratio
* 53 uA leaves vcm near 19 kohm, which the two amplifiers' gates charge in about 10 ns
xvsrc vref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=5 ad=2.9 as=2.9 pd=21.45 ps=21.45
xvdiode vref vref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* five equal high_po units, vcm at 0.8 of vref, 7 uA
xvrt vref vcm vss sky130_fd_pr__res_high_po w=0.35 l=20
xvr1 vcm vr1 vss sky130_fd_pr__res_high_po w=0.35 l=20
xvr2 vr1 vr2 vss sky130_fd_pr__res_high_po w=0.35 l=20
xvr3 vr2 vr3 vss sky130_fd_pr__res_high_po w=0.35 l=20
xvr4 vr3 vss vss sky130_fd_pr__res_high_po w=0.35 l=20
* 1.5 pf keeps the amplifiers' gate coupling off vcm, 25 ns with the divider
xvcap vcm vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27
.ends bias
