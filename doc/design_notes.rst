Design notes
============

Each design failure met while building the filter is kept here with its cause and its
fix. Figures name the run that made them and say whether they come from the schematic or
from the extracted DDOFA. Sections before the layout of the DDOFA come from the
schematic unless they say otherwise.

Stopband of the plan's topology
-------------------------------

With the second integrator a Miller integrator, Rf carries the whole input from X1 into
the second amplifier's output, whose closed-loop impedance at 20 MHz is near a fifth of R
and inductive. The first-cut amplifier gave 13.2 dB at 20 MHz at tt in the plan's topology
(``make plan-stopband``, 12.8 dB with the present amplifier and bias, run with the kit's
start-up settings) against the 22 dB of
the specification's stopband row. Both integrators were made
voltage-to-current converters into grounded capacitors, and the amplifier got a third
output pair Y. The first amplifier's Y pair is crossed into the output, where it takes
Rf's current exactly as the X pair gives it, so nothing of the input reaches the output
through Rf. The same first-cut amplifier then gave 20.9 dB (ac bench, tt).

Excess phase of the amplifiers
------------------------------

Each voltage-to-current converter lags by about f/UGF, which raises Q with f0 (0.72, 0.78
and 0.88 at 4, 5 and 6 MHz) and leaves the stopband about 2 dB above an ideal second
order. A resistor of about 100 ohm in series with each capacitor bank gives a zero near
55 MHz whose lead returns most of that lag. Q is then set by the capacitor ratio again.
The same zeros put a floor under the response: above about 50 MHz it stays near -33 dB
at tt (``make all``, response plot).

Distortion of the triode resistors
----------------------------------

Both ends of each Rf device carry the signal in phase, so its conductance follows the
signal. The p and n devices cancel that in the differential current, but their common
current is a second harmonic that has to leave the X nodes, whose common mode nothing
holds. The X nodes' common mode moves instead and mixes the second harmonic back as a
third: HD3 is about -30 dBc at 400 mVppd (hd3 bench, tt) against -40 dBc, and ideal
resistors in place of Rf gave -57 dBc at 200 mVppd.

A common-mode loop on the X pair alone was tried. Referred to vcm, it fought the output's
own common-mode loop through Rf and moved the DC gain by up to 1 dB. Referred to the far
end of each resistor, it gave -47.0 dBc at tt with every margin above 63 degrees, but the
filter's DC operating point became fragile: ngspice needed true gmin stepping, and the same
deck settled at a DC gain of +0.09 dB in one run and +1.63 dB in another. That loop was
taken out again. The hold that replaced it is described under "Common-mode hold of the X
nodes".

Overdrive of the triodes with the input held
--------------------------------------------

With 200 mV held at the input, one side's Rf and Ra sit 100 mV higher, and at ss, -40 C
and the 4 MHz setting their overdrive nearly vanishes. That side's resistance, and with it
the amplifiers' loop gain, rises about threefold, and the differential loops cross near
200 MHz with no margin left: the wake run at ss_cold oscillates at 175 MHz, 33 mV peak to
peak, and never settles. The stab bench now also opens the loops at the 4 MHz setting with
the 200 mV held. It reads 38 and 30 degrees there even at tt, against 72 and 64 degrees
with no input.

Two directions were tried at tt and at ss_hot. Triodes of W 7 instead of 11 with their
p-well on vcm (in deep n-well) raise the overdrive and gave 61 and 53 degrees with the
input held, but left only 4.95 MHz of reach at ss_hot with VC at the rail, against 6 MHz
(W 11 reaches 5.98 MHz there). A 5 pF compensation capacitor on top of that gave 87 and
75 degrees, but Q rose to 0.83 and the reach at ss_hot fell to 4.49 MHz. The overdrive
window is the design's tightest trade-off, between the held input at ss_cold and the top
of the tuning range at ss_hot.

Start-up of the common-mode reference
-------------------------------------

The first cut made vcm from three lvt diodes in series with 1 pF on the line, which
start in weak inversion. In the wake run at tt vcm reached 0.44 V 500 ns after enable and
0.59 V after 850 ns, and the output followed it, 12% away from its final value when ready
rose. The stack also made vcm a third of vdd, 60 mV off at either end of the supply range.
vcm is now 0.8 of an lvt diode's voltage near its zero-temperature-coefficient current,
taken off a divider of equal res_high_po units so that the resistor corner cancels. In the
block bench (``make bias-wake``, tt, with the kit's start-up settings) it settles within
3 mV in 213 ns and vcm is 0.597 V. The earlier figures (65 to 95 ns, and 0.578 to 0.619 V
over the corners) came from runs without those settings and are withdrawn.

Coupling through vcm
--------------------

Without a capacitor, the divider leaves vcm at about 14 kohm, and the output stages'
reference gates of both amplifiers couple the signal into it. The line then joins the two
amplifiers, which moved Q from 0.70 to 0.68 and the stopband from 22.2 to 21.0 dB (ac
bench, tt). 1.5 pF on vcm, 25 ns with the divider, restored 0.69 and 22.5 dB.

Bias switch at the slow corner
------------------------------

A standard nfet_01v8 as the series switch in the ib path starved the reference to 5 uA
at ss, -40 C and 1.62 V. The switch is an nfet_01v8_lvt.

Common-mode offset of the CMFB
------------------------------

The two sense pairs' drains saw different voltages, one side a diode and the other a rail,
which left a 40 mV common-mode error. A dummy diode on the reference side equalises them.

PMOS cascode line at the slow corner
------------------------------------

With standard pfet_01v8 current sources and cascodes, the pcas line would have to sit
below 0 V at ss, 1.62 V. Every PMOS source and cascode is pfet_01v8_lvt.

Settling window of the sequencer
--------------------------------

With N_HOLD = 20 and N_SETTLE = 20, ready rose 825 ns after enable while the output was
still 1.3% away from its final value at tt, on the tail of the step response that
follows the release (wake bench, tt). An earlier release (N_HOLD = 10, N_SETTLE = 30)
made it worse, 9.0%: 240 ns after enable the output went to 240 mV and stayed there for
300 ns while the loops recovered. N_HOLD = 20 and N_SETTLE = 30 leave 600 ns for the
release transient and gave 0.08% with ready 1.03 us after enable, inside 1.5 us. The
final counts still have to come from the ss_cold release transient, which does not
settle yet (see the held input above).

Clamps that an nfet alone can't close
-------------------------------------

While the macro is disabled its outputs and node A float up to about 1.8 V, where an nfet
clamp with its gate at vdd is off. The outputs were then not shorted at all while
disabled, and right after enable the output swung to 610 mV differential under hold
(wake bench, tt). Both hold switches and the output clamp are transmission gates now. A
start-up transient of 395 mV still passes through the 200 ohm clamp in the first 200 ns
after enable, while the bias and the common-mode loops start, and is gone long before the
release.

Q and reach at ff_hot
---------------------

At ff, 1.98 V and 85 C the amplifiers' loops are slower against f0 than at tt, so their
excess phase raises Q at 5 MHz to 0.899 against 0.82, and the response peaks past a Q of
1.0 above 5.46 MHz, which ends the usable tuning range there (ac and tune benches, whole
sign-off run, schematic). This is open: the lead resistors and the capacitor ratio were
set at tt only, and the fix belongs to the corner work together with the held-input
margins.

Layout of the DDOFA
-------------------

One DDOFA with its compensation capacitor is drawn by a Magic Tcl script
(layout/ddofa.tcl) from the kit's device generators. ``make layout`` writes
build/layout/ddofa.gds, and ``make layout-plot`` draws doc/plots/ddofa_layout.png.

Every transistor is a generator cell with its own guard ring, an n-tap in n-well for the
pfets and a p-tap for the nfets, tied to the device's body. The wells and substrate taps
are therefore inside the cell, and the quad's two wells (on sa and sb) and those of the
output pair (so), the CMFB pairs (ca, cb) and the X hold's sense pairs (ma, mb) stay
apart. The devices stand in sixteen rows, all in one orientation, ordered along the
amplifier's loop: the quad, its tails, the folding sinks, the folded mirror, the output
pair with the CMFB pairs and the zero resistor, the diodes, then the X, Y and Z sinks,
cascodes and tops, and the hold's rows last. Above each row run m2
straps for its gate nets and below it the straps for drains, sources and bodies. m1 stubs
from each gate contact strip, diffusion column and guard ring drop onto their strap. Each
net has one vertical m3 track that takes every strap of the net, and tracks whose spans
do not overlap share a column. The ports are labelled on their tracks in the netlist's
order.

The quad is drawn in two rows of two-finger pieces of 15 um, each piece with its drain
between two sources, so each folding node (f1 from xqap and xqbn, f2 from xqbp and xqan)
takes half the drain diffusion of single fingers. The first row holds one piece of each
device in the order ap bp an bn and the second in the order bn an bp ap, with a dummy of
the same size at each end of both, so every device's centroid lies on the array's centre.
The X, Y and Z pairs are interdigitated finger by finger in each half of
the output rows, with every branch centred on its half (x y z z x y y z x for three
fingers, x y z z y x x y z z y x for four). The x and y tops are 28.6 um in three fingers
of 9.535 um, because finger widths are rounded to the 5 nm grid.

The X common-mode hold has a row of its own for the sense pairs and one for the
steering devices, since their balance sets the X common mode. Each sense device is two
pieces of two fingers, and each pair stands side by side with its pieces mirrored
(xmxp xmfp xmfp xmxp on ma, then xmxn xmfn xmfn xmxn on mb). The four steering devices
are split into single fingers in the order xsxp xsyp xsxn xsyn xsyn xsxn xsyp xsxp, so
each has its centroid on the row's centre. The hold's two tails and the steering tail
(xst) share the row below, the mirror (xmex, xmem) stands in the diode row, and the two
res_high_po resistors are drawn upright by the kit's generator, first end at the top: the
zero resistor xrz beside the output pair and the hold's xri in the last row. The
0.35 um resistor is extracted as the kit's fixed-width device (res_high_po_0p35) and the
1 um one as the generic res_high_po, and sign-off matches both to the schematic.

The 4 pF compensation capacitor is a 2 by 2 array of 22.35 um units, 44.7 by 44.7 um in
all, with its top plate on gc. The hold's 16 by 16 um capacitor (xci, top plate on vri) is one
unit beside it. The two stand below the rows with their tops level, and their bottom
plates share one m3 bar on vss.

.. list-table::
   :header-rows: 1

   * - Check (signoff run on the configuration of the drawn DDOFA)
     - Result
   * - DRC, the kit's KLayout deck and Magic's full rules
     - 0 errors
   * - LVS, Magic extraction and netgen
     - match, 96 devices
   * - Cell size
     - 82.7 by 331.8 um, 27,444 um2
   * - Extracted wiring capacitance
     - 2,262 fF
   * - Commands
     - ``signoff run signoff/ddofa.toml --only drc,lvs`` and
       ``signoff extract signoff/ddofa.toml ddofa``

When the netlist changes, each instance's line in the device table is brought up to date
(total w, l, nf, nets, and the number of pieces it is split into), and the placement
rows list each device as many times as it has pieces. The script stops with an error
when the two disagree. Resistors (w, l, first end, second end, body) and capacitors (top
plate, bottom plate, w, l and the array) have tables of their own. Sizes, strap positions
and tracks follow from the tables.

The following failures were met while drawing.

* The generators drew contacts below the 0.17 um mcon width when the script set Magic's
  units to microns before calling them. The device cells are made first now.
* A net that is both a gate and a drain in one row (pcm, cs and cv) had a single strap
  position, so the gate's stub ran down across the device to the drain strap. KLayout
  reported 6 m1.2 spacing errors and Magic 48 met1.2, and LVS found pcm joined to its
  neighbours. Gate and drain straps of a row are now kept apart.
* The capacitor generator joins the top plates within a column but not between columns.
  LVS found two capacitors, one with its top plate open. The script now joins the
  columns' m4 stubs above the bottom plates' own stubs. The planted layout fault
  reintroduces this slip, and LVS catches it.
* A port label on the track's end sat on a via2, and Magic moved it to the via layer. The
  labels are set 0.17 um above the via.

* The straps of each row were first in alphabetical order, so in the quad's bottom
  channel f2 ran beside sa and f1 did not, and the extraction gave 21 fF from f2 to sa
  against 13 fF from f1. The quad's drains now run between the two tails, each beside
  one, which gives 22 fF from f1 to sa and 21 fF from f2 to sb.
* After the X hold was added, LVS failed on the port order, because the sign-off
  configuration still listed the nineteen ports of the earlier amplifier. The four new
  ports (xsp, xsn, fsp, fsn) were added there in the netlist's order.

Every bench of the filter now simulates this extraction in both integrators, with the
triodes, the bias block and the switches from their schematics.

Triodes in deep n-well
----------------------

Each triode now sits in deep n-well, with its p-well on vcm and the deep n-well on vdd.
The body then sits at the common mode of both ends, so the threshold no longer carries
the 0.6 V of source-to-body bias that it had with the p-well on vss, and VC gains about
0.12 V of overdrive at every setting. The width is set so that 6 MHz at ss_hot needs
VC = 1.55 V, which leaves the most overdrive for the 4 MHz setting at the fast cold end
that this ceiling allows. W 10 gives 1.554 V (tune bench, ss_hot, schematic).

.. list-table::
   :header-rows: 1

   * - Figure (schematic, ``signoff sim``)
     - W 11, p-well on vss
     - W 10, p-well on vcm
   * - VC for 6 MHz, tune bench, tt
     -
     - 1.374 V
   * - VC for 6 MHz, tune bench, ss_hot
     - above 1.62 V
     - 1.554 V
   * - Highest f0, tune bench, ss_hot
     - 5.98 MHz
     - 6.46 MHz
   * - Highest f0, tune bench, ff_hot
     - 5.45 MHz
     - 5.35 MHz
   * - VC for 6 MHz, tune bench, ff_hot
     - out of reach
     - out of reach (1.41 V extrapolated)
   * - VC for 5 MHz, ac bench, tt
     - 1.400 V
     - 1.321 V
   * - Q, ac bench, tt
     - 0.694
     - 0.696
   * - Q, ac bench, ff_hot
     - 0.899
     - 0.920
   * - Input noise, noise bench, tt
     - 214.8 uVrms
     - 214.4 uVrms

The tune bench prints vc_6mhz_v, interpolated in log f0 along the usable span of its
sweep, and reach_6mhz. Where the span ends below 6 MHz, reach_6mhz is 0 and vc_6mhz_v is
extrapolated from the span's last two settings. At ff_hot the span still ends where Q
passes 1.0 (5.35 MHz at VC = 1.36 V), so the top of the range there is held by the
amplifiers' excess phase and not by the triodes.

Well diodes of the kit
----------------------

The first netlist instanced the kit's sky130_fd_pr__model__parasitic__diode_pw2dn from
the p-well to vdd and its ps2dn from vss to vdd, sized for the well. The filter's DC
point then went wrong. vcm fell from 0.597 to 0.488 V at tt, Q rose from 0.694 to 0.816,
the DC gain moved to -0.149 dB (ac bench, tt) and at ss_hot the usable span ended at
2.79 MHz, with Q reaching 2.4 at VC = 1.62 V (tune bench). A transient from that point
drifted further, to 0.40 V. The diodes reported picoamperes, but the vcm divider carried
5.8 uA more into vcm than out of it. One pw2dn alone on a 0.6 V divider gave 0.862 V, and
the same card with its series resistance set to zero gave 0.600 V. The kit writes that
resistance as 900e-12 per unit area, and with the area in square micrometres it reaches
ngspice near 1e-11 ohm, where the solution carries microamperes of rounding error.
The junctions are now estimated loads from the same card (26 fF from the p-well to vdd at
1.2 V reverse, 12 fF from the deep n-well to vss), as is done for the wires. Their
leakage, picoamperes, is left out.

Corner crossings
----------------

``make crossings`` runs the ac, stab and hd3 benches once at each crossing that the
supply, temperature and passive ranges allow, outside sign-off: ff_hot at 1.62 V, and
slow devices with passives low and fast devices with passives high at -40 and 85 C. Slow
and cold is the sign-off corner ss_cold, whose figures come from the whole run. The
passive crossings are corners of records/crossings.toml, which includes signoff/wasp.toml
and adds them, so that they never join the locked corners. The supply crossing is ff_hot
with ``--at vdd=1.62``. The target writes build/crossings/summary.md. Its last run, with
the extracted DDOFA in both integrators on commit 0403bf2 (the C2 split, the compensation
change and Cc at 3.6 pF, before the decoupling capacitor on ncas; the stab runs with the
operating-point check of commit 7712911), gave:

.. list-table::
   :header-rows: 1

   * - Crossing (make crossings, extracted)
     - Q
     - Attenuation at 20 MHz
     - Lowest margins, first and second differential loops
     - Lowest common-mode margins, first and second
     - HD3
   * - ff_hot at 1.62 V
     - 0.754
     - 22.07 dB
     - 58.2 and 60.3 deg
     - 58.2 and 58.3 deg
     - -46.0 dBc
   * - ss_cold_rclow
     - 0.620
     - 22.27 dB
     - 57.3 and 53.9 deg (missed)
     - 56.9 and 57.4 deg
     - -47.5 dBc
   * - ss_hot_rclow
     - 0.657
     - 21.97 dB (missed)
     - 59.4 and 59.4 deg
     - 55.3 and 55.6 deg
     - -48.0 dBc
   * - ff_cold_rchigh
     - 0.652
     - 22.67 dB
     - 79.6 and 73.1 deg
     - 71.5 and 71.3 deg
     - -39.5 dBc (missed)
   * - ff_hot_rchigh
     - 0.939 (missed)
     - 23.27 dB
     - 59.8 deg (6 MHz) and 75.1 deg
     - 70.3 and 70.0 deg
     - -45.9 dBc

Four rows miss at a crossing while they are met at every sign-off corner, and each stands
on the pending list under a crossings key. Fast devices with passives high at 85 C give the
most lag against the leads' damping, so Q at 5 MHz reaches 0.939. Slow devices with
passives low give the second loop its lowest margin with the triodes open (53.9 deg at
-40 C), as at ss_cold, and the least lag, so the attenuation at 20 MHz at 85 C is the
lowest (21.97 dB). Fast devices with passives high at -40 C give HD3 -39.5 dBc, where the
triodes' overdrive at 5 MHz is smallest. None was mended in this round. The crossings' Q
spread, 0.620 to 0.939, is the corners' spread widened by the passives, which the
replica-triode servo named in the plan would narrow.

Common-mode hold of the X nodes
-------------------------------

Each DDOFA holds the common mode of its X pair at the common mode of the far ends of its
two resistors, which it senses on its own pins (xsp and xsn on X, fsp and fsn on the
output). Two pmos pairs compare xsp with fsp and xsn with fsn. Each pair sees only the
voltage across its own resistor, and its error is odd in that voltage, so a differential
signal cancels between the two pairs and leaves no common-mode current. The X-side drains
feed an lvt nmos mirror, and the far-side drains push into node vi. vi has 21 kohm in
series with 0.5 pF to vss, which gives high gain at twice the tone and a zero near 15 MHz
below the loop's crossover with the triodes open.

The actuator is one 160 uA tail steered between four pmos devices. Two, gated by vi, inject
into the source of the X pair's sink cascodes (bxp, bxn), and two, gated by vcm, into the Y
pair's. Their sum is fixed, so whatever X gains Y loses. In the first amplifier Y is crossed
into the output, and in the second X, Y and Z all drive it, so in both the correction
cancels at the output and does not disturb the output's own loop. The X and Y tops carry
110 uA so that each branch still carries 150 uA. The loop is linear in its error and has
one DC operating point, with the triodes open as well.

.. list-table::
   :header-rows: 1

   * - Figure (schematic, tt)
     - Before
     - Now
     - Run
   * - HD3, 1 MHz, 400 mVppd
     - -30.5 dBc
     - -47.3 dBc
     - hd3 bench, tt
   * - HD3 at ff_cold
     - -21.7 dBc
     - -49.1 dBc (before the last compensation step)
     - hd3 bench, ff_cold
   * - X hold's margin, lowest point
     - 
     - 72.3 and 72.1 deg
     - stab bench, tt (pm_xcm1_deg, pm_xcm2_deg)


The stab bench folds the hold's margin into pm_cm1_deg and pm_cm2_deg, the lowest of each
amplifier's two common-mode loops, and prints the CMFB's and the hold's own margins as
pm_cmfb1_deg and pm_xcm1_deg. With a behavioural hold of 10 mS added on top of the
transistor hold (an experiment on a copy only), HD3 at tt reached only -48.9 dBc, so the
hold is no longer the only limit at tt.

Loop margin with an open triode
-------------------------------

The first amplifier crossed near 370 MHz with the triodes open and had no margin there
(-171.6 and -167.4 deg, stab bench, tt, VC = 0 V). Three changes together give the margin:

- A series RC across each triode, 1 pF cap_mim_m3_1 and about 700 ohm of res_high_po, from
  X to the output of the same sign. It loads X when the triode is open, and its resistor
  puts a zero in the X impedance near the open-triode crossover. It carries (Vx - Vout)
  like the triode, so Z's copy stays exact, and the integrators gain a lead of about
  2 pi f0 R C, the same at every setting and every corner.
- A faster gain path: folding cascodes and pmos mirror at L 0.5, a 1:2 instead of a 1:4
  mirror into the output sinks (150 uA output tail), a W 30 output pair, and 70 uA quad
  tails.
- A 2.0 kohm res_high_po zero resistor with 4 pF.

.. list-table::
   :header-rows: 1

   * - Figure (schematic)
     - Before, tt
     - tt
     - ff_cold
     - ss_cold
     - ff_hot
     - Run
   * - pm_diff1, lowest point
     - -171.6
     - 67.8
     - 62.9
     - 70.5
     - 58.8
     - stab bench
   * - pm_diff2, lowest point
     - -167.4
     - 74.1
     - 69.6
     - 48.5
     - 66.3
     - stab bench
   * - pm_block, 1.21 kohm to open
     - -171.0
     - 68.0
     - 63.2
     - 71.8
     - 58.6
     - loop bench
   * - converter's excess phase at 5 MHz
     - 
     - 5.7 deg
     - 3.2 deg
     - 4.4 deg
     - 8.8 deg
     - loop bench


The loop bench reads the converter's excess phase (lag, with the bypass's lead included) at
the 5 MHz resistance with nominal banks. It is what Q's centring on the capacitor ratio has
to absorb. At ss_hot it is 8.0 deg, with a block margin of 71.8 deg (loop bench, ss_hot). It
still rises from cold to hot, as the gain-bandwidth falls with mobility under
a bias that does not rise with temperature.

