wasp-baseband datasheet
=======================

wasp-baseband is a fully differential, tunable second-order Butterworth lowpass for one
baseband path of a receiver, in SKY130 at 1.8 V. Its corner frequency f0 is set from 4 to
6 MHz by the voltage VC, with Q near 0.7. It is a hard macro with a power-down state and
a wake-up sequencer, so a duty-cycling controller can switch it off between bursts and
use its output once ready is asserted.

Function
--------

Each of the two integrators is a voltage-to-current converter into a grounded capacitor,
built around a differential difference operational floating amplifier (DDOFA). The first
holds its X node at the input and drives (vin - vout)/Rf into C1. The second drives
(vA - vout)/Ra into C2 three times over, so that

.. math::

   H(s) = \frac{1}{1 + s R_f C_1 + s^2 R_f R_a C_1 C_2 / 3}

Rf and Ra are nfet_01v8_lvt triode pairs whose gates follow VC up to a limit above the
tuning range. Both capacitors are one common-centroid array of equal cap_mim_m3_1 units.
C1 (24.0 pF a side, 15 units) sits behind a res_high_po lead of about 200 ohm. C2 (70.5 pF
a side) has 11 units straight on the output and 33 behind their own lead of about 360 ohm,
so that the output stays capacitive above f0. The leads add
to the damping term and to the second-order term, so Q is set by the ratio of C2 to C1
together with the leads,
and VC moves f0 alone. The lines that set the amplifiers' bandwidth follow a constant-gm
servo in the bias block, which holds the gm of a replica of the amplifiers' input pair at
the inverse of a res_high_po resistor over temperature.

.. code-block:: text

    vinp/vinn ─► A ┌────────┐ X ─► x1 ──[Rf]─────────────────┬─► voutp/voutn
                   │ DDOFA1 │◄─ B (x1)                       │   (1 pF per side)
                   │        │ Y ─► crossed into the output ──┤
                   └────────┘ Z ─► node A ──[C1]             │
    node A ──────► A ┌────────┐ X ─► x2 ──[Ra]───────────────┤
                     │ DDOFA2 │◄─ B (x2)                     │
                     └────────┘ Y, Z ────────────────────────┴──[C2]
    ib, en ─► bias (constant-gm servo, mirrors, common mode, power-down)
    vc ─► gate switch and limit ─► triode gates
    clk, en ─► sequencer ─► hold (C1 shorted, output clamped), ready

While en is low no bias flows, the triode gates are pulled to vss, the outputs are shorted
to each other, ready is low and the sequencer's clock is stopped at the pin.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vinp, vinn
     - input
     - differential input at 0.6 V common mode; only gates load it
   * - voutp, voutn
     - output
     - differential output, rated for 1 pF per side
   * - vc
     - input
     - tuning voltage, 0 V to vdd; above the tuning limit it draws up to 21 uA, and up to
       165 uA while held; while disabled it leaks up to 0.57 uA with VC at vdd (ff_hot)
   * - en
     - input
     - enable, active high, asynchronous
   * - clk
     - input
     - 50 MHz clock of the wake-up sequencer
   * - ib
     - input
     - 10 uA bias current, sourced into the pin
   * - ready
     - output
     - asserted when the output can be used
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 1.62
     - 1.80
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Input common mode
     -
     - 0.60
     -
     - V
   * - Source resistance, each side
     -
     - 1
     -
     - kohm
   * - Output load, each side
     -
     - 1
     -
     - pF
   * - Output swing for the HD3 figure
     -
     -
     - 400
     - mVppd
   * - VC
     - 0
     -
     - vdd
     - V
   * - Clock frequency
     -
     - 50
     -
     - MHz
   * - ib
     -
     - 10
     -
     - uA

The output common mode is set inside the macro from its own reference. It lies between
0.601 and 0.623 V over the five corners with 200 mV held at the 5 MHz setting (operating
point, ``make op-check``, schematic). The input common mode should stay within a few tens of
millivolts of it, because the first amplifier compares the input with its X node, which is
held at the output's common mode.

Enable and ready
----------------

en must be low while vdd ramps. The sequencer's flops are cleared by en low, and an
unknown state after a ramp with en high is cleared only by the next en low.

