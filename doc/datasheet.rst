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

Rf and Ra are nfet_01v8_lvt triode pairs whose gates follow VC. Both capacitors are
cap_mim_m3_1 banks of four equal units. C1 (24.0 pF a side) sits behind a res_high_po lead
of about 200 ohm. C2 (70.5 pF a side) has one unit straight on the output and three behind
their own lead of about 360 ohm, so that the output stays capacitive above f0. The leads add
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
    vc ─► gate switch ─► triode gates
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
     - tuning voltage, 0 V to vdd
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

On the rising edge of en the clock reaches the sequencer through one AND gate. Two
clock cycles synchronise en, then the sequencer holds C1 shorted and the output clamped
for N_HOLD = 20 cycles, releases both, and asserts ready N_SETTLE = 30 cycles later. ready
therefore rises on the 52nd clock edge after en, 1.02 to 1.04 us at 50 MHz with the
clock's phase (1.025 us in the wake bench at every corner), and the output is then within
1% of its final value. When en rises with clk high, the gate's edge falls in the
flops' recovery window and ready can come one cycle later, never earlier.

The bias block's constant-gm servo starts from the bench current without a start-up
circuit, and every bias line is within 1% of its final value 149 to 177 ns after en rises (bias
bench, every corner), well inside the hold.

en low clears every flop at once, whatever the clock does: ready falls with en, the
core is disabled, and a glitch of en, however short, restarts the sequence. A stopped
clock stops the count and the sequence resumes when the clock returns.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - en to ready, 50 MHz clock
     - 52 clock edges
   * - Hold (C1 shorted, output clamped)
     - clock edges 1 to 22 after en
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
takes K, VG0 and theta from a sweep of one triode block at each corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - K (mS/V)
     - VG0 (V)
     - theta (1/V)
     - C1, C2 a side (pF)
     - VC for 4 MHz (V)
     - VC for 6 MHz (V)
   * - tt
     - 4.35
     - 1.102
     - 0.19
     - 24.0, 70.5
     - 1.230
     - 1.305
   * - ss_cold
     - 6.14
     - 1.167
     - 0.08
     - 26.9, 78.8
     - 1.254
     - 1.314
   * - ss_hot
     - 3.21
     - 1.085
     - 0.19
     - 26.9, 78.8
     - 1.283
     - 1.460
   * - ff_cold
     - 7.16
     - 1.140
     - 0.31
     - 21.3, 62.6
     - 1.191
     - 1.230
   * - ff_hot
     - 3.47
     - 1.049
     - 0.25
     - 21.3, 62.6
     - 1.224
     - 1.318

K, VG0, theta and the capacitors come from the model bench's block simulations, and the
VC settings are those at which the model bench ran the filter (extracted DDOFA), whose
f0 there lies within 3% of the target (whole sign-off run on commit bcaa994). The
continuous range with Q at most 1.0 reaches 6.12 MHz at ss_hot, where it ends at VC =
1.48 V, and 7.21 MHz or more at the other corners (tune bench). Q at the 4, 5 and 6 MHz
settings is 0.632, 0.650 and 0.695 at tt, and Q at the 6 MHz setting rises to 0.955 at
ss_hot (stab and ac benches).

Performance
-----------