Bypass capacitor without its resistor
-------------------------------------

A capacitor alone across each triode (1 to 3 pF) lowered the open-triode crossover to 60
and 35 MHz, but the margin stayed at 45 to 50 deg, limited by the poles near 500 MHz of the
folding node, the gain node behind the zero resistor and the output diodes, and each
picofarad lowered the crossover at 1.21 kohm (block deck on a copy, tt). The series
resistor fixed it: 75 to 85 deg at the open point on the same deck.

The first amplifier with the bypass
-----------------------------------

The first amplifier with the bypass RC kept 10 deg at the open point (block deck on a copy,
tt): its 520 ohm zero lay near 100 MHz and its folding and mirror poles near 80 and 120
MHz. The faster gain path and a larger zero resistor were needed with it.

Zero resistor as an nfet
------------------------

An nfet in triode with its gate on vdd as the zero resistor rose from 2.09 to 2.93 kohm at
ss_cold and 1.62 V, and the open-triode crossover moved to 380 MHz with 24 deg (block deck
on a copy, ss_cold). The zero resistor is res_high_po, 2.00 to 2.20 kohm over the corners.

Steering into the X nodes
-------------------------

The hold's steering devices first drove the X and Y nodes directly. Their output
conductance then took part of Rf's current off the X pair, and the DC gain read 0.29 dB
(ac bench on a copy, tt). They now inject at the sink cascodes' sources.

Steering reference on pcas
--------------------------

The Y steering was first gated by pcas, which runs from 0.38 V (ss_cold) to 0.94 V
(ff_hot). At ff_hot vi followed it up and pushed the far-side sense devices out of
saturation, and the hold's loop gain at 2 MHz fell from 3.1 to 0.4 (block deck on a copy,
ff_hot). At ss_cold the quiescent split was 23 against 45 uA, and with 200 mV held the X
steering of the first amplifier ran out of range. The reference is now vcm, and the hold's
mirror is lvt so that its diode sits near 0.5 V.

Output diodes without cascode
-----------------------------

Without the cascode on dp and dn the 1:2 mirror gave 104 to 131 uA instead of 150 uA,
the CMFB pulled the tops down to match, and the output common mode sat 50 to 65 mV above
vcm. The quad's two ports then sat 48 to 62 mV apart and the DC gain read +0.92 dB at
ss_cold (operating points of the design review on a copy). With the cascode back the DC
gain reads 0.087 dB at tt and 0.19 dB at ss_cold (ac bench, schematic; the ss_cold figure
before the last compensation step).

Larger output sinks for noise
-----------------------------

amp1's X and Z sinks give most of the input noise, almost all of it flicker. Sinks of W 24,
L 0.75 and W 32, L 1 with their diodes scaled lowered the open-triode margin at ff_hot from
61 to 51 and 40 deg (block deck on a copy), because dp and dn sit in the differential loop.
They were not taken. The noise bench reads 195.7 uVrms at tt (schematic), inside 200 but
short of the budget's 170.

The slow cold corner with the triodes open
------------------------------------------

At ss_cold the amplifier's gain above its zero is highest, and with the triodes open the
second amplifier's return ratio stays near 1 up to 300 MHz on the bypass resistor's
plateau. With a 3 pF Cc and 870 ohm the stab bench gave 34.0 deg for pm_diff2 at VC = 0
(ss_cold). 700 ohm gave 47.8 deg, 700 ohm with a 1.5 pF bypass 54.9 deg but 53.6 deg for
the first amplifier at ff_hot, and 700 ohm with 4 pF (the present values) 48.5 deg (stab
bench, ss_cold, copies). This row is still missed at ss_cold. A gain-bandwidth held flat
over temperature would lower the cold corner's gain and close it.

Common-mode harmonics with the X hold
-------------------------------------

The X hold was built to take the triodes' second-harmonic current out of the X common
mode without pushing it into the output's (requirement 1). ``make cm-harmonic`` drives
the hd3 bench's tone (1 MHz, 400 mVppd at the output, VC for 5 MHz) and prints the
amplitude at 2 MHz of each common mode. The circuits before the hold are unpacked from
the commit that preceded it (W 10 triodes in deep n-well, no hold, no bypass), and both
sets run in the same deck. All figures are from the schematic.

.. list-table::
   :header-rows: 1

   * - Run of ``make cm-harmonic``
     - X1 at 2 MHz
     - X2 at 2 MHz
     - Output at 2 MHz
     - HD3
   * - tt, before the hold
     - 8.55 mV
     - 4.02 mV
     - 0.41 mV
     - -31.4 dBc
   * - tt, now
     - 1.14 mV
     - 0.09 mV
     - 0.81 mV
     - -45.3 dBc
   * - ff_cold, before the hold
     - 15.09 mV
     - 6.59 mV
     - 0.77 mV
     - -23.7 dBc
   * - ff_cold, now
     - 1.37 mV
     - 0.50 mV
     - 1.08 mV
     - -45.9 dBc

The hold takes the X common modes down by a factor of 7.5 to 45. The output's common
mode at 2 MHz rises from 0.4 to 0.8 mV at tt and from 0.8 to 1.1 mV at ff_cold, so
the Y pair's cancellation is not exact, but the output's common mode stays near 1 mV,
where its own loop holds it.

Simulating the extraction
-------------------------

With the extracted DDOFA in both integrators each operating point took about 29 s at tt
against 4 s for the schematic: the extraction splits every finger into its own device
(about 300 against 73 a cell) and adds 750 capacitors, and ngspice's gmin stepping failed
on the core at every point before source stepping found it. The ac bench at tt took
7.5 minutes. ``options = "gminsteps=0"`` in the sign-off configuration goes straight to
source stepping, with transient stepping behind it as before. The same point then took
4.2 s, and the ac bench at tt 2.6 minutes with the same figures to five digits (Q
0.693549 against 0.693542, ``signoff sim`` ac, tt, extracted). The search for VC now starts
from a 0.1 V grid instead of 0.05 V, and its secant steps close in as before (1.5 minutes).
The wake and power benches take 1 ns as their largest time step instead of 0.1 ns. The
clock's edges are breakpoints, and the wake bench's figures at tt agreed to four digits
(settle error 0.010404 against 0.010408%) and the power bench's at ff_hot within 0.2%
(0.7713 against 0.7697 uA disabled), in a third of the time (schematic). With the 0.1 ns
step the wake bench at ss_cold did not finish in its 20 minutes on the extraction.

Without gmin stepping, some of the offset bench's mismatch samples reach their operating
point only through ngspice's transient fallback, and signoff notes that a node may float
or be unsettled there. The whole run's offset figures come from those points.

At zero input the core at tt holds its output 2.1 mV apart, with its common mode 12 mV
above vcm, on the schematic and the extraction alike (operating points of the ac bench's
deck at VC = 1.3 V, tt; 2.125 mV extracted, 2.125 mV schematic). Node A is balanced
(0.02 mV), while X1 stands 2.09 mV off the input and X2 2.11 mV off node A, so each
amplifier carries the same systematic input offset of about 2.1 mV. Its cause inside the
amplifier was not isolated. It adds to the mismatch offset, which the offset bench reads
as a spread about it.

One operating point
-------------------

An earlier X-pair loop settled at two different DC gains. ``make op-check`` compares each
corner's operating point with the end of a power-up transient of the same circuit. VC is
set for 5 MHz with 200 mV held at the input. vdd ramps over 1 us with en low, and en rises
at 1.5 us. The run ends 8 us later. All figures are from the schematic, on commit aa0f408
with the folding mirror at W 8 (the run on the W 13 mirror before it gave the same
picture, with 0.445 dB at ff_hot).

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest difference, operating point against power-up
     - DC gain, operating point
     - DC gain, power-up
     - Output common mode (vcm)
   * - tt
     - -0.208 mV (x2p)
     - +0.194 dB
     - +0.191 dB
     - 0.610 V (0.597 V)
   * - ss_cold
     - below 0.001 mV
     - +0.249 dB
     - +0.249 dB
     - 0.602 V (0.611 V)
   * - ss_hot
     - below 0.001 mV
     - +0.189 dB
     - +0.189 dB
     - 0.609 V (0.611 V)
   * - ff_cold
     - -0.730 mV (x2p)
     - +0.251 dB
     - +0.228 dB
     - 0.601 V (0.582 V)
   * - ff_hot
     - -0.151 mV (x1n)
     - +0.376 dB
     - +0.371 dB
     - 0.623 V (0.583 V)

A second DC solution would show as tens of millivolts. The 0.7 mV at ff_cold is the
largest difference, so every corner has one operating point. The DC gain with 200 mV held
is 0.19 to 0.38 dB, against 0.08 to 0.21 dB for the ac bench's small signal. Most of the
difference is the amplifiers' systematic offset (see "Settled output at ff_hot"). The
output's common mode sits up to 40 mV above vcm at the fast corners. Its cause was not
examined.

Mode changes
------------

``make events`` runs wasp_top with its gate-level sequencer at tt (schematic), with
200 mV held at the input and VC set for 4 MHz (1.2475 V) unless the case sets it. en
rises at 0.1 us. The output's final value is the enabled core's own operating point.

