Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They
worked concrete cases through it by hand from the kit's model cards, e-test tables and
Liberty files and ran no circuit. A second reading of the plan found three more cases
(S1 to S3). Each fault below was fixed in the plan or in the circuit. The last column
names the run that covers it. Rows of the specification are named as in its limits.
After the first landing the plan gained its overdrive window, and a third reading of the
plan found T1 to T5. The change to the amplifier and the resistor arrangement that answers
them was reviewed before it was built (U1 to U7, in the second table).

A bench or row named in the last column is run by the whole sign-off run of
signoff/wasp.toml (or signoff/ddofa.toml for the loop bench), whose latest figures, on
commit af04fba, are in the README and the datasheet. A make target is a record run outside
sign-off, written up in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 5 38 12 30 15

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A pfet_01v8 quad can't conduct at 0.6 V common mode on 1.62 V. At ss, -40 C it
       needs about 1.16 V of VSG for 25 uA, which puts its source above the rail.
     - blocks every row at 1.62 V
     - The quad and the CMFB pairs are pfet_01v8_lvt.
     - ``make quad-op``, and every row at ss_cold
   * - R2
     - With the quad grouped by port, each pair of the first amplifier carries the
       whole input and steers fully at 400 mVppd. A 200 mV DC input during wake-up
       leaves the loop no solution.
     - blocks hd3 and wake_settled
     - The quad is grouped by side (ap with bp, an with bn), so each pair carries the
       loop error only.
     - hd3 at every corner, wake with 200 mV held
   * - R3
     - The second amplifier's output pole was 87 MHz at tt and lower at ff_cold and
       at 4 MHz, giving 37 to 45 degrees.
     - blocks pm_ddofa2
     - Impedance level halved. With S1's topology the second amplifier's loop node is
       its own X pair, loaded like the first one's.
     - stab at every corner, at the 4, 5 and 6 MHz settings
   * - R4
     - The plan's rule for the rise of Q with amplifier excess phase was twice too
       large.
     - risks q_5mhz
     - Q is set from the capacitor ratio and checked by simulation per corner.
     - q_5mhz at every corner, q_5mhz_mismatch
   * - R5
     - At ss_hot with VC = 1.62 V and capacitors high, f0 tops out below 6 MHz for a
       large tt overdrive.
     - blocks tune_high
     - tt overdrive near 0.22 V at 5 MHz, VCM near 0.60 V, the VC switch a
       transmission gate.
     - tune at ss_hot, hd3 at ff_cold
   * - R6
     - The integrating node has no DC path, so the X pair's output conductance sets
       H(0) = 1 + Rf/ro.
     - risks gain_dc
     - X, Y and Z pairs cascoded.
     - gain_dc
   * - R7
     - Each output device's current error reaches the output multiplied by gm_o Rf,
       in offset and in noise.
     - misses offset_sigma, risks noise_in
     - Output devices at low gm/I and long L.
     - offset_sigma (stretch), noise_in
   * - R8
     - A synchroniser and a clock gate on the free clock draw 3.8 uA at ff, 85 C and
       50 MHz while disabled.
     - blocks idd_disabled
     - One AND gate driven by en stops the clock at the pin, with nothing ahead of it.
     - power, with the clock running in the disabled window
   * - R9
     - The bench's 10 uA has no defined path while disabled.
     - risks idd_disabled
     - A series switch opens the ib path. Benches feed ib through a PMOS mirror from
       their own rail, and supply current is the macro's vdd alone.
     - power, wake starting disabled
   * - R10
     - en is the only reset and is sampled on a clock that it gates, so ready can stay
       high after en falls, and a short glitch is missed.
     - risks wake_settled and the disabled state
     - Every sequencer flop is cleared asynchronously by en low. en must be low while
       vdd ramps.
     - seq bench (rows seq_bench and seq_reset: en glitches, en falling during hold and
       after ready, unknown outputs after en low on the gate netlist), ``make events``
   * - R11
     - C1 is grounded, so shorting it pulls its node to 0 V and saturates three loops.
     - risks wake_time and wake_settled
     - C1 is shorted between its two nodes and the output clamped through a finite
       resistance, all released together.
     - wake at every corner
   * - S1
     - In the plan, Rf carries the whole input from X1 into the second amplifier's
       output, whose closed-loop impedance is inductive and near 0.2 R at 20 MHz. The
       feedthrough caps the stopband near 14 dB against 22 dB. The plan's topology
       with this project's amplifier gives 12.8 dB at tt on the schematic
       (``make plan-stopband``).
     - blocks stopband
     - Both integrators are voltage-to-current converters into grounded capacitors.
       The amplifier has a third output pair Y, and the first amplifier's Y pair is
       crossed into the output, where it cancels Rf's current.
     - stopband at every corner; ``make plan-stopband`` repeats the run of the plan's
       topology
   * - S2
     - Phase margin read at one VC can pass while the 4 MHz setting, where the
       resistors are largest, fails.
     - risks the four margins
     - The stab bench finds VC for 4, 5 and 6 MHz at each corner and reports each
       loop's lowest margin. It also opens the loops with the wake bench's 200 mV held,
       which starves one side's triodes.
     - stab at every corner
   * - S3
     - The wake bench compares the output with its own last value, so an output stuck
       in its clamp passes.
     - hides a wake-up fault
     - The final value is taken from a separate operating point of the enabled core
       with hold released, and must be within 0.5 dB of the 200 mV input.
     - wake, row wake_final of the project's own configuration
   * - T1
     - At ff_cold, 4 MHz setting, 200 mV held, the starved triode sits at threshold at
       3.5 to 3.8 times its nominal resistance, so the span of the X resistance the
       loops must tolerate is 7 to 8 to 1, not 5 to 1.
     - blocks pm_ddofa1, pm_ddofa2, wake_settled
     - Each amplifier's loop is made to hold its margin for any resistance at X up to an
       open triode (see U1 to U7 for the change).
     - stab at every corner with the held point; ``make crossings`` at ss with passives
       low
   * - T2
     - VC may be 0 V, where the triodes are open and R is unbounded. The loops were
       unstable there (-171.6 and -167.4 degrees at tt, stab bench, schematic).
     - blocks pm_ddofa1, pm_ddofa2 for a legal VC
     - As T1. The stab bench opens the loops at VC = 0 V and at VC = vdd among the points
       of its rows.
     - stab at VC = 0 V and VC = vdd at every corner
   * - T3
     - W 11 already met the 6 MHz ceiling at ss_hot, so moving the p-well gave the 4 MHz
       end no overdrive.
     - gives the fast cold end nothing
     - Triodes in deep n-well with the p-well on vcm and W 10, so that 6 MHz at ss_hot
       needs VC = 1.55 V; W 12 once the bypass RC was added (U1).
     - tune at ss_hot, figure vc_6mhz_v
   * - T4
     - Q used 95% of its window in 1/Q over the corners, and the leads follow the
       passives, smallest where the amplifiers lag most.
     - blocks q_5mhz
     - Gain-bandwidth held flatter over the corners and the tt target set from the
       spread over corners and crossings.
     - ac at every corner, ``make crossings``
   * - T5
     - With X held at the output's common mode, the triodes' second-harmonic current
       flows into the output, whose common mode is soft at 2 MHz, so HD3 at ff_cold stays
       near -38 dBc.
     - fails or ties hd3
     - The X hold's correction is taken back out of the output by an equal and opposite
       change in the Y pair's current, in both amplifiers.
     - hd3 at every corner and at ``make crossings``

