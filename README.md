# wasp-baseband

wasp-baseband is a tunable second-order Butterworth lowpass with a 5 MHz corner for one
baseband path of a receiver, built in SKY130 at 1.8 V. It is a hard macro with a
power-down state and a defined wake-up: the radio's duty-cycling controller can switch it
off between bursts and use its output as soon as ready rises. The corner is tuned from
4 to 6 MHz by the voltage VC.

```
 vinp/vinn ──► A ┌────────┐ X ──► x1 ──[Rf pair]───────────────┬──► voutp/voutn
  (gates only)   │ DDOFA1 │◄── B (senses x1)                    │     (1 pF each)
                 │        │ Y ──► crossed into the output ──────┤
                 └────────┘ Z ──► node A ──[Rz]──[C1 to vss]   │
                                    │                           │
           node A ──► A ┌────────┐ X ──► x2 ──[Ra pair]─────────┤
                        │ DDOFA2 │◄── B (senses x2)             ├──[C2a to vss]
                        └────────┘ Y, Z ─────────────────────────┴──[Rb]──[C2b to vss]
 ib, en ──► bias (servo, mirrors, vcm, power-down) vc ──► gate switch, limit ──► triodes
 clk, en ──► sequencer ──► hold (C1 shorted, output clamped), ready
```

Both integrators use one amplifier cell, a differential difference operational floating
amplifier (DDOFA), as a voltage-to-current converter. The first forces x1 to the input,
so the mixer's 1 kohm source sees only gates, and its X pair drives (vin - vout)/Rf. Its
Z pair copies that current into C1, and its Y pair, crossed, takes Rf's current back out
of the output node, so that the input never reaches the output through Rf. The second
converts node A into (vA - vout)/Ra, and its X, Y and Z pairs all drive C2, so
H(s) = 1/(1 + s Rf C1 + s^2 Rf Ra C1 C2 / 3). Rf and Ra are nfet_01v8_lvt triode pairs on
the tuning voltage, both devices of a pair in one deep n-well with their p-well on the
common mode, and the capacitors are one common-centroid array of equal cap_mim_m3_1 units,
15 in C1 and 44 in C2 a side. C1 (24.0 pF with its wiring) sits behind a res_high_po lead
of about 200 ohm. C2 (70.5 pF) is split: a quarter of its units sit straight on the output
and the rest behind their own lead of about 360 ohm, so that the output node stays
capacitive above f0, where the second amplifier's X, Y and Z pairs all drive it. A lead
adds its R C to the filter's damping term, so it lowers Q as the amplifiers' lag raises
it, and it grows with the poly at the slow corners, where that lag is largest. A 0.9 pF
capacitor with about 1.35 kohm in series bypasses each triode, so that each amplifier's
loop keeps a load when the triodes are open.

The triodes' gates follow VC up to a limit above the tuning range, so that f0 stays where
the amplifiers' lag leaves Q near 1 and every loop its margin with VC at vdd. A follower of
the triodes' own kind, on a current from the servo, compares its source with vcm, and a
shunt holds the gate where they meet, so the limit follows the triodes' K and threshold as
well as the amplifiers' bandwidth. f0 stops at Q 1.08 to 1.22 over the corners, 8.4 MHz at
tt in the sign-off run below. The gates sit behind 90 kohm and 10 pF. While held, switches
take them past the resistors to the limit's own node, which takes VC through about 4 kohm,
so at the release they sit at VC, or at the limit where VC lies above it.

Each DDOFA holds the common mode of its X pair at that of the far ends of its two
resistors. The correction is steered between the X and Y pairs with a fixed sum, so it
cancels at the output and the triodes' even-order current leaves neither X nor the output
(`make cm-harmonic`: 1.1 mV at 2 MHz on X1 at tt against 8.6 mV without the hold,
schematic).

The lines that set each converter's lag follow a constant-gm servo in the bias block
rather than the bench current. The servo holds the gm of a replica of one quad pair at
1/Rref, a res_high_po resistor, and drives the line pgm, which feeds the quad's tails, the
output transconductor, the CMFB's tails, the X hold's steering and, through nbias, the
folding sinks. The servo's lines carry 0.70 of their tt current at ss_cold and 1.42 times
at ff_hot. vcm, the cascode lines and the X hold's sense tails stay on the bench current.

