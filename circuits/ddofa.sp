* differential difference operational floating amplifier
.subckt ddofa ap an bp bn xp xn yp yn zp zn sp sn xsp xsn fsp fsn vcm nbias ncas pbias pcas pgm vdd vss

* input quad
* lvt keeps vsg near 0.66 v at ss_cold, so the tails keep headroom at 1.62 v
* 35 uA each, gm near 0.45 mS, with room for a 30 mV offset between the ports
* l 0.75 halves the drain conductance seen at the folding nodes
* drawn as two-finger pieces with the drain inside, so the areas are those of the layout
xqap f1 ap sa sa sky130_fd_pr__pfet_01v8_lvt w=60 l=0.75 nf=4 ad=8.7 as=17.4 pd=61.16 ps=122.32
xqbp f2 bp sa sa sky130_fd_pr__pfet_01v8_lvt w=60 l=0.75 nf=4 ad=8.7 as=17.4 pd=61.16 ps=122.32
xqan f2 an sb sb sky130_fd_pr__pfet_01v8_lvt w=60 l=0.75 nf=4 ad=8.7 as=17.4 pd=61.16 ps=122.32
xqbn f1 bn sb sb sky130_fd_pr__pfet_01v8_lvt w=60 l=0.75 nf=4 ad=8.7 as=17.4 pd=61.16 ps=122.32
* 70 uA tails at tt, fourteen pgm units, so the quad's gm follows the servo
xtaila sa pgm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=1 nf=14 ad=8.12 as=9.28 pd=60.06 ps=68.64
xtailb sb pgm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=1 nf=14 ad=8.12 as=9.28 pd=60.06 ps=68.64

* folded cascode
* 110 uA sinks, eleven nbias units, l 2 for low noise and high output resistance
xfsink1 f1 nbias vss vss sky130_fd_pr__nfet_01v8 w=44 l=2 nf=11 ad=6.96 as=6.96 pd=51.48 ps=51.48
xfsink2 f2 nbias vss vss sky130_fd_pr__nfet_01v8 w=44 l=2 nf=11 ad=6.96 as=6.96 pd=51.48 ps=51.48
* 40 uA cascodes and mirror at l 0.5, so the folding and mirror poles sit near 500 mhz
xfncas1 fd ncas f1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xfncas2 g ncas f2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xfpcas1 fd pcas fe1 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xfpcas2 g pcas fe2 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* w 8 raises the mirror's vsg, so fd sits nearer g: the cascodes' short channels pass
* on less of the gap between the mirror drains, the source of the systematic offset
xfmir1 fe1 fd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xfmir2 fe2 fd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* compensation
* 3.6 pf to ground: the converter's lag at f0 follows cc, and at ss_hot 4 pf let q pass
* 1.0 below 6 mhz; 3.3 pf cost the open-triode loop 2 deg more at ff_hot
* 1.4 kohm of poly puts the zero near 32 mhz, below the crossover of an open triode; that
* crossover scales with this resistor, and 2.0 kohm pushed it among the folding and mirror poles
* an nfet in triode here rose 40% at ss_cold and 1.62 v and pushed that crossover past 300 mhz
xrz g gc vss sky130_fd_pr__res_high_po w=1 l=3.14
xcc gc vss sky130_fd_pr__cap_mim_m3_1 w=42.4 l=42.4

* output transconductor
* 150 uA tail at tt, thirty pgm units, for a 1:2 mirror into the output sinks
xotail so pgm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=30 ad=17.4 as=18.56 pd=128.7 ps=137.28
* lvt pair against vcm, w 30 keeps the gate load behind the zero resistor small
xop dp g so so sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
xon dn vcm so so sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
* two fingers of the output sinks, 1:2 for a diode pole near 500 mhz
* the cascode holds the diode at the drain voltage of the sinks, so they carry 150 uA
xdcasp dp ncas dpl vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xdcasn dn ncas dnl vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xdp dpl dp vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xdn dnl dn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* about 0.2 pF on each diode's cascode source: above 100 mhz the diode's current lags, so the
* mirror's gain rises and leads the phase at the open-triode crossover; more, or a larger
* bypass resistor, lifts the loop's gain near 300 mhz to 1 at ss_cold
xcdp dpl vss sky130_fd_pr__cap_mim_m3_1 w=5 l=20
xcdn dnl vss sky130_fd_pr__cap_mim_m3_1 w=5 l=20