The change to the amplifier and the resistor arrangement that answers T1 to T5 (the X
common-mode hold, the bypass RC across each triode, the faster gain path and the
res_high_po zero resistor) was reviewed on a copy before it was built, by a reviewer who had
no part in it. The reviewer ran operating points, one AC sweep and one release transient of
the proposal with the kit's start-up settings. Each finding and what answers it:

.. list-table::
   :header-rows: 1
   :widths: 5 38 12 30 15

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - The tuning range missed 6 MHz at ss_hot (5.70 MHz at VC = 1.62 V): the output
       common mode sat 50 mV high (U2), and the bypass capacitor adds to the s² term,
       lowering f0 by about 3.7% at a fixed conductance.
     - blocks tune_high at ss_hot
     - U2 fixed first, then the triodes widened from W 10 to W 12 to carry the bypass.
     - tune at ss_hot, figures f0_high and vc_6mhz_v
   * - U2
     - Without a cascode on the output diodes the 1:2 mirror gave 104 to 131 uA
       instead of 150 uA per sink; the output common mode sat 50 to 65 mV above vcm,
       and the quad's two ports 48 to 62 mV apart.
     - causes U1, feeds U3
     - The cascodes on the output diodes are back (W 15, L 0.5).
     - ``make op-check`` (DC gain with 200 mV held at every corner), gain_dc
   * - U3
     - DC gain +0.92 dB at ss_cold with the ports apart (U2).
     - risks gain_dc, passband at ss_cold
     - As U2.
     - ``make op-check`` prints the DC gain at every corner; gain_dc at tt
   * - U4
     - During hold at ss_cold the X hold's actuator ran out of range and one Y branch
       of the first amplifier cut off, because the Y steering was gated by pcas.
     - risks wake_settled at ss_cold
     - The Y steering is gated by vcm, the hold's mirror is lvt, and the sense devices
       are W 40 in weak inversion.
     - wake at every corner (wake_settled, wake_final)
   * - U5
     - The first loop had 29.6 deg at ff_cold with VC = vdd, a legal input.
     - risks the stability rows at a legal VC
     - Cc 4 pF and a bypass resistor of about 700 ohm, then the gate limit of X1.
     - stab at VC = vdd; ``make vc-top-step`` (an input step with VC at vdd settles at
       every corner, schematic)
   * - U6
     - The converter's excess phase rises from cold to hot (5.2 to 7.6 deg at 5 MHz), so
       requirement 4 is not met and Q rises at ss_hot.
     - risks q_5mhz at the hot corners
     - Not fixed: the bias does not rise with temperature. Q is centred on the capacitor
       ratio from the spread over the corners. The loop bench prints the excess phase.
     - ac at every corner, loop (excess_phase_5mhz_deg), ``make crossings``
   * - U7
     - The proposal's figures were taken on another triode and could not be traced to
       the netlist proposed; the current count left out the folding sinks.
     - misleads review
     - Every figure was rerun on the merged tree and quoted with its bench and corner.
     - the whole sign-off run

