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
                        │ DDOFA2 │◄── B (senses x2)             │
                        └────────┘ Y, Z ─────────────────────────┴──[Rz]──[C2 to vss]
 ib, en ──► bias (mirrors, vcm, power-down)      vc ──► gate switch ──► triode gates
 clk, en ──► sequencer ──► hold (C1 shorted, output clamped), ready
```

Both integrators use one amplifier cell, a differential difference operational floating
amplifier (DDOFA), as a voltage-to-current converter. The first forces x1 to the input,
so the mixer's 1 kohm source sees only gates, and its X pair drives (vin - vout)/Rf. Its
Z pair copies that current into C1, and its Y pair, crossed, takes Rf's current back out
of the output node, so that the input never reaches the output through Rf. The second
converts node A into (vA - vout)/Ra, and its X, Y and Z pairs all drive C2, so
H(s) = 1/(1 + s Rf C1 + s^2 Rf Ra C1 C2 / 3). Rf and Ra are nfet_01v8_lvt triode pairs on
the tuning voltage, each device in deep n-well with its p-well on the common mode, and the
capacitors are cap_mim_m3_1 banks, each behind a resistor of
about 100 ohm whose zero returns the amplifiers' excess phase.

The input quad and the common-mode feedback pairs are pfet_01v8_lvt, not the standard
pfet_01v8. At ss, -40 C and 1.62 V, with its gate at the 0.6 V common mode, a quad device
at 25 uA needs a VSG of 1.19 V as pfet_01v8, which leaves its tail no room under the
rail, and 0.73 V as pfet_01v8_lvt (`make quad-op`).

## Ports

| Pin | Direction | Function |
|---|---|---|
| vinp, vinn | in | differential input, 0.6 V common mode, from 1 kohm per side |
| voutp, voutn | out | differential output, 1 pF load per side |
| vc | in | tuning voltage, 0 V to vdd |
| en | in | enable; must be low while vdd ramps |
| clk | in | 50 MHz sequencer clock, stopped at the pin while en is low |
| ib | in | 10 uA bias current into the pin |
| ready | out | high when the output can be used |
| vdd, vss | supply | 1.62 to 1.98 V |

## Results at tt

Every figure below comes from the schematic (no layout is drawn yet) and was made by one
whole `signoff run signoff/wasp.toml`, in the bench that the last column names. The worst
corner is the worst of tt, ss_cold, ss_hot, ff_cold and ff_hot. Rows marked open are on
the pending list with their reasons.

| Row | Limit | tt | Worst corner | Status | Bench |
|---|---|---|---|---|---|
| DC gain, VC for 5 MHz | -0.5 to 0.5 dB | 0.004 dB | tt only | met | ac |
| Q, VC for 5 MHz | 0.60 to 0.82 | 0.694 | 0.899 (ff_hot) | open | ac |
| Q, 10 mismatch samples | 0.60 to 0.82 | 0.675 to 0.711 | tt only | met | ac |
| Attenuation at 20 MHz | at least 22 dB | 22.5 dB | 22.1 dB (ff_hot) | met | ac |
| Lowest f0 of the tuning range | at most 4 MHz | 0.08 MHz | 0.12 MHz (ff_hot) | met | tune |
| Highest f0 of the tuning range | at least 6 MHz | 8.13 MHz | 5.46 MHz (ff_hot) | open | tune |
| Phase margin, first DDOFA | at least 55 deg | 38.1 deg | -27.3 deg (ff_cold) | open | stab |
| Phase margin, second DDOFA | at least 55 deg | 30.5 deg | -30.5 deg (ff_cold) | open | stab |
| Phase margin, first CMFB | at least 55 deg | 90.5 deg | 89.2 deg (ff_hot) | met | stab |
| Phase margin, second CMFB | at least 55 deg | 92.4 deg | 89.0 deg (ff_hot) | met | stab |
| HD3, 400 mVppd, 1 MHz | at most -40 dBc | -30.5 dBc | -21.7 dBc (ff_cold) | open | hd3 |
| HD3 at tt (stretch) | at most -50 dBc | -30.5 dBc | tt only | missed | hd3 |
| Input noise, 10 kHz to 5 MHz (.noise estimate) | at most 200 uVrms | 214.8 uVrms | tt only | open | noise |
| Enable to ready, 200 mV held | at most 1.5 us | 1.03 us | 1.03 us | met | wake |
| Settle error from ready | at most 1% | 0.08% | 42.6% (ff_cold) | open | wake |
| Settled output against 200 mV (own row) | -0.5 to 0.5 dB | 0.03 dB | 0.13 dB (ff_hot) | met | wake |
| Supply current, disabled | at most 2 uA | | 0.26 uA (ff_hot only) | met | power |
| Supply current, active | at most 5 mA | 2.92 mA | tt only | met | power |
| Output offset sigma, 30 samples (stretch) | at most 5 mV | 11.0 mV | tt only | missed | offset |

The rows that the specification sets at tt alone are also printed at every corner, as
stretch rows of the project's own that gate nothing: input noise 187 to 251 uVrms, active
current 2.66 to 3.08 mA, disabled current 0.001 to 0.26 uA, and offset sigma 8.0 to 12.2 mV
over 10 samples.

The phase margins are the lowest of the 4, 5 and 6 MHz settings and of the 4 MHz setting
with 200 mV DC held at the input, which is the one that fails: with no input the
differential loops read 72 and 64 degrees at tt (stab bench, `signoff sim`, tt). The
sequencer counts are N_HOLD = 20 and N_SETTLE = 30.

A whole sign-off run takes about 10 minutes on 8 cores. Each bench's run at one corner
took roughly this long on one core (the same run, schematic):

| Bench | Per corner | Runs |
|---|---|---|
| ac | 10 to 15 s | 5 corners and 10 mismatch samples at tt |
| tune | 34 to 57 s | 5 corners |
| stab | 17 to 24 s | 5 corners |
| hd3 | 16 to 22 s | 5 corners |
| noise | 8 to 15 s | 5 corners |
| wake | 176 to 240 s | 5 corners |
| power | 116 to 138 s | 5 corners |
| offset | 1 s | 30 samples at tt, 10 at each corner |

![Response over VC at tt](doc/plots/response_tt.png)

![Wake-up at tt](doc/plots/wake_tt.png)

## Use

Two commands on a fresh machine, from the repository's root. The first sets everything
up, builds the sequencer's gate netlist from its RTL and runs the main job: every bench
of the filter at tt, printing its figures and writing the plots into doc/plots.

    make all

The second passes the tests: the measurement code's pytest tests, then
`signoff run signoff/wasp.toml`, whole, over every corner. CI runs it through `.ci/run`.

    make test

The project needs the machine's EDA tools on PATH: ngspice, Yosys (with read_slang), the
SKY130 PDK under PDK_ROOT, and `signoff`, the sign-off command. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is on the pending list, signoff/pending, which CI prints.

Records that are not part of sign-off are make targets: `make quad-op` (the quad's
operating point at ss_cold), `make ddofa-loop` (the amplifier's loops at tt),
`make seq-tt` (the sequencer's gate netlist at tt), `make plan-stopband` (the stopband
of the plan's first topology, see doc/design_review.rst) and `make crossings` (the ac, stab
and hd3 benches at the corner crossings of records/crossings.toml and at ff_hot on 1.62 V,
with a summary table in build/crossings/summary.md).

## Layout of the repository

| Folder | Content |
|---|---|
| circuits | one subcircuit a file: ddofa, triode, bias, switches, wasp_core, wasp_top |
| rtl | the wake-up sequencer in SystemVerilog |
| scripts | sequencer synthesis, its SPICE writer, the main job |
| benches | the benches that signoff runs, and record decks |
| wasp | measurement and testbench code in Python |
| tests | pytest tests, their inputs in tests/cases |
| signoff | the sign-off configuration, the locked limits' copy and the pending list |
| doc | design review, design notes, plots |
