# Rovsig

Rovsig is a second-order switched-capacitor delta-sigma modulator for the
diagnostics channel of an optical transceiver, built as a hard macro on IHP
SG13G2 with sg13_lv devices. It converts a differential input of up to
0.6 V (full scale, FS) at a 0.6 V common mode into a bitstream at
2.56 MHz, an oversampling ratio of 128 for a 10 kHz band, from a 1.08 to
1.32 V supply over -40 to 85 C. A sinc3 decimator of decimation 64 turns
the bitstream into 20-bit words.

The loop is the Boser-Wooley second-order loop with delaying half-gain
integrators and one 1-bit DAC that feeds both. Both integrator states are
built at half that size so that the first integrator's swing fits the
1.08 V supply. The quantizer sees only the sign of the second state, so the
bits are exactly those of the half-gain loop. Its 1.4 pF sampling
capacitors set the noise floor, and a 6-bit current trim on the first OTA's
folding nodes removes the input offset in production.

## 1. Block diagram

The analog core, its clocking and the decimator are connected as below.

```
 INP,INN --> [integ1: TG switches, Cs1/Ci1, ota1] --v1--> [integ2: Cs2/Cd2/Ci2, ota2] --v2--> [quantizer] --> BS
                 ^ trim currents   ^ DAC (REFP/REFN)               ^ DAC                            |
              [trim]            [clocks: phases, DAC selects, strobe, reset] <--------- D -----------+
              [bias: currents, VCMI, VOCM, start-up]          ^ CLK, RESET_N
 BS --> [rovsig_sinc3 (SystemVerilog)] --> 20-bit words at 40 kHz
```

The table below lists each block and its file.

| Block | File | Contents |
|---|---|---|
| rovsig_bias | `ip/rovsig_bias.spice` | Beta-multiplier reference with rppd resistor and start-up, cascode biases, VCMI, VOCM and a PTAT folding-node reference |
| rovsig_ota1 | `ip/rovsig_ota1.spice` | Fully differential folded cascode, 960u/1.2u PMOS input pair on a 159 uA tail (tt), two thirds of it steered by the CMFB, long sinks and sources with the sources above half the tail, boosted NMOS cascodes, switched-capacitor CMFB on the tail, 3.6 pF differential load in units facing both ways |
| rovsig_integ1 | `ip/rovsig_integ1.spice`, `layout/rovsig_integ1.tcl` | Transmission gates, Cs1 = 10 and Ci1 = 40 units a side, reset switches, ota1; drawn in Magic and simulated from its extracted netlist |
| rovsig_ota2 | `ip/rovsig_ota2.spice` | The same topology, smaller, with the CMFB on its sinks |
| rovsig_integ2 | `ip/rovsig_integ2.spice` | Cs2 = 4, Cd2 = 2 and Ci2 = 8 units a side, reset switches, ota2 |
| rovsig_quantizer | `ip/rovsig_quantizer.spice` | PMOS-input StrongARM latch, NOR SR latch, output buffer |
| rovsig_clocks | `ip/rovsig_clocks.spice` | Non-overlapping phases, delayed phases, DAC selects, strobe, reset |
| rovsig_trim | `ip/rovsig_trim.spice` | 6-bit binary-weighted steered current DAC |
| rovsig | `ip/rovsig.spice` | Top level, with 350 pF of cap_cmim supply decoupling |
| rovsig_sinc3 | `rtl/rovsig_sinc3.sv`, `flow/` | Sinc3 decimator, decimation 64, asynchronous active-low reset, with its OpenROAD flow configuration |
| Loop model | `model/` | NumPy loop with the measured charge gains, offsets, OTA gain curves, settling and noise, its SNDR, and the production trim search |

One capacitor unit is a 10 x 10 um cap_cmim of about 152 fF.

The first integrator, with ota1 inside it, is the drawn core (below). Its
capacitor array of 128 units sits in a ring of dummy units above thirteen
rows of transistors, each group of units point-symmetric about the array's
centre and the two sides mirror images. The input pair is one ABBA row, and
the sinks and PMOS sources are interdigitated with their diodes. The core
is 0.216 mm2. `scripts/layout_png.py` drew the picture from the GDS of
commit a5b26d7 (`make layout-png`).