Every figure below comes from one whole sign-off run (``signoff run
signoff/wasp.toml`` in ``.ci/run`` on a clean clone, commit bcaa994). The analog rows
simulate the filter with the drawn DDOFA extracted in both integrators and the other
blocks as schematics. The worst figure is the worst over tt, ss_cold (1.62 V, -40 C),
ss_hot (1.62 V, 85 C), ff_cold (1.98 V, -40 C) and ff_hot (1.98 V, 85 C), with resistors
and capacitors high at ss and low at ff. Rows marked open are not met and stay on the
pending list with their analysis.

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
     - extracted DDOFA (ac)
   * - Q, VC for 5 MHz
     - 0.6 to 0.82
     - 0.650
     - 0.619 (ss_cold) to 0.753 (ss_hot)
     - met
     - extracted DDOFA (ac)
   * - Q, 10 mismatch samples
     - 0.6 to 0.82
     - 0.597 to 0.721
     - tt only
     - open
     - extracted DDOFA (ac)
   * - Attenuation at 20 MHz
     - at least 22 dB
     - 22.24 dB
     - 22.03 dB (ff_hot)
     - met
     - extracted DDOFA (ac)
   * - Lowest f0 of the tuning range
     - at most 4 MHz
     - 0.08 MHz
     - 0.24 MHz (ff_hot)
     - met
     - extracted DDOFA (tune)
   * - Highest f0 of the tuning range
     - at least 6 MHz
     - 8.02 MHz
     - 6.12 MHz (ss_hot)
     - met
     - extracted DDOFA (tune)
   * - Phase margin, first DDOFA
     - at least 55 deg
     - 71.5 deg
     - 58.9 deg (ff_hot)
     - met
     - extracted DDOFA (stab)
   * - Phase margin, second DDOFA
     - at least 55 deg
     - 69.4 deg
     - 60.6 deg (ff_hot)
     - met
     - extracted DDOFA (stab)
   * - Phase margin, first common-mode loops
     - at least 55 deg
     - 65.0 deg
     - 60.1 deg (ff_hot)
     - met
     - extracted DDOFA (stab)
   * - Phase margin, second common-mode loops
     - at least 55 deg
     - 64.6 deg
     - 59.5 deg (ff_hot)
     - met
     - extracted DDOFA (stab)
   * - Phase margin, constant-gm servo (own row)
     - at least 55 deg
     - 67.2 deg
     - 65.3 deg (ff_cold)
     - met
     - extracted DDOFA (stab)
   * - HD3, 400 mVppd, 1 MHz
     - at most -40 dBc
     - -42.9 dBc
     - -41.9 dBc (ss_cold)
     - met
     - extracted DDOFA (hd3)
   * - HD3 at tt (stretch)
     - at most -50 dBc
     - -42.9 dBc
     - tt only
     - missed
     - extracted DDOFA (hd3)
   * - Input noise, 10 kHz to 5 MHz (.noise estimate)
     - at most 200 uVrms
     - 196.1 uVrms
     - tt only
     - met
     - extracted DDOFA (noise)
   * - Enable to ready, 200 mV held
     - at most 1.5 us
     - 1.025 us
     - 1.026 us (ss_cold)
     - met
     - extracted DDOFA (wake)
   * - Settle error from ready
     - at most 1 %
     - 0.221 %
     - 0.482 % (ss_cold)
     - met
     - extracted DDOFA (wake)
   * - Settled output against 200 mV (own row)
     - -0.5 to 0.5 dB
     - 0.24 dB
     - 0.42 dB (ff_hot)
     - met
     - extracted DDOFA (wake)
   * - Bias lines within 1% from en (own row)
     - at most 200 ns
     - 162 ns
     - 176 ns (ss_hot)
     - met
     - extracted DDOFA (bias)
   * - Supply current, disabled
     - at most 2 uA
     - 
     - 0.85 uA (ff_hot only)
     - met
     - extracted DDOFA (power)
   * - Supply current, active
     - at most 5 mA
     - 3.51 mA
     - tt only
     - met
     - extracted DDOFA (power)
   * - Output offset sigma, 30 samples (stretch)
     - at most 5 mV
     - 5.93 mV
     - tt only
     - missed
     - extracted DDOFA (offset)
   * - Q, VC for 4 MHz (stretch)
     - 0.6 to 0.82
     - 0.632
     - 0.594 (ss_cold)
     - missed
     - extracted DDOFA (stab)
   * - Q, VC for 6 MHz or the end of the span (stretch)
     - 0.6 to 0.82
     - 0.695
     - 0.955 (ss_hot)
     - missed
     - extracted DDOFA (stab)
   * - Model's f0 against the filter, five VC settings
     - at most 5 %
     - 0.47 %
     - 2.97 % (ss_cold)
     - met
     - model against the extracted DDOFA (model)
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

Every phase margin is taken by double injection at every point that the stab bench opens,
and is the lowest over the 4, 5 and 6 MHz settings, the 4 MHz setting with 200 mV held at
the input, and VC = 0 V, where the triodes are open, with and without the held input. Every
lowest point lies at VC = 0 V. The rows that the specification sets at tt alone were also
run at every corner as stretch rows: input noise 163 to 232 uVrms, active current 2.64 to
4.80 mA, disabled current up to 0.85 uA. The model's Q and input noise at tt lie within
0.2% and 0.02% of the transistors', and its HD3 reads 7.8 dB off theirs.