On the rising edge of en the clock reaches the sequencer through one AND gate. Two clock
cycles synchronise en, then the sequencer holds C1 shorted and the output clamped for
N_HOLD = 20 cycles, releases both, and asserts ready N_SETTLE = 30 cycles later. ready
therefore rises on the 52nd clock edge after en, and the output is then within 1% of its
final value for VC from the 4 MHz setting up to vdd. While held the triodes' gates reach
VC, or the tuning limit where VC lies above it. Under the 4 MHz setting the filter itself
settles later than ready: with VC at 1.15 V at tt the output is 1.8% off at ready (scratch
deck of the core with hold driven directly, commit 4adbb48). When en rises while clk is
high, the gate passes that edge at once, so ready can come one cycle earlier, on the 51st
edge, and the hold then ends after the 21st. At 50 MHz ready rises 1.00 to 1.04 us after
en with the clock's phase (1.025 us in the wake bench at every corner).

The bias block's constant-gm servo starts from the bench current without a start-up
circuit, and every bias line is within 1% of its final value 167 to 195 ns after en rises (bias
bench, every corner), well inside the hold.

en low clears every flop at once, whatever the clock does: ready falls with en and the core
is disabled. en held low for at least one clock period restarts the sequence; a shorter
glitch can leave ready high while it disturbs the core. A stopped clock stops the count
and the sequence resumes when the clock returns.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - en to ready, 50 MHz clock
     - 51 or 52 clock edges
   * - Hold (C1 shorted, output clamped)
     - clock edges 1 to 21, or 1 to 22, after en
   * - en low to ready low
     - one gate delay
   * - Supply current while en is low
     - 0.85 uA at most (ff_hot, 85 C)

Tuning law
----------

Each triode conducts g = K (VC - VG0) / (1 + theta (VC - VG0)) with both ends at the
common mode, so

.. math::

   f_0 = \frac{1}{2 \pi} \sqrt{\frac{3}{R_f R_a C_1 C_2}}, \qquad
   R_f = R_a = \frac{1 + \theta (V_C - V_{G0})}{K (V_C - V_{G0})}

K, VG0 and theta fall with temperature and move with the process, so VC for a given f0
depends on the corner. The radio sets VC by a tuning loop or a per-part table. The model
takes K, VG0 and theta from a sweep of one triode block at each corner, and the tune bench
finds the VC for 4 and 6 MHz on the filter itself:

.. list-table::
   :header-rows: 1

   * - Corner
     - K (mS/V)
     - VG0 (V)
     - theta (1/V)
     - C1, C2 a side (pF)
     - VC for 4 MHz (V)
     - VC for 6 MHz (V)
     - Slope, 4 to 6 MHz (MHz/V)
     - VC step for 1% of f0 (mV)
   * - tt
     - 4.35
     - 1.102
     - 0.19
     - 23.9, 70.2
     - 1.240
     - 1.306
     - 30.4
     - 1.54
   * - ss_cold
     - 6.13
     - 1.167
     - 0.08
     - 26.8, 78.6
     - 1.268
     - 1.314
     - 43.4
     - 0.95
   * - ss_hot
     - 3.21
     - 1.085
     - 0.19
     - 26.8, 78.6
     - 1.289
     - 1.460
     - 11.6
     - 1.71
   * - ff_cold
     - 7.16
     - 1.140
     - 0.31
     - 21.2, 62.3
     - 1.194
     - 1.232
     - 52.1
     - 0.63
   * - ff_hot
     - 3.47
     - 1.048
     - 0.25
     - 21.2, 62.3
     - 1.230
     - 1.318
     - 22.9
     - 2.00

