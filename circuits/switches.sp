* hold switches, output clamp and tuning gate of the filter
.subckt switches ap an op on hold en vc vg vdd vss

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
xmtgn vc en vg vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtgp vc enb vg vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* triode gates to vss while disabled
xmpull vg enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire load
cwvg vg vss 20f
.ends switches