The input quad and the common-mode feedback pairs are pfet_01v8_lvt, not the standard
pfet_01v8. At ss, -40 C and 1.62 V, with its gate at the 0.6 V common mode, a quad device
at 25 uA needs a VSG of 1.19 V as pfet_01v8, which leaves its tail no room under the
rail, and 0.73 V as pfet_01v8_lvt (`make quad-op`).

## Ports

| Pin | Direction | Function |
|---|---|---|
| vinp, vinn | in | differential input, 0.6 V common mode, from 1 kohm per side |
| voutp, voutn | out | differential output, 1 pF load per side |
| vc | in | tuning voltage, 0 V to vdd; above the tuning limit it draws up to 21 uA, and up to 165 uA while held; while disabled it leaks up to 0.57 uA at vdd (ff_hot) and 0.1 nA at 1.3 V (schematic operating points, ff_cold at 1.98 V for the currents, on a copy of commit 4adbb48) |
| en | in | enable; must be low while vdd ramps |
| clk | in | 50 MHz sequencer clock, stopped at the pin while en is low |
| ib | in | 10 uA bias current into the pin |
| ready | out | high when the output can be used |
| vdd, vss | supply | 1.62 to 1.98 V |

## Results

The [datasheet](doc/datasheet.rst) gives the macro's pins, operating conditions, timing,
tuning law, layout and every row with its curves. Every figure below was made by one whole
`signoff run signoff/wasp.toml` on a clean clone of commit af04fba. The
drawn leaves are extracted there: both DDOFAs, both triode pairs, the bias block and the
capacitor banks, each from its own script under layout/ and built by `make layout`. The
switches and the sequencer are simulated from their schematic and gate netlist, and the
level that joins the leaves, wasp_core, is a schematic with estimated loads on its nets.
The last column names the bench. The worst corner is the worst of tt, ss_cold, ss_hot,
ff_cold and ff_hot. Every row of the specification is met, and signoff/wasp.toml ends
SIGNOFF PASS.

| Row | Limit | tt | Worst corner | Status | Bench |
|---|---|---|---|---|---|
| DC gain, VC for 5 MHz | -0.5 to 0.5 dB | 0.126 dB | tt only | met | ac |
| Q, VC for 5 MHz | 0.6 to 0.82 | 0.656 | 0.611 (ss_cold) to 0.760 (ss_hot) | met | ac |
| Q, 10 mismatch samples | 0.6 to 0.82 | 0.637 to 0.698 | tt only | met | ac |
| Attenuation at 20 MHz | at least 22 dB | 22.26 dB | 22.06 dB (ff_hot) | met | ac |
| Lowest f0 of the tuning range | at most 4 MHz | 0.08 MHz | 0.23 MHz (ff_hot) | met | tune |
| Highest f0 of the tuning range | at least 6 MHz | 8.05 MHz | 6.13 MHz (ss_hot) | met | tune |
| Phase margin, first DDOFA | at least 55 deg | 68.0 deg | 57.1 deg (ff_hot) | met | stab |
| Phase margin, second DDOFA | at least 55 deg | 66.0 deg | 58.2 deg (ss_cold) | met | stab |
| Phase margin, first common-mode loops | at least 55 deg | 62.1 deg | 57.8 deg (ff_hot) | met | stab |
| Phase margin, second common-mode loops | at least 55 deg | 61.7 deg | 57.1 deg (ff_hot) | met | stab |
| Phase margin, constant-gm servo (own row) | at least 55 deg | 64.8 deg | 59.9 deg (ss_cold) | met | stab |
| Phase margin, tuning limit, VC at vdd (own row) | at least 55 deg | 80.3 deg | 73.8 deg (ff_cold) | met | stab |
| HD3, 400 mVppd, 1 MHz | at most -40 dBc | -42.9 dBc | -42.3 dBc (ss_cold) | met | hd3 |
| HD3 at tt (stretch) | at most -50 dBc | -42.9 dBc | tt only | missed | hd3 |
| Input noise, 10 kHz to 5 MHz (.noise estimate) | at most 200 uVrms | 196.0 uVrms | tt only | met | noise |
| Enable to ready, 200 mV held | at most 1.5 us | 1.025 us | 1.026 us (ss_cold) | met | wake |
| Settle error from ready | at most 1 % | 0.185 % | 0.448 % (ss_cold) | met | wake |
| Enable to ready, VC at vdd (own row) | at most 1.5 us | 1.025 us | 1.026 us (ss_cold) | met | wake |
| Settle error from ready to 0.9 us after it, VC at vdd (own row) | at most 1 % | 0.001 % | 0.154 % (ss_cold) | met | wake |
| Settled output against 200 mV (own row) | -0.5 to 0.5 dB | 0.24 dB | 0.42 dB (ff_hot) | met | wake |
| Bias lines within 1% from en (own row) | at most 200 ns | 172 ns | 195 ns (ss_hot) | met | bias |
| Supply current, disabled | at most 2 uA |  | 0.85 uA (ff_hot only) | met | power |
| Supply current, active | at most 5 mA | 3.55 mA | tt only | met | power |
| Output offset sigma, 30 samples, VC = 1.38 V (stretch) | at most 5 mV | 7.24 mV | tt only | missed | offset |
| Q, VC for 4 MHz (stretch) | 0.6 to 0.82 | 0.640 | 0.593 (ss_cold) | missed | stab |
| Q, VC for 6 MHz or the end of the span (stretch) | 0.6 to 0.82 | 0.699 | 0.957 (ss_hot) | missed | stab |
| Model's f0 against the filter, five VC settings | at most 5 % | 0.64 % | 3.19 % (ss_cold) | met | model |
| Model's HD3 against the filter at tt (stretch) | at most 3 dB | 0.18 dB | tt only | met | model |
| Sequencer bench failures | 0 | 0 | tt only | met | seq |
| Unknown sequencer outputs after en low | 0 | 0 | tt only | met | seq |
| Routing violations of the sequencer | 0 | 0 | tt only | met | flow |
| Worst slack, slow view, 5% derate | at least 0 ns | 0.792 ns | tt only | met | flow |
| Worst slack, fast view, 5% derate | at least 0 ns | 0.235 ns | tt only | met | flow |

