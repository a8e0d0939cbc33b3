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
cap_mim_m3_1 banks, C1 (25.3 pF a side) and C2 (66 pF a side), each behind a res_high_po
lead Rz of about 200 ohm. The leads add Rz (C1 + C2) to the damping term and Rz C1 C2 Rf
to the second-order term, so Q is set by the ratio of C2 to C1 together with the leads,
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
circuit, and every bias line is within 1% of its final value BIASNS after en rises (bias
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
     - 0.79 uA at most (ff_hot, 85 C)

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
     - 3.70
     - 1.102
     - 0.18
     - 30.7, 37.8
     - 1.248
     - 1.369
   * - ss_cold
     - 5.17
     - 1.168
     - 0.07
     - 34.4, 42.3
     - 1.269
     - 1.359 (5.94 MHz)
   * - ss_hot
     - 2.73
     - 1.084
     - 0.18
     - 34.4, 42.3
     - 1.322
     - not reached (5.49 MHz at most)
   * - ff_cold
     - 6.03
     - 1.140
     - 0.29
     - 27.3, 33.6
     - 1.199
     - 1.253
   * - ff_hot
     - 2.97
     - 1.048
     - 0.25
     - 27.3, 33.6
     - 1.235
     - 1.392

K, VG0, theta and the capacitors come from the model bench's block simulations, and the
VC settings are those at which the model bench ran the filter (extracted DDOFA), whose
f0 there lies within 2.5% of the target (whole sign-off run on commit aa0f408). The
continuous range with Q at most 1.0 ends at 5.49 MHz at ss_hot and 5.88 MHz at ff_hot
(tune bench), so the top of the tuning range is not met at the hot corners. Q rises with
f0 along the range, from about 0.61 at 4 MHz to 0.82 at 6 MHz at tt.

Performance
-----------

Every figure below comes from one whole sign-off run (``signoff run
signoff/wasp.toml`` in ``.ci/run`` on a clean clone, commit aa0f408). The analog rows
simulate the filter with the drawn DDOFA extracted in both integrators and the other
blocks as schematics. The worst figure is the worst over tt, ss_cold (1.62 V, -40 C),
ss_hot (1.62 V, 85 C), ff_cold (1.98 V, -40 C) and ff_hot (1.98 V, 85 C), with resistors
and capacitors high at ss and low at ff. Rows marked open are not met and stay on the
pending list with their analysis.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Corner
     - Status
     - Source (bench)
   * - Lowest f0 of the tuning range
     - at most 4 MHz
     - 0.14 MHz
     - ff_cold
     - met
     - extracted DDOFA (tune)
   * - Highest f0 of the tuning range
     - at least 6 MHz
     - 5.49 MHz
     - ss_hot
     - open
     - extracted DDOFA (tune)
   * - Q, VC for 5 MHz
     - 0.60 to 0.82
     - 0.857
     - ss_hot
     - open
     - extracted DDOFA (ac)
   * - Q, VC for 5 MHz, 10 mismatch samples
     - 0.60 to 0.82
     - 0.653
     - tt
     - met
     - extracted DDOFA (ac)
   * - DC gain, VC for 5 MHz
     - -0.5 to 0.5 dB
     - 0.104 dB
     - tt
     - met
     - extracted DDOFA (ac)
   * - Attenuation at 20 MHz
     - at least 22 dB
     - 25.3 dB
     - ff_cold
     - met
     - extracted DDOFA (ac)
   * - Phase margin, first DDOFA's loop
     - at least 55 deg
     - 52.2 deg
     - ff_cold
     - open
     - extracted DDOFA (stab)
   * - Phase margin, second DDOFA's loop
     - at least 55 deg
     - 46.0 deg
     - ss_cold
     - open
     - extracted DDOFA (stab)
   * - Phase margin, first common-mode loops
     - at least 55 deg
     - 54.5 deg
     - ff_cold
     - open
     - extracted DDOFA (stab)
   * - Phase margin, second common-mode loops
     - at least 55 deg
     - 53.9 deg
     - ff_hot
     - open
     - extracted DDOFA (stab)
   * - HD3, 400 mVppd, 1 MHz tone
     - at most -40 dBc
     - -43.0 dBc
     - ss_cold
     - met
     - extracted DDOFA (hd3)
   * - HD3 at tt (stretch)
     - at most -50 dBc
     - -44.9 dBc
     - tt
     - missed
     - extracted DDOFA (hd3)
   * - Input-referred noise, 10 kHz to 5 MHz, .noise estimate
     - at most 200 uVrms
     - 195.5 uVrms
     - tt
     - met
     - extracted DDOFA (noise)
   * - Enable to ready, 200 mV held
     - at most 1.5 us
     - 1.026 us
     - ss_cold
     - met
     - extracted DDOFA and the sequencer's gate netlist (wake)
   * - Output error after ready
     - at most 1%
     - 0.07%
     - ff_hot
     - met
     - extracted DDOFA and the sequencer's gate netlist (wake)
   * - Settled output against the 200 mV input (the project's own row)
     - -0.5 to 0.5 dB
     - 0.44 dB
     - ff_hot
     - met
     - extracted DDOFA and the sequencer's gate netlist (wake)
   * - Supply current, disabled
     - at most 2 uA
     - 0.79 uA
     - ff_hot
     - met
     - schematic with the extracted DDOFA (power)
   * - Supply current, active
     - at most 5 mA
     - 3.21 mA
     - tt
     - met
     - schematic with the extracted DDOFA (power)
   * - Output offset sigma, 30 fixed-seed samples (stretch)
     - at most 5 mV
     - 7.07 mV
     - tt
     - missed
     - schematic with the extracted DDOFA (offset)
   * - Model's f0 against the filter, five VC settings from 4 to 6 MHz
     - at most 5%
     - 2.42%
     - ss_cold
     - met
     - model against the extracted DDOFA (model)
   * - Sequencer bench failures
     - 0
     - 0
     - no corner
     - met
     - RTL in Icarus (seq)
   * - Unknown sequencer outputs after en low
     - 0
     - 0
     - no corner
     - met
     - gate netlist in Icarus (seq)
   * - Routing violations of the sequencer
     - 0
     - 0
     - no corner
     - met
     - routed layout, kit's OpenROAD flow (flow)
   * - Worst slack, slow view (ss, 1.60 V, -40 C), 5% derate
     - at least 0 ns
     - 0.792 ns
     - slow view
     - met
     - routed layout (flow)
   * - Worst slack, fast view (ff, 1.95 V, -40 C), 5% derate
     - at least 0 ns
     - 0.235 ns
     - fast view
     - met
     - routed layout (flow)

The phase margins are the lowest over the 4, 5 and 6 MHz settings, the 4 MHz setting with
200 mV held at the input, and VC = 0 V, where the triodes are open. Every miss lies at
VC = 0 V, and at the tuning settings the differential loops keep 73 deg or more. The rows
that the specification sets at tt alone were also run at every corner as stretch rows:
input noise 157 to 249 uVrms, active current 2.76 to 3.45 mA, disabled current up to
0.79 uA. The model's Q and input noise at tt lie within 0.6% and 0.3% of the transistors',
and its HD3 reads 17.4 dB lower than theirs.

The drawn DDOFA passes DRC (the kit's KLayout deck and Magic's full rules) and LVS (Magic
and netgen) on 29,470 um2. Its own loop margin as a converter into the triode load
(``signoff run signoff/ddofa.toml`` in the same ``.ci/run``, extracted) is 58.5 deg at tt,
61.9 at ss_cold, 62.9 at ss_hot, 52.8 at ff_cold and 52.8 at ff_hot, open at the two fast
corners.

Curves
------

.. figure:: plots/response_tt.png

   Response over VC at tt (the tune bench's settings from 3.5 to 7 MHz, extracted DDOFA,
   ``make all``).

.. figure:: plots/model_tuning.png

   f0 and Q against VC at the five corners. Lines are the model, points the filter with
   the extracted DDOFA (``make model-corners``, part of ``make all``).

.. figure:: plots/model_hd3_tt.png

   HD3 against output amplitude at tt with a 1 MHz tone, from the model, with the
   transistors' figure at 400 mVppd (``make model-tt``). The model reads 17.4 dB better
   than the transistors there, so the curve gives the shape of the law and not its level.

.. figure:: plots/model_noise_tt.png

   Output and input-referred noise density at tt from 10 kHz to 50 MHz, from the model,
   checked at 1 MHz against the transistors' .noise (``make model-tt``).

.. figure:: plots/wake_tt.png

   Wake-up at tt with 200 mV held at the input (extracted DDOFA, ``make all``).

.. figure:: plots/ddofa_layout.png

   Layout of the DDOFA with its compensation capacitor (``make layout-plot``).

.. figure:: plots/seq_layout.png

   The sequencer placed and routed by the kit's OpenROAD flow (``make flow``). It is not
   yet part of the macro's layout.
