* differential difference operational floating amplifier
.subckt ddofa ap an bp bn xp xn yp yn zp zn sp sn vcm nbias ncas pbias pcas vdd vss

* input quad
* lvt keeps vsg near 0.66 v at ss_cold, so the tails keep headroom at 1.62 v
* 25 uA each at gm/id near 13, with room for a 30 mV offset between the ports
* l 0.75 halves the drain conductance seen at the folding nodes
xqap f1 ap sa sa sky130_fd_pr__pfet_01v8_lvt w=60 l=0.75 nf=5 ad=10.44 as=10.44 pd=73.74 ps=73.74
xqbp f2 bp sa sa sky130_fd_pr__pfet_01v8_lvt w=60 l=0.75 nf=5 ad=10.44 as=10.44 pd=73.74 ps=73.74
xqan f2 an sb sb sky130_fd_pr__pfet_01v8_lvt w=60 l=0.75 nf=5 ad=10.44 as=10.44 pd=73.74 ps=73.74
xqbn f1 bn sb sb sky130_fd_pr__pfet_01v8_lvt w=60 l=0.75 nf=5 ad=10.44 as=10.44 pd=73.74 ps=73.74
* 50 uA tails, ten pbias units
xtaila sa pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
xtailb sb pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48

* folded cascode
* 90 uA sinks, nine nbias units, l 2 for low noise and high output resistance
xfsink1 f1 nbias vss vss sky130_fd_pr__nfet_01v8 w=36 l=2 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9
xfsink2 f2 nbias vss vss sky130_fd_pr__nfet_01v8 w=36 l=2 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9
* 40 uA cascodes and mirror, long for output resistance at the gain node
xfncas1 fd ncas f1 vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xfncas2 g ncas f2 vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xfpcas1 fd pcas fe1 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xfpcas2 g pcas fe2 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xfmir1 fe1 fd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=26 l=1 nf=2 ad=3.77 as=7.54 pd=26.58 ps=53.16
xfmir2 fe2 fd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=26 l=1 nf=2 ad=3.77 as=7.54 pd=26.58 ps=53.16

* compensation
* 3 pF sets the crossover near 43 MHz with 1.6 kohm on x
* the series device in triode, about 500 ohm, puts a zero near 100 MHz to offset the pole of x
xzero g vdd gc vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcc gc vss sky130_fd_pr__cap_mim_m3_1 w=39 l=39

* output transconductor
* 75 uA tail, fifteen pbias units, so each branch can swing 150 uA
xotail so pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 nf=15 ad=9.28 as=9.28 pd=68.64 ps=68.64
* lvt pair against vcm, wide for gm/id near 13 and loop gain
xop dp g so so sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xon dn vcm so so sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
* one finger of the output sinks, 1:4 mirror
* the cascode holds the diode at the drain voltage of the sinks
xdcasp dp ncas dpl vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xdcasn dn ncas dnl vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xdp dpl dp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn dnl dn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output pairs
* 150 uA a branch, sinks at gm 1.4 mS and tops at 1 mS, so gm x 1.6 kohm stays near 2
* tops driven by the common-mode loop, cascodes at l 0.5 for a small load on x
xtopxp txp pcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=39 l=0.5 nf=3 ad=7.54 as=7.54 pd=53.16 ps=53.16
xpcasxp xp pcas txp vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
xncasxp xp ncas bxp vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
xsinkxp bxp dp vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xtopxn txn pcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=39 l=0.5 nf=3 ad=7.54 as=7.54 pd=53.16 ps=53.16
xpcasxn xn pcas txn vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
xncasxn xn ncas bxn vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
xsinkxn bxn dn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xtopyp typ pcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=39 l=0.5 nf=3 ad=7.54 as=7.54 pd=53.16 ps=53.16
xpcasyp yp pcas typ vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
xncasyp yp ncas byp vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
xsinkyp byp dp vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xtopyn tyn pcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=39 l=0.5 nf=3 ad=7.54 as=7.54 pd=53.16 ps=53.16
xpcasyn yn pcas tyn vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
xncasyn yn ncas byn vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
xsinkyn byn dn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xtopzp tzp pcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=39 l=0.5 nf=3 ad=7.54 as=7.54 pd=53.16 ps=53.16
xpcaszp zp pcas tzp vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
xncaszp zp ncas bzp vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
xsinkzp bzp dp vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xtopzn tzn pcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=39 l=0.5 nf=3 ad=7.54 as=7.54 pd=53.16 ps=53.16
xpcaszn zn pcas tzn vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
xncaszn zn ncas bzn vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
xsinkzn bzn dn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* common-mode feedback
* 20 uA tails, four pbias units
xctaila ca pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xctailb cb pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* vdsat near 0.2 v, linear over the 100 mV swing on each z node
xcsp cs sp ca ca sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcvp cv vcm ca ca sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcsn cs sn cb cb sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcvn cv vcm cb cb sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* sense current 20 uA to 50 uA, then 1:3 onto the tops
xcdiode cs cs vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xcmir pcm cs vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
* dummy load, so both sides of each pair see the same drain voltage
xcdummy cv cv vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* one finger of the tops, cascoded like them
xpdcas pcm pcas pcml vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpdiode pcml pcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=13 l=0.5 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
.ends ddofa
