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

Rf and Ra are nfet_01v8_lvt triode pairs whose gates follow VC. Q is set by the ratio of
C1 (30.8 pF a side) and C2 (37.6 pF a side), and VC moves f0 alone. Both capacitors are
cap_mim_m3_1 banks.

.. code-block:: text

    vinp/vinn ─► A ┌────────┐ X ─► x1 ──[Rf]─────────────────┬─► voutp/voutn
                   │ DDOFA1 │◄─ B (x1)                       │   (1 pF per side)
                   │        │ Y ─► crossed into the output ──┤
                   └────────┘ Z ─► node A ──[C1]             │
    node A ──────► A ┌────────┐ X ─► x2 ──[Ra]───────────────┤
                     │ DDOFA2 │◄─ B (x2)                     │
                     └────────┘ Y, Z ────────────────────────┴──[C2]
    ib, en ─► bias (mirrors, common mode, power-down)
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

The output common mode is set inside the macro (VCM_FIGURE). The input common mode
must match it within a few tens of millivolts, because the first amplifier compares the
input with its X node, which is held at the output's common mode.

Enable and ready
----------------

en must be low while vdd ramps. The sequencer's flops are cleared by en low, and an
unknown state after a ramp with en high is cleared only by the next en low.

On the rising edge of en the clock reaches the sequencer through one AND gate. Two
clock cycles synchronise en, then the sequencer holds C1 shorted and the output clamped
for N_HOLD = 20 cycles, releases both, and asserts ready N_SETTLE = 30 cycles later. ready
therefore rises on the 52nd clock edge after en, 1.04 us at 50 MHz, and the output is then
within 1% of its final value. When en rises with clk high, the gate's edge falls in the
flops' recovery window and ready can come one cycle later, never earlier.

en low clears every flop at once, whatever the clock does: ready falls with en, the
core is disabled, and a glitch of en, however short, restarts the sequence. A stopped
clock stops the count and the sequence resumes when the clock returns.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - en to ready, 50 MHz clock
     - 52 clock cycles
   * - Hold (C1 shorted, output clamped)
     - clock edges 1 to 22 after en
   * - en low to ready low
     - one gate delay
   * - Supply current while en is low
     - IDD_OFF_FIGURE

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

TUNING_TABLE

Performance
-----------

PERFORMANCE_TABLE

Curves
------

.. figure:: plots/response_tt.png

   Response over VC at tt (extracted DDOFA, ``make all``).

.. figure:: plots/wake_tt.png

   Wake-up at tt with 200 mV held at the input (extracted DDOFA, ``make all``).

.. figure:: plots/ddofa_layout.png

   Layout of the DDOFA with its compensation capacitor (``make layout-plot``).