.. list-table::
   :header-rows: 1

   * - Case
     - ready
     - Output at the end
     - Supply current at the end
   * - en rises (the wake bench's case)
     - rises at 1.125 us
     - 205.4 mV, 0.006% off its final value
     - 3.24 mA
   * - en low for 5 ns during hold
     - rises at 1.425 us
     - 205.4 mV, 0.007% off
     - 3.24 mA
   * - en falls during hold
     - never rises
     - 0.00 mV
     - 0.15 uA
   * - en falls after ready
     - rises at 1.125 us, falls at 2.000 us with en
     - 0.00 mV
     - 0.16 uA
   * - vdd ramps over 1 us with en high
     - rises at 1.505 us
     - 205.4 mV, 0.008% off
     - 3.24 mA
   * - VC at vss
     - rises at 1.125 us
     - -20.9 mV against 36.3 mV at the operating point
     - 3.24 mA
   * - VC at vdd
     - rises at 1.125 us
     - 202.7 mV, 0.018% off
     - 3.24 mA
   * - 2x overload, 1 MHz burst of 800 mVppd from 1.5 to 3.5 us
     - rises at 1.125 us
     - peak 412.6 mV, back at the 2.1 mV offset 232 ns after the burst
     - 3.24 mA

The glitch clears the sequencer, which then counts its hold again, so ready comes 0.3 us
later. en falling at any time stops the macro, and ready follows en at once. With en
high while vdd ramps, the sequencer starts once the supply is up and the output settles
as in the normal case. en must still be low while vdd ramps, as the port table says, and
this case shows only that the macro does not lock up. With VC at vss the triodes are
open and only the bypass RC joins each X node to the output, so the filter has no DC gain.
ready still rises, because the sequencer counts clock cycles and does not watch VC, and
the output is not usable. This is the one failure among the cases. VC at vss lies outside
every tuning setting, and the radio must not use it. The 2x overload does not clip at the
output.

Sequencer bench and reset test
------------------------------

The seq bench (``make seq``, or ``signoff sim signoff/wasp.toml seq --corner tt``) runs
two Icarus simulations. The first compares rtl/wasp_seq.sv with a cycle model of the
sequencer, benches/seq/seq_model.sv, which counts the gated clock's rising edges since en
rose. hold falls on edge 2 + N_HOLD and ready rises on edge 2 + N_HOLD + N_SETTLE. The
model shares no code with the RTL. Six parameter sets run side by side, each with its own
clock and en:

.. list-table::
   :header-rows: 1

   * - N_HOLD, N_SETTLE
     - hold falls at edge
     - ready rises at edge
   * - 20, 30 (the product's counts)
     - 22
     - 52
   * - 1, 1
     - 3
     - 4
   * - 7, 12
     - 9
     - 21
   * - 40, 30
     - 42
     - 72
   * - 1, 69
     - 3
     - 72
   * - 69, 1
     - 71
     - 72

The edges above are measured from the times at which hold and ready change, independently
of the model. Each set goes through power-up with en unknown and then low, the full
sequence with en rising while clk is low and while it is high, 200 cycles past ready, en
falling during hold and after ready, four en glitches during hold and after ready (one
clock low, 4 ns across a rising edge, 4 ns between edges and 0.3 ns with clk high), the
clock held low and held high for 500 ns during hold and after ready, en pulsed low while
the clock is held, and 300 random en steps from a fixed seed. hold and ready are compared
with the model 0.1 ns after every clk and en event and every 10 ns while the clock is
held. An output that changes more than once between two comparisons counts as a glitch.
The bench prints 270,132 checks and 0 failures.

The second simulation is the reset test of the gate netlist, build/seq/wasp_seq.v, with
the kit's cell models (``-DFUNCTIONAL -DUNIT_DELAY=#1``). The kit's flip-flop primitives
have no initial value, so every flop starts unknown, and the test stops with an error if
either output is known before en is driven. The clock runs from the start, and en stays
unknown for 73 ns before it is driven low. hold and ready are then sampled 5 ns after every
clk and en event, past the cells' unit delays, and at every change of either output once
the clear has reached both. Several enable cycles, en falling during hold and after ready,
the four glitches and a held clock follow. It takes 1,533 samples and finds no unknown
output. A compile error or a missing netlist fails the bench.

Copies of the netlist outside the project, each with one flop's RESET_B tied to the
constant-high net instead of en, show that the test catches an unknown output:

.. list-table::
   :header-rows: 1

   * - Flop with its clear cut
     - unknown_outputs
   * - ready (u33)
     - 23
   * - released, which drives hold (u28)
     - 23
   * - sync[1] (u24)
     - 304

When en rises while clk is high, the AND gate gives a clock edge at the moment the clear
is released. The RTL and the model count it as the first edge. In silicon that edge falls
inside the flops' recovery window, but only sync[0] has a D input other than its cleared
value, so the synchroniser absorbs it, and ready can then come one clock later, never
earlier.

The planted fault tests/faults/ready_one_early.patch makes the last count one short. The
bench then reports 445 failures. Four other changes to copies of the RTL were caught as
well:

.. list-table::
   :header-rows: 1

   * - Change to a copy of rtl/wasp_seq.sv
     - failures
   * - ready one clock early (the planted fault)
     - 445
   * - flops clocked by clk instead of the gated clock
     - 472
   * - the clear taken out of the sensitivity list, so it waits for a clock edge
     - 135,090
   * - one synchroniser stage
     - 1,341
   * - hold decoded from the count instead of a flop
     - 896

Extracted loop margin of the DDOFA
----------------------------------

The first drawn DDOFA lost 22 deg of differential loop margin on extraction (loop bench,
tt, open triode: 67.9 deg on the schematic, 45.4 deg extracted). Copies of the extracted
netlist with one net's parasitic capacitors removed at a time (the loop bench's deck at
the open-triode point, which gives the bench's figure to 0.01 deg) showed that the
devices cost 1.4 deg and the wiring the rest. The loop's own nets ran as long m3 tracks
at a 0.5 um gap and as m2 straps at a 0.2 um gap, so they coupled into one another, and
the single-finger quad gave each folding node 1.67 times the schematic's drain diffusion.

.. list-table::
   :header-rows: 1

   * - Parasitics removed (copies of the first extraction, tt, open triode)
     - Margin recovered
   * - f1, f2 (104 and 106 fF, 26 fF of it between them)
     - 9.3 deg
   * - fd, fe1, fe2 (fd 41 fF)
     - 6.3 deg
   * - g (55 fF)
     - 5.0 deg
   * - dp, dn (66 and 72 fF)
     - 4.8 deg
   * - bxp, bxn (58 fF each)
     - 2.1 deg
   * - sa, sb
     - 1.2 deg
   * - only the couplings between neighbouring loop tracks
     - 11.2 deg
   * - all wiring
     - 21.1 deg

Three attempts followed, each with DRC and LVS passing (loop bench, tt, extracted):

.. list-table::
   :header-rows: 1

   * - Attempt
     - pm_block
     - Excess phase at 5 MHz
   * - Before
     - 45.4 deg
     - 6.19 deg
   * - 1. rows ordered along the loop: f1 and f2 tracks from 206 to 44 um, g from 191 to
       45 um
     - 54.4 deg
     - 6.16 deg
   * - 2. as 1, with a 1.8 um track pitch over the rows and 0.4 um more gap around the
       straps of f1, f2, fd, g, dp, dn, bxp and bxn
     - 56.6 deg
     - 6.13 deg
   * - 3. as 2, with Rz beside the output pair, the quad in source-drain-source pieces,
       and Rz 1.68 kohm
     - 60.6 deg
     - 6.33 deg
   * - built: attempt 3 with Rz kept at 2.0 kohm
     - 58.6 deg
     - 6.11 deg

The 1.68 kohm Rz gained 2 deg at tt and 6.3 deg at ss_cold, but lowered ff_hot from 52.2
to 50.2 deg extracted (58.9 to 56.0 deg on the schematic), so it was not taken. The cell
grew from 27,915 to 29,470 um2. The built layout gives 62.3 deg at ss_cold and 52.2 deg at
ff_hot (loop bench, extracted), where the crossover falls to 77 MHz and the excess phase
at 5 MHz is 9.3 deg. In the filter at tt it gives 58.2 and 63.1 deg for the two
differential loops at VC = 0 V, 56.7 and 56.2 deg for the common-mode loops, and 45.7 deg
for the first loop at VC = vdd (stab bench, tt, extracted; 44.6, 48.2, 54.9, 52.9 and 43.7
deg before). The schematic's pm_block at tt moved from 67.9 to 68.2 deg with the quad's
new drain areas. The whole sign-off run's figures are in the README.

Compensation for the open triode at the fast corners
----------------------------------------------------

With the triodes open, each amplifier's loop crosses over near 80 MHz at ff_hot and 160
MHz at ff_cold, and its gain above the zero of Rz and Cc is nearly flat, about
gm_in Rz gm_out times the X node's impedance. The margin therefore depends on where the
two zeros (Rz with Cc, the bypass resistor with its 1 pF) sit against that crossover, and
on the folding, mirror and diode poles behind it. Three changes were taken:

- Rz from 2.0 to 1.39 kohm (l 3.14), and each triode's bypass resistor from 0.70 to 1.35
  kohm (l 3.0), so the bypass zero moves from about 230 to 120 MHz.
- About 0.2 pF of MIM (w 5, l 20) from each output diode's cascode source (dpl, dnl) to
  vss. Above about 100 MHz the diode's current lags, so the 1:2 mirror's gain rises and
  its phase leads at the crossover.
- The X hold's sense pairs from W 40 to W 30, which lightens the gate load on X and on
  the output.

The cell grew from 82.7 by 356.9 um to 87.6 by 354.4 um (31,048 um2 by the signoff run's
area figure), since the two new capacitors stand beside the hold's capacitor.

All figures below come from the extracted DDOFA. The loop bench's figures are pm_block
(signoff run on signoff/ddofa.toml). The stab figures were taken on a copy of the tree
with C2 split as the plan's requirement 7 asks (17 pF direct, 51 pF behind 359 ohm of
res_high_po), by double injection, with a reduced copy of the stab bench that opens only
the VC = 0 V points where the table says so.

.. list-table::
   :header-rows: 1

   * - Variant on commit 3b4f057 (loop bench, pm_block, deg)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Commit 3b4f057 as built
     - 54.6
     - 61.6
     - 59.7
     - 48.6
     - 50.5
   * - Rz 1.39 kohm, bypass 1.09 kohm
     - 63.4
     - 72.6
     - 67.5
     - 58.4
     - 53.7
   * - as above, folding cascodes and mirror at 60 uA instead of 40 uA
     -
     -
     -
     -
     - 54.6
   * - Rz 1.39 kohm, bypass 1.65 kohm
     - 67.2
     -
     -
     - 60.8
     - 60.3
   * - Rz 1.39 kohm, bypass 1.94 kohm
     - 63.4
     -
     -
     - 56.8
     - 62.9
   * - Rz 1.55 kohm, bypass 1.65 kohm
     - 62.9
     -
     -
     - 56.2
     - 61.6
   * - Rz 1.2 kohm, bypass 1.5 kohm
     - 66.7
     -
     -
     - 61.9
     - 54.5
   * - Rz 1.39 kohm, bypass 1.65 kohm, 0.2 pF on dpl and dnl
     - 72.7
     - 46.1
     - 78.9
     - 65.3
     - 64.4
   * - Rz 1.39 kohm, bypass 1.09 kohm, 0.2 pF
     - 69.9
     - 80.7
     - 74.4
     - 64.6
     - 57.4
   * - Rz 2.0 kohm, bypass 1.09 kohm, 0.2 pF
     - 58.5
     - 10.4
     - 65.7
     - 50.4
     - 60.8
   * - Built: Rz 1.39 kohm, bypass 1.35 kohm, 0.2 pF, sense pairs W 30
     - 73.5
     - 74.9
     - 78.8
     - 67.1
     - 61.4

Copies of the extracted loop deck at ff_hot with 30 fF taken off one net at a time gave
the mirror gate fd 2.4 deg, f1 and f2 1.2 deg, g 1.1 deg and dp and dn 1.0 deg, while 30
fF taken off dpl and dnl lost 0.5 deg. Adding 100, 200 and 400 fF there gave 1.8, 3.6
and 7.3 deg at ff_hot, but 400 fF gained only 0.2 deg at ff_cold where 200 fF gained 4.3. The
mirror at L 0.35 instead of 0.5 gained about 1 deg, and the output pair at L 0.35 lowered
gm_out so far that the excess phase at 5 MHz rose from 8.2 to 11.7 deg at ff_hot. Neither
was taken.

The capacitor on dpl makes the gain above 100 MHz rise, so at ss_cold, where both poly
resistors are high, the loop's gain at 200 to 300 MHz comes close to 1. With the bypass
at 1.35 kohm it comes to 0.84 near 300 MHz at -150 deg (loop bench, ss_cold, sense pairs at W 40). A larger
bypass resistor or Rz lifts it through 1, and the crossover then jumps past 250 MHz: 46.1
deg with 1.65 kohm, 10.4 deg with Rz at 2.0 kohm.

The X holds cross near 50 MHz through the X node. On the reduced stab bench at VC = 0 V
(Rz 1.39 kohm, bypass 1.35 kohm, 0.2 pF) they kept 57.0 and 59.1 deg at ff_hot and
ff_cold with the sense pairs at W 40. Halving the sense pairs gave 62.0 and 64.2 deg, a
0.75 pF xci 60.6 and 61.6, xri at 30 um instead of 20 um 50.8 and 51.3. The W 20 pairs
lost the operating point at ss_cold with VC at vdd, where the bench found no crossover at
all, so W 30 was built (59.7 deg at ff_hot).

.. list-table::
   :header-rows: 1

   * - Built, stab bench, C2 split on a copy (deg)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - first loop, lowest point
     - 73.0
     - 75.9
     - 75.6
     - 66.7
     - 60.9
   * - second loop, lowest point
     - 70.6
     - 64.8
     - 76.7
     - 63.8
     - 62.6
   * - first CMFB, second CMFB
     - 93.6, 103.6
     - 93.4, 102.0
     - 94.0, 103.7
     - 93.1, 102.8
     - 92.5, 102.8
   * - first X hold, second X hold
     - 65.2, 64.8
     - 67.7, 67.7
     - 66.5, 66.3
     - 62.2, 61.8
     - 60.3, 59.7
   * - servo
     - 67.2
     - 67.4
     - 69.2
     - 65.3
     - 75.4
   * - first loop at VC = vdd (stretch)
     - 34.2
     - 40.9
     - 57.7
     - 20.4
     - 22.3

The lowest point of every differential loop and X hold is VC = 0 V at every corner, except
the first loop at ss_hot (6 MHz setting). At ff_hot with VC = 0 V and 200 mV held the
loops read 61.1, 62.7, 61.5 and 60.4 deg (reduced stab bench). The tuning settings are
read by voltage injection alone, at 88 deg or more.

The first loop at VC = vdd fell from 46.4 to 34.2 deg at tt (reduced stab bench), because
its crossover there lies near the zero of Rz and Cc, which moved from 20 to 29 MHz. The
row is a stretch row and was missed before.

The lower Rz costs some of the zero's lead at 5 MHz. The converter's excess phase at 5
MHz (loop bench) reads 8.42, 9.69, 13.00, 4.70 and 8.21 deg at tt, ss_cold, ss_hot,
ff_cold and ff_hot, against 7.94, 8.95, 11.93, 4.52 and 7.89 before. With the C2 split on
a copy, the ac bench reads Q at 5 MHz as 0.691, 0.669, 0.844, 0.653 and 0.773 at those
corners (0.792 at ss_hot and 0.767 at ff_hot before), so ss_hot leaves the window until
the capacitor ratio is re-centred. 1/Q spans 0.347 against the window's 0.447. Q at the 6
MHz setting reads 1.131 at ss_hot and 0.871 at ff_hot (stab bench). The input noise at tt
moved from 189.7 to 190.8 uVrms (noise bench, split copy).
HD3 at ss_cold moved from -42.4 to -41.6 dBc (hd3 bench, split copy), inside the limit of
-40 dBc but with less of the 3 dB the plan asks to keep.

Output offset
-------------

The untrimmed output offset is set by the first amplifier alone. ``make offset-share``
reads, at tt on the schematic with VC set for 5 MHz and zero input, the offset's change
for a 1 mV threshold shift of each of the 177 transistors, one operating point a device,
and weights each by the device's threshold sigma from the kit's mismatch formula
(A_vt / sqrt(W L)). A 100-copy Monte Carlo of each geometry (seed 11) gives that sigma
within 4%.

.. list-table::
   :header-rows: 1

   * - Group (make offset-share, tt, schematic)
     - Share of the variance
     - Sigma
   * - Z output pair of the first amplifier
     - 36.0%
     - 5.57 mV
   * - X output pair of the first amplifier
     - 32.9%
     - 5.33 mV
   * - folding cascode of the first amplifier
     - 15.4%
     - 3.64 mV
   * - quad of the first amplifier
     - 9.7%
     - 2.90 mV
   * - X hold of the first amplifier
     - 6.0%
     - 2.27 mV
   * - every other group, the second amplifier included
     - below 0.1% each
     - 0.10 mV or less

The sum is 9.3 mV. The offset bench read 11 mV over 30 samples on the schematic of the
amplifier before its rework, and now reads 6.08 mV over 30 samples at tt (whole sign-off
run, extracted DDOFA), whose 95% interval for the true sigma is 4.8 to 8.2 mV. The
schematic's linear estimate and the extracted bench therefore disagree. The extraction
splits every multi-finger device into pieces, each with its own mismatch draw, and
whether the kit's formula gives the split device the sigma of the whole was not checked. The largest single devices are the Z and X
tops (pfet_01v8_lvt, L 0.5) and sinks (nfet_01v8, L 0.5), 2.6 to 2.9 mV each at the
output, ahead of the folding mirror (2.4 mV each) and of every quad device. A current
error in X or Z flows through the triodes, since node A carries no DC current, so the
output pairs outweigh the quad. Scaling one pair buys little, because the other holds
an equal share. The Z tops and sinks hold 99.6% of the Z pair's share with 55 um2 of
gate. Twice that area gives 3.95 mV for Z and 8.41 mV in all, and four times gives 2.80
and 7.94 mV. Four times the area adds about 593 fF on pcm,
in the common-mode loop, and 132 fF on each of dp and dn, which set the diode pole in
the differential loop (estimates from the operating point's capacitances, not simulated).
Meeting the 5 mV stretch row would need both output pairs and the fold scaled together.

Each amplifier also carries a systematic input offset of -2.09 mV, which appears as the
2.13 mV output offset at zero input. The fold's output node g is held at vcm (0.597 V)
while the mirror's diode node fd sits at 1.160 V. The L 0.5 cascodes pass that 0.563 V
on as 32 mV between the mirror drains (V_SD 0.380 against 0.412 V) and 7.1 mV between f1
and f2, so the mirror (gds 19.4 uS) carries 644 nA more on its output side, and the quad
must supply a 735 nA imbalance. Lifting the output side's cascode drains by exactly fd - g
with an ideal source removes the offset (2.126 to -0.007 mV, a copy of the netlist). A
mirror whose two drains sit at the same voltage would remove it in the product, and is
left for the amplifier's next revision.

Q and the top of the tuning range at the hot corners
----------------------------------------------------

With the bypass RC the triodes were widened from W 10 to W 12, to pay for the 3.7% that
the bypass capacitor takes off f0 at a fixed conductance, and the capacitor ratio was
recentred on the spread over the corners: C1 30.8 pF and C2 37.6 pF a side, instead of 29
and 40 pF. Q then reads 0.676 at tt, 0.618 at ss_cold, 0.809 at ss_hot, 0.602 at ff_cold
and 0.790 at ff_hot on the schematic (ac bench at each corner), and 0.693, 0.642, 0.857,
0.606 and 0.812 with the extracted DDOFA (whole sign-off run). Over the corners 1/Q spans
1.167 to 1.651 extracted, 0.484 wide against the window's 0.447, so no capacitor ratio
places every corner inside it. The cold corners sit at the low end and the hot corners at
the high end, because the amplifiers' gain-bandwidth falls with mobility under a bias that
does not rise with temperature. The converter's excess phase at 5 MHz is 3.4 deg at
ff_cold and 9.3 deg at ff_hot (loop bench, extracted). A bias that holds the gain-bandwidth
flat over temperature is the fix, and it is not built.

The same excess phase ends the tuning range at the hot corners. The tune bench's usable
span stops where Q passes 1.0, at 5.49 MHz (VC 1.52 V) at ss_hot and 5.89 MHz (VC 1.38 V)
at ff_hot, both below the rail (whole sign-off run, extracted). VC for 6 MHz at ss_hot,
extrapolated, is 1.655 V. The attempts on the row so far:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Highest f0, ss_hot
     - Highest f0, ff_hot
     - Q, ss_hot and ff_hot
     - Run
   * - W 11, p-well on vss
     - 5.98 MHz (VC at the rail)
     - 5.45 MHz
     - at most 0.77, and 0.899
     - tune and ac, schematic
   * - W 10 in deep n-well, p-well on vcm
     - 6.46 MHz
     - 5.35 MHz
     - 0.771 and 0.920
     - tune and ac, schematic
   * - W 12 with the bypass RC, capacitor ratio recentred
     - 5.84 MHz
     - 5.96 MHz
     - 0.809 and 0.790
     - tune and ac, schematic
   * - the same, DDOFA extracted
     - 5.49 MHz
     - 5.89 MHz
     - 0.857 and 0.812
     - whole sign-off run

The last step traded ss_hot against ff_hot, and both rows stay open until the
gain-bandwidth is held flat.

Settled output at ff_hot
------------------------

The wake bench's final value with 200 mV held at the 4 MHz setting read 0.511 dB at
ff_hot, just outside the project's own 0.5 dB row, and 0.23 to 0.28 dB at the other
corners (whole sign-off run on commit fab3104, extracted DDOFA). The operating point of
the same filter at ff_hot (schematic, VC 1.264 V) shows where it comes from. With no input
the output sits at 8.4 mV, with -200 mV at -194.2 mV and with +200 mV at 211.5 mV, so the
gain itself is 0.12 dB high and the rest is the amplifiers' systematic offset, four times
its 2.1 mV at tt. The offset is that of the folding stage (see "Offset"). At ff_hot the
mirror's diode node fd sits at 1.52 V and the output node g at 0.58 V, and the L 0.5
cascodes pass that 0.94 V on as 138 mV between the mirror drains. Taking the hold switches
out of a copy left the figure unchanged, so leakage plays no part.

Each attempt below changed only the folding mirror or its cascodes. The DC figure is the
operating point above (schematic), and the margin is the loop bench's pm_block
(schematic).

.. list-table::
   :header-rows: 1

   * - Change
     - Settled output, ff_hot
     - pm_block, ff_hot and tt
   * - none
     - 0.486 dB
     - 58.9 and 68.2 deg
   * - mirror L 1, W 26
     - 0.273 dB
     - 50.4 and 57.8 deg
   * - cascodes L 1, W 20
     - 0.371 dB
     - not run
   * - cascodes W 6
     - 0.558 dB
     - 59.1 and 67.8 deg
   * - mirror W 6
     - 0.382 dB
     - 60.5 and 68.8 deg
   * - mirror W 9.6, L 0.6
     - 0.346 dB
     - 58.7 and 66.7 deg
   * - mirror W 8
     - 0.416 dB
     - 59.8 and 68.5 deg

A longer mirror or cascode removes more of the offset but moves the mirror's pole down
and costs margin. A narrower mirror raises its VSG, so fd sits nearer g, and it moves the
pole up. W 6 leaves the mirror at ss_cold with a VSG of 0.94 V against 0.33 V across it,
so W 8 was built. Drawn and extracted, it gives a settled output of 0.441 dB at ff_hot
(wake bench, ``signoff sim`` at ff_hot). pm_block on the extraction is 58.5, 61.9, 62.9,
52.8 and 52.8 deg at tt, ss_cold, ss_hot, ff_cold and ff_hot (``signoff run
signoff/ddofa.toml``), against 58.6, 62.3, 62.8, 53.1 and 52.2 before. The first
amplifier's margin at ff_hot in the filter is 52.6 deg (stab bench at ff_hot), against
51.9 before. In the whole sign-off run on commit aa0f408 (extracted DDOFA) the settled
output lies between 0.21 and 0.44 dB at the five corners, and the row is met. The
untrimmed offset sigma over 30 samples at tt went from 6.08 to 7.07 mV (stretch row), while
the 10-sample figures at the corners went from 6.5 to 7.9 mV down to 5.3 to 6.5 mV. The
mismatch draws follow the devices, so the two runs' samples differ, and the change of
the offset was not split into the mirror's share and the draw's.

Place and route of the sequencer
--------------------------------

The sequencer is placed and routed by the kit's stock OpenROAD flow scripts for
sky130_fd_sc_hd (``make flow``, or the flow bench). The flow takes the project's own gate
netlist, build/seq/wasp_seq.v, through SYNTH_NETLIST_FILES and skips its own synthesis, so
the routed cells are those that the wake bench simulates at transistor level. The bench
fails when the routed netlist holds any cell more or less than the gate netlist. Only
names may differ, because the floorplan step replaces the tie cell with one beside its
load. The die is 43.9 um square with 418 um2 of cells (28% of the core).

The clk pin drives the and2 that gates it with en, and nothing else. Ports are not
buffered (DONT_BUFFER_PORTS), and the tree builder is given clk alone as its root
(CTS_ARGS), a net with one sink, so it builds nothing. The gated clock gets no tree
either. One and2_1 drives all ten flops over a few tens of micrometres, with a slew of
0.54 ns at the slow view, and a tree would only add cells that the simulated netlist does
not have. With the stock settings the tree builder put three clkbuf_8 after the and2. The
bench reads the clk net in the routed database and fails unless it holds the port and
exactly one and2 input, whose other input is en.

The clock is 50 MHz on clk, with a derate of 0.95 early and 1.05 late. en is asynchronous
and is cut from timing. It clears every flop, and when it rises every flop but the
synchroniser's first stage has its D equal to its cleared Q, so neither the recovery check
nor the clock-gating check on the and2 applies. hold and ready are levels to the analog
core, which samples neither, so they carry a load of 60 fF and no output delay. The flow
repairs both views together with a hold margin of 0.1 ns. The detailed router runs with a
fixed seed, and two runs gave the same DEF.

.. list-table::
   :header-rows: 1

   * - View
     - Liberty
     - Reason
   * - slow
     - ss, 1.60 V, -40 C
     - the slowest installed view at or below 1.62 V. At 1.60 V the cells are slower
       cold than at 100 C, by 10% on the longest path.
   * - fast
     - ff, 1.95 V, -40 C
     - the fastest installed view. No ff view above 1.95 V is installed, so the hold
       margin covers the last 30 mV to 1.98 V.

After the flow the bench loads the final database with its extracted parasitics once for
each view alone, and reports the worst setup and hold slack. Its routing figure is the
detailed router's last violation count, checked against its DRC report, plus the nets
that check_antennas finds on the final database.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow view
     - Fast view
   * - Worst setup slack
     - 16.665 ns
     - 19.083 ns
   * - Worst hold slack
     - 0.792 ns
     - 0.235 ns
   * - Routing violations (router and antenna)
     - 0
     - 0

The flow's ``make lvs`` fails as installed and is not run. Its KLayout DRC of the routed
GDS (``make drc`` of the flow, run once outside the bench with the same settings) found no
violation, and the bench does not repeat it. The routed GDS stays under build/flow and is
not part of the macro's layout yet.

Step at VC = vdd
----------------

With VC at vdd the first amplifier's loop keeps only 23.9 deg at ff_hot and 29.7 deg at
ff_cold (stretch rows of the stab bench, whole sign-off run on commit fab3104). A 20 mV
differential step at the input, with VC at vdd, shows whether that loop rings near its
crossover (``make vc-top-step``, schematic). The output settles at every corner as the
filter's own response, which at VC = vdd has f0 above the tuning range and Q above 1.

.. list-table::
   :header-rows: 1

   * - Corner
     - Overshoot
     - Peak to peak, 400 to 450 ns
     - Peak to peak, 600 to 650 ns
   * - tt
     - 30.8%
     - 50 uV
     - 2 uV
   * - ss_cold
     - 25.0%
     - 18 uV
     - 0 uV
   * - ss_hot
     - 19.4%
     - 67 uV
     - 1 uV
   * - ff_cold
     - 36.7%
     - 45 uV
     - 1 uV
   * - ff_hot
     - 42.1%
     - 655 uV
     - 79 uV

At ff_hot the tail rings at 8.8 MHz, the filter's f0 at that setting, and decays by a
factor of 8 to 20 every 200 ns. No ringing at the loop's crossover, near 100 MHz, is seen at any
corner.

The stretch row pm_ddofa1_vc_top (since folded into pm_ddofa1, see "First loop with VC at
vdd") is the filter's own resonance, not the amplifier's loop. With VC at vdd the first
loop's return ratio falls through 0 dB at 10.3 MHz at ff_hot, just above f0 at that
setting, with the phase of the two-integrator loop through the second amplifier. ``make
vc-top-loop`` opens the same loop by double injection once more with node A held at ac
ground (1 uF on each side, on a copy of the netlist), which leaves the amplifier's own
loop. That loop crosses at 7.3 MHz with 103.0 deg at ff_hot and at 6.5 MHz with 101.1 deg
at ff_cold, and |T| stays under -5.7 dB everywhere above 20 MHz in both runs (schematic,
commit 3b4f057). With the filter's loop closed the crossing reads 32.4 and 28.4 deg, the
figure that the stretch row prints and the Q above 1 of the filter at VC = vdd that the
step above shows. On commit 62b75db (C2 split, new compensation, Cc 3.6 pF) the same
record reads 98.3 deg at 8.2 MHz at ff_hot and 97.2 deg at 7.3 MHz at ff_cold with node A
held, and 26.3 and 20.7 deg at 11.6 and 14.6 MHz with the filter's loop closed.

Model of errors and noise
-------------------------

wasp/model.py predicts f0, Q, HD3 and output noise against VC from the differential half
circuit of wasp_core, four nodes (x1, a, x2 and the output) solved at each frequency. Each
DDOFA is a transconductor Gm(s) from its differential input, A less B, into each of its X, Y
and Z pairs, so the node equations read:

.. code-block:: text

   x1:  Gm (vin - x1) = Yr (x1 - out) + Yx x1
   a:   Gm (vin - x1) = Ya a
   x2:  Gm (a - x2)   = Yr (x2 - out) + Yx x2
   out: Yr (x1 - out) - Gm (vin - x1) + Yr (x2 - out) + 2 Gm (a - x2) = Yout out

Yr is one triode's conductance with its bypass RC, Ya is the C1 bank behind its lead with
the Z pair's output admittance, amp 2's input and the wires, and Yout is the C2 bank behind
its lead, three output pairs, the 1 pF load and the wires. With ideal amplifiers and no
leads this is H(s) = 1/(1 + s R C1 + s^2 R^2 C1 C2 / 3). f0 and Q are fitted from the
model's response exactly as the benches fit the transistors'. The triode's conductance is

.. code-block:: text

   g = K u / (1 + theta u),  u = knee ln(1 + exp((VG - VG0(level)) / knee))
   VG0(level) = VG0 + shift level + curvature level^2

where level is the channel's voltage above its p-well and the knee follows moderate
inversion. Gm(s) = Gm0 (1 + s/wz1)(1 + s/wz2) / ((1 + s/wp1)(1 + s/wp2)^3), fitted up to
100 MHz. Every parameter comes from block simulations at the corner, in the model bench's
own decks:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block simulation
     - tt (extracted DDOFA)
   * - K, VG0, theta, knee
     - one triode, VG swept from 0 V to vdd, 10 mV across, both ends and p-well at 0.6 V
     - 3.70 mS/V, 1.102 V, 0.182 /V, 47.8 mV
   * - shift, curvature
     - the same sweep with both ends moved from -100 to +100 mV
     - 1.198, -0.057 /V
   * - triode end capacitance
     - both ends driven together, ac
     - 58 fF
   * - Gm0, wp1, wz1, wz2, wp2
     - the DDOFA with the bias cell, as a converter into 1.6 kohm, Z read in ac shorts
     - 294 mS, 59.6 kHz, 19.4 MHz, 107 MHz, 199 MHz
   * - output conductance and capacitance
     - the same, Y driven
     - 3.2 uS (312 kohm), 75 fF
   * - core and output-pair noise
     - the same, .noise of Z and of Z less Y
     - 32 nV/rtHz and 34 pA/rtHz at 1 MHz
   * - triode level, p-well level
     - the same, operating point and 1 uA into Z
     - 10.7 mV, -3.4 mV
   * - C1, C2, lead, bypass
     - c1_bank, c2_bank and the bypass of wasp_core, ac
     - 30.73 pF, 37.81 pF, 101.1 ohm, 704.5 ohm with 1.013 pF
   * - switch loads and VC gate
     - switches with en high, ac and a dc sweep of vc
     - 11 fF on node a and 5 fF on the output a side, vg equal to vc

The estimated wire loads and the ADC driver's 1 pF are read from wasp_core and the
testbench's receiver netlist. The triode's level in the filter is the output's common mode
above vcm plus half the X hold's offset. The CMFB holds the output at its own offset above
vcm (z_level), less what
the first amplifier's X and Y pairs push into that node, times the CMFB's dc resistance
read by injecting 1 uA into Z. The p-well sits on vcm, so the gate is counted from vcm
less 0.6 V.

The model bench (``signoff sim signoff/wasp.toml model``) runs these blocks, builds the
model, places five VC settings evenly in log f0 from 4 to 6 MHz by the model (or up to
where its Q passes 1.0) and runs the filter there. At tt it also finds VC for 5 MHz as the
ac bench does, and runs the hd3 bench's tone and the noise bench's .noise there. On one
core it took 103 to 110 s at tt and 17 s at ss_hot with the machine lightly loaded, and
233 to 271 s and 34 s with it busy, most of it at tt in the hd3 bench's 8 us transient. In
the whole sign-off run on commit aa0f408 it took 27 to 204 s a corner. ``make model-corners`` writes
doc/plots/model_tuning.png and its table, and gave on commit aa0f408 (extracted DDOFA
against the model):

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest f0 error
     - Largest Q error
   * - tt
     - 0.23%
     - 1.1%
   * - ss_cold
     - 2.4%
     - 1.6%
   * - ss_hot
     - 0.55%
     - 1.8%
   * - ff_cold
     - 1.2%
     - 1.1%
   * - ff_hot
     - 0.71%
     - 2.3%

At tt with VC for 5 MHz (model bench), Q is 0.692 on the transistors and 0.688 in the
model, and the input noise from 10 kHz to 5 MHz is 196.4 uVrms (.noise estimate) against
196.8 uVrms. HD3 at 400 mVppd is -44.8 dBc on the transistors and -62.2 dBc in the model,
which is open (see below). ``make model-tt`` writes HD3 against output amplitude and the
noise densities to 50 MHz into doc/plots, each with its check against the transistors. On
commit aa0f408 it gave -44.84 dBc on the transistors against -62.22 dBc in the model at
400 mVppd, and at 1 MHz an output density of 80.6 nV/rtHz on the transistors and 79.8 in
the model, and an input-referred density of 80.0 and 80.1 nV/rtHz.

.. image:: plots/model_tuning.png

The following failures were met while building the model.

* With the triode at the sweep's own level, f0 read 3.2% high at tt and 16% low at
  ff_cold. The filter holds each triode's channel 11 mV above its p-well at tt, and the
  bias cell's vcm, which carries the p-wells, is 20.6 mV below 0.6 V at ff_cold, where the
  4 MHz setting has only 61 mV of overdrive. The level and the p-well's voltage were added
  from the amplifier's block run, and f0 came within 1.2% at tt, ff_cold and ff_hot.
* With the output level taken as the CMFB's offset alone, f0 read 9.4% high at ss_cold.
  There the filter's output sits 11.9 mV below vcm against the CMFB's 3.2 mV above it,
  because the first amplifier's X and Y pairs push -10.9 uA into that node. Their current
  times the CMFB's dc resistance predicts the output's level within 1.3 mV at the five
  corners (operating points of the filter at the 5 MHz setting), and f0 within 2.4%.
* Gm(s) with one zero and a double pole missed the amplifier's data by 6.3% up to
  100 MHz at ss_hot, and the bench stopped. A second zero and a triple pole fit within 2.1%.
* The amplifier's noise referred to its input as one voltage gave 220.9 uVrms at tt
  against 196.4. The X, Y and Z pairs' own noise is not shared between them and dominates
  (34 pA/rtHz at 1 MHz, 55 nV/rtHz on 1.6 kohm, against the core's 32 nV/rtHz). It is
  now read apart from the core in Z less Y and injected at each pair's node, which gave
  196.8 uVrms.

HD3 is open. The model carries each triode pair's odd-order current over one period of
the tone with the whole conductance law: 48.7 nA at 3 MHz in Rf at tt, against 46.5 nA in
a pair of triodes alone driven with the filter's terminal voltages (transient). Ideal
linear resistors in place of the triodes give -89.8 dBc (hd3 bench on a copy, tt), so the
rest comes from the triodes in the circuit. In the filter the third harmonic appears at
node a (0.37 mV a side) while x1 follows the input to -70.5 dBc, and the Z pair copies
Rf's current at 3 MHz within 4%. The X nodes carry 1.36 mV of common mode at 2 MHz and the
p-wells' vcm line 0.26 mV, and mixing those in the triodes accounts for about 14 nA more.
The remaining factor of about four was not isolated then. It is found and mended, as the
section "Third harmonic through the common mode" tells.

The planted fault tests/faults/c2_unit_missing.patch leaves one unit out of c2_bank. On
a patched copy at tt the ac bench reads Q 0.566 (VC 1.267 V for 5 MHz) against 0.693,
below the 0.6 of the q_5mhz rows, and the model bench reads the model's C2 as 28.36 pF
against 37.81 pF, with Q 0.563 in the model against 0.565 on the transistors (0.688 and
0.692 unpatched).

Constant-gm servo
-----------------

Under a copy of the bench's 10 uA every transconductance of the amplifiers falls with
mobility, and Q at 5 MHz spread from 0.606 (ff_cold) to 0.857 (ss_hot). The bias block now
holds the gm of a replica of one quad pair at 1/Rref, a res_high_po resistor. A 20 uA
copy of the bench current puts about 50 mV across Rref between the replica's gates, and
the servo sets the replica's tail until the pair's current difference equals another
20 uA copy (Iref). The low-gate device's current is folded through an lvt mirror onto the
control node against the other device and Iref, and the control node drives xsvdrv, whose
drain is the diode of the new line pgm. Iref alone lifts the control node when the tail is
off, so the loop starts whenever the bench current does and needs no start-up circuit.
pgm drives the quad's tails, the output transconductor's tail, the CMFB's tails and the X
hold's steering, and the folding sinks through nbias. vcm, pcas, ncas and the X hold's
sense tails (pbias) stay on the bench current.

The bias bench (the bias block loading both amplifiers, extracted DDOFA) gave these
figures on the tree of commit 292300c:

.. list-table::
   :header-rows: 1

   * - Corner
     - Replica tail (uA)
     - gm x Rref
     - Servo margin (deg)
     - Every line within 1% (ns)
   * - tt
     - 72.2
     - 1.025
     - 65.1
     - 171.8
   * - ss_cold
     - 50.6
     - 1.029
     - 65.3
     - 173.3
   * - ss_hot
     - 66.3
     - 1.023
     - 67.1
     - 189.7
   * - ff_cold
     - 75.1
     - 1.028
     - 63.1
     - 154.9
   * - ff_hot
     - 102.6
     - 1.027
     - 73.4
     - 163.5

The lines follow at 0.70 of their tt current at ss_cold and 1.42 at ff_hot, not the 0.57
and 1.7 that the plan estimated. That is what the devices need to hold gm at 1/Rref.

The first cut compared a 10 uA Iref against a 24 mV reference. Its mismatch moved the
replica's tail by 19% (sigma of 10 samples at tt, bias bench) and Q at 5 MHz by 0.109
(0.597 to 0.898 over 10 samples at tt, ac bench), so q_5mhz_mismatch failed, which had
passed at 0.653 to 0.716 on the bench current. The replica's offset (2.3 mV against
24 mV) and the mirror's error, which reaches gm multiplied by I1/Iref, about 4, were the
largest terms. Iref and the reference current were raised to 20 uA, the mirror widened to
W 32 and the compensating capacitor raised from 0.5 to 2.6 pF for the higher loop gain.
The tail's sigma fell to 9.2% and Q spread over 0.622 to 0.760 (sigma 0.051) on the same
samples. A replica of twice the width at twice the current, with 40 uA references, gave
6.2% but left the servo 42 to 46 deg at tt before its compensation was reworked, and was
not taken.

The plan asks that the converter's excess phase at 5 MHz move less than 1.5 deg from
-40 to 85 C at one process. It moves more. The loop bench (extracted, first servo) gave
8.12 and 9.87 deg at ss_cold and ss_hot (1.75 deg) and 3.12 and 5.73 deg at ff_cold and
ff_hot (2.61 deg), against 4.37 to 7.98 and 3.66 to 9.77 deg on the bench current. Two
causes remain. The reference resistor's body rises 5.6% over the range, so the servo's
gm falls with it, and the output pair runs at a stronger inversion than the quad, so its
gm falls further than the replica's. A replica at another inversion level was tried, each
with Rref set for 70 uA at tt (loop bench, extracted, first servo):

.. list-table::
   :header-rows: 1

   * - Replica devices
     - ss_cold to ss_hot (deg)
     - ff_cold to ff_hot (deg)
   * - W 60, L 0.75 (the quad's own)
     - 8.12 to 9.87
     - 3.12 to 5.73
   * - W 60, L 0.5
     - 8.10 to 10.01
     - 3.17 to 5.48
   * - W 60, L 1.5
     - 8.06 to 10.04
     - 2.76 to 5.45
   * - W 60, L 2.25
     - 7.28 to 9.93
     - 2.61 to 5.39

None brings both under 1.5 deg, and at L 0.35 the servo's loop gain fell below one. The
quad's own device was kept. The remaining swing is absorbed by the leads and the capacitor
ratio below, and the aim stays missed.

The servo's lines at ff_hot carry 1.4 times their tt current, so the output sinks do too.
With only the quad, the folding stage and the output transconductor on the servo, the
design review found the output's common mode at 0.37 V at ff_hot and 0.71 V at ss_cold,
because the CMFB's tails and the X hold's steering, which balance those sinks, stayed on
the bench current. Both now follow the servo, at their old sizes. The steering was first
widened from 160 to 240 uA at tt, with the X and Y tops narrowed to W 23.4, to keep 42 uA
a side for the hold at ss_cold. That cost the X hold's loop at VC = 0 V about 5 deg (50.3
and 50.0 deg by double injection at tt, extracted, against 55.5 and 53.4), with steering
pairs at L 0.75 and L 1 no better (52.0, and 49.6 and 45.7 deg). In the whole sign-off
run on commit 292300c it also left the model's f0 32% off the filter's at ss_cold, where
the model reads the output's level from the X and Y pairs' currents, and it added to the
input noise. The steering went back to 160 uA (+-40 uA a side at tt, 28 uA at ss_cold)
and the tops to W 28.6. The wake bench with 200 mV held settles within 0.30% at ss_cold
(schematic bias, extracted DDOFA, on the same tree with the banks below).

Bank leads and the capacitor ratio
----------------------------------

Each bank's lead adds its R C1 (or R C2) to the damping term of the filter, so it lowers
Q in proportion to Rz / R, and Rz / R at 5 MHz follows the poly resistor and the MIM
capacitor. Under the servo the amplifiers' lag follows their square, so with leads that
only cancel the lag at tt (about 100 ohm) Q at 5 MHz spread from 0.594 (ff_cold) to 0.897
(ss_hot), wider than under the bench current. Larger leads damp the slow corners more
than the fast ones, and C2/C1 then brings the centre back. Q at 5 MHz (ac bench,
extracted, on the servo of commit 292300c; the first four rows with the X hold's steering
at 240 uA, the last three at 160 uA):

.. list-table::
   :header-rows: 1

   * - Leads, C1 and C2 a side, triode W
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 101 ohm (W 5.73, L 0.5), 30.8 and 37.6 pF, W 12
     - 0.677
     - 0.728
     - 0.897
     - 0.594
     - 0.685
   * - 252 ohm (two strips, L 7.6), 30.8 and 37.6 pF, W 12
     - 0.402
     - 0.360
     - 0.423
     - 0.418
     - 0.474
   * - 182 ohm (two strips, L 5.13), 22.8 and 50.9 pF, W 12
     - 0.692
     - 0.690
     - 0.812
     - 0.651
     - 0.748
   * - 202 ohm (two strips, L 5.84), 21.5 and 54.0 pF, W 12 (whole run, 292300c)
     - 0.668
     - 0.650
     - 0.778
     - 0.644
     - 0.739
   * - 456 ohm on C1 and 101 ohm on C2, 18.7 and 62.0 pF, W 12
     - 0.701
     - 0.650
     - 0.773
     - 0.691
     - 0.789
   * - 202 ohm, 25.3 and 66.0 pF, W 14
     - 0.665
     - 0.619
     - 0.782
     - 0.638
     - 0.759
   * - 185 ohm, 25.3 and 66.0 pF, W 14
     - 0.720
     - 0.689
     - 0.849
     - 0.674
     - 0.804

The whole sign-off run on commit 292300c met Q at every corner and the top of the tuning
range (6.27 MHz at ss_hot, where 6 MHz needed VC = 1.487 V), but missed the input noise at
tt (213.0 uVrms against 200). The noise follows the triodes' resistance at 5 MHz: the
leads add Rz2 C2 R C1 to the s squared term, so VC for 5 MHz fell and R rose, and a smaller
C1 raised it further (221.0 uVrms with C1 at 18.7 pF, noise bench at tt). Both banks were
raised by 1.2 and the triodes widened from W 12 to W 14, which brought the noise to
184.7 uVrms at tt on the same leads, and to 178.8 with 185 ohm leads, which raised Q at
ss_hot to 0.849. The 202 ohm leads were kept. The ratio C2/C1 is 2.61, and each lead is
two strips of W 5.73 and L 5.84, so the resistor's body carries 86% of its value.

The lead on C2 sits in the second amplifier's loop. At high frequency the output node
is that lead, and the amplifier's X, Y and Z pairs all drive it, so the loop sees three
times the lead in series with Ra's bypass. With 202 ohm there the second loop's margin at
VC = 0 V fell to 37.1 deg at tt and 29.5 deg at ff_cold (double injection, whole run on
292300c), against 57.2 deg at tt with the 101 ohm leads. Moving the damping onto C1 (456
ohm on C1, 101 ohm on C2) gave 45.5 deg at ff_cold, but needed C1 at 18.7 pF and cost the
noise above. The loops' margins are the next change's, and this one is listed there.

The lead zeros lower the attenuation at 20 MHz from about 25.8 to 24.0 dB at tt.

The wider triodes and the narrower steering cost HD3 its margin. The whole run on commit
66f9bfc reads -42.1 dBc at ss_cold and -43.6 dBc at tt (hd3 bench, extracted), against
-57.3 and -48.7 dBc on commit 292300c, where the triodes were W 12 and the steering
240 uA. The row is met, but not by the 3 dB that the plan asks. A W 14 triode runs at 86%
of the W 12 overdrive, and the hold's loop gain at twice the tone falls with the steering's
current. Neither was traded back, because the noise and the model's f0 bound them.

With the real bank behind Z, the loop bench reads the converter's excess phase at 5 MHz as
8.97 and 11.95 deg at ss_cold and ss_hot and 4.54 and 7.92 deg at ff_cold and ff_hot
(whole run on commit 66f9bfc, extracted), so it moves by 3.0 and 3.4 deg over temperature,
over the 1.5 deg aimed at. Q at 5 MHz over the corners is held by the leads instead, and
Q at the 6 MHz setting still rises to 0.98 at ss_hot (stab bench), where the tuning range
ends at 5.99 MHz.


Q of the mismatch samples
-------------------------

With C2/C1 at 2.61 (C1 25.3 pF, C2 66 pF) the whole run on commit 66f9bfc met Q at every
corner, 0.619 to 0.782, but its tenth-sample range at tt read 0.598 to 0.753, so one
sample fell under the 0.6 of q_5mhz_mismatch, a row that had been met. The servo's own
mismatch moves Q by about 0.06 (one sigma) at tt, and the corner spread left tt at 0.665.
The ratio was raised by 5.5% and then 2% more (C1 24.5 pF, C2 68 pF), which puts tt at
0.678, the samples at 0.610 to 0.769 and ss_hot at 0.797 (whole run on commit 6016ff9),
balancing the two margins.

Response plot after the tune search
-----------------------------------

The tune bench's search writes its extra settings as tune_fine_N, and the main job's
response plot read the number after the first underscore of every tune file, so ``make
main`` stopped after its benches. The plot now fits every tune file and draws those
between 3.5 and 7 MHz in order of f0.

Loops by double injection
-------------------------

Every margin of the stab and loop benches is taken by double injection at the gate
inputs that the benches open. The B gates load the X node through their capacitance once
the triodes are open, so voltage injection alone reads the amplifiers' own loops high.
``make loop-injection`` takes both at every point. On commit 66f9bfc (extracted DDOFA) it
gave these differences, double injection less voltage injection, in degrees:

.. list-table::
   :header-rows: 1

   * - Loop
     - 4, 5, 6 MHz, tt
     - 4 MHz held, tt
     - VC = 0 V, tt
     - VC = vdd, tt
     - 4, 5, 6 MHz, ss_cold
     - 4 MHz held, ss_cold
     - VC = 0 V, ss_cold
     - VC = vdd, ss_cold
   * - first differential (diff1)
     - -5.3, -4.7, -3.4
     - -5.0
     - -4.9
     - 0.0
     - -4.4, -3.8, -2.4
     - -4.2
     - -5.0
     - 0.0
   * - second differential (diff2)
     - -9.3, -9.5, -9.6
     - -8.3
     - -7.1
     - -2.1
     - -8.1, -8.2, -9.1
     - -7.2
     - -5.1
     - -7.5
   * - first CMFB, second CMFB
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0
   * - first X hold (xcm1)
     - -1.4, -0.6, -0.3
     - -2.4
     - -2.7
     - 0.0
     - -1.9, -0.8, -0.3
     - -2.6
     - -2.4
     - 0.0
   * - second X hold (xcm2)
     - -1.3, -0.5, -0.2
     - -2.2
     - -2.6
     - 0.0
     - -1.7, -0.6, -0.2
     - -2.2
     - -2.4
     - 0.0
   * - servo, 5 MHz setting
     - -5.5
     -
     -
     -
     - -5.0
     -
     -
     -
   * - amplifier alone (loop bench), 6 MHz resistance to open
     - -1.7 to -4.7
     -
     - -4.4
     -
     - -1.6 to -4.3
     -
     - -4.3
     -

Within one loop the difference moves by at most 2.5 deg between the points whose margin
lies near the lowest (-9.6 to -7.1 for the second loop at tt is the widest), so the benches
took the current run only where the voltage-injection margin lay within 15 deg of that
loop's lowest, and the figure of a point read by voltage injection alone carried _vi in
its name. The lowest point of each loop was the same by either method at both corners.
The stab bench now takes every point by double injection (see "Every stab point by double
injection").

Every stab point by double injection
------------------------------------

The window of 15 deg rested on the difference between the two methods staying alike over
a loop's points. Over all of the second loop's points it spans 4.0 deg at ss_cold (-5.1
at VC = 0 V, -9.1 at 6 MHz, commit 66f9bfc), and a change to the compensation will move
it again. Once VC = 0 V is mended, another point such as 5 MHz at the cold corners may be
the lowest, and its figure was read by voltage injection alone, 8 to 10 deg high. The stab
bench now takes every loop at every point by double injection, and the window is gone.
It also opens every loop but the servo at VC = 0 V with the wake bench's 200 mV held at
the input (vc0_held). Each point's margins by both methods are written to the bench's
stderr, one line per loop and point.

Each ac run of the stab bench took about 3.5 s on the extraction, and 3.4 s of it was the
operating point, which ngspice reaches only by source stepping and finds again from scratch
before every analysis. The sweep itself takes about 0.45 s. The bench now finds each
point's operating point once from scratch, in one deck, and writes the node voltages
(without the devices' internal body nodes) as .nodeset lines into a deck of that point
alone. Every analysis there starts on the solution and converges in a few iterations.
Each point's deck first checks its operating point against the one found from scratch and
fails if any node differs by more than 1 mV. At tt the differences were a few microvolts.
Each point's deck saves only the nodes and branch currents that the loops read.

The figures did not move (``signoff sim signoff/wasp.toml stab``, extracted DDOFA, tree of
commit 3b4f057 against this change). The second loop at VC = 0 V read 37.7446 and
37.7456 deg at tt and 27.4486 and 27.4488 deg at ss_cold, and every other row agreed to
within 0.001 deg. The new point is not the lowest of any loop at these two corners. The
second loop reads 38.6 deg at tt and 29.0 deg at ss_cold there, against 37.7 and 27.4 deg
without the held input. The second loop's 4 MHz setting at ss_cold,
which voltage injection read as 60.0 deg, is 51.9 deg by double injection.

.. list-table::
   :header-rows: 1

   * - Stab bench, one core
     - tt
     - ss_cold
   * - Window, 6 points with VC = vdd, 56 ac runs (commit 3b4f057)
     - 5.08 min
     - 7.97 min
   * - Every point, 7 points with VC = vdd, 86 ac runs on their own operating points
     - 2.58 min
     - 3.71 min

The 1 mV check failed on the merged circuit (C2 split, new compensation) at four corners in
the whole sign-off run on commit 0403bf2. At VC = 0 V the triodes are open and nothing sets
the outputs' differential DC level, so the solution from scratch and the one the nodeset
deck settled on lay 17 to 97 mV apart at the outputs and the bypass nodes (tt, ff_cold,
ff_hot), both valid. At the 5 MHz setting at ss_cold the diode node dpl of the second
amplifier settled 2.3 mV apart within Newton's tolerances. The check now allows 10 mV, and
the two open-triode points take the nodeset's solution unchecked.

Search for VC
-------------

The VC search brackets each target between two settings of its 0.1 V grid and closes in
by false position in log f0. Near the triodes' threshold log f0 is steeply concave in VC,
so the false position moves the upper end alone and converges linearly. At ss_cold
(commit 3b4f057, stab bench) the grid gave 2.17 MHz at 1.21 V and 5.39 MHz at 1.31 V, and
the steps for 4 MHz read 4.436, 4.102, 4.035, 4.012 and 4.004 MHz, five of the six steps
that the search allows. On a trial copy of the tree with a steeper curve the search ran out of
steps at ss_cold and ff_cold. The search now scales the stored error of an end that stays twice in a row by
the Anderson and Bjorck factor (one half where that factor is not positive), which pulls
the next step across the target. The same targets at ss_cold took four, three and three
steps (4 MHz at 3.99987 MHz), and at tt three each. The count stays at six. Because the
search lands anywhere within 0.2% of its target, Q at the 4 and 6 MHz settings moved by up
to 0.0016 (0.610425 to 0.610071 at ss_cold, 4 MHz).

The first bracket from the low end of VC then failed on the merged circuit. Four of the 10
ff_cold mismatch samples found no VC (ac bench, commit 046d870, extracted). In the third,
the one read through, the grid's lowest setting, 0.99 V, lies below the triodes' threshold, where the fit returned 2.28 GHz with Q 0.0003,
and the search bracketed 5 MHz between that point and 0.90 MHz at 1.09 V and ended its six
steps there. The bracket is now the first pair from the high end of VC, on the working
branch, with a test on those points.

Operating point of the offset bench
-----------------------------------

At ss_cold 9 of the offset bench's 30 mismatch samples failed source stepping and took
ngspice's transient fallback (``signoff sim signoff/wasp.toml offset --corner ss_cold``,
commit 3b4f057, schematic). The other corners and tt converged by source stepping. The
fallback's transient runs 10 us, and it leaves the amplifiers' compensation nodes
unsettled. Newton started from its result converged in a few iterations to another
solution, 13.567 mV against the fallback's 14.383 mV for sample 12, and 5.825 against
6.038 mV for sample 2, so the figure depended on the fallback.

The deck now sets the nodes that the loops hold at the input's common mode (X, node A and
the output of both halves, and vcm) as nodesets at 0.6 V, which holds at every corner, and
turns gmin stepping back on for itself (``.option gminsteps=1``, dynamic and then true gmin
stepping, against the configuration's gminsteps=0). At ss_cold 28 of the 30 samples then
converge directly: 20 by true gmin stepping, 1 by dynamic gmin stepping and 7 by source
stepping. The last two still take the fallback, whose transient now runs 100 us. For
sample 4 the fallback read -14.174 mV at 10 us, -13.969 mV at 100 us and -13.958 mV at
1 ms, against -13.958 mV from Newton on its settled result. The nodesets alone left 8
samples on the fallback, and gmin stepping alone 4.

The samples moved by up to 0.79 mV, and the sigma of 30 samples at ss_cold went from 6.756
to 6.678 mV (10 samples 5.364 to 5.267 mV). The bench takes 3.9 minutes on one core at
ss_cold, because gmin stepping is tried first on every sample. Before the change it was
not timed at ss_cold, and it took about 2.0 minutes at ss_hot. At tt every sample
converged directly before and after, the sigma of 30 samples stayed at 6.238 mV, and the
bench took 4.1 minutes on one core against 2.4 core-minutes before.

Record corners outside sign-off
-------------------------------

Record runs outside signoff (``make op-check``, ``make events`` and the others built on
wasp/bench.py's record corners) always read the kit's nominal resistor and capacitor
parameters, so a record at a corner with passives high or low moved only the rescap
models and not the sheet resistance of res_high_po. The record corners now read the
parameters of their own passives, as signoff's runs do. Record figures in these notes made
before commit 66f9bfc at ss and ff corners carry the nominal sheet resistance.

Split of the C2 bank
--------------------

The single lead in series with the whole C2 bank left the output resistive above its zero,
inside the second amplifier's loop. Each C2 bank is now split into one unit straight on the
output (C2a) and three units behind their own lead Rb, two res_high_po strips of W 5.73 and
L 11.7 (about 360 ohm, 92% of it body). Below f0 the lead part acts as the single lead did
when Rb C2b^2 = Rz C2^2, so it keeps both the damping and the lower R at 5 MHz. The ports of
c2_bank are unchanged, and C1 keeps its 202 ohm lead.

The first cut (C2a 17 pF, C2b 51 pF, C1 24.5 pF) read Q at 5 MHz from 0.633 (ss_cold) to
0.777 (ss_hot), 0.668 at tt, and the attenuation at 20 MHz fell about 1 dB, to 22.69 dB at
ss_hot (ac bench, extracted DDOFA, commit 3b4f057 with the new banks). Q is steep in
both leads, and they shape its spread in opposite directions over the two corner axes.
Counted in 1/Q, a larger lead widens the spread between cold and hot, and a smaller one
widens the spread between the fast and slow passives. Rb at 290 and 450 ohm moved Q at tt to
0.744 and 0.588, and C1's lead at 105 and 300 ohm to 0.785 and 0.569, each with a wider
spread than 202 and 360 ohm (same bench and commit, scratch copies). Trading C1's lead
against Rb (290 and 250 ohm) gave 0.636 to 0.780 and 0.5 dB more attenuation. On the
24.7 and 76.8 pF banks with the compensation change below, the same trade raised Q at
ss_hot from 0.787 to 0.801 and left the tuning top at 5.88 MHz, so it was not taken.

The spread follows R at 5 MHz. The amplifiers' lag grows as R falls, so larger banks
lower the input noise and widen the spread of Q, and a smaller C1 narrows it by raising R.
The runs below had the DDOFA's zero resistor at about 1.4 kohm (L 3.22) and the triodes'
bypass resistors at about 1.1 kohm (L 2.27), the compensation change expected next, on the
schematic DDOFA (ac and noise benches on scratch copies, ``signoff sim --schematic``). C2/C1
is 1.11 times the landed ratio in every row, and both banks are scaled together with the
leads kept.

.. list-table::
   :header-rows: 1

   * - C1, C2 a side
     - Q at 5 MHz, tt
     - lowest (corner)
     - highest (corner)
     - Input noise at tt
   * - 22.0 pF, 68.5 pF
     - 0.682
     - 0.642 (ss_cold)
     - 0.779 (ss_hot)
     - 201.4 uVrms
   * - 23.3 pF, 72.6 pF
     - 0.678
     - 0.636 (ss_cold)
     - 0.783 (ss_hot)
     - 193.5 uVrms
   * - 24.7 pF, 76.8 pF
     - 0.673
     - 0.631 (ss_cold)
     - 0.787 (ss_hot)
     - 186.6 uVrms
   * - 27.5 pF, 85.6 pF
     - 0.664
     - 0.619 (ss_cold)
     - 0.794 (ss_hot)
     - 173.8 uVrms

Scaling the leads down with the banks, to keep their time constants, left Q at 0.809 at tt
and 1.036 at ss_hot for 27.5 and 85.6 pF. The largest banks also end the tuning range
below 6 MHz at ss_hot, since Q at the 6 MHz setting passes 1.0 first (5.94 MHz with 24.7
and 76.8 pF, tune bench, extracted). The banks are set at 23.3 pF and 72.6 pF, where the
tuning top at ss_hot is 6.01 MHz on the extracted DDOFA. C2a is one 18.2 pF unit, C2b
three.

Figures with these banks, each from one bench at one corner (``signoff sim
signoff/wasp.toml BENCH --corner CORNER``). The extracted column is the committed tree on
the drawn DDOFA. The other column is the same tree on the schematic DDOFA with the
compensation change above, which is not part of the tree.

.. list-table::
   :header-rows: 1

   * - Figure
     - Extracted DDOFA
     - Schematic DDOFA, zero 1.4 kohm, bypass 1.1 kohm
   * - Q at 5 MHz, tt
     - 0.688
     - 0.678
   * - Q at 5 MHz, ss_cold, ss_hot
     - 0.653, 0.802
     - 0.636, 0.783
   * - Q at 5 MHz, ff_cold, ff_hot
     - 0.663, 0.782
     - 0.659, 0.768
   * - Q at 5 MHz, 10 mismatch samples at tt
     - 0.621 to 0.776
     - not run
   * - Top of the tuning range, ss_hot
     - 6.01 MHz
     - 5.93 MHz (Q passes 1.0)
   * - Input noise, tt
     - 189.8 uVrms
     - 193.5 uVrms
   * - HD3, ss_cold
     - -42.5 dBc
     - not run
   * - Attenuation at 20 MHz, worst corner
     - 22.60 dB (ss_hot)
     - 22.34 dB (ff_hot)

Q at ss_hot on the extracted DDOFA (0.802) and at ss_cold with the compensation change
(0.636) stay outside 0.64 to 0.78, and no capacitor ratio puts both columns inside. With the
compensation change the tuning range ends at 5.93 MHz at ss_hot, the attenuation at 20 MHz
falls under 22.5 dB at the fast corners, and the input noise rises over 190 uVrms. Each of
those needs either smaller banks (a higher R, less lag) at the cost of the input noise, or
less lag from the amplifier. With 24.7 and 76.8 pF banks and the compensation change, HD3
at ss_cold read -43.5 dBc and the 10 mismatch samples 0.610 to 0.775 at tt.

The model of errors and noise now fits the C2 bank as a direct capacitance beside a series
RC (``fit_split_bank``), from the same ac run of c2_bank alone, over 100 kHz to 100 MHz.
The output node's admittance in the node equations is that pair, and only Rb's noise is
injected there. The model bench at tt on the committed tree (extracted DDOFA) fitted C2 at
72.60 pF, 18.15 pF of it direct and 54.44 pF behind 367.7 ohm, and C1 at 23.31 pF behind
201.7 ohm. That run fitted the direct part in log scale, and the committed fit, which lets
it reach zero, returns the same three values from the run's data. Its f0 is within 0.39%
of the transistors' from 4 to 6 MHz, Q at 5 MHz is 0.687
against 0.688, and the input noise 190.13 against 190.09 uVrms (.noise estimate). HD3 reads
-52.9 dBc in the model against -43.4 dBc on the transistors, still open as above.

The planted fault tests/faults/c2_unit_missing.patch now leaves out the unit that sits
straight on the output. Leaving out a unit behind the lead instead takes C2 from 72.6 to
54.5 pF but also cuts Rb C2b^2 to 0.44 of its value, so the lost damping cancels the lower
capacitor ratio: on a patched copy of the committed tree the ac bench read Q 0.699 at tt
and 0.640 to 0.770 over the 10 samples (extracted DDOFA), and the row still passed.
With the direct unit left out, the ac bench on a patched copy of the committed tree reads Q
0.430 at tt (extracted DDOFA), six samples read 0.442 to 0.482, and the VC search finds no
5 MHz setting in the other four, so q_5mhz_mismatch fails. The model's fit of the bank,
given the committed bank's simulated admittance less its direct part, returns 54.4 pF
behind 367.7 ohm with no direct part, so the fault moves the model's C2. The model bench
itself was not run on the patched copy.

Ringing of the cascode line
---------------------------

The bias bench failed at ss_cold and ss_hot after the compensation change, with ncas still
outside its band at 1500 ns (whole sign-off run on commit 0403bf2). The line rang at about
330 MHz with 200 mV peak to peak at both slow corners. Each output diode's cascode is a
source follower from ncas into the new 0.2 pF on dpl or dnl, so its gate shows a negative
resistance at high frequency, and ncas comes from a long diode of about 10 uA, which leaves
the line at a high impedance. 0.5 pF of MIM from ncas to vss in the bias block stops it
(bias bench, ss_cold and ss_hot, scratch copy): every line is flat to 0.1 mV over the last
200 ns, and the start-up reads 174.5 and 175.9 ns. 1 pF gave the same. A series RC of 1 pF
and about 2.7 kohm instead left the line ringing.

Compensation capacitor and the capacitor ratio
----------------------------------------------

With the compensation change above and the split C2 bank together, the converters' lag at
5 MHz rose by about 1.1 deg at ss_hot, and Q at 5 MHz read 0.855 there (23.3 and 72.6 pF
banks). Lowering C2/C1 brings ss_hot back, but Q at the 6 MHz setting still passes 1.0
below 6 MHz at ss_hot, where the lag is largest, and the low samples at tt fall toward 0.6.
The lag at f0 follows Cc, and the open-triode loop margin only weakly, so Cc was lowered
from 4 to 3.6 pF, which narrows the spread of 1/Q over the corners from about 0.33 to 0.25.
Every run below is ``signoff sim signoff/wasp.toml BENCH --corner CORNER`` on a scratch
copy of commit 046d870 with the VC search's bracket on the working branch (extracted
DDOFA). Banks are C1 and C2 a side, with the 202 ohm lead on C1 and one unit of C2 on the
output and three behind about 360 ohm, unless the row says otherwise. The samples are the
10 mismatch samples at tt, and the attenuation is the lowest over the corners run.

.. list-table::
   :header-rows: 1

   * - Cc, C1 and C2 a side
     - Q, tt
     - Q, lowest corner
     - Q, highest corner
     - Q, samples
     - Tuning top, ss_hot
     - Attenuation at 20 MHz
   * - 4 pF, 23.3 and 72.6 pF
     - 0.703
     - 0.667 (ff_cold)
     - 0.855 (ss_hot)
     - 0.639 to 0.777
     -
     - 22.23 dB (ff_hot)
   * - 4 pF, 24.5 and 69.1 pF
     - 0.683
     - 0.649 (ff_cold)
     - 0.831 (ss_hot)
     - 0.622 to 0.756
     -
     - 22.40 dB (ff_hot)
   * - 4 pF, 25.4 and 66.6 pF
     - 0.668
     - 0.634 (ff_cold, of ff_cold and ss_hot)
     - 0.811 (ss_hot)
     - 0.608 to 0.739
     - 5.67 MHz
     - 22.59 dB (ff_cold, of tt, ff_cold and ss_hot)
   * - 3.6 pF, 25.4 and 66.6 pF
     -
     - 0.613 (ff_cold, of ff_cold and ss_hot)
     - 0.727 (ss_hot)
     -
     - 6.20 MHz
     - 22.49 dB (ff_cold, of ff_cold and ss_hot)
   * - 3.3 pF, 25.4 and 66.6 pF
     -
     - 0.599 (ff_cold, of ff_cold and ss_hot)
     - 0.670 (ss_hot)
     -
     - 6.70 MHz
     - 22.43 dB (ff_cold, of ff_cold and ss_hot)
   * - 3.6 pF, 22.6 and 74.8 pF
     - 0.671
     - 0.640 (ss_cold)
     - 0.779 (ss_hot)
     - 0.616 to 0.762
     - 6.02 MHz
     - 21.83 dB (ff_hot)
   * - 3.6 pF, 23.05 and 76.3 pF
     - 0.669
     - 0.639 (ss_cold)
     - 0.781 (ss_hot)
     - 0.614 to 0.763
     - 5.96 MHz
     - 21.82 dB (ff_hot)
   * - 3.6 pF, 22.6 and 74.8 pF, two units of C2 on the output and two behind 808 ohm
     - 0.746
     - 0.696 (ff_cold, of ff_cold, ff_hot and ss_hot)
     - 0.910 (ss_hot)
     - 0.691 to 0.836
     - 5.29 MHz
     - 22.13 dB (ff_cold)
   * - 3.6 pF, 24.7 and 68.5 pF, C1's lead 150 ohm
     -
     - 0.656 (ff_cold, of ff_cold, ff_hot and ss_hot)
     - 0.824 (ss_hot)
     -
     - 5.77 MHz
     - 22.10 dB (ff_hot)
   * - 3.6 pF, 24.0 and 70.5 pF, C1's lead 170 ohm
     -
     - 0.654 (ff_cold, of ff_cold, ff_hot and ss_hot)
     - 0.804 (ss_hot)
     -
     - 5.86 MHz
     - 22.01 dB (ff_hot)
   * - 3.6 pF, 23.65 and 71.5 pF
     -
     - 0.639 (ff_cold, of ff_cold, ff_hot and ss_hot)
     - 0.760 (ss_hot)
     -
     - 5.99 MHz
     - 21.98 dB (ff_hot)
   * - 3.7 pF, 24.0 and 70.5 pF
     -
     - 0.639 (ff_cold, of ff_cold, ff_hot and ss_hot)
     - 0.775 (ss_hot)
     -
     - 5.91 MHz
     - 22.10 dB (ff_hot)
   * - 3.6 pF, 24.0 and 70.5 pF (built)
     - 0.650
     - 0.634 (ff_cold, of ff_cold, ff_hot and ss_hot)
     - 0.753 (ss_hot)
     - 0.597 to 0.737
     - 6.12 MHz
     - 22.03 dB (ff_hot)

The loop bench read pm_block 59.4, 65.7 and 74.1 deg at ff_hot, ff_cold and ss_cold with Cc
at 3.6 pF, and the cell shrank to 30,037 um2 (``signoff run signoff/ddofa.toml`` on commit
0403bf2) (61.4, 67.1 and 74.9 at 4 pF), and 57.7, 64.4 and 73.4 deg at 3.3 pF, with the
converter's excess phase at 5 MHz at ff_hot falling from 8.2 to 7.3 and 6.6 deg (banks of
25.4 and 66.6 pF).

Three rows bound the choice, and they pull apart. The tuning top at ss_hot needs Q at 5 MHz
there under about 0.77 with Cc at 3.6 pF (less with more Cc, since Q then rises faster with
f0); the tuning bench reads the top on its 20 mV grid of VC, so the figure moves in steps
of about 0.1 MHz. The lowest of the 10 samples at tt sits about 0.053 under Q at tt, so Q
at tt must stay at 0.653 or more. The attenuation at 20 MHz at ff_hot falls as Q rises and as
the lag falls, and at Cc 3.6 pF it reaches 22 dB only with C2/C1 at 2.94 or less, where Q
at tt is 0.650. No ratio and Cc in the runs above meet all three, and the design
keeps the tuning top and the stopband and leaves one sample at 0.597 under the 0.6 of
q_5mhz_mismatch. Lower leads on C1 raise Q at ss_hot faster than at tt, a second direct unit
of C2 takes too much damping away, and larger banks lower the noise but widen the spread.
The samples' spread comes from the servo's own mismatch, which moves the lag of both
amplifiers together, and the corners' spread from the lag's growth with (R_poly C_mim)^2;
a servo against a replica triode, which the plan names as its later step, would remove the
second.

Planted faults on the banks
---------------------------

In ``.ci/run`` on commit 62b75db the fault that leaves out the C2 unit on the output was not
caught. Its patched filter reads Q 0.45 and 0.51 at the two corners where the ac bench finds
a 5 MHz setting, but at the other three the VC search ends its six steps without one, so
q_5mhz gets no value there instead of a failing one, and signoff counts no item that went
from pass to fail. The fault stays and is listed on the pending list. A second fault leaves
out one of the four units of the C1 bank. On a patched copy of that commit the ac bench read
the attenuation at 20 MHz as 21.56 dB at ff_hot, 21.77 dB at tt and 21.85 dB at ff_cold,
against the 22 dB of the stopband row, while Q stayed inside its window (0.678 to 0.802), so
it is aimed at the stopband row. It moves the model's C1. In ``.ci/run`` on commit bcaa994
it was caught, and the C2 unit fault again was not.

The C2 fault is now a layout patch that draws C2's direct units as dummies. On a copy
with the banks, pairs and bias drawn (commit 80f81bb plus the patch, ac bench) the VC
search again found no 5 MHz setting at tt and ss_hot. Its steps at tt read 5.426, 5.132,
4.828, 5.088, 5.068 and 5.043 MHz between 1.2181 and 1.2305 V, and the fitted f0 jumps from
4.828 to 5.043 MHz within 0.49 mV of VC. With Q near 0.41 the filter is far from a
second-order response, and the jump is most likely the fit's window (DC to twice the phase
estimate) gaining or losing a grid point as the estimate moves. No setting then lies within the search's 0.2%. The search
now takes the nearer of the two settings that close such a jump, when they lie within
1 mV of each other and the nearer within 2% of the target, and says so on stderr, and it
has ten steps instead of six. On the same copy the ac bench then reads Q 0.412 at tt
(5.043 MHz), 0.400 at ss_hot (5.048 MHz, the jump closed within 0.18 mV), 0.382 at
ss_cold, 0.456 at ff_cold and 0.513 at ff_hot, so q_5mhz catches the fault at every
corner. The filter's own searches end within the 0.2% in three or four steps and never
reach the rule.

Third harmonic through the common mode
--------------------------------------

The model read HD3 7.8 dB better than the transistors at tt (-50.7 against -42.9 dBc at
400 mVppd, 1 MHz, VC for 5 MHz; model bench on commit bcaa994, extracted DDOFA). The
model bench's own transient deck at tt was rerun on a scratch copy (commit f4177f8) with
the X nodes, node a and the output saved, and the phasors of each at 1, 2 and 3 MHz were
taken over the last four periods. The output carries 1.444 mV at 3 MHz against 200.9 mV
(-42.9 dBc). x1 is clean (-71.3 dBc), while node a and x2 carry it at -45.9 dBc, so it
rises in the first integrator's Rf and is copied into C1 by the Z pair, as before.

At 2 MHz the common modes of x1, x2 and the output are 1.45, 1.29 and 0.76 mV, and x1
and x2 sit about 2.0 mV from the output's common mode: the X hold refers each X node to
the far end of its triodes, but it has little gain left at 2 MHz. A triode's conductance
moves with its channel's level as g' m, in opposite signs on the p and n sides, and the
voltage across it does too, so the pair's second harmonic g' M D / 2 is a common-mode
current out of x into the output. It leaves A2 across the pair, and g' M A2 / 2 comes back
as a differential current at 3 MHz. This product of the signal's own level with the held
common mode across the pair was the term left out before. The earlier check mixed only
the common mode of the pair's mean level (M2 D), which is about a tenth of it.

With the measured phasors put into the model's equations, its own law gives 0.294 mV a side
at 3 MHz and the new term takes it to 0.743 mV (-42.6 dBc) against the transistors'
0.722 mV. The X node's common-mode admittance then needs no filter run. The model bench's
amplifier block now also drives a common-mode current into X with the far ends held, which
gives the hold's admittance, 3.02 - j 1.53 mS at 1 MHz and 1.89 - j 1.74 mS at 2 MHz (tt,
commit 78bab61). The model divides the pair's current at twice the tone by that admittance,
the triode's conductance, its bypass and the node's capacitance, 2.55 - j 1.72 mS at 2 MHz,
against 2.43 - j 1.46 mS read from the transistors' transient. The output's common mode is taken as held, which
puts half of A2 on the pair's mean.

The model bench at tt on commit 78bab61 (extracted DDOFA) now reads -42.60 dBc against the
transistors' -42.86 dBc, 0.27 dB apart, with model_f0, model_q and model_noise unchanged
(0.43%, 0.17% and 0.02%). ``make model-corners`` records the model's HD3 against amplitude
and tone at the 4, 5 and 6 MHz settings at the five corners, beside the hd3 bench's figure
at each.

Layout of the bias block
------------------------

The bias block is drawn by layout/bias.tcl on the same row engine as the DDOFA. The engine
now lives in layout/lib/rows.tcl, and each leaf script gives its device, resistor and
capacitor tables, its rows and its plan before sourcing it. The DDOFA's GDS from the shared
engine equals the one from before byte for byte apart from its dates, and ``signoff run
signoff/ddofa.toml`` still ends SIGNOFF PASS with its planted fault caught (commit 8d0f78e).
The fault's patch now applies to the shared engine.

The devices stand in seven rows of one orientation. The pmos mirror on pref comes first,
then the mirror on pgm with the replica's tail and its switch, the pbias and pcas diodes with
the pull-ups, the replica row, the servo's nmos mirror with xsvdrv and rdiode, the nmos
mirror on nref with the ib switch and the pull-downs, and the nbias, ncas and vref diodes
with the vcm divider. Each mirror's diode stands among its outputs. The replica row is one
common-centroid line, a dummy, xrpa, xrpb, a dummy resistor, xrref, a dummy resistor, xrpb,
xrpa and a dummy. Each device of the pair is two pieces of two 15 um fingers, one on either
side of xrref, so the pair and the reference resistor share one centroid. The pfet dummies
have every terminal on vdd and the resistor dummies both ends on vss, and LVS drops both as
shorted. The three capacitors stand below the rows, the servo's xscap under the servo rows,
and xvcap and xcdec under the row of the vcm divider and the ncas diode.

.. list-table::
   :header-rows: 1

   * - Check (``signoff run signoff/bias.toml``, commit 8d0f78e)
     - Result
   * - DRC, the kit's KLayout deck and Magic's full rules
     - 0 errors
   * - LVS, Magic extraction and netgen
     - match
   * - Cell size
     - 88.8 by 161.6 um, 14,348 um2
   * - Extracted wiring capacitance
     - 1,035 fF

The first draw failed DRC and LVS at the two lvt switches of minimum length, xibsw and
xnbsw. For two fingers at L 0.15 the generator puts the gate contacts of the fingers at
opposite ends, and the script's gate strip then joined the middle drain to the gate.
KLayout found 6 m1.2 errors and Magic 46 met1.2, and LVS found ib and nbsw joined to en.
Each switch is now drawn as two pieces of one finger.

The bias bench of signoff/bias.toml simulates the extracted bias block with both
amplifiers and the triodes from their schematics. Its start-up figures, against the same
bench with the bias block from its schematic (``signoff sim signoff/bias.toml bias
--schematic``), on commit 8d0f78e:

.. list-table::
   :header-rows: 1

   * - Corner
     - Drawn bias (ns)
     - Schematic bias (ns)
     - gm x Rref, drawn
   * - tt
     - 163.8
     - 156.9
     - 1.025
   * - ss_cold
     - 184.0
     - 166.6
     - 1.028
   * - ss_hot
     - 184.0
     - 169.7
     - 1.023
   * - ff_cold
     - 157.7
     -
     - 1.028
   * - ff_hot
     - 164.8
     -
     - 1.027

The drawn block starts 7 to 17 ns later. The wiring capacitance is the cause. With the
extraction's capacitors inside the block removed from a scratch copy of the ss_hot deck,
nref reached 90% of its value 9.1 ns after en, against 13.4 ns with them and 9.2 ns on the
schematic, and pgm 119.5 ns, against 130.3 and 118.1 ns. nref is charged by ib alone while
its mirror's gates are still off, so its 32 fF of wiring is a large part of its load. ctl
carries 186 fF beside the servo's 2.6 pF, and Iref charges it until xsvdrv turns on. Most
of that, 140 fF to vss, comes with the capacitor itself, near 0.1 fF per um2 of plate as on
the DDOFA's gc. The row keeps 16 ns of its 200 ns on the block alone.

In the filter's configuration, with the extracted DDOFA in both amplifiers and the bias
block drawn (``signoff sim signoff/wasp.toml bias``, commit 8d0f78e), every line settles in
173.6 ns at tt, 191.1 ns at ss_cold, 189.9 ns at ss_hot, 161.0 ns at ff_cold and 169.0 ns
at ff_hot, so the project's bias_start row keeps 8.9 ns at ss_cold. The servo's gm x Rref
stays at 1.023 to 1.028 as on the schematic. The ac bench at tt on the same tree reads f0
5.009 MHz and Q 0.650 at VC 1.266 V, the attenuation at 20 MHz 22.25 dB and the DC gain
0.126 dB, where the whole run on commit bcaa994 with the schematic bias block read Q 0.650.
Its mismatch samples differ from the schematic's, since the extraction draws each finger
apart. The first three of its ten samples read Q 0.595, 0.646 and 0.585, so q_5mhz_mismatch
stays open with the drawn block. The run was stopped there.

The bias bench and the stab bench named devices inside the schematic, which the extraction
splits into fingers with numbered names. The bias bench now finds the replica pair and the
source of the reference current by their drain, gate and source nets, either way round, and
sums each figure over the fingers. The stab bench opens the servo at every gate on ctl at
once, xsvdrv's in the schematic and each of its 16 fingers in the extraction. The stab
bench itself was not run on the drawn block, so the servo's margin there is still to be read.

Layout of the triode pair
-------------------------

Each integrator's resistor is now one leaf cell, triode_pair (circuits/triode_pair.sp), with
both triodes, one gate, one p-well, and each side's bypass (1 pF cap_mim_m3_1 behind 1.35 kohm
of res_high_po) inside it. wasp_core instances it twice, as xrf from x1p and x1n to the
outputs and as xra from x2p and x2n, and has lost its separate bypass lines. A short Magic
script (layout/triode_pair.tcl) draws it from the kit's generators, and ``make layout``
writes build/layout/triode_pair.gds.

