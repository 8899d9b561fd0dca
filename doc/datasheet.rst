==================
Rovsig Datasheet
==================

1. Design
=========

Rovsig is a second-order switched-capacitor delta-sigma modulator for the
diagnostics channel of an optical transceiver, built as a hard macro on
IHP SG13G2 with sg13_lv devices. It samples a differential input of up to
0.6 V (full scale, FS) at a 0.6 V common mode at 2.56 MHz and returns one
bit a cycle. A sinc3 decimator of decimation 64 turns the bitstream into
20-bit words at 40 kHz, so the 10 kHz band is oversampled 128 times. It
runs from 1.08 to 1.32 V over -40 to 85 C.

The loop is the Boser-Wooley second-order loop with delaying half-gain
integrators and one 1-bit DAC that feeds both (The Delta-Sigma Modulator,
section Higher-Order DSMs, Figure 9). Both integrator states are built at
half that size, so that the first integrator's swing fits the 1.08 V
supply. In full-scale units, with y the DAC level:

.. code-block:: text

   v1[n+1] = v1[n] + 0.25 (x[n] - y[n])
   v2[n+1] = v2[n] + 0.5 v1[n] - 0.25 y[n]
   y[n+1]  = +1 if v2[n+1] >= 0, else -1

The quantizer sees only the sign of v2, so the bits are exactly those of
the half-gain loop. A -6 dBFS sine drives v1 to 0.68 FS (0.21 V each side
of the output common mode) and v2 to 0.52 FS.

The first integrator samples on 1.4 pF capacitors (Cs1, ten 152 fF
cap_cmim units a side) into 6.1 pF (Ci1, forty units), which sets the
kT/C floor. Its OTA (ota1) is a fully differential folded cascode with a
960u/1.2u PMOS input pair and switched-capacitor common-mode feedback. The
second integrator has Cs2, Cd2 and Ci2 of 4, 2 and 8 units a side and a
smaller OTA of the same topology. The quantizer is a PMOS-input StrongARM
latch with a NOR SR latch, and a non-overlapping two-phase clock generator
drives the transmission-gate switches with bottom-plate sampling. A 6-bit
binary-weighted current trim on ota1's folding nodes removes the input
offset in production. The first integrator, with ota1 inside it, is drawn
in Magic and simulated from its extracted netlist in every bench that
holds it.

2. Pins
=======

The macro has the pins below. The test pins are left open in use.

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - INP, INN
     - analog in
     - Signal, 0.6 V common mode, 0.6 V differential full scale
   * - REFP, REFN
     - analog in
     - Reference, 0.9 V and 0.3 V
   * - VCM
     - analog in
     - Input common mode, 0.6 V
   * - CLK
     - digital in
     - 2.56 MHz, 50 % duty cycle; CLK high is phase 1 (sampling)
   * - RESET_N
     - digital in
     - Active low, clears both integrators and the latch; released at a CLK falling edge
   * - TRIM5 to TRIM0
     - digital in
     - Offset trim code, static, 32 is mid-scale
   * - BS
     - digital out
     - Bitstream, 1 means v2 >= 0; changes within 30 ns after CLK rises, valid at CLK falling edges
   * - VG1P, VG1N, VG2P, VG2N
     - test
     - OTA inputs of the two integrators
   * - CMC1, CMC2
     - test
     - Common-mode feedback control nodes

The decimator ``rovsig_sinc3`` has the ports below.

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - Bit clock, one rising edge a bit
   * - rst_n
     - in
     - Asynchronous reset, active low
   * - bs
     - in
     - Bit from the modulator, 1 is +1
   * - word[19:0]
     - out
     - Signed output word, full scale is 2^18
   * - valid
     - out
     - High for one clock after each 64th bit, when word is new

3. Operating conditions
=======================