![First integrator layout](doc/figures/rovsig_integ1_layout.png)

## 2. Pins

The macro has the pins below. The test pins VG1P, VG1N, CMC1, VG2P, VG2N
and CMC2 are left open in use.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | analog in | Signal, 0.6 V common mode, 0.6 V differential full scale |
| REFP, REFN | analog in | 0.9 V and 0.3 V |
| VCM | analog in | 0.6 V |
| CLK | digital in | 2.56 MHz, 50 % duty cycle |
| RESET_N | digital in | Active low, sampled on CLK falling edges |
| TRIM5 to TRIM0 | digital in | Offset trim code, 32 is mid-scale |
| BS | digital out | Bitstream, 1 means v2 >= 0, valid at CLK falling edges |
| VG1P, VG1N, VG2P, VG2N | test | OTA inputs |
| CMC1, CMC2 | test | Common-mode feedback control nodes |

## 3. Results

The figures below come from the sign-off run of CI on commit d0d50cd
(`bash .ci/run` in a fresh clone with an empty HOME, `signoff run
signoff/rovsig.toml`, 2026-12-25), which ended SIGNOFF PASS. Every bench
that holds the first integrator simulated its extracted netlist, with ota1
inside it, and the other blocks from their schematics with estimated wire
loads. The model's parameters come from block simulations of the same
netlists at the same corner. Worst is over the corners tt, ss_cold, ss_hot
and ff_hot unless the row names one. Offsets are input-referred. The
datasheet (`doc/datasheet.rst`) gives every figure with its source and the
figures at tt.

| Row | Limit | Figure (worst) | Source |
|---|---|---|---|
| sndr, -6 dBFS sine, 2^16 samples, fixed seed | 80 dB | 81.7 dB (ss_hot) | model |
| sndr_stretch | 86 dB | 81.7 dB, not met (stretch) | model |
| model_agreement, 12 runs | 0.1 % FS | 0.019 % FS (ff_hot, -0.43 FS) | model against extracted integ1 |
| loop_typical, error at tt (-0.43, 0.07 and 0.38 FS) | 0.3 % FS | 0.083 % FS (0.38 FS) | extracted integ1 |
| loop, error at every corner | 0.3 % FS | 0.103 % FS (ff_hot, 0.38 FS) | extracted integ1 |
| power at tt | 0.8 mW | 0.704 mW | extracted integ1 |
| ota1_gain | 60 dB | 71.6 dB (ss_hot) | extracted integ1 |
| ota1_gain_swing, 0.21 V a side (own row) | 60 dB | 66.8 dB (ss_hot) | extracted integ1 |
| ota1_phase_margin | 60 deg | 81.6 deg (ff_hot) | extracted integ1 |
| ota1_cm_phase_margin | 45 deg | 84.4 deg (ss_cold) | extracted integ1 |
| ota2_phase_margin | 60 deg | 75.4 deg (ss_cold) | schematic ota2, extracted integ1 as its source |
| ota2_cm_phase_margin | 45 deg | 69.7 deg (ss_hot) | schematic ota2, extracted integ1 as its source |
| settling, worse of the two steps | 0.1 % | 0.0073 % (ss_cold) | extracted integ1 |
| settling_margin, the same figure (own row) | 0.03 % | 0.0073 % (ss_cold) | extracted integ1 |
| noise (estimate from .noise plus kT/C) | 15 uVrms | 12.8 uVrms (ff_hot) | extracted integ1 |
| offset_trimmed, after trim, best code, 20 samples at tt | 0.5 mV | 0.304 mV | extracted integ1 |
| trim_search_residual, after trim, searched code (own row) | 0.5 mV | 0.304 mV | model search, extracted integ1 |
| offset_sigma, before trim, 20 samples | reported | 0.245 mV | extracted integ1 |
| trim_range | 15 mV | 17.4 mV (ss_cold) | extracted integ1 |
| offset_drift (stretch), after trim, 20 samples | 1.5 mV | 0.352 mV | extracted integ1 |
| startup, both ramps | 10 us | 4.84 us (ss_cold) | extracted integ1 |
| rtl_bench, rtl_checked | 0 failures, 100 words | 0 failures, 608 words | RTL in Icarus |
| rtl_reset | 0 unknown bits | 0 | RTL in Icarus |
| flow setup and hold slack, 5 % derate | 0 ns | 305.8 ns, 0.092 ns | OpenROAD flow |
| flow_route | 0 violations | 0 | OpenROAD flow |
| quantizer_decision (own row) | 20 ns | 4.26 ns (ss_cold) | schematic |
| clock gaps, lead and phase-2 width (own rows) | 2 to 6 ns, 1 to 3 ns, 182 ns | 2.62 to 4.98 ns, 1.41 to 2.58 ns, 187.7 ns | schematic |