Both triodes keep W 14, L 1 in two fingers of 7 um, but each finger is drawn alone, in the
order p n n p in one row, so both halves have their centroid on the row's centre and each
has one finger of either orientation. The middle fingers could share a diffusion only if
the outer ones did not, so every end of both halves now has two outer diffusions (4.06 um2
on each end, where the a end had 2.03 um2), and the schematic gives these areas. Each finger has its own p-tap ring on the p-well, and one deep n-well lies under
the four with an n-tap ring on vdd, whose n-well runs 0.4 um outside the deep n-well and
1.03 um inside it. The p-well, gate and end straps run on m2 above and below the row. Each
side's resistor stands outside the ring beside the row with its b strap landing on its top
end, and the two capacitors lie below, each bottom plate joined on m3 to its resistor's
other end and each top plate reached from its a strap by an m3 track and an m4 stub. The
resistors' p-tap rings share one bar on vss.

.. list-table::
   :header-rows: 1

   * - Check (``signoff run signoff/triode_pair.toml`` on commit ad74018)
     - Result
   * - DRC, the kit's KLayout deck and Magic's full rules
     - 0 errors
   * - LVS, Magic extraction and netgen
     - match, four fingers merged into two triodes, two capacitors, two resistors
   * - Cell size
     - 50.6 by 45.4 um, 2,298 um2
   * - Extracted wiring capacitance
     - 220 fF, of which 74 fF are the wells' and 89 fF lie across the two capacitors