Every figure of this sheet is taken at the corners below, which the
sign-off runs for every bench. The input, reference and common mode are
fed through 100, 50 and 50 ohm, and the clocks have 2 ns edges through
50 ohm.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 42

   * - Corner
     - Devices
     - VDD (V)
     - Temperature (C)
     - Resistors, capacitors
   * - tt
     - typical
     - 1.20
     - 27
     - typical
   * - ss_cold
     - slow
     - 1.08
     - -40
     - worst case
   * - ss_hot
     - slow
     - 1.08
     - 85
     - worst case
   * - ff_hot
     - fast
     - 1.32
     - 85
     - best case

4. Characteristics
==================

Every figure below comes from the CI run of commit d0d50cd (``bash .ci/run``
in a fresh clone with an empty HOME, ``signoff run signoff/rovsig.toml``,
SIGNOFF PASS, 2026-12-25). Its source says how it was made: "extracted" is
a transistor simulation with the first integrator's extracted netlist and
the other blocks' schematics with estimated wire loads, "schematic" one
that holds no part of the first integrator, and "model" the Python loop
model with its parameters from block simulations of the extracted
integrator at the same corner. Worst is over the four corners of section 3
unless the row names fewer.

.. list-table::
   :header-rows: 1
   :widths: 34 12 16 12 12 14

   * - Parameter
     - Limit
     - Worst (where)
     - tt
     - Unit
     - Source
   * - SNDR, -6 dBFS sine, 10 kHz band, 2^16 samples, seed 20261225
     - >= 80
     - 81.71 (ss_hot)
     - 82.25
     - dB
     - model
   * - In-band input-referred noise, estimate from .noise plus kT/C
     - <= 15
     - 12.77 (ff_hot)
     - 11.33
     - uVrms
     - extracted
   * - DC error of the decimated result, 256 cycles, -0.43, 0.07 and 0.38 FS
     - <= 0.3
     - 0.103 (ff_hot, 0.38 FS)
     - 0.083
     - % FS
     - extracted
   * - Model against transistors, same inputs and decoding
     - <= 0.1
     - 0.019 (ff_hot, -0.43 FS)
     - 0.015
     - % FS
     - model, extracted
   * - Supply power, modulator running, at tt only
     - <= 0.8
     - 0.704
     - 0.704
     - mW
     - extracted
   * - ota1 DC gain in its integrator
     - >= 60
     - 71.6 (ss_hot)
     - 74.3
     - dB
     - extracted
   * - ota1 DC gain, outputs 0.21 V each side
     - >= 60
     - 66.8 (ss_hot)
     - 72.4
     - dB
     - extracted
   * - ota1 phase margin, smaller of the two phases
     - >= 60
     - 81.6 (ff_hot)
     - 82.8
     - deg
     - extracted
   * - ota1 common-mode phase margin
     - >= 45
     - 84.4 (ss_cold)
     - 96.5
     - deg
     - extracted
   * - ota2 phase margin
     - >= 60
     - 75.4 (ss_cold)
     - 83.0
     - deg
     - extracted
   * - ota2 common-mode phase margin
     - >= 45
     - 69.7 (ss_hot)
     - 87.6
     - deg
     - extracted
   * - First integrator settling error 180 ns into phase 2
     - <= 0.1
     - 0.0073 (ss_cold)
     - 0.00062
     - %
     - extracted
   * - Start-up, bias and both output common modes, fast and slow supply ramps
     - <= 10
     - 4.84 (ss_cold)
     - 3.67
     - us
     - extracted
   * - Quantizer decision time for +/-1 mV
     - <= 20
     - 4.26 (ss_cold)
     - 0.99
     - ns
     - schematic
   * - Non-overlap gap between phases
     - 2 to 6
     - 2.62 to 4.98
     - 3.35 to 3.45
     - ns
     - schematic
   * - Phase-2 width at 2.56 MHz
     - >= 182
     - 187.7 (ss_cold)
     - 190.0
     - ns
     - schematic