Layout
------

Four leaves are drawn, each by its own Magic script from the kit's device generators
(``make layout``), and each passes DRC (the kit's KLayout deck and Magic's full rules) and
LVS (Magic and netgen) in its own configuration, which also holds one row on that leaf with
its extraction. The switches are still schematics, and the level that joins the leaves,
wasp_core, is not drawn. LAYOUT_RUN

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
     - pm_block DDOFA_ROW
   * - bias
     - the servo's replica pair and reference resistor in one common-centroid line between
       dummies, mirrors in one orientation, the MIM capacitors below
     - 14,348
     - bias_start BIAS_ROW
   * - triode_pair, two in the macro
     - both triodes as single fingers p n n p in one deep n-well, each side's bypass
       capacitor and resistor beside it
     - 2,188
     - q_5mhz TRIODE_ROW
   * - banks, one in the macro
     - 118 MIM units of 1.56 pF, C1 (15 a side), C2 on the output (11) and behind its lead
       (33), every group's centroid on the array's centre, in a ring of 51 dummies, lead
       resistors beside their trunks
     - 172,050
     - q_5mhz BANKS_ROW

The leaves add up to 0.253 mm2 in the macro (two DDOFAs, two triode pairs, the bias, the
banks, and the sequencer's 43.9 um square from the flow), of which the banks take two
thirds. With the switches and the wiring between the leaves, for which a fifth more is
allowed, the macro comes to about 0.30 mm2, for example 550 by 550 um. That is an estimate
from the leaves' areas and not a drawn floorplan.

The triode pair's and the banks' configurations take the drawn DDOFA as well: with its
schematic, which has none of its extraction's wiring, Q at ss_cold reads 0.584 whatever the
leaf (ac bench, every block from its schematic, commit f4177f8), under the 0.6 of the row,
while the filter with the DDOFA drawn reads 0.614 there.

Curves
------

The layout was redrawn on commit 62b75db (``make layout-plot``), and the model's HD3 and
noise curves at tt on commit 0403bf2 (``make model-tt``, extracted DDOFA), which differs
from 62b75db only by the decoupling capacitor on the bias line ncas. The response, the
wake-up and f0 and Q against VC are from commit ab40768 (``make main`` and ``make
model-corners``), before the C2 split and the compensation change.

.. figure:: plots/response_tt.png

   Response over VC at tt (the tune bench's settings from 3 to 8 MHz, extracted DDOFA,
   ``make all``).

.. figure:: plots/model_tuning.png

   f0 and Q against VC at the five corners. Lines are the model, points the filter with
   the extracted DDOFA (``make model-corners``, part of ``make all``).

.. figure:: plots/model_hd3_tt.png

   HD3 against output amplitude at tt with a 1 MHz tone, from the model, with the
   transistors' figure at 400 mVppd (``make model-tt``). The model reads 7.8 dB better
   than the transistors there, so the curve gives the shape of the law and not its level.

.. figure:: plots/model_noise_tt.png

   Output and input-referred noise density at tt from 10 kHz to 50 MHz, from the model,
   checked at 1 MHz against the transistors' .noise (``make model-tt``).

.. figure:: plots/wake_tt.png

   Wake-up at tt with 200 mV held at the input (extracted DDOFA, ``make all``).

.. figure:: plots/ddofa_layout.png

   Layout of the DDOFA with its compensation capacitor (``make layout-plot``).

.. figure:: plots/bias_layout.png

   Layout of the bias block, the replica row in the middle and the servo's capacitor at the
   bottom left (``make layout-plot``, commit 8d0f78e).

.. figure:: plots/triode_pair_layout.png

   Layout of one triode pair with its two bypasses (``make layout-plot``).

.. figure:: plots/banks_layout.png

   Layout of the capacitor banks, the unit array with its m5 tracks and the trunks and lead
   resistors on either side (``make layout-plot`` on commit 67b706f).

.. figure:: plots/seq_layout.png

   The sequencer placed and routed by the kit's OpenROAD flow (``make flow``). It is not
   yet part of the macro's layout.