The first drawing failed DRC on m3 (the via2 routine painted no m3 around the cut, and the
0.23 um m3 wires were under the 0.3 um width) and on the capacitors' spacing to unrelated
m3 (capm.11 and capm.2b_a), since the via3 pads of the a tracks stood 1.15 um above the
bottom plates. The m3 wires are now 0.42 um wide with a pad at every via2, and the via3
pads stand 1.45 um clear. LVS then found no metal under the vdd label, because the kit's
ring routine, called outside a device generator, draws the n-tap ring's li but no
mcon or m1. The script paints the ring's m1 and mcon itself.

Magic extracts no diode for either well junction. The p-well to deep n-well junction comes
out as a fixed 30.5 fF from pwell to vdd (the tech file's 0.12 fF/um2 over the deep
n-well's 294 um2) and the deep n-well to substrate as 43.3 fF from vdd to vss. These
capacitances stand in for the junctions, as the estimated cpw and cdnw did before, since
the kit's pw2dn card still carries its false current in ngspice (section on the well
diodes of the kit). Both sit between nodes that the filter holds (vcm, vdd and vss), so
they only load the vcm line, now by 61 fF for the two pairs against 104 fF estimated for
the four triodes. Magic also extracts 44.6 fF from each top plate to its bottom plate beside
the capacitor itself, the m4 over m3 of the plate counted as wiring, so the extracted
bypass is 4.5% larger than drawn. The DDOFA's extraction shows the same on its
compensation capacitor (176 fF from gc to vss beside four units of 449 um2).