The model's SNDR at the fixed seed is the figure that the specification
judges. The same parameters run with seeds 1 to 20 give 80.4 to 82.1 dB at
ff_hot (mean 81.4 dB, standard deviation 0.55 dB), 81.2 to 82.9 dB at
ss_hot and 81.2 to 83.3 dB at tt (scratch runs of the model on the
parameter records of the same CI run). The record of one seed therefore
moves by about half a decibel, and in the CI run of commit 706eaa9, with
the same circuit parameters and the quantizer offset left at zero, the
fixed seed gave 81.03 dB at ff_hot and one seed of twenty 79.8 dB. Without
noise the model gives 83.6 to 85.1 dB, against 85.0 dB for the ideal loop,
so the circuit noise costs most of the margin. The stretch SNDR of 86 dB
lies beyond the ideal loop's own quantization noise and is not met. SNDR
against input level is below. It peaks at -4.5 dBFS at tt, ss_cold and
ss_hot and at -6 dBFS at ff_hot, at 82.2 to 83.0 dB. The plots of this sheet
were drawn by ``scripts/plot_figures.py`` (``make plots``) from the run
folders of the same CI run, and the layout picture by
``scripts/layout_png.py`` from the GDS of commit a5b26d7.

.. image:: figures/rovsig_model_spectrum.png
   :width: 80 %

.. image:: figures/rovsig_sndr_level.png
   :width: 80 %

The first OTA's loop gain in its integrator at tt is below, in both switch
states. Below about 10 kHz it follows the bench's 100 Mohm holds across
Ci1, which the macro does not have.

.. image:: figures/rovsig_ota1_loop.png
   :width: 80 %

5. Offset and trim
==================

The trim is a 6-bit binary-weighted current DAC whose every bit is steered
to one folding node of ota1 or the other, so the common-mode current never
changes. Code 32 is mid-scale. Raising the code by one moves the
input-referred offset by about +0.68 mV at 27 C, and the step follows the
input pair's n Ut, so it is smaller cold and larger hot.

Offsets are given as input-referred, at the typical corner and 27 C, on
20 mismatch samples with fixed seeds. The offset before trim is the one
at code 32. The offset after trim is the offset at the chosen code, read
from a DC sweep of all 64 codes with ota1 nulled through its test pins,
which leaves out the switches' charge injection. The input-referred offset
is minus the voltage that nulls ota1, and a positive offset raises the
decimated result.

The table below gives the offsets of the CI run of commit d0d50cd, all
from transistor simulations with the extracted first integrator.

.. list-table::
   :header-rows: 1
   :widths: 46 12 22 20

   * - Parameter
     - Limit
     - Figure
     - Unit
   * - Offset before trim (code 32), sigma of 20 samples
     - reported
     - 0.245 (mean 0.298, -0.163 to 0.690)
     - mV
   * - Offset after trim, best of the 64-code sweep, worst of 20 samples
     - <= 0.5
     - 0.304 (sample 7)
     - mV
   * - Offset after trim at the code that the search picks, worst of 20 samples
     - <= 0.5
     - 0.304 (sample 7)
     - mV
   * - Trim range each way from the offset before trim
     - >= 15
     - 17.35 (ss_cold), 21.15 at tt
     - mV
   * - Offset after trim at 27 C, worst change from -40 to 85 C (stretch)
     - <= 1.5
     - 0.352 (sample 7)
     - mV
   * - Trim step, end to end over 63 codes
     - none
     - 0.559 (ss_cold), 0.681 (tt), 0.744 (ss_hot), 0.795 (ff_hot)
     - mV

Without mismatch the offset before trim is 0.307 mV at tt, half a step,
so codes 31 and 32 leave the same residual of opposite sign. This half
step comes from the binary trim itself, whose mid-scale lies between
codes 31 and 32.

.. image:: figures/rovsig_trim.png
   :width: 80 %

5.1 Trim search
---------------