f0 and Q are those of a second-order lowpass fitted to the differential response from
10 kHz to twice the frequency where its phase passes -90 degrees, each point weighted by
its relative error. C2's lead also puts a real zero and a third pole in the response, so
its pole pair lies below f0 with a higher Q, and the passband peaks more than an all-pole
response of the fitted Q would.

Every phase margin is taken by double injection at every point that the stab bench opens:
the 4, 5 and 6 MHz settings, the 4 MHz setting with 200 mV DC held at the input, VC = 0 V,
where the triodes are open, with and without the held input, and VC = vdd, where the
tuning limit holds the gates. Each row is the lowest of its loop over these points, and
the bench's log gives every point's margin by both injections. Every lowest point lies at
VC = 0 V but the first loop's at ss_cold, which lies at VC = vdd (65.5 deg). With VC at
vdd the first loop keeps 65.5 to 77.1 deg, the second 87.0 to 96.3 deg and the
common-mode loops 92.6 deg or more. A common-mode figure is the lower of the CMFB's margin
and the X hold's. The limit's own loop is opened at its shunt's gate with VC at vdd. The
sequencer counts are N_HOLD = 20 and N_SETTLE = 30.

The wake bench wakes the macro twice at every corner: with VC for 4 MHz, the slowest
setting of the range, and with VC at vdd, where the triodes' gates start furthest above
the tuning limit; the second run ends 0.9 us after ready. ready thus marks a settled output
for VC from the 4 MHz setting up to vdd. Under that setting the filter itself settles
later than ready: with VC at 1.15 V at tt the output is 1.8% off at ready, with the gates
at VC by the release (scratch deck of the core with hold driven directly, commit 4adbb48,
schematic switches). That case stands on the pending list.

The four planted faults of signoff/wasp.toml are caught: the X hold referred to vcm by the
DC gain, ready one cycle early by the sequencer bench, four of C1's 15 units a side drawn
as dummies by the attenuation at 20 MHz (21.58 dB at ff_hot), and C2's direct units drawn
as dummies by Q (0.389 to 0.518). The input noise, which the specification sets at tt
alone, is also printed at every corner, as a stretch row of the project's own that gates
nothing: 163 to 234 uVrms. The offset sigma over 10 samples at each corner read 7.5 to 9.2
mV in the same run, in a stretch row since dropped for CI time. The active current, set at
tt, is printed at ff_hot too, where it is largest (4.92 mA, own stretch row); the power
bench runs at tt and ff_hot alone. The offset figures are taken with VC at 1.38 V, above
the 6 MHz setting; the output devices' current errors reach the output through Rf, which
grows as VC falls, so the offset is larger at the 5 MHz setting. The model's Q, HD3 and
input noise at tt lie within 0.16%, 0.18 dB and 0.03% of the transistors'.