.. list-table::
   :header-rows: 1

   * - Q at 5 MHz, ac bench
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Both pairs drawn, DDOFA, bias, switches and banks schematic (``signoff run
       signoff/triode_pair.toml`` on commit ad74018)
     - 0.625
     - 0.579
     - 0.694
     - 0.624
     - 0.712

With every block a schematic the ac bench's search reads Q 0.584 at ss_cold on commit
f4177f8 and 0.584 with the pair's schematic (record runs at ss_cold), and with the drawn
DDOFA beside the drawn pairs it reads 0.614 (``signoff sim`` at ss_cold, against 0.619 on
commit bcaa994 with the triodes' schematic). The pair's own row misses 0.6 at ss_cold for
the schematic DDOFA's sake, and drawing the pair lowers Q there by 0.005. The row stands on
the pending list.

The loop and model benches now instance the pair. The loop bench takes its schematic, since
its configuration lists the DDOFA alone, with the bypass inside it in place of the lines it
read from wasp_core, and calibrates the gate on one half with the other half's ends on one
source. The model bench reads the triode from one half of a pair and the bypass as the
current through a half of a second pair whose gate is on vss, so that the ends' loads stay
out of the series RC.

.. list-table::
   :header-rows: 1

   * - Figure at tt (``signoff sim``, extracted DDOFA)
     - Commit f4177f8, triodes' schematic
     - Both pairs drawn, commit ad74018
   * - Loop margin of the DDOFA alone, loop bench (pair's schematic)
     - 72.12 deg
     - 72.05 deg
   * - Model's largest f0 error, model bench
     - 0.47%
     - 0.51%
   * - Model's Q error, model bench
     - 0.17%
     - 0.23%
   * - Model's HD3 against the transistors', model bench
     - 7.83 dB
     - 7.58 dB
   * - Q at 5 MHz, ac bench on signoff/wasp.toml
     - 0.650 (commit bcaa994)
     - 0.644
   * - Lowest of the 10 mismatch samples of Q, ac bench
     - 0.597 (commit bcaa994)
     - 0.609

The drawn pair lowers Q at 5 MHz by 0.006 at tt. The extracted pair has four fingers where
the schematic had two triodes, which changes the devices that the mismatch samples draw
for, so the higher lowest sample need not mean a better match, and one of these samples
reads 21.96 dB of attenuation at 20 MHz.

The attenuation at 20 MHz at ff_hot falls under its 22 dB with the pairs drawn, from 22.03
to 21.95 dB (``signoff sim signoff/wasp.toml ac --corner ff_hot --samples 0``, extracted
DDOFA, Q 0.733 against 0.727). With the two 44.6 fF across the bypass capacitors taken out
of the extracted netlist it reads 21.98 dB. With every block a schematic (record runs of the
ac bench's search at ff_hot) the pair's schematic reads 22.16 dB against 22.19 dB on commit
f4177f8, which is the cost of the doubled end diffusions. The row stands on the pending
list, not mended in this round.

Stopband and samples with the leaves drawn
------------------------------------------

Drawing the triode pairs took the attenuation at 20 MHz at ff_hot from 22.03 to 21.95 dB
(commit ad74018, see the pair's section). Part of it was the 44.6 fF that Magic extracts
from each bypass capacitor's top plate to its bottom plate, m4 over m3 where the MIM layer
lies between them and a full top-plate contact covers the unit. The banks' 10% contact
strip (ccov 10), used on the bypass capacitors too, leaves 7.6 fF (``signoff extract
signoff/triode_pair.toml``), and with the banks drawn the ac bench at ff_hot read 21.99 dB
with Q 0.734 (commit 80f81bb, everything drawn but the switches).

The bypass capacitor sets how much of the input reaches the output around each triode at
20 MHz, where 1 pF is about 8 kohm against Rf's 1.5 kohm. At 0.9 pF (scratch copy of commit
80f81bb) the runs read:

.. list-table::
   :header-rows: 1

   * - Figure (bench, corner)
     - Bypass 1 pF
     - Bypass 0.9 pF
   * - Attenuation at 20 MHz (ac, ff_hot)
     - 21.99 dB
     - 22.07 dB
   * - Q at 5 MHz (ac, tt)
     - 0.644 (commit 9d4c97d, banks from their schematic)
     - 0.660
   * - Lowest of 10 samples (ac, tt)
     - 0.581 (commit 9d4c97d, banks from their schematic)
     - 0.602
   * - Tuning top (tune, ss_hot)
     - 6.17 MHz
     - 6.15 MHz
   * - First and second loops, open triode (stab, ff_hot)
     - 58.6 and 60.4 deg
     - 56.8 and 58.4 deg
   * - Common-mode loops (stab, ff_hot)
     - 59.8 and 59.1 deg
     - 57.8 and 57.1 deg
   * - First and second loops (stab, ss_cold)
     - 72.8 and 63.6 deg
     - 69.9 and 61.6 deg

The smaller bypass also raises Q a little, which lifts the lowest sample over 0.6, and costs
about 2 deg of every margin at ff_hot, where the first loop keeps 1.8 deg over its 55. It is
built. The samples' spread itself is the servo's, as the next section says.

Mismatch of the constant-gm servo
---------------------------------

On commit 42d6819 the lowest of the 10 mismatch samples of Q at 5 MHz fell under 0.6 with
the bias block and the triode pairs drawn (ac bench at tt, extracted, 0.581 to 0.689 against
0.6435 nominal). A scratch copy of signoff/wasp.toml with a sampled row on the bias bench's
gm_rref_replica (10 samples at tt, sigma) read gm x Rref 0.982 to 1.132, sigma 0.0581, on
the same tree, and sample by sample Q fell by about 0.71 for each unit of gm x Rref. The
spread of the samples is the servo's.

The shares were taken on a scratch deck that holds the bias block alone from its schematic
at its operating point, with the kit's mismatch and seeds 1 to 200 at tt, and prints gm x
Rref as the bias bench does, with the ratios xisrc to xrsrc and xrmo to xrmd. On the old
sizes it read gm x Rref with a sigma of 6.5%. The mirror's ratio varied by 2.15%, which
reaches gm multiplied by i1 / iref (about 2.3), so about 4.9%. The two 20 uA sources gave
1.2%, and the replica pair the remaining 4% or so. A replica of sixteen times the area alone
left 5.1%, and a mirror of sixteen times the area alone 4.5%, which agrees.

Three figures bound each try. The servo's margin was read by double injection at xsvdrv's
gate in the bias bench's circuit (schematic bias block, extracted DDOFA and triode pairs),
which gave 65.9 deg at tt on the old sizes where the stab bench reads 67.3 deg on the
drawn block. The start was read by ``signoff sim signoff/bias.toml bias --schematic`` at
ss_cold, 166.8 ns on the old sizes. Sizes are W / L in um, and the sources are xisrc and
xrsrc.

.. list-table::
   :header-rows: 1

   * - Try (mirror xrmd and xrmo, xsvdrv, replica, sources, xscap)
     - Sigma of gm x Rref, 200 seeds
     - Margin at tt (deg)
     - Start at ss_cold (ns)
   * - Old sizes: 32/1, 64/1, 60/0.75, 8/2, 36 x 36
     - 6.5%
     - 65.9
     - 166.8
   * - Mirror 96/6 with xsvdrv 192/6, replica 180/2.25, sources 16/4
     - 1.9%
     - 48.3
     -
   * - Mirror 96/6, 48/6 or 32/4 with xsvdrv twice as wide at its length, replica 180/2.25,
       sources 16/4
     -
     - -114, -6 and 47.5
     -
   * - Mirror 16/4 with xsvdrv 32/4, replica 180/2.25, sources 16/4
     - 2.3%
     - 78.6
     -
   * - Mirror 24/6 with xsvdrv 48/6, replica 240/3, sources 16/4
     - 1.7%
     - 74.7
     -
   * - Mirror 32/4, xsvdrv 34/2, replica 240/3, sources 16/4, Rref L 6.35
     - 1.9% (300 seeds)
     - 71.3 (xsvdrv 28/2, Rref L 6.25)
     - 266.6
   * - The same with the old sources, or with the old replica and Rref
     -
     -
     - 247.4, 220.6
   * - The same with xscap 26 x 26 or 20 x 20
     -
     - 48.9, 28.7
     - 188.6, 218.8
   * - Mirror 32/4, xsvdrv 34/2, other devices old
     - 4.5%
     - 54.9
     - 205.2
   * - Mirror 16/2, xsvdrv 17/1, other devices old
     - 5.1%
     - 73.2
     - 192.4
   * - Mirror 16/2, xsvdrv 17/1, replica 120/1.5, xscap 28 x 28 (32 x 32)
     - 3.7%
     - 62.2 (68.1)
     - 146.7 (174.3)
   * - Mirror 24/3, xsvdrv 17/1, replica 180/2.25, xscap 28 x 28
     - 2.7%
     - 57.2
     - 163.7
   * - Mirror 24/3, xsvdrv 18/1, replica 180/2.25, xscap 30 x 30
     - 2.6% (300 seeds, xsvdrv 20/1)
     - 58.8, and 51.0 at ff_cold
     - 172.5, and 183.5 at ss_hot
   * - Mirror 16/2, xsvdrv 17/1, replica 180/2.25, sources 16/4, xscap 26 x 26
     - 3.3% (300 seeds)
     - 67.3, and 58.3 at ff_cold
     - 159.4
   * - Sources at 40 uA (16/2 and the old mirror)
     - 3.5%
     - 48.4
     -
   * - Sources at 40 uA (32/4), mirror 16/2, xsvdrv 12/1, replica 180/2.25, Rref L 6.7,
       xscap 40 x 40
     - 1.8% (xsvdrv 18/1, Rref L 6.6, xscap 36 x 36)
     - 60.7, and 53.4 at ff_cold
     - 296.2

The scratch deck reaches the other corners by swapping the kit's corner files alone. For
the sizes taken it read 66.8 deg at ss_cold where the stab bench reads 59.5 deg, so its
corner figures rank the tries but do not stand for the bench.

The mirrors at W / L 4 put rd near 0.75 V at tt, and in the scratch deck the replica's tail
at ff_hot rose by 8% as its low-gate device neared the edge of saturation. A longer mirror
lowers its pole on rd, and the servo then loses its margin. Above about
this pole the current of the low-gate device no longer reaches ctl through the mirror while
the other device's still does, so the loop's sign turns. Every try that brought the sigma
near 2% either left the margin under 55 deg at some corner or the start over 200 ns, and a
smaller xscap, which quickens the start, costs the same margin. Raising both references to
40 uA halves the replica's share and takes the mirror's from 2.3 to 1.4 times its error, but
it doubles the loop gain, so xscap must grow with it, and at ss_cold ncas and pcas were
still moving by 0.5% at 1.5 us. That was not followed further.

The block now takes the try with the mirror at 16/2, the replica at 180/2.25 and the sources
at 16/4, with xsvdrv at W 18, where ctl sits within 10 mV of rd at tt.
The replica keeps the quad's W / L at three times its length, so its tail stays within 0.5%
of the old one at tt, but the replica is no longer the quad's own device. gm x Rref of the
replica reads 1.009 where it read 1.025, since the longer pair's current difference follows
the 50 mV across Rref a little differently. The drawn replica row keeps its order, with six
15 um fingers in each piece and dummies of L 2.25, and the cell is 92.7 by 153.1 um
(14,199 um2), against 88.8 by 161.6 um.

.. list-table::
   :header-rows: 1

   * - Figure, extracted bias block, DDOFA and triode pairs
     - Commit 42d6819
     - Commit 6dada61
   * - gm x Rref over 10 samples at tt, sampled row on a scratch copy of signoff/wasp.toml
     - 0.982 to 1.132, sigma 0.0581
     - 0.949 to 1.057, sigma 0.0324
   * - gm x Rref at tt, nominal (same run)
     - 1.025
     - 1.009
   * - Q at 5 MHz over 10 samples at tt, ``signoff sim signoff/wasp.toml ac --corner tt``
     - 0.581 to 0.689
     - 0.601 to 0.705, sigma 0.027
   * - Q at 5 MHz at tt, nominal (same run)
     - 0.6435
     - 0.6434
   * - Every line within 1%, ``signoff sim signoff/wasp.toml bias`` at ss_cold and ss_hot
     - 191.4 and 190.1 ns
     - 181.6 and 194.8 ns
   * - pm_servo, ``signoff sim signoff/wasp.toml stab`` at tt and ss_cold
     - 67.3 deg at tt
     - 64.4 and 59.5 deg
   * - pm_servo, the same bench at ff_cold, ff_hot and ss_hot
     -
     - 62.4, 83.0 and 65.3 deg

On commit 42d6819 the stab bench at ss_cold did not finish. One operating point ran for nine
minutes, where the whole bench takes about three on commit 6dada61, and the run was stopped,
so the old margin at ss_cold is not known from this round. The stretch row q_4mhz reads
0.5816 at ss_cold on commit 6dada61 (stab bench), under 0.6, and 0.6273 at tt against 0.6274
on commit 42d6819.

``signoff run signoff/bias.toml`` on commit 6dada61 passes DRC and LVS (45 devices) and
reads the start at 163.0 to 187.1 ns (ss_hot) on the block alone, with 1,189 fF of wiring
against 1,035 fF. The replica's tail follows the corners a little differently from the old
replica's (49.1 uA at ss_cold against 50.6, 65.0 uA at ss_hot against 66.3, 76.6 and
104.5 uA at ff_cold and ff_hot against 75.1 and 102.6, same run against the one on commit
8d0f78e).

The sigma is 3.2% and not the 2% aimed at, and the lowest sample of Q keeps only 0.001
over 0.6. The sample with the highest gm x Rref (1.057, sample 6) is the one with the lowest
Q. The mirror still gives most of what is left, about 2.8% of gm at 1.2% in its ratio.
The start at ss_hot now keeps 5.2 ns of its 200 ns, so a further step must first win back
start time, for instance by charging ctl faster before xsvdrv turns on, before it can take a
larger capacitor and with it a longer mirror, or the 40 uA references.

With the banks drawn and the 0.9 pF bypass, the merged servo (commit 73ee38e) gave Q's
samples 0.618 to 0.713 at tt and 22.06 dB at 20 MHz at ff_hot, but the tuning top at ss_hot
fell from 6.15 to 5.96 MHz (tune bench), under its 6 MHz. There the replica's tail now
reads 64.96 uA against 66.21 uA with the old replica (bias bench, ss_hot), so the quad has
a little less gm and its lag lets Q pass 1.0 sooner. Rref was shortened to bring the
current back (scratch copies, one bench at one corner each):

.. list-table::
   :header-rows: 1

   * - Figure (bench, corner)
     - Rref L 6.25
     - L 6.2 (built)
     - L 6.15
   * - Tuning top (tune, ss_hot)
     - 5.96 MHz
     - 6.13 MHz
     - 6.17 MHz
   * - Q's 10 samples (ac, tt)
     - 0.618 to 0.713
     - 0.637 to 0.697
     - 0.622 to 0.691
   * - Second loop, open triode (stab, ss_cold)
     - 60.1 deg
     - 58.2 deg
     - 56.3 deg
   * - First loop, open triode (stab, ss_cold)
     - 68.9 deg
     - 67.6 deg
     - 65.8 deg
   * - Input noise (noise, tt)
     -
     - 196.9 uVrms
     - 198.0 uVrms
   * - Replica's tail (bias, ss_hot)
     - 64.96 uA
     - 65.53 uA
     - 66.11 uA

At L 6.2 the ac bench reads 22.06 dB at ff_hot (Q 0.734), the stab bench at ff_hot 57.1 and
58.6 deg for the two loops and 57.8 and 57.1 deg for the common-mode loops, the bias bench
194.8 ns at ss_hot and the hd3 bench -42.4 dBc at ss_cold. The open-triode loops at ss_cold
lose about 2 deg for each 1% more tail current, so L 6.2 splits the margins between the tuning
top and those loops.

Operating points that fall back on a transient
----------------------------------------------

The first ``.ci/run`` with every leaf drawn (commit 5f8a8de) missed model_f0 at ss_cold with
no value: the model bench's amplifier block read a Gm of 2.1 mS at -180 deg where it reads
about 240 mS, and the fit failed. Source stepping had failed on the block's third operating
point (the ac run after the common-mode injection), and ngspice fell back on a transient
operating point, which left the block in another state. The block's analyses now start on
a nodeset from its own first operating point, as the VC search's do, and the model bench at
ss_cold reads f0 within 3.18% (commit 3a1d728, the amplifier's log free of fallbacks).

The same run's logs show the fallback in a few other first operating points: the VC
search's at ss_cold in the ac, hd3, noise and stab benches, the tune bench's at ss_cold, the
stab bench's at ff_hot and the noise bench's own run at ss_cold. Their figures are in line
with the neighbouring corners and with earlier runs, so the transient point there is most
likely the filter's own. No check compares each such point with one found by stepping.

Layout of the capacitor banks
-----------------------------

Both integrators' banks, C1 and C2 of both sides with their leads, are one leaf cell,
banks (ports c1p c1n c2p c2n vss), drawn by layout/banks.tcl from the kit's generators.
wasp_core instances it once, in place of the four bank instances it had.

Every capacitor is a cap_mim_m3_1 unit of one size, so the unit counts carry the ratios.
Each side has 15 units in C1, 11 straight on the output and 33 behind Rb, which gives C2/C1
= 44/15 = 2.933 and a direct part of exactly a quarter, against 2.9375 and a quarter in the
schematic banks before. Counts of 16 and 47 give the ratio exactly, but 12 of 47 on the
output is 2% more direct part than the split asks, and the smallest counts that hold both
within 0.5% are 15, 11 and 33.

The 118 units stand in an 11 by 11 array inside a ring of dummies, 13 by 13 units in all.
The n side's units are the p side's turned by 180 degrees about the centre, and the
centre and one pair of places on the array's edge are dummies. The assignment was searched
by annealing with a fixed seed, outside the repository, for the centroid of each of the six
groups exactly on the centre unit, equal second moments and few neighbours of the same
group. The exact centroids cancel a linear gradient of the capacitance per area in C1, C2
and the split of C2 on either side, and, because every group's centroid is the same point,
between the sides as well. A group of odd count can do this on an odd grid without a unit
on the centre, as long as its positions sum to zero. What is left is the random mismatch
of the units (0.02% sigma for one unit in the kit's model) and the quadratic part of any
gradient. The mean squared distance from the centre, in unit pitches, is 10.13 by 10.53 for
C1, 9.82 by 10.18 for the direct part and 9.70 by 10.12 for the part behind Rb, so a bowl
of 1% at the array's corners moves C2/C1 by about 0.02%.

All bottom plates lie on one m3 sheet on vss. Over each row runs one m5 track for each net
that the row holds, at a fixed offset from the row's centre (the n side's offsets mirror
the p side's), with a via4 onto each unit's top plate contact. The tracks end on m4 trunks
beside the array, the p nets on the left and the n nets on the right. Each lead is the
schematic's two res_high_po strips, drawn upright beside its trunks with its guard ring on
vss, joined on m2 straps to the trunks. A dummy's top plate is joined to the bottom plate's
m4 strip beside it, and LVS drops it as shorted.

The first cut used the generator's full top plate contact, m4 over the whole unit, on units
of w = l = 28.14 um (1.60 pF). Magic does not take the capm between that m4 and the bottom
plate as a shield, so the extraction counted about 65 fF from every unit's m4 to vss
through the plate, and each m5 track coupled to the full m4 plate of every foreign unit
it crossed. Counted in differential mode (a coupling to the other side twice), C1 gained
1.97 pF (8.2%), the direct part 1.67 pF (9.5%) and the part behind Rb 4.45 pF (8.4%)
(``signoff extract signoff/banks.toml banks``). The generator's contact coverage of 10%
(ccov) leaves a 2.8 um strip of m4 down the middle of each unit, and the same extraction
then gave 0.59, 0.58 and 1.31 pF (2.5%, 3.3% and 2.5%). The units were shrunk to
w = l = 27.78 um (1.56 pF) so that the wiring brings the nets back. The extraction gives
C1 23.99 pF, C2 70.54 pF, 17.74 pF of it direct (0.7% high) and 52.80 pF behind Rb (0.1%
low), so C2/C1 is 2.940 against 2.9375. Between the nets of one side the couplings less
those to the other side leave 67 fF from C1's plate to the output and 123 fF across Rb.
A schematic run of the banks (records, the loop bench, ``--schematic``) has no wiring and
sees 2.5% less of C1 and C2, at the same ratio.

.. list-table::
   :header-rows: 1

   * - Check (``signoff run signoff/banks.toml``)
     - Result
   * - DRC, the kit's KLayout deck and Magic's full rules
     - 0 errors
   * - LVS, Magic extraction and netgen
     - match, 118 capacitors and 8 resistors, 51 dummies dropped
   * - Cell size
     - 459.0 by 374.9 um, 172,050 um2
   * - Extracted wiring capacitance
     - 3,760 fF in all, and counted in differential mode 590 fF on each side's C1 plate,
       580 fF on its direct part and 1,310 fF behind its Rb
   * - Commands
     - ``signoff run signoff/banks.toml`` and ``signoff extract signoff/banks.toml banks``

DRC was clean from the first run. The first LVS run found the groups' counts wrong on
every net but C1's p side, because the map in the script had been copied by hand from the
search's output. It is now pasted from that output as it stands. Of the 172,050 um2, the
units take 169 places of 29.64 by 28.64 um, 51 of them dummies, and the trunks and leads
a strip of about 37 um on either side.

Every run below is on the tree of commit 67b706f. With both the banks and the DDOFA drawn and the other leaves
from their schematics (``signoff run signoff/banks.toml``) it is 0.650 at tt, 0.620 at
ss_cold, 0.754 at ss_hot, 0.635 at ff_cold and 0.733 at ff_hot, against 0.650 and 0.619
to 0.753 with the schematic banks (.ci/run on commit bcaa994). The attenuation at 20 MHz
is 22.031 dB at ff_hot, and the whole configuration of the filter at tt gives the same Q
of 0.650, the attenuation 22.24 dB and the 10 mismatch samples 0.598 to 0.718
(``signoff sim signoff/wasp.toml ac`` at tt and ff_hot). The model bench at tt fits C1 at
23.91 pF behind 201.4 ohm and C2 at 70.22 pF, 17.74 pF of it direct and the rest behind
370.5 ohm, and its f0 error is 0.62% (``signoff sim signoff/wasp.toml model`` at tt),
against 0.47% on commit bcaa994. The bench drives both banks' p sides together and their
n sides in antiphase, so the couplings between C1's plate and the C2 nets of the same side
carry no current there, which leaves the fitted banks about 0.3% under the extraction's
differential total and the model's f0 about as much high. The loop bench keeps pm_block at
59.4 deg at ff_hot (``signoff sim signoff/ddofa.toml loop`` at ff_hot).

The configuration of the banks was first given the banks alone as drawn, with every other
leaf from its schematic. The DDOFA's schematic has none of its extraction's wiring, so its
lag is smaller, and with it Q at ss_cold reads 0.585 with the banks drawn and 0.587 with
them as schematics too (``signoff sim signoff/banks.toml ac`` at ss_cold, with and without
``--schematic``). The row then failed on the DDOFA rather than on the banks, and a fault
aimed at it could catch nothing. The configuration now takes the drawn DDOFA as well, and
its own checks run there a second time.

The planted fault of the configuration (tests/faults/bank_direct_behind_lead.patch) gives
the code of the p side's direct units the net behind the lead, so all 44 C2 units of that
side sit behind Rb. LVS reports it. Since signoff writes the extraction that the rows
simulate even where LVS fails, the fault reaches the ac bench, which read Q 0.508 at tt
with the schematic DDOFA on a patched copy. In the configuration's own run, with the drawn
DDOFA, Q under the fault reads 0.466 at ss_cold, 0.524 at tt, 0.542 at ff_cold, 0.575 at
ss_hot and 0.627 at ff_hot, so four corners catch it, and the run ends SIGNOFF PASS
(``signoff run signoff/banks.toml``, 11 minutes with one job on a shared machine).

The two bank faults of the filter's configuration patched circuits/banks.sp, which no
longer reaches a bench once the banks are drawn. Each is now a patch of layout/banks.tcl
with build = "make layout". tests/faults/c1_unit_missing.patch draws the C1 units of the
array's top and bottom inner rows as dummies, four of the fifteen on each side, and on a
patched copy the ac bench read the attenuation at 20 MHz as 21.73 dB at tt and 21.53 dB at
ff_hot, with Q 0.712 and 0.794, so the stopband row catches it.
tests/faults/c2_unit_missing.patch draws the C2 units on the output as dummies. It reads Q
0.514 at ff_hot, but at tt the VC search ends its six steps without a 5 MHz setting, so
the row gets no value there, as with the schematic fault, and the fault stays on the
pending list (``signoff sim signoff/wasp.toml ac --samples 0`` at tt and ff_hot on patched
copies, extracted banks and DDOFA). The VC search's rule for a jump in the fitted f0 (section on the planted
faults on the banks) has since made it measurable, and it is caught at every corner.

HD3 over the tuning range
-------------------------

``make model-corners`` on commit 689eea9 (the closing run's circuits) puts the model's HD3
at 400 mVppd and 1 MHz 2.3 to 6.0 dB worse at the 4 MHz setting than at 5 MHz and 3.1 to
7.2 dB better at 6 MHz, over the five corners. Its checks against the hd3 bench at 5 MHz read
+0.24 dB at tt, -0.07 at ff_hot, -1.28 at ss_hot, +3.37 at ss_cold and +5.21 dB at ff_cold
(model minus transistors), so at the cold corners the model overestimates HD3. The cause
was not isolated; one candidate is the X hold's admittance, which the model takes from the
amplifier alone with its far ends held. The hd3 bench with VC set for 4 MHz (scratch copy of commit 3a1d728, every
drawn leaf extracted) reads -42.1 dBc at tt, -40.3 dBc at ss_cold and -35.9 dBc at ff_cold.
The row is set at 5 MHz, where the worst is -42.4 dBc, so nothing is missed, but at the
low end of the range at ff_cold the filter needs about 310 mVppd or less for -40 dBc. The
datasheet says so.

First loop with VC at vdd
-------------------------

VC may legally sit at vdd, and the loop rows hold for every VC. With VC at vdd the first
DDOFA's loop kept 22.4 deg at ff_cold (stab bench, ff_cold, every drawn leaf extracted,
commit 9330c5d, which first counted VC = vdd in the loop rows). The triodes' resistance is
then smallest and f0 lies far above the range, where the amplifiers' lag raises Q. A sweep
of VC on a scratch copy of the same commit (fit of the response, and the first loop by
double injection) shows that the margin follows Q closely:

.. list-table::
   :header-rows: 1

   * - Corner
     - VC (V)
     - f0 (MHz)
     - Q
     - First loop (deg)
   * - tt
     - 1.50
     - 8.61
     - 1.15
     - 71.1
   * - tt
     - 1.60
     - 9.28
     - 1.40
     - 53.9
   * - tt
     - 1.80
     - 10.12
     - 1.91
     - 36.6
   * - ss_cold
     - 1.55
     - 9.07
     - 1.33
     - 52.3
   * - ss_hot
     - 1.62
     - 6.86
     - 1.28
     - 60.8
   * - ff_cold
     - 1.50
     - 12.66
     - 1.39
     - 54.5
   * - ff_cold
     - 1.98
     - 15.13
     - 2.90
     - 22.4
   * - ff_hot
     - 1.98
     - 10.48
     - 2.79
     - 25.5

The loop falls through 55 deg where Q passes about 1.3 to 1.5 at every corner. The
amplifier's own loop is not short there (``make vc-top-loop``, section "Step at VC =
vdd"): the return ratio crosses 0 dB at the filter's resonance. No compensation change
can keep up with f0 at VC = vdd, which is 3 to 9 times the 5 MHz setting's depending on
the corner, so the mend bounds the triodes' conductance instead.

The switches pass VC to the gates through a resistor, and a shunt loop holds the gate
where a follower of the triodes' own kind (nfet_01v8_lvt, W 0.6, L 1, p-well on its
source), on 10 uA from nbias, lifts its source to vcm. The level thus follows K and VG0
as the triodes do, and the follower's current follows 1/Rref, as the amplifiers' bandwidth
does, so that the limit lands at nearly one Q at every corner. In the whole sign-off run on
a clean clone of commit aa5424c (every drawn leaf extracted, switches from their schematic)
it reads, with VC at vdd:

.. list-table::
   :header-rows: 1

   * - Corner
     - Gate (V)
     - f0 (MHz)
     - Q
     - First loop (deg)
     - Limit's loop (deg)
   * - tt
     - 1.474
     - 8.37
     - 1.08
     - 77.1
     - 82.2
   * - ss_cold
     - 1.476
     - 8.53
     - 1.13
     - 65.5
     - 85.8
   * - ss_hot
     - 1.528
     - 6.42
     - 1.09
     - 75.9
     - 87.7
   * - ff_cold
     - 1.414
     - 11.54
     - 1.09
     - 75.4
     - 76.8
   * - ff_hot
     - 1.503
     - 8.27
     - 1.22
     - 75.0
     - 80.1

At ss_hot the limit lies 48 mV above the gate voltage where Q reaches 1.0, so the
tuning top stays 6.13 MHz there, and the range with Q at most 1.0 ends at 7.23 MHz or more
at the other corners, as before.

Attempts on the way, each on a scratch copy of commit 9330c5d with the switches from their
schematic and the other leaves extracted:

- The gate straight behind 50 kohm, with a comparator driving the shunt's gate: the
  limit's loop read -6 and -24 deg at tt (VC at 1.55 and 1.8 V). The gates' 0.5 pF behind
  50 kohm made a second pole near 6 MHz. With 0.2 pF on the comparator's output it read
  17.5 and 3.0 deg at tt and 8.5 and -3.4 deg at ff_cold.
- A single-stage comparator, its pair's current mirrored into the shunt, has one slow node
  but no voltage gain: the knee spread over 200 mV of gate, f0 at ss_hot with VC at 1.62 V
  fell to 5.56 MHz, and the tuning top was lost.
- The resistor split into a part on the loop's node and a part to the gates, with 1 pF on
  the comparator's output. With 50 and 20 kohm the knee is sharp (the gate moves 2 mV from
  VC 1.55 V to vdd at tt), but the loop kept 53.0 to 57.4 deg at tt and ff_cold, since the
  split's lag lay near the crossover. With 30 and 60 kohm it keeps 73 to 97 deg (tt,
  ff_cold, ff_hot, VC at 1.5 V and vdd).