K, VG0, theta and the capacitors with their wiring come from the model bench's block
simulations, and the VC settings, the slope and the step from the tune bench on the
filter, all in the whole sign-off run on a clean clone of commit af04fba (every drawn leaf
extracted). The slope is (6 - 4) MHz over the VC between the two settings. It is 4.5 times
steeper at ff_cold than at ss_hot, where the triodes' overdrive at 6 MHz is largest. The
step is the VC that moves f0 by 1% where the law is steepest in log f0 between 4 and 6 MHz
(on the tune bench's grid), so a tuning source that sets VC for 1% steps of f0 at every
corner needs about 0.6 mV of resolution, 1 part in 3,000 of the supply. The continuous
range with Q at most 1.0 reaches 6.13 MHz at ss_hot, where it ends at VC = 1.48 V, and
7.23 MHz or more at the other corners. Q at the 4, 5 and 6 MHz settings is 0.640, 0.656
and 0.699 at tt, and Q at the 6 MHz setting rises to 0.957 at ss_hot (stab and ac
benches). These f0 and Q are the fitted second-order lowpass's described under
Performance, not the pole pair's, which lies lower with a higher Q.

Above the range the triodes' gates stop at a limit. A follower of the triodes' own kind, on
a current from the constant-gm servo, compares its source with the common mode, and a shunt
holds the gate where they meet. The limit thus follows K and VG0 as the triodes do, and the
servo's 1/R as the amplifiers' bandwidth does, so f0 stops where Q is 1.08 to 1.22 at
every corner, above the end of the range with Q at most 1.0, and every loop keeps its
margin with VC at vdd:

.. list-table::
   :header-rows: 1

   * - Corner
     - Triode gate (V)
     - f0 (MHz)
     - Q
     - First loop (deg)
     - Limit's loop (deg)
   * - tt
     - 1.474
     - 8.37
     - 1.08
     - 77.1
     - 80.3
   * - ss_cold
     - 1.476
     - 8.53
     - 1.13
     - 65.5
     - 84.6
   * - ss_hot
     - 1.528
     - 6.42
     - 1.09
     - 75.9
     - 87.1
   * - ff_cold
     - 1.414
     - 11.54
     - 1.09
     - 75.4
     - 73.8
   * - ff_hot
     - 1.504
     - 8.27
     - 1.22
     - 75.0
     - 77.8

The gate voltage is the stab bench's operating point, f0 and Q the tune bench's fit at VC
= vdd, and the margins the stab bench's, all in the same run. Above the limit VC supplies
the shunt's current through about 30 kohm, 21 uA at most (operating point at ff_cold with
VC at 1.98 V, scratch copy of commit 4adbb48). The gates follow VC through about 90 kohm
and 10 pF, about 1 us. While hold is high, switches take the gates past the resistors to
the limit's node, which takes VC through about 4 kohm, so by the release the gates sit at
VC, or at the limit where VC lies above it, and VC supplies up to 165 uA while held above
the limit (same operating point, hold high).

Performance
-----------

