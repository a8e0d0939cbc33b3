Design notes
============

Each design failure met while building the filter is kept here with its cause and its
fix. Figures name the run that made them; all come from the schematic, except those of
the drawn DDOFA in the last section.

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
deck settled at a DC gain of +0.09 dB in one run and +1.63 dB in another. The loop was taken
out again, and HD3 stays open. The output's common mode, held only by the second
amplifier's slow loop, has to be made stiff at twice the tone frequency as well.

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
output pair (so) and the CMFB pairs (ca, cb) stay apart. The devices stand in eleven rows,
all in one orientation. Above each row run m2 straps for its gate nets and below it the
straps for drains, sources and bodies. m1 stubs from each gate contact strip, diffusion
column and guard ring drop onto their strap. Each net has one vertical m3 track that
takes every strap of the net, and tracks whose spans do not overlap share a column. The
ports are labelled on their tracks in the netlist's order.

The quad is twenty single fingers of 12 um with a dummy at each end of both rows. Five
fingers a device can't be placed with an exact common centroid, so the pattern puts the
ten fingers of each drain node (f1 from xqap and xqbn, f2 from xqbp and xqan) on the centre
of the array, and each device's own centroid lies a tenth of a finger pitch and a tenth
of a row off it. The X, Y and Z pairs are interdigitated finger by finger in each half of
the output rows, with every branch centred on its half (x y z z x y y z x for three
fingers, x y z z y x x y z z y x for four). The 39 by 39 um capacitor is a 2 by 2 array
of 19.5 um units, the same area, with its top plate on gc.

.. list-table::
   :header-rows: 1

   * - Check (signoff run on the configuration of the drawn DDOFA)
     - Result
   * - DRC, the kit's KLayout deck and Magic's full rules
     - 0 errors
   * - LVS, Magic extraction and netgen
     - match
   * - Cell size
     - 72.3 by 258.7 um, 18,687 um2
   * - Extracted wiring capacitance
     - 1,844 fF

When the netlist changes, each instance's line in the device table is brought up to date
(total w, l, nf, nets, and the number of pieces it is split into), and the placement
rows list each device as many times as it has pieces. The script stops with an error
when the two disagree. Sizes, strap positions and tracks follow from the table.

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

Both integrators of the filter still simulate the schematic amplifier in its own
configuration.