In production the code is found from the decimated output with the input
shorted, as a tester would do it, and ``model/trim_search.py`` runs that
search on the model. A conversion is 16384 bits, and its reading is the
mean of the sinc3 words after the first four. The search starts at code
32, moves the code by the reading over the nominal step of 0.63 mV (at
most twice), then converts at the codes on either side and keeps the code
with the smallest reading. It needs seven conversions at most. The model
takes each code's offset from the part's own DC sweep and the kT/C noise
of Cs1 at the corner's temperature. The residual is the transistor offset
of the sweep at the code that the search picks.

On the 20 mismatch samples of the CI run the search picked the sweep's
best code every time, in three conversions each. The samples' offsets lie
within one step of mid-scale, so the search never had to move further;
its tests cover offsets of -9.7 to 12.9 mV, a carry error at mid-scale and
a step a fifth off nominal.

6. Loop model
=============

The model (``model/loop.py``) runs the loop equations of section 1 with the
errors that the block simulations measure at the same corner. The charge
gains, offsets and the reset release charge come from one clocked run of
the integrators, the quantizer and the clock block (five integrations at
-0.4 FS and five at +0.4 FS), fitted integration by integration. Each OTA's
DC gain against its output comes from held-phase operating points, and
the summing-node load from the same test currents. The quantizer's offset
is the middle of the band where its decisions turn, from a staircase of
inputs strobed by the clock block. Settling is the share of
each step still to come 180 ns into phase 2. The noise is the
first-integrator estimate of the noise bench (.noise plus kT/C), added to
the input as seeded white noise with the same in-band power, because
ngspice has no periodic noise analysis. Finite gain enters by charge
conservation at each summing node:

.. code-block:: text

   v' (1 + f2 / A(v')) = v (1 + f1 / A(v)) + delta,   f1 = 1 + Cp/Ci,   f2 = f1 + Cs/Ci

The model bench runs these simulations and the model at every corner, and
the loop bench runs them without the noise analyses and the quantizer's
staircase beside each transistor run, so that the model and the
transistors decode the same input at the same corner.

The parameters that the model bench fitted in the CI run of commit d0d50cd
are below. Gains are charge gains per integration, offsets are in FS per
integration, and settling is the share of a step still to come 180 ns into
phase 2.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Input gain Cs1/Ci1 (design 0.25)
     - 0.25009
     - 0.25001
     - 0.25006
     - 0.25009
   * - DAC gain of stage 1 (design 0.25)
     - 0.24977
     - 0.24979
     - 0.24982
     - 0.24974
   * - Offset of stage 1, FS
     - 9.8e-5
     - 6.5e-5
     - 1.22e-4
     - 1.32e-4
   * - f1 of stage 1, 1 + Cp/Ci1
     - 2.107
     - 1.912
     - 1.968
     - 2.380
   * - State gain Cs2/Ci2 (design 0.5)
     - 0.49991
     - 0.50003
     - 0.50009
     - 0.49986
   * - DAC gain of stage 2 (design 0.25)
     - 0.25003
     - 0.25004
     - 0.25007
     - 0.25002
   * - ota1 gain at rest, dB
     - 74.4
     - 74.6
     - 71.7
     - 74.2
   * - ota1 gain, least over +/-0.83 FS, dB
     - 71.7
     - 71.5
     - 61.7
     - 71.7
   * - ota2 gain at rest, dB
     - 64.5
     - 64.3
     - 60.1
     - 64.1
   * - Quantizer offset, FS of v2
     - -8.3e-5
     - -8.3e-5
     - -8.3e-5
     - -8.3e-5
   * - Settling of stage 1
     - 5.1e-6
     - 2.3e-5
     - 1.3e-5
     - 4.5e-6
   * - Input noise, uVrms in band
     - 11.33
     - 9.71
     - 12.10
     - 12.77

The model's decoded results lie within 0.019 % FS of the transistors' on
all twelve runs. One 256-bit record is sensitive to the states' path, and
moving the model's offset by 0.0001 FS moves its result at -0.43 FS over
0.12 % FS, so the agreement rests on the model leaving reset as the
transistors do.

