* hold switches, output clamp, tuning gate and its limit
.subckt switches ap an op on hold en vc vg vcm nbias pgm vdd vss

* en and hold inverters
xmeninp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmeninn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmholdip holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmholdin holdb hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* the switches are transmission gates: while the macro starts, the nodes they short can
* sit anywhere between the rails, up to vdd where an nfet alone would be off

* c1 shorted between its two nodes
* w 10 gives about 80 ohm at 0.6 v, so the held input current leaves under 10 mv across node a
xmhold ap hold an vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=11.16
xmholdp ap holdb an vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=26.74

* output clamp
* about 200 ohm: shorts the output while the second amplifier's loop stays untouched
xmclamp op hold on vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmclampp op holdb on vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* vc transmission gate, pfet passes vc near the rail
* the gates charge through it while held: at ss_cold, vdd 1.62 v, vc for 4 mhz lies where
* the nfet is off and the pfet has little overdrive, so the pfet is wide
xmtgn vc en vt vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmtgp vc enb vt vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* tuning limit
* the gate stops where a follower of the triodes' own kind, on a current that follows the
* servo, lifts its source to vcm. that level follows k and vg0 as the triodes do, and 1 / rref
* as the amplifiers' bandwidth does, so f0 stops near q 1.1 at every corner, where the lag
* still leaves the first loop its margin, and above the q 1.0 end of the range at ss_hot
* about 30 kohm: above the limit vc supplies 21 uA at most (ff_cold, vc at 1.98 v)
xrs vt vl vss sky130_fd_pr__res_high_po w=0.35 l=30
* about 60 kohm keeps the gate's decoupling off the loop's node
xrg vl vg vss sky130_fd_pr__res_high_po w=0.35 l=60
* 10 pf holds the gates against the triodes' common mode at twice the tone, which behind the
* resistors alone cost 1.0 db of hd3 at tt
xcg vg vss sky130_fd_pr__cap_mim_m3_1 w=70.4 l=70.4
* while held the gates charge past the resistors on a short path, so that by the end of the
* hold they sit at vc, or at the limit where vc lies above it: the shunt holds vl there and
* the gates hang on vl. about 4 kohm from vt bounds what vc supplies while held above the
* limit (165 uA at ff_cold, vc at 1.98 v); the pfets are low-vt for the overdrive at ss_cold
xmhan vt hold vh vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmhap vt holdb vh vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xrh vh vl vss sky130_fd_pr__res_high_po w=0.35 l=3
xmhgn vl hold vg vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmhgp vl holdb vg vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* follower, 10 uA on nbias
* w 0.6 l 1: vgs 0.87 v at tt, f0 8.3 mhz at the limit; its p-well sits on its source as the
* triodes' does on their ends
xmf vdd vl lw lw sky130_fd_pr__nfet_01v8_lvt w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmfs lw nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* comparator against vcm, 5 uA on pgm
xmct lt pgm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcw ld lw lt lt sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmcv lk vcm lt lt sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmld ld ld vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlk lk ld vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1 pf puts the crossover near 20 mhz, above the lag of xrg and the decoupling; lk slews to
* the shunt's gate in about 100 ns
xck lk vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* shunt, off while disabled
xmsh vl lk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmlpd lk enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* triode gates to vss while disabled
xmpull vg enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire load
cwvg vg vss 20f
.ends switches