* output pairs
* 150 uA a branch, sinks at gm 1.4 mS
* x and y tops carry 110 uA and the steering below adds 40 uA, z's top carries all 150 uA
* cascodes at l 0.5 for a small load on x
xtopxp txp pcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28.6 l=0.5 nf=3 ad=5.5293 as=5.5293 pd=39.2933 ps=39.2933
xpcasxp xp pcas txp vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
xncasxp xp ncas bxp vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
xsinkxp bxp dp vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xtopxn txn pcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28.6 l=0.5 nf=3 ad=5.5293 as=5.5293 pd=39.2933 ps=39.2933
xpcasxn xn pcas txn vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
xncasxn xn ncas bxn vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
xsinkxn bxn dn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xtopyp typ pcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28.6 l=0.5 nf=3 ad=5.5293 as=5.5293 pd=39.2933 ps=39.2933
xpcasyp yp pcas typ vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
xncasyp yp ncas byp vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
xsinkyp byp dp vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xtopyn tyn pcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28.6 l=0.5 nf=3 ad=5.5293 as=5.5293 pd=39.2933 ps=39.2933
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
* 20 uA tails on pgm, so the range of pcm follows the sinks it balances
xctaila ca pgm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xctailb cb pgm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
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
* one finger of z's tops, cascoded like them
xpdcas pcm pcas pcml vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpdiode pcml pcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=13 l=0.5 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58

* x common-mode hold
* each pair compares one x node with the far end of its own resistor, so a differential
* signal leaves the summed drain currents unchanged
* 25 uA tails, five pbias units
* w 30 l 1 in weak inversion: gm near 0.25 mS, and a low vsg leaves the tails room with x at 0.7 v
* w 40 loaded x and the output enough to cost the hold 3 deg at ff_hot, and w 20 lost the
* operating point at ss_cold with vc at vdd
xmta ma pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
xmtb mb pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
xmxp ex xsp ma ma sky130_fd_pr__pfet_01v8_lvt w=30 l=1 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
xmfp vi fsp ma ma sky130_fd_pr__pfet_01v8_lvt w=30 l=1 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
xmxn ex xsn mb mb sky130_fd_pr__pfet_01v8_lvt w=30 l=1 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
xmfn vi fsn mb mb sky130_fd_pr__pfet_01v8_lvt w=30 l=1 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
* lvt mirror: ex sits near 0.5 v, so the x-side pair stays saturated at ff_hot
xmex ex ex vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmem vi ex vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lag-lead on vi: high gain at twice the tone, a zero near 15 mhz for the open triode
xri vi vri vss sky130_fd_pr__res_high_po w=0.35 l=20
xci vri vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* steered between the x and y sinks' cascode sources: x gains what y loses, so the
* correction cancels at the output, and the steering's output conductance stays off x
* 160 uA at tt on pgm, thirty-two units, since the tops it tops up follow the sinks
* +-40 uA a side at tt; wider steering cost the hold's loop 5 deg and moved the output level
xst st pgm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=1 nf=32 ad=18.56 as=19.72 pd=137.28 ps=145.86
* w 4 l 0.5 keeps the gate load on vi small; the reference side sits on vcm, which holds the
* sense pairs' drains in saturation from ss_cold to ff_hot
xsxp bxp vi st vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsxn bxn vi st vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsyp byp vcm st vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsyn byn vcm st vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
.ends ddofa