Every figure below comes from one whole sign-off run (``signoff run
signoff/wasp.toml`` on a clean clone of commit af04fba). The analog rows
simulate the filter with every drawn leaf extracted (both DDOFAs, both triode pairs, the
bias block and the capacitor banks) and the switches from their schematic. The worst figure
is the worst over tt, ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C), ff_cold (1.98 V,
-40 C) and ff_hot (1.98 V, 85 C), with resistors and capacitors high at ss and low at ff.
Every row of the specification is met.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - Worst figure (corner)
     - Status
     - Source (bench)
   * - DC gain, VC for 5 MHz
     - -0.5 to 0.5 dB
     - 0.126 dB
     - tt only
     - met
     - extracted leaves (ac)
   * - Q, VC for 5 MHz
     - 0.6 to 0.82
     - 0.656
     - 0.611 (ss_cold) to 0.760 (ss_hot)
     - met
     - extracted leaves (ac)
   * - Q, 10 mismatch samples
     - 0.6 to 0.82
     - 0.637 to 0.698
     - tt only
     - met
     - extracted leaves (ac)
   * - Attenuation at 20 MHz
     - at least 22 dB
     - 22.26 dB
     - 22.06 dB (ff_hot)
     - met
     - extracted leaves (ac)
   * - Lowest f0 of the tuning range
     - at most 4 MHz
     - 0.08 MHz
     - 0.23 MHz (ff_hot)
     - met
     - extracted leaves (tune)
   * - Highest f0 of the tuning range
     - at least 6 MHz
     - 8.05 MHz
     - 6.13 MHz (ss_hot)
     - met
     - extracted leaves (tune)
   * - Phase margin, first DDOFA
     - at least 55 deg
     - 68.0 deg
     - 57.1 deg (ff_hot)
     - met
     - extracted leaves (stab)
   * - Phase margin, second DDOFA
     - at least 55 deg
     - 66.0 deg
     - 58.2 deg (ss_cold)
     - met
     - extracted leaves (stab)
   * - Phase margin, first common-mode loops
     - at least 55 deg
     - 62.1 deg
     - 57.8 deg (ff_hot)
     - met
     - extracted leaves (stab)
   * - Phase margin, second common-mode loops
     - at least 55 deg
     - 61.7 deg
     - 57.1 deg (ff_hot)
     - met
     - extracted leaves (stab)
   * - Phase margin, constant-gm servo (own row)
     - at least 55 deg
     - 64.8 deg
     - 59.9 deg (ss_cold)
     - met
     - extracted leaves (stab)
   * - Phase margin, tuning limit, VC at vdd (own row)
     - at least 55 deg
     - 80.3 deg
     - 73.8 deg (ff_cold)
     - met
     - extracted leaves (stab)
   * - HD3, 400 mVppd, 1 MHz
     - at most -40 dBc
     - -42.9 dBc
     - -42.3 dBc (ss_cold)
     - met
     - extracted leaves (hd3)
   * - HD3 at tt (stretch)
     - at most -50 dBc
     - -42.9 dBc
     - tt only
     - missed
     - extracted leaves (hd3)
   * - Input noise, 10 kHz to 5 MHz (.noise estimate)
     - at most 200 uVrms
     - 196.0 uVrms
     - tt only
     - met
     - extracted leaves (noise)
   * - Enable to ready, 200 mV held
     - at most 1.5 us
     - 1.025 us
     - 1.026 us (ss_cold)
     - met
     - extracted leaves, gate-level sequencer (wake)
   * - Settle error from ready
     - at most 1 %
     - 0.185 %
     - 0.448 % (ss_cold)
     - met
     - extracted leaves, gate-level sequencer (wake)
   * - Enable to ready, VC at vdd (own row)
     - at most 1.5 us
     - 1.025 us
     - 1.026 us (ss_cold)
     - met
     - extracted leaves, gate-level sequencer (wake)
   * - Settle error from ready to 0.9 us after it, VC at vdd (own row)
     - at most 1 %
     - 0.001 %
     - 0.154 % (ss_cold)
     - met
     - extracted leaves, gate-level sequencer (wake)
   * - Settled output against 200 mV (own row)
     - -0.5 to 0.5 dB
     - 0.24 dB
     - 0.42 dB (ff_hot)
     - met
     - extracted leaves, gate-level sequencer (wake)
   * - Bias lines within 1% from en (own row)
     - at most 200 ns
     - 172 ns
     - 195 ns (ss_hot)
     - met
     - extracted leaves (bias)
   * - Supply current, disabled
     - at most 2 uA
     -
     - 0.85 uA (ff_hot only)
     - met
     - extracted leaves, gate-level sequencer (power)
   * - Supply current, active
     - at most 5 mA
     - 3.55 mA
     - tt only
     - met
     - extracted leaves, gate-level sequencer (power)
   * - Output offset sigma, 30 samples, VC = 1.38 V (stretch)
     - at most 5 mV
     - 7.24 mV
     - tt only
     - missed
     - extracted leaves (offset)
   * - Q, VC for 4 MHz (stretch)
     - 0.6 to 0.82
     - 0.640
     - 0.593 (ss_cold)
     - missed
     - extracted leaves (stab)
   * - Q, VC for 6 MHz or the end of the span (stretch)
     - 0.6 to 0.82
     - 0.699
     - 0.957 (ss_hot)
     - missed
     - extracted leaves (stab)
   * - Model's f0 against the filter, five VC settings
     - at most 5 %
     - 0.64 %
     - 3.19 % (ss_cold)
     - met
     - model against the extracted leaves (model)
   * - Model's HD3 against the filter at tt (stretch)
     - at most 3 dB
     - 0.18 dB
     - tt only
     - met
     - model against the extracted leaves (model)
   * - Sequencer bench failures
     - 0
     - 0
     - tt only
     - met
     - RTL and gate netlist (seq)
   * - Unknown sequencer outputs after en low
     - 0
     - 0
     - tt only
     - met
     - RTL and gate netlist (seq)
   * - Routing violations of the sequencer
     - 0
     - 0
     - tt only
     - met
     - routed layout (flow)
   * - Worst slack, slow view, 5% derate
     - at least 0 ns
     - 0.792 ns
     - tt only
     - met
     - routed layout (flow)
   * - Worst slack, fast view, 5% derate
     - at least 0 ns
     - 0.235 ns
     - tt only
     - met
     - routed layout (flow)