After the corners were closed on the drawn DDOFA the plan gained a bias that holds the
lag-setting transconductances over temperature and the measurement of every loop by double
injection, and its third reading found V1 to V5. The servo and the long bank leads that
answer them were then reviewed as a written proposal, before they were built into the
filter, by a reviewer who had no part in them, whose findings are P1 to P3. The reviewer
stood an ideal current in for the servo on copies of the landed circuits and ran operating points and the loop bench
there (schematic). A first cut of the servo was built on a separate branch while the review
ran, and the findings were applied before it was merged.

.. list-table::
   :header-rows: 1
   :widths: 5 38 12 30 15

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Leads sized to cancel the lag at 5 MHz at tt can't cancel it at every f0 and
       corner, because the lag grows as f0 squared and, under a poly-referenced servo,
       as the square of the passives, while the lead grows as f0 and as the passives.
       About 59 of each 100 ohm lead was the resistor's head.
     - risks q_5mhz and q_5mhz_mismatch
     - Each lead is two res_high_po strips of W 5.73 and L 5.84 (the body carries 86%
       of its 202 ohm). With leads that only cancel the lag at tt, Q spanned 0.594 to
       0.897 under the servo, so the leads were doubled to damp the slow corners
       harder and C2/C1 was raised to 2.61 (C1 25.3 pF, C2 66 pF, design notes).
     - q_5mhz at every corner, q_4mhz and q_6mhz (stretch), loop
       (excess_phase_5mhz_deg)
   * - V2
     - Voltage injection alone reads the loops high once the B gates load X, by 4 to
       8 deg with the triodes open.
     - blocks pm_ddofa1, pm_ddofa2, pm_cmfb1, pm_cmfb2, pm_block
     - Every margin of the stab and loop benches is taken by double injection where it
       can set the row; ``make loop-injection`` prints both and their difference at
       every point.
     - stab and loop at every corner
   * - V3
     - If vcm's reference followed the servo it would leave its zero-temperature
       point and move by up to 70 mV.
     - blocks gain_dc, risks hd3
     - vcm, pbias (the X hold's sense tails), pcas and ncas stay on the bench current.
     - gain_dc, ``make op-check``
   * - V4
     - The X hold's steering starves at ss_cold if it follows the servo.
     - risks wake_settled, hd3 at ss_cold
     - The steering follows the servo (P1) at its old 160 uA. A 240 uA steering that
       kept 42 uA a side at ss_cold cost the hold's loop 5 deg, the input noise and the
       model's f0 at ss_cold, and was taken back. The wake bench with 200 mV held is
       the judge at ss_cold.
     - wake and hd3 at ss_cold
   * - V5
     - The CI budget was out of date and the new checks would add about a third.
     - misses the 30 minute aim
     - The tune bench searches from a 0.1 V grid; double injection only where a margin
       can be set; the servo's loop is opened at one point.
     - the README's core-minutes from the run's own logs
   * - P1
     - Under the servo the output sinks carry 0.7 to 1.5 times their tt current, while
       the tops are set through a CMFB whose tails and the steering stayed on the bench
       current. At ff_hot the output common mode fell to 0.37 V and the quad steered
       fully; at ss_cold it rose to 0.71 V.
     - blocks gain_dc, offset, q_5mhz, hd3, wake_settled
     - The CMFB tails and the steering follow the servo, so every source that balances
       a sink keeps the sink's ratio.
     - ``make op-check``, gain_dc, wake and hd3 at every corner
   * - P2
     - The excess phase still moves by about 3 deg from -40 to 85 C at ff, because the
       output pair sits at a stronger inversion than the quad and the reference
       resistor's body rises 5.6% over the range.
     - misses the 1.5 deg aim of the plan, risks q_5mhz
     - Not fixed. Replicas at L 0.5, 1.5 and 2.25 were tried and none held the swing
       under 1.5 deg (design notes). The leads and C2/C1 absorb what is left.
     - loop at every corner (excess_phase_5mhz_deg)
   * - P3
     - The servo's own mismatch (a 22 mV reference against the replica's 2.3 mV offset,
       and a mirror error multiplied by four) is about 10% of gm, common to both
       amplifiers.
     - risks q_5mhz_mismatch
     - The reference current and Iref were doubled to 20 uA (about 50 mV across Rref)
       and the servo's mirror widened to W 32. The replica's tail sigma fell from 19% to
       9% (bias bench, 10 samples at tt).
     - q_5mhz_mismatch, the bias bench's mismatch run