- The gates behind 90 kohm follow the triodes' common mode at twice the tone, and HD3 at
  tt fell from -42.95 to -41.93 dBc (hd3 bench, tt). A capacitor on the gates restores it:
  3, 5, 10 and 20 pF gave -42.74, -42.85, -42.93 and -42.96 dBc. 10 pF is kept, and a
  transmission gate on hold then bypassed both resistors, so that the gates reached VC
  within the hold (wake bench at ss_cold: ready 1.026 us, settle error 0.513%). That
  bypass kept the limit from acting while held; section "Wake with VC at vdd" gives the
  fault and the hold path that replaced it.
- The stab bench's operating points from scratch at ff_cold with 200 mV held at the
  4 MHz setting then stopped 3.7 mV from the converged point on x1 and 13.7 mV on the
  amplifier's folding node, where the first loop has little DC gain, and the deck's own
  check failed. A run at reltol 1e-5 lands within 0.34 mV of the deck's point, so those
  operating points now take reltol 1e-5.

The limit's loop is opened by double injection at the shunt's gate with VC at vdd (row
pm_limit). Above the limit VC supplies 21 uA at most (ff_cold, VC at 1.98 V, schematic).
``make crossings`` on commit aa5424c finds every loop at 66.9 deg or more with VC at vdd
at the five crossings, and the limit's loop at 78.9 deg or more; its nine misses are those
of commit 39c4705 within 0.1 deg, and stay on the pending list. ``make events`` at tt
(schematic) with VC at vdd read the output within 0.18% of its final value at ready on
that commit, but tt hides the fault: at ff_cold the gates, charged to vdd during the hold,
were far above the limit at the release, and the output was 32.4% off after ready
(section "Wake with VC at vdd", where the wake bench now holds that case at every
corner).