Each drawn leaf has its own configuration, which runs DRC (the kit's KLayout deck and
Magic's full rules), LVS (Magic and netgen) and one row on its extraction over the five
corners; all four ended SIGNOFF PASS in `signoff run` on the same clean clone:

| Configuration | Area | Row, worst corner (extracted) | Fault |
|---|---|---|---|
| signoff/ddofa.toml | 30,037 um2 | pm_block 57.7 deg (ff_hot) | compensation column open, caught by LVS |
| signoff/bias.toml | 14,199 um2 | bias_start 187.1 ns (ss_hot) | |
| signoff/triode_pair.toml | 2,188 um2 | q_5mhz 0.622 (ss_cold) | |
| signoff/banks.toml | 172,046 um2 | q_5mhz 0.620 (ss_cold) | C2's direct units behind the lead, caught by Q (0.470) |

The triode pair's and the banks' configurations take the drawn DDOFA too, since its
schematic alone reads Q 0.584 at ss_cold whatever the leaf is.

The `.ci/run` on a clean clone of commit 698be7b, from /work with an empty HOME, exited 0
after 23 minutes on 8 cores, with every figure above (each equal to that of the run on
commit af04fba). Its benches and faults took 111.0 core-minutes for signoff/wasp.toml and
7.2 for the four leaves' configurations, from the first to the last file of each run
folder (`python3 scripts/core_minutes.py build/signoff/NAME`), and the whole `.ci/run`
took 116.6 minutes of user and 3.3 of system time, inside the 150 aimed at for a machine
of 2 cores. The same circuits and benches vary widely in time between runs on this
machine: the `.ci/run` on commit 68aa1f6, whose commit after it changes only documents,
read 175.1 and 13.9 core-minutes and 187.2 minutes of user time, over the 150, and took 38
minutes. The wake bench, which now wakes the macro twice at every corner, is the largest
part. At ff_cold its transients take about 9.5 Newton iterations a time point against 4.5
at tt, with the old bypass as with the new hold path (ngspice's own counts over the first
0.6 us at tt and 1.2 us at ff_cold). Since the run on commit af04fba the stretch row of
the offset sigma at every corner (40 runs) is dropped, and the VC search's coarse grid
ends at 1.6 V, above the tuning limit at every corner, where each setting fell back on
source stepping:

| Bench | Runs | Core-minutes |
|---|---|---|
| wake | 5 | 49.2 |
| stab | 5 | 13.0 |
| model | 5 | 7.5 |
| bias | 5 | 6.1 |
| hd3 | 5 | 6.0 |
| power | 2 (tt, ff_hot) | 5.8 |
| ac | 15 (5 corners, 10 samples) | 5.2 |
| offset | 30 samples at tt | 4.6 |
| noise | 5 | 4.0 |
| tune | 5 | 3.3 |
| flow | 1 | 0.9 |
| seq | 1 | 0.0 |
| the four faults | | 5.4 |
| total, signoff/wasp.toml | | 111.0 |
| ddofa, bias, triode_pair and banks configurations | | 1.7, 1.2, 1.5 and 2.8 |

The corner crossings (`make crossings` on commit aa5424c, outside CI, not rerun with the
hold path of commit 4adbb48) miss nine rows, each on the pending list with its figure: the
open-triode and common-mode loops at ss_cold and ss_hot with passives low (42.8 deg at
worst), the servo at ff_cold with passives high (50.3 deg), HD3 there (-39.5 dBc) and Q at
ff_hot with passives high (0.958). With VC at vdd every loop keeps 66.9 deg or more at the
crossings, and the limit's loop 78.9 deg or more.

The response and wake-up plots below were drawn by `make main` on the circuits of commit
af04fba, and the layout on commit 689eea9 (`make layout-plot`), whose drawn leaves have
not changed since.

![Response over VC at tt](doc/plots/response_tt.png)

![Wake-up at tt](doc/plots/wake_tt.png)

![Layout of the DDOFA, 30,037 um2](doc/plots/ddofa_layout.png)

## Use

Two commands on a fresh machine, from the repository's root. The first sets everything
up, builds the sequencer's gate netlist from its RTL and each drawn leaf's GDS from its
layout script, and runs the main job: every bench of the filter at tt, printing each
bench's figures as it finishes with the time taken and the count left, and writing the
plots into doc/plots. It then runs the model and the hd3 bench at the five corners and the
model's records at tt (`make model-corners model-tt`), which draw the datasheet's other
curves and print each corner as it finishes.

    make all

The second passes the tests: the measurement code's pytest tests, then `signoff run` on
signoff/wasp.toml (every row of the specification) and on each drawn leaf's own
configuration (signoff/ddofa.toml, bias.toml, triode_pair.toml and banks.toml), each whole,
over every corner. CI runs it through `.ci/run`.

    make test

The project needs the machine's EDA tools on PATH: ngspice, Yosys (with read_slang),
Magic, netgen, KLayout, Icarus Verilog and OpenROAD, the kit's OpenROAD flow scripts
under FLOW_HOME, the SKY130 PDK under PDK_ROOT, and `signoff`, the sign-off command. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list, signoff/pending,
which CI prints.

Records that are not part of sign-off are make targets, each run once by hand and
written up in doc/design_notes.rst:

| Target | Record |
|---|---|
| `make quad-op` | the quad's operating point at ss_cold, pfet_01v8 against lvt |
| `make ddofa-loop` | the amplifier's loops at tt |
| `make bias-wake` | the bias block's start-up at tt |
| `make seq-tt` | the sequencer's gate netlist at tt |
| `make plan-stopband` | the stopband of the plan's first topology |
| `make crossings` | the ac, stab and hd3 benches at the corner crossings of records/crossings.toml and at ff_hot on 1.62 V, with a summary in build/crossings/summary.md (`make -j 8 crossings` runs them side by side) |
| `make events` | mode changes: an en glitch during hold, en falling, power-up with en high, VC at both rails, a 2x overload |
| `make op-check` | each corner's operating point against the end of a power-up transient |
| `make cm-harmonic` | the X and output common modes' second harmonic before and after the X hold |
| `make offset-share` | each transistor group's share of the output offset |
| `make layout-plot` | doc/plots/NAME_layout.png from each drawn leaf's GDS |
| `make seq` | the sequencer's self-checking bench and gate-level reset test (also the seq bench of sign-off) |
| `make flow` | the sequencer through the kit's OpenROAD flow (also the flow bench of sign-off), and doc/plots/seq_layout.png |
| `make vc-top-step` | a 20 mV input step with VC at vdd at every corner |
| `make vc-top-loop` | the first loop at VC = vdd by double injection, with node A free and held at ac ground, at ff_hot and ff_cold |
| `make model-corners` | f0 and Q against VC, and HD3 against amplitude and tone at the 4, 5 and 6 MHz settings, at the five corners, the model against the extracted filter and the hd3 bench, into doc/plots/model_tuning and model_hd3 (.png and .txt) |
| `make model-tt` | HD3 against output amplitude and the noise densities from 10 kHz to 50 MHz at tt from the model, each checked at one point against the transistors, into doc/plots/model_hd3_tt and model_noise_tt |
| `make loop-injection` | every loop of the stab and loop benches by voltage and by double injection at every point, with their difference, at tt and ss_cold (records/loops.toml and records/loop_block.toml) |

## Layout of the repository

| Folder | Content |
|---|---|
| circuits | one block a file: ddofa, triode_pair, bias, switches, the capacitor banks, wasp_core, wasp_top |
| layout | one Magic layout script a drawn leaf, the row engine they share (layout/lib) and the plot script |
| rtl | the wake-up sequencer in SystemVerilog |
| flow | the sequencer's OpenROAD flow settings, constraints and script |
| scripts | sequencer synthesis, its SPICE writer, the main job, the core-minutes of a run |
| benches | the benches that signoff runs, with the sequencer's testbenches in benches/seq |
| records | record decks and scripts outside sign-off, with the kit's start-up settings |
| wasp | measurement and testbench code, and the model of errors and noise, in Python |
| tests | pytest tests, their inputs in tests/cases, planted faults in tests/faults |
| signoff | the sign-off configurations (the filter's and each drawn leaf's), their limits and the pending list |
| doc | datasheet, design review, design notes, plots |