The drawn integrator has its own configuration, `signoff/rovsig_integ1.toml`,
which the same CI run ended with SIGNOFF PASS. The kit's KLayout DRC decks
found no violation, and Netgen matched the Magic extraction to the
schematic (200 devices and 29 ports). The integ1 bench, the extracted
integrator alone loaded by integ2 and biased by the bias and trim
schematics, gave integ1_gain 71.6 dB at ss_hot against 60 dB.

Four planted faults were caught: `dead_startup` by the startup row
(1000 us at tt), the layout fault `layout_pair_gate` (twelve of the 24
finger pairs of one input device with their gates on the other side's
summing node) by LVS, `sinc3_narrow` (the decimator's third integrator one
bit short) by the RTL bench with 283 wrong words, and `cd2_unit_lost` (one
Cd2 unit left out of each side of the second integrator) by the model's
SNDR, 34.6 to 51.5 dB.

The model's SNDR at the fixed seed is what the row judges. With seeds 1 to
20 the same parameters give 80.4 to 82.1 dB at ff_hot, about half a
decibel either side of 81.4 dB (datasheet, section 4). The stretch SNDR of
86 dB lies beyond the ideal loop's own 85.0 dB and is not met.
`signoff/pending` holds two rows. The second integrator, whose limits file
`signoff/rovsig_integ2.limits.toml` gives it one row, is not drawn yet. For
ci_time, the run took 67 minutes (4033 s) and 450 CPU-minutes on 8 cores,
against the 30 minutes and 180 CPU-minutes aimed at, and the twelve loop
runs with their model parts took 302 of those CPU-minutes (design review,
section 2).

The four crossings of supply, temperature and passives were run once
outside CI on the netlists of commit 660ab60, before the integrator was
drawn. Every shortest bench of a changed block met its rows there (design
notes, notes 1.35 and 1.36).

## 4. Sign-off

The project needs `signoff`, the sign-off command of this design flow, on
the PATH, with ngspice 45, Icarus Verilog, Yosys and the IHP SG13G2 kit
under `$PDK_ROOT`, Magic, Netgen and KLayout for the drawn integrator, and
OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` for the decimator.
`signoff run signoff/rovsig.toml` runs every bench at every corner of
`signoff/rovsig.limits.toml` and judges each figure, and `signoff run
signoff/rovsig_integ1.toml` judges the drawn integrator's DRC, LVS and
integ1_gain. `make check` runs both. The last line of each run is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failure is on the list in `signoff/pending`, which CI prints before the
run.

The kit's KLayout deck, which signoff runs, measures the rules for the space
beside a wide line (M1.e, M1.f, Mn.e and Mn.f) with shielding on, so it
passes two lines that are both wide and stand too close. `make check`
therefore also runs `scripts/wide_spacing.py`, which checks those rules on
the drawn integrator's GDS without shielding and fails on any violation.

## 5. Commands

On a fresh machine with the tools above, this runs the whole modulator on
transistors at tt for a DC input of 0.07 FS and prints the decoded result:

    make loop-tt

This builds the decimator, runs the tests of the measurement code and then
the whole sign-off, as CI does:

    make check

`bash .ci/run` installs the Python packages into `build/venv` first and
then calls `make check`.

These run one part by hand: `make rtl-bench` (the decimator's testbench
and reset test), `make flow` (the decimator through the stock OpenROAD
flow), `make rtl-vectors` (writes the testbench's vectors from the model)
and `make plots SPEC=build/signoff/rovsig/spec` (the datasheet's plots from
a sign-off run, with the packages of `doc/requirements.txt`).