f0 and Q are those of a second-order lowpass fitted to the differential response from
10 kHz to twice the frequency where its phase passes -90 degrees, each point weighted by
its relative error. C2's lead also puts a real zero and a third pole in the response, so
its pole pair lies below f0 with a higher Q, and the passband peaks more than an all-pole
response of the fitted Q would.

Every phase margin is taken by double injection at every point that the stab bench opens,
and is the lowest over the 4, 5 and 6 MHz settings, the 4 MHz setting with 200 mV held at
the input, VC = 0 V, where the triodes are open, with and without the held input, and VC =
vdd, where the tuning limit holds the gates. Every lowest point lies at VC = 0 V but the
first loop's at ss_cold, which lies at VC = vdd (65.5 deg). With VC at vdd the first loop
keeps 65.5 to 77.1 deg, the second 87.0 to 96.3 deg and the common-mode loops 92.6 deg or
more. The input noise, which the specification sets at tt alone, was also run at every
corner as a stretch row: 163 to 234 uVrms. The offset sigma over 10 samples at each corner
read 7.5 to 9.2 mV in the same run, in a stretch row since dropped for CI time. The active
current, set at tt, reads 4.92 mA at ff_hot, where it is largest (own stretch row); the
power bench runs at tt and ff_hot alone. The offset figures are taken with VC at 1.38 V,
above the 6 MHz setting; the output devices' current errors reach the output through Rf,
which grows as VC falls, so the offset is larger at the 5 MHz setting. The model's Q, HD3
and input noise at tt lie within 0.16%, 0.18 dB and 0.03% of the transistors'.

HD3 over the tuning range
~~~~~~~~~~~~~~~~~~~~~~~~~

The HD3 row is set with VC for 5 MHz. Over the tuning range HD3 is worst at the low end,
where the triodes' overdrive is smallest and their conductance moves most with the signal's
level. The model puts it 2 to 6 dB worse at the 4 MHz setting than at 5 MHz and 3 to 7 dB
better at 6 MHz at every corner (``make model-corners``, curves below), and the transistors
agree at 4 MHz. The hd3 bench with VC set for 4 MHz instead (1 MHz tone, 400 mVppd,
scratch copy of commit 3a1d728, every drawn leaf extracted) reads -42.1 dBc at tt, -40.3 dBc
at ss_cold and -35.9 dBc at ff_cold, against -43.0, -42.4 and -43.0 dBc at the 5 MHz
setting in that commit's whole run. At the fast, cold corner a radio that tunes the filter down to 4 MHz should
therefore keep its output under about 310 mVppd for -40 dBc, as HD3 rises about 12 dB for
each doubling of the amplitude. The model reads the cold corners 3 to 5 dB worse than the
transistors (checks in doc/plots/model_hd3.txt), so its curves there give the shape and
not the level.

Layout
------

Four leaves are drawn, each by its own Magic script from the kit's device generators
(``make layout``), and each passes DRC (the kit's KLayout deck and Magic's full rules) and
LVS (Magic and netgen) in its own configuration, which also holds one row on that leaf with
its extraction. The switches are still schematics, and the level that joins the leaves,
wasp_core, is not drawn. The figures are from the leaves' configurations on a clean clone
of commit af04fba, each of which ended SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Leaf
     - Drawn as
     - Area (um2)
     - Own row, worst over the corners (extracted)
   * - DDOFA, two in the macro
     - quad as a common-centroid array with dummies, X, Y and Z output pairs
       interdigitated, mirrors in one orientation, compensation capacitor beside it
     - 30,037
     - pm_block 57.7 deg (ff_hot), lowest from the 6 MHz resistance to an open triode
   * - bias
     - the servo's replica pair and reference resistor in one common-centroid line between
       dummies, mirrors in one orientation, the MIM capacitors below
     - 14,199
     - bias_start 187.1 ns (ss_hot), loaded by both amplifiers from their schematics
   * - triode_pair, two in the macro
     - both triodes as single fingers p n n p in one deep n-well, each side's bypass
       capacitor and resistor beside it
     - 2,188
     - q_5mhz 0.622 (ss_cold) to 0.770, with the drawn DDOFA
   * - banks, one in the macro
     - 118 MIM units of 1.56 pF, C1 (15 a side), C2 on the output (11) and behind its lead
       (33), every group's centroid on the array's centre, in a ring of 51 dummies, lead
       resistors beside their trunks
     - 172,046
     - q_5mhz 0.620 (ss_cold) to 0.772, with the drawn DDOFA; the fault that wires C2's
       direct units behind the lead is caught (Q 0.470)

