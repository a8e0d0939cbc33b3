* bias lines, common mode reference and power-down
.subckt bias ib en vcm nbias ncas pbias pcas pgm vdd vss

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

* pmos reference, 40 uA for the ncas, vcm and servo feeds
* l 2 on this group, since mismatch of the vcm feed moves vcm
xprsrc pref nref vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=8.58 ps=12.87
xpref pref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xprpu pref en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* nbias, a pgm unit, so the folding sinks follow the servo
* 80 uA at tt slews the amplifiers' sink gates up in about 25 ns
xnbsrc nbsw pgm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
* opens while disabled, which stops most of the source's leakage at ff_hot
* lvt, so it stays on with nbias near 0.8 v at ss_cold
xnbsw nbsw en nbias vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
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
* 0.5 pf on the line: the diode cascodes' gates see a negative resistance from the capacitors
* on their sources, and without it the line rang at 330 mhz, 200 mv peak to peak, at ss
xcdec ncas vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* common mode reference
* lvt diode at about 12 uA a square, near its zero-temperature-coefficient point,
* so vref moves with the process alone and vcm follows it through an exact ratio
* w 22.8 leaves the diode the current it had with a divider of half the current,
* so vcm stays within 2 mv of its value at every corner
xvsrc vref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=22.8 l=2 nf=5 ad=3.306 as=3.306 pd=24.25 ps=24.25
xvdiode vref vref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* five equal high_po units, vcm at 0.8 of vref, 14 uA
* l 10 leaves vcm near 8 kohm, so it settles within 1% in under 200 ns at ss_hot
xvrt vref vcm vss sky130_fd_pr__res_high_po w=0.35 l=10
xvr1 vcm vr1 vss sky130_fd_pr__res_high_po w=0.35 l=10
xvr2 vr1 vr2 vss sky130_fd_pr__res_high_po w=0.35 l=10
xvr3 vr2 vr3 vss sky130_fd_pr__res_high_po w=0.35 l=10
xvr4 vr3 vss vss sky130_fd_pr__res_high_po w=0.35 l=10
* 1.5 pf keeps the amplifiers' gate coupling off vcm, 13 ns with the divider
xvcap vcm vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* constant-gm servo
* the servo sets the replica's tail so that i1 - i2 = iref with 20 uA through rref between its
* gates, so each device's gm is near 1 / rref
* 20 uA puts about 50 mV across rref, the signal against which the replica's offset is read
* l 4, since gm follows the ratio of xisrc to this source one for one
xrsrc rtop pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* l 6.2 gives the quad's tails 72 uA at tt and 65.5 uA at ss_hot, where less current lets Q
* pass 1.0 under 6 mhz; shorter, the open-triode margin at ss_cold falls fast (56 deg at
* l 6.15); drawn long, so the body and its temperature coefficient set the value
xrref rtop rbot vss sky130_fd_pr__res_high_po w=1 l=6.2
* lvt diode holds the replica's gates near the quad's 0.6 v
xrdiode rbot rbot vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* iref, matched to xrsrc
xisrc ctl pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* replica of one quad pair and its tail
* the quad's ratio w / l at three times its length, which takes the replica's offset from 4% of gm
* to about 1.5% (1 sigma) and keeps the tail within 1% of its value with the quad's own devices
xrpa rd rbot rs rs sky130_fd_pr__pfet_01v8_lvt w=180 l=2.25 nf=12 ad=26.1 as=34.8 pd=183.48 ps=244.64
xrpb ctl rtop rs rs sky130_fd_pr__pfet_01v8_lvt w=180 l=2.25 nf=12 ad=26.1 as=34.8 pd=183.48 ps=244.64
xrtail rtsw pgm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=1 nf=14 ad=8.12 as=9.28 pd=60.06 ps=68.64
* opens the tail's leakage path into ctl while disabled
* lvt at the shortest length, under 20 mv at ss_cold, where the tail has 0.26 v
xrtsw rtsw enb rs vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* the low-gate device's current, folded onto ctl against the other's and iref
* lvt keeps rd near 0.57 v at ff_hot, so the replica stays saturated
* this mirror's error reaches gm multiplied by i1 / iref, about 2.3
* w / l 8 at l 2 halves its error against w 32 l 1 on the same area
* a longer mirror lowers its pole on rd and took the servo's margin under 55 deg
xrmd rd rd vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xrmo ctl rd vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* dominant pole: 1.35 pf keeps the crossover below pgm's pole and the mirror's on every tail
* a larger one costs start time, since iref alone charges ctl until xsvdrv turns on
xscap ctl vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xsvpd ctl enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pgm master, 80 uA at tt
* w 18 puts ctl within 10 mv of rd at tt, so both replica drains match
xsvdrv pgm ctl vss vss sky130_fd_pr__nfet_01v8_lvt w=18 l=1 nf=4 ad=2.61 as=3.915 pd=20.16 ps=30.24
* the tails' unit, 8:7 against each quad tail
xpgm pgm pgm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
xpgpu pgm en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias
