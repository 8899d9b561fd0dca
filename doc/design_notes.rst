=====================
Rovsig Design Notes
=====================

1. Design failures
==================

Each note below records a failure met while the first cut was designed,
with its cause and the fix that was carried into the design or the bench.
Figures called scratch come from sizing decks run by hand at tt outside the
repository, which are not kept. The others name the ``signoff sim`` or CI
run that made them.

1.1 Plain folded cascode short of gain
--------------------------------------

The first ota1 was a plain folded cascode. Its DC gain was 47 dB with
L = 0.5 um cascodes and 54 dB with every device at 2 to 4 um (scratch DC
sweeps with ideal bias sources). The lv
NMOS reaches a gm ro of only 25 to 35 with the 0.2 V left for each device
of the lower stack, while the PMOS devices reach 100 to 190. A scratch run of
the loop equations with integrator leakage gave a sinc3 error of 0.23 % of
full scale at -0.43 FS for 54 dB, most of the 0.3 % allowed. Each NMOS
cascode gate is now driven by a PMOS-input booster that holds its folding
node at VBNC, which gives 65.2 dB at tt and 61.0 dB at ss_hot in the CI run
of commit 8ffcea5.

1.2 Output common mode low at the slow corners
----------------------------------------------

With a fixed cascode bias 0.65 V below VDD, the PMOS sources of ota1 were
squeezed at ss, and the output common mode sat 70 to 120 mV under VOCM
(scratch closed-loop transients at ss_cold and ss_hot). The
PMOS cascode bias is now the gate of a narrow diode that carries the unit
current, so the sources keep about 0.2 V at every corner.

1.3 Sink current 22 % above its ratio
-------------------------------------

The folding sinks carried 57 uA where the mirror ratio gave 46 uA, which
pinned CMC1 at its lower end (scratch operating point at tt). The bias diode was one 4 um finger and the
sinks had 9 um fingers, and the kit's devices do not scale exactly with
finger width. Every mirror now uses the finger width of its reference
(4 um NMOS, 10 um PMOS).

1.4 Operating point with 1 Tohm holds
-------------------------------------

The plan holds charge-defined nodes through 1 Tohm. In ngspice that equals
the default gmin, and the PMOS gate leakage of the input pair is in the pA
range, so the operating point either failed or put the summing nodes
hundreds of mV away (scratch operating points). With 1 Gohm the point
converged, but at ss_cold, ss_hot and ff_hot it still moved v1 by 6 to
16 mV or the common mode by 17 mV (``signoff sim`` of ota1 and noise at the
four corners), because the switches leak tens of pA. The holds are now 100 Mohm. A
summing node settles between its hold and the output through the equal
shunt across Ci, so the decks set each hold to 2 vg - vout, and CMC nodes
get a shunt to each output with a hold of 3 cmc - voutp - voutn. The guard
of each deck compares the point with the transient, and the loop-gain
formulas include the shunts.

1.5 Phase margin read from the OTA's own response
-------------------------------------------------

The first ota1 deck formed the loop gain from the response between the
summing nodes and the outputs and read 42 and 33 degrees (``signoff sim``
of ota1 at tt). That response
contains the feedforward through Ci, a right-half-plane zero near
gm1/(2 pi Ci), which is not part of the loop. The deck now makes two
injections, into the summing nodes and into the outputs, solves for the
OTA's transconductance and output admittance and the summing node's
admittance, and forms the loop gain from them. The common-mode loop is
taken the same way.

1.6 Reset into the VOCM divider
-------------------------------

Tying the outputs to VOCM during reset let the OTA's common-mode current
pull the 75 kohm divider from 0.6 V to 0.85 V (scratch 8 us loop
transient at tt). The outputs are again shorted
to each other in reset, and the refresh capacitors of both CMFBs were made
half the sense capacitance, so the common mode settles within about eight
cycles.

1.7 Noise referred through the reference input
----------------------------------------------

The first noise deck referred the .noise output to REFP through Cs1/Ci1.
That treats the OTA as a continuous-time amplifier, which scales its noise
by (Cs1 + Ci1 + Cp)/Cs1, and below 100 Hz the 1 Gohm holds took over the
signal gain, so the estimate read 1.7 mV (``signoff sim`` of noise at
tt). The deck now takes the noise of
the summing nodes, which the loop holds at minus the OTA's input noise.

1.8 Trim step twice its design value
------------------------------------

The first trim units (2u/4u) gave a step of 1.04 mV at tt where 0.63 mV
was meant (``signoff sim`` of trim at tt), because the hand estimate of the
unit current over the input pair's gm was 1.65 times low. The units are
now 2u/6.5u, which gives 0.636 mV at tt and 0.488 mV at ss_cold in the CI
run of commit 8ffcea5.

1.9 Start-up bench conditions
-----------------------------

The first start-up deck combined its conditions with ``|`` and then with
``>`` inside ``let``. ngspice rejects the first and reads a bare ``>`` as a
redirection, so the deck either stopped or compared nothing. The deck now
uses ``gt`` in ``let`` and ``>`` only in ``if``. It then read every run as
settled 11.9 us after the ramp (``signoff sim`` of startup at the four
corners), because the common modes and VCMI ripple by
more than the tolerance inside each cycle. The nodes are now compared with
their final values once a cycle, just before CLK rises.

1.10 Timestep too small at a CLK fall
-------------------------------------

Whole-chip transients stop now and then with "timestep too small" at a CLK
falling edge, naming the node vdd. It was seen at 7.6 us and 38.9 us of two
loop runs of an earlier netlist (``signoff sim`` of loop at tt), at 12.7 us
of a start-up run (``signoff sim`` of startup at tt), and in the CI run of
commit 8ffcea5 at 87.3 us of the tt loop run at -0.43 FS, while the other
loop runs finished. The experiments below ran on scratch copies of the CI
loop decks. A 0.1 fF cshunt on every node only moved the event: the tt run at 0.07 FS then stopped at 22.46 us. That run stopped at
the same time point when it was repeated, so the event is repeatable for a
given deck. At the failing point CLK is falling through 0.8 V, the clock
input inverter has just started to switch, and the transmission gates of
the reset flip-flop sit with almost no voltage across them. The operating
points of the clock block print warnings that the rppd resistors of the gap
and lead delays (XRG1, XRL1, XRL2) take more than the r3_cmc vmax between
their internal nodes and the body. With the four delay resistors replaced
by ideal ones the tt run at 0.38 FS still stopped, at 10.7 us, so they are
not the cause.
Nor is the tolerance a cure. With reltol 1e-3 in place of 1e-4 the tt run
at -0.43 FS finished once (0.055 % FS), but in a run of all twelve loop
decks six had stopped when it was ended after ten minutes (the three
ff_hot runs, two ss_cold runs in the transient and the ss_cold run at
-0.43 FS at its operating point), so the loop bench keeps 1e-4. Runs with
method=trap were ended unfinished. The clock block's operating point with
CLK low also needed gmin stepping, so every bench starts with CLK high, and
the ss_cold loop run at -0.43 FS still fails its operating point.

1.11 Quantizer and clocks
-------------------------

The table below lists the failures met on the quantizer and clock blocks
while they were sized, before the first commit. The last row comes from the
quantizer bench in the CI run of commit 8ffcea5.

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Failure
     - Cause
     - Fix
   * - Netlist lines lost their device parameters.
     - A ``*`` after a device is not a comment in ngspice.
     - Inline comments use ``$``.
   * - The quantizer had a few mV of offset.
     - A NOR2 and a NOR3 loaded the two StrongARM outputs unequally.
     - Both latch halves are NOR3 gates, the spare input of QB grounded.
   * - The StrongARM failed its operating point at ss_cold.
     - Its tail node floated between off devices.
     - Reset clears the tail node as well.
   * - A measure of the quantizer deck stopped the operating point.
     - A ``par()`` expression in a measure.
     - Plain vectors in the control section.
   * - The top-plate lead is 1.21 ns at ff_hot against its 1 ns minimum.
     - The lead is set by an RC of about 8 kohm (rppd) and 183 fF, which
       is shortest with the bcs sheet resistance of 234 ohm and fast gates.
     - None yet. The row is met with 0.21 ns to spare.