The leaves add up to 0.253 mm2 in the macro (two DDOFAs, two triode pairs, the bias, the
banks, and the sequencer's 43.9 um square from the flow), of which the banks take two
thirds. With the switches (whose largest part is the tuning limit's 10 pF gate capacitor,
about 5,000 um2) and the wiring between the leaves, for which a fifth more is allowed, the
macro comes to about 0.30 mm2, for example 550 by 550 um. That is an estimate from the
leaves' areas and not a drawn floorplan.

The triode pair's and the banks' configurations take the drawn DDOFA as well: with its
schematic, which has none of its extraction's wiring, Q at ss_cold reads 0.584 whatever the
leaf (ac bench, every block from its schematic, commit f4177f8), under the 0.6 of the row,
while both configurations read 0.62 there with it drawn.

Curves
------

The response and wake-up (``make main``) were drawn on the circuits of commit af04fba, the
run above, and the model's curves (``make model-corners`` and ``make model-tt``) on commit
aa5424c, whose circuits differ only in the switches' hold path, with every drawn leaf
extracted. The layouts were drawn by ``make layout-plot`` on commit 689eea9, and the drawn
leaves have not changed since. The sequencer's layout is from ``make flow`` on an earlier
commit; its netlist has not changed since.

.. figure:: plots/response_tt.png

   Response over VC at tt (the tune bench's settings from 3 to 8 MHz, ``make main``).

.. figure:: plots/model_tuning.png

   f0 and Q against VC at the five corners. Lines are the model, points the filter
   (``make model-corners``). At ss_hot f0 stops at the tuning limit, near 6.4 MHz.

.. figure:: plots/model_hd3.png

   HD3 from the model at the 4, 5 and 6 MHz settings at the five corners, against the
   output amplitude at 1 MHz and against the tone at 400 mVppd, with the hd3 bench's figure
   at its own point at each corner (``make model-corners``). The model lies within 0.2 dB
   of the transistors at tt and ff_hot, reads 1.4 dB better at ss_hot, and 3.2 and 5.4 dB
   worse at ss_cold and ff_cold.

.. figure:: plots/model_hd3_tt.png

   HD3 against output amplitude at tt with a 1 MHz tone and VC for 5 MHz, from the model,
   with the transistors' figure at 400 mVppd, 0.18 dB from the model's (``make model-tt``).

.. figure:: plots/model_noise_tt.png

   Output and input-referred noise density at tt from 10 kHz to 50 MHz, from the model,
   checked at 1 MHz against the transistors' .noise (``make model-tt``).

.. figure:: plots/wake_tt.png

   Wake-up at tt with 200 mV held at the input, with VC for 4 MHz and with VC at vdd
   (``make main``).

.. figure:: plots/ddofa_layout.png

   Layout of the DDOFA with its compensation capacitor.

.. figure:: plots/bias_layout.png

   Layout of the bias block, the replica row in the middle and the servo's capacitor at the
   bottom left.

.. figure:: plots/triode_pair_layout.png

   Layout of one triode pair with its two bypasses.

.. figure:: plots/banks_layout.png

   Layout of the capacitor banks, the unit array with its m5 tracks and the trunks and lead
   resistors on either side.

.. figure:: plots/seq_layout.png

   The sequencer placed and routed by the kit's OpenROAD flow (``make flow``). It is not
   yet part of the macro's layout.