7. Decimator
============

``rovsig_sinc3`` is a sinc3 filter of decimation 64 in synthesisable
SystemVerilog: three 20-bit integrators at the bit rate, which wrap
modulo 2^20, and three combs at the word rate. A word holds the bits up to
and including the one of the same clock, so the word after bit n is ready
one clock later with valid high. Its full scale is 64^3 = 2^18, so a word
never leaves +/-2^18 and the wrap is undone exactly. The whole-loop bench
decodes every transistor run through this RTL in Icarus.

The decimator's figures below come from the same CI run. The testbench
(``rtl/tb/rovsig_sinc3_tb.sv``) feeds twelve bitstreams of the model,
among them overloaded inputs that reach the extreme words, and compares
every word with the NumPy reference. The reset test
(``rtl/tb/rovsig_sinc3_reset_tb.sv``) counts every unknown output bit in
Icarus from power-up, during reset asserted mid-stream and with no clock
edge, and for 256 cycles after each release. The flow is the stock
OpenROAD flow for ihp-sg13g2 (``flow/config.mk``) at the 2.56 MHz clock,
repaired and timed at the slow and fast corners with a derate of 5 %
(early 0.95, late 1.05).

.. list-table::
   :header-rows: 1
   :widths: 50 14 18 18

   * - Parameter
     - Limit
     - Figure
     - Unit
   * - Words that differ from the model's
     - 0
     - 0
     -
   * - Words compared
     - >= 100
     - 608
     -
   * - Unknown output bits after reset
     - 0
     - 0
     -
   * - Worst setup slack, slow and fast corners, derated
     - >= 0
     - 305.8
     - ns
   * - Worst hold slack, slow and fast corners, derated
     - >= 0
     - 0.092
     - ns
   * - Derate applied
     - >= 5
     - 5
     - %
   * - Detailed-route violations
     - 0
     - 0
     -

8. Layout
=========

The first integrator (rovsig_integ1, with ota1 inside it) is drawn by
``layout/rovsig_integ1.tcl`` from the kit's device generators in Magic,
on 0.216 mm2. Its 128-unit capacitor array sits in a ring of dummy units
above thirteen rows of transistors, each group of units point-symmetric
about the array's centre and the two sides mirror images. The input pair
is one ABBA row, and the sinks and PMOS sources are interdigitated with
their diodes. The other blocks are schematics with estimated wire loads.

.. image:: figures/rovsig_integ1_layout.png
   :width: 60 %

The drawn integrator has its own configuration,
``signoff/rovsig_integ1.toml``, which the same CI run ended with SIGNOFF
PASS: the kit's KLayout DRC decks found no violation, Netgen matched the
Magic extraction to the schematic (200 devices, 29 ports), and ota1's DC
gain in the extracted integrator alone was 71.6 dB at ss_hot. The
extracted Cs1/Ci1 is 0.25 % over 1/4 on both sides, within 0.003 %
between the sides.

Four planted faults, each a patch applied to a copy of the project, were
caught in that run: a start-up branch cut off (startup row, 1000 us), one
input-pair device half on the wrong summing node in the layout (LVS), the
decimator's third integrator one bit short (283 words wrong), and one Cd2
unit left out of each side of the second integrator (model SNDR 34.6 to
51.5 dB).

9. Views
========

The macro's views are the files below.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - File
     - View
   * - ``ip/rovsig*.spice``
     - Transistor netlists of every block and the top level
   * - ``layout/rovsig_integ1.tcl``
     - First integrator layout (Magic Tcl, writes the GDS)
   * - ``rtl/rovsig_sinc3.sv``
     - Decimator RTL
   * - ``flow/``
     - Decimator configuration for the stock OpenROAD flow
   * - ``model/``
     - Loop model, its fit and the trim search
   * - ``signoff/rovsig.toml``, ``signoff/rovsig_integ1.toml``
     - Sign-off configurations with the specification's limits