Once the servo had landed, double injection showed the second loop at 27.4 deg with the
triodes open, and the landed netlists traced it to the lead in series with the whole C2
bank. The plan gained its requirement on the output node inside the second loop and a
corrected requirement on the open-triode margin, and its fourth reading found W1 to W6. The
C2 split and the compensation change that answer them are described in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 5 38 12 30 15

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The 202 ohm lead in series with the whole C2 bank leaves the output resistive above
       11.6 MHz, and X2, Y2 and Z2 all drive it, so the second loop sees the bypass plus
       about three times the lead up to its crossover: 37.7 deg at tt and 27.4 deg at
       ss_cold with the triodes open.
     - blocks pm_ddofa2
     - C2 is split into one unit straight on the output and three behind their own lead of
       about 360 ohm, so the output stays capacitive above f0.
     - stab, second loop, every point and corner by double injection
   * - W2
     - A floor on the triodes' gate voltage doesn't bound R once a DC input is held, and no
       stab point had VC = 0 V with the input held.
     - risks every loop margin at a legal input
     - No floor is used. The stab bench opens every loop at VC = 0 V with 200 mV held
       (point vc0_held).
     - stab at every corner
   * - W3
     - The loop bench's row on the amplifier alone runs up to an open triode, and the first
       loop is the same amplifier with the same load, 10 to 13 deg short of 60 at the fast
       corners.
     - blocks pm_block, pm_ddofa1
     - The amplifier's compensation is changed (zero resistor, bypass resistor, the output
       mirror's diodes and the X hold's sense pairs, design notes), and its lag at 5 MHz is
       carried back into the capacitor ratio.
     - loop (pm_block), stab first loop and X holds, every corner
   * - W4
     - The second loop's points other than VC = 0 V were read by voltage injection alone,
       8 to 10 deg high, so its tuning settings at the cold corners sat near 48 to 58 deg.
     - blocks pm_ddofa2 at the tuning settings
     - Every stab point of every loop is taken by double injection, each on its own
       operating point, and each point's margin by both methods is printed in the bench's
       log.
     - stab at every corner; ``make crossings`` at the fast-cold passives-high crossing
   * - W5
     - The C2 lead both damps the filter and lowers R at 5 MHz. Moving the damping onto
       C1 or into a larger bypass loses the second job (noise near 209 uVrms, HD3 near
       -39.5 dBc) or spreads Q (0.58 to 0.89).
     - other ways fail noise_in, hd3, q_5mhz, tune_high
     - The split keeps both jobs, and the noise, HD3 at ss_cold and the attenuation at
       20 MHz are held in the acceptance.
     - noise at tt, hd3 and ac at every corner
   * - W6
     - A replica-set floor on the gate would track the wrong threshold and fight the
       radio's tuning source.
     - risks idd_active and the disabled state
     - Withdrawn with W2.
     - none needed
   * - X1
     - At VC = vdd, f0 15 MHz, Q 3, first loop 22.4 deg (ff_cold).
     - blocks pm_ddofa1 at a legal VC
     - A gate limit tracking the triodes and servo stops f0 near Q 1.1.
     - stab at VC = vdd, pm_limit
   * - X2
     - Held gates sat at VC, not the limit: at VC = vdd, output 32.4% off after ready
       (ff_cold).
     - blocks wake_settled at a legal VC
     - Held, the gates take the limit's node, fed through 4 kohm.
     - wake at VC = vdd