The limit costs CI time. With VC above it, the operating point from the search's nodeset,
found below the limit, no longer converges by Newton alone, and each such setting falls
back on source stepping (about 6 s at tt). Every VC search's coarse grid holds three to
five of them. Leaving the limit's nodes out of the nodeset, or more iterations (itl1 400),
did not avoid it. The ac bench at tt on one core took 49 s against 37 s on commit 9330c5d,
and the whole ``.ci/run`` on commit a804f05 read 134.5 core-minutes for signoff/wasp.toml
(80.3 on commit 3a1d728), inside the 150 aimed at with little to spare. Not mended.

Wake with VC at vdd
-------------------

The wake bench woke the macro at the 4 MHz setting only, and the stab bench saw the tuning
limit's steady state. A wake case with VC at vdd at every corner (commit 06aa493, wake
bench, every drawn leaf extracted, switches from their schematic, gate-level sequencer)
read 32.4% at ff_cold against the 1% limit, with ready 1.025 us after en as before; at
ss_cold it read 0.246%. The bypass on hold tied the gates straight to VC while held, so
the limit did not act then. At the release the gates sat at vdd, 1.955 V at ff_cold (on
the scratch deck below), and came down to the limit's 1.414 V only through 60 kohm and
10 pF, about 0.5 us. The output rang at 7 to 9 MHz between -0.23 and +0.84 V around its
final 0.204 V, in the state that the limit was added to remove, and ready rose in the
middle of it. The gap between vdd and the limit is largest at ff_cold, where the limit
sits lowest and vdd is highest.

The gates must sit at VC, or at the limit where VC lies above it, by the end of the hold.
While held, vl now takes VC through about 4 kohm and a transmission gate, and the gates
hang on vl through another; the shunt then holds vl, and the gates with it, at the limit.
The 4 kohm bounds what VC supplies while held above the limit, 165 uA at ff_cold with VC at
1.98 V (operating point, scratch copy of commit 4adbb48, schematic switches). Between
holds VC sees 30 kohm, as before.

Attempts, each on a scratch deck of the core with en and hold driven directly (hold falls
425 ns after en, as the sequencer's does), the switches from their schematic and the
other leaves extracted from commit 7f03984, at the 4 and 6 MHz settings, 30 and 90 mV on
either side of the limit and vdd at each corner. The figures at ss_cold are at the wake
bench's own 4 MHz setting there, 1.2546 V, where the old bypass reads 0.52% on this deck
and 0.513% on the wake bench:

- Both resistors bypassed on hold, xrs by a transmission gate and about 4 kohm, xrg by a
  gate and about 2.5 kohm, each gate of the VC gate's size then (nfet W 2, pfet_01v8
  W 4 um): the gates reached only 0.95 V of 1.25 V at the release at ss_cold, and the
  output was 95% off at ready. At 1.62 V the gates' nfets are off near 1.25 V and their
  pfet_01v8 devices have little overdrive.
- The same with low-vt pfets (W 16, L 0.35 um) in all three gates: every point met, but
  the VC gate's low-vt pfet leaked 4.0 uA from VC while disabled (ff_hot, VC at vdd), and
  the 4 MHz wake at ss_cold read 0.648% (wake bench).
- A pfet_01v8 VC gate of W 4 or 16 um with the 2.5 kohm kept: 0.71 and 0.69% at ss_cold;
  the wake bench read 0.681% with W 16.
- Without the resistor before the gates the 10 pF charges through the 4 kohm and the
  gates alone. The limit's loop then rings once while held (the gates undershoot by
  75 mV at ff_cold) and is settled by the release. With a VC gate pfet of W 8 um it reads
  0.54% at ss_cold, with W 16 um 0.46%, and W 16 um is the mend: the wake bench reads
  0.448% at the 4 MHz setting at ss_cold, and every point of the scratch deck meets 1% at
  ready.

Under the 4 MHz setting the filter itself settles later than ready, whatever the gates
do: at tt with VC at 1.15 V the scratch deck reads 1.8% at ready with the mend and 1.8%
with the old bypass, the gates within 0.4 mV of VC at the release in both. ready therefore
marks a settled output from the 4 MHz setting up to vdd. The case under the range stands
on the pending list, not mended.

The VC gate's wider pfet leaks 0.57 uA from VC while disabled at ff_hot with VC at vdd,
against 0.15 uA before, and 0.1 nA with VC at 1.3 V (operating points, scratch copy of
commit 4adbb48). The limit's loop lost 3 deg at ff_cold (73.8 against 76.8 deg, stab
bench), most likely to the hold gates' capacitance on vl (not traced). HD3 at tt reads -42.93 dBc as before (hd3
bench).

The second wake transient doubled the wake bench's time: the whole sign-off run of
signoff/wasp.toml on a clean clone of commit 4adbb48, beside other simulations, read 65.2
core-minutes for the wake bench and 187.0 in all. A wake transient takes about 4.5 Newton
iterations a time point (ngspice's own count over the first 0.6 us at tt) over about 1,460
devices, 435 of them the sequencer's transistors, and half the time points are steps under
0.1 ns at the clock's edges (3,616 of 7,376 at ff_cold), so a 2 ns largest step instead of
1 ns took 5.2 minutes at ss_cold against 4.1, each beside other runs. Two cuts keep the
time: the wake with VC at vdd ends 0.9 us after ready, and the power bench runs only at tt
and ff_hot, where the specification sets its limits, with one stretch row of active
current at ff_hot in place of the two at every corner (the other three corners read 2.70
to 3.77 mA active and 0.008 to 0.028 uA disabled in that run).
With both cuts, the whole run on a clean clone of commit af04fba, with nothing else
running, still read 195.6 core-minutes (81.4 for the wake bench) from the run folders'
times, and a second run of the same commit, beside ``make main`` and the leaves'
configurations, took 206.3 minutes of user and 4.6 of system time. The offset bench took
23.9 and the bias, model and noise benches 10.1, 12.4 and 7.2 core-minutes against 13.1,
5.0, 7.2 and 3.8 on commit a804f05, so the long wake runs beside them most likely slow the
other benches too on 8 cores (not traced). Two more cuts followed: the stretch row of the
offset sigma at every corner (40 runs) is dropped, the tt row of 30 samples staying, and
the VC search's coarse grid ends at 1.6 V, since f0 is flat above the tuning limit and
each setting above it fell back on source stepping; the ac bench at tt then reads the same
figures to the last digit with two fallbacks instead of four. The ``.ci/run`` on a clean
clone of commit 68aa1f6 then read 175.1 core-minutes for signoff/wasp.toml (73.8 for the
wake bench) and 13.9 for the leaves' configurations from the run folders' times, and 187.2
minutes of user and 4.6 of system time for the whole run, still over the 150 aimed at, in
38 minutes. The ``.ci/run`` on commit 698be7b, which changes only documents, read 111.0
and 7.2 core-minutes (49.2 for the wake bench) and 116.6 minutes of user and 3.3 of system
time, in 23 minutes, inside the 150: the same runs vary by a factor of about 1.6 in time
on this machine (not traced). At ff_cold the wake's transients take about 9.5 Newton
iterations a time point against 4.5 at tt, with the old bypass as with the new hold path
(ngspice's own counts over the first 0.6 us at tt and 1.2 us at ff_cold, 33,097 iterations
with the new hold path and 32,840 with the old bypass), so they are the wake bench's
largest part; not mended.

Closing figures
---------------

The whole sign-off run on a clean clone of commit af04fba (every drawn leaf extracted:
both DDOFAs, both triode pairs, the bias block and the banks, and the switches with the
tuning limit and its hold path from their schematic) meets every row of the specification,
as do the four leaves' own configurations on the same clone. The first loop keeps 57.1 deg
at worst (ff_hot, VC = 0 V), the second 58.2 deg (ss_cold), the common-mode loops 57.8 and
57.1 deg (ff_hot), the servo 59.9 deg (ss_cold), the tuning limit's loop 73.8 deg
(ff_cold) and the DDOFA alone 57.7 deg (ff_hot, pm_block). With VC at vdd the first loop
keeps 65.5 deg at worst (ss_cold). Q at 5 MHz reads 0.611 (ss_cold) to 0.760 (ss_hot) and
0.637 to 0.698 over the 10 samples at tt, the top of the tuning range 6.13 MHz at ss_hot,
the attenuation at 20 MHz 22.06 dB at worst (ff_hot), HD3 -42.3 dBc at worst (ss_cold),
the input noise 196.0 uVrms at tt and the bias lines settle in 194.8 ns at worst (ss_hot).
The wake is within 0.448% of its final value at ready at the 4 MHz setting and within
0.154% with VC at vdd (both ss_cold). The four planted faults of the filter's
configuration are caught, and so are the DDOFA's and the banks' own.

Several margins are thin: the stopband keeps 0.06 dB at ff_hot, the tuning top 2.2% at
ss_hot, the bias start 5.2 ns at ss_hot, the input noise 4.0 uVrms at tt, and the loops 2
to 3 deg. The stretch rows show what is not yet met: the output offset sigma is 7.24 mV at
tt (5.93 mV with the blocks as schematics on commit bcaa994), HD3 at tt -42.9 dBc against
-50, Q at the 4 MHz setting 0.593 at ss_cold and at the 6 MHz setting 0.957 at ss_hot, and
the input noise over 200 uVrms at ff_cold and ff_hot. The corner crossings (commit
aa5424c, not rerun with the hold path) miss nine rows, all on the pending list, the worst
the second loop with the triodes open at ss_cold with passives low (42.8 deg), which the
0.9 pF bypass and the servo's new sizes and reference made worse (53.9 deg on commit
0403bf2). The converters' excess phase moved 3.1 deg over temperature at ss on commit
bcaa994 (loop bench) and was not measured again in this round.
