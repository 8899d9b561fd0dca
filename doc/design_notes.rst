=====================
Rovsig Design Notes
=====================

1. Design failures
==================

Each note below records a failure met while the design was built, with its
cause and the fix that was carried into the design or the bench. Notes 1.1
to 1.11 come from the first cut, 1.12 to 1.17 from the redesign of ota1,
1.18 to 1.27 from closing the corners, 1.28 to 1.39 from making and
drawing the first integrator, 1.40 to 1.42 from the loop model, the
trim search and the decimator's flow, and 1.43 from the start-up deck.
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

1.10 Timestep too small at the input edges
------------------------------------------

Whole-loop transients stopped now and then with "timestep too small",
naming the node vdd. The CI run of commit 8ffcea5 stopped at 87.3 us of
the tt run at -0.43 FS. With the largest step raised from 1 ns to 5 ns,
four of six tt runs stopped (scratch copies of the loop deck of commit
b275943 at -0.43, -0.21, -0.1, 0.07, 0.2 and 0.38 FS), two of them at
1.27 us while RESET_N rose. The node named says little, because ngspice
names the first node that fails its convergence test and vdd is the
deck's first free node. Tolerances and a 20 pF capacitor on vdd only moved
the stop, and a KLU solver and 100 iterations a time point (ITL4) left it
where it was.

The cause was found on the 1.27 us case, a 15 s run, with a preloaded
library kept outside the repository. It records the solution vector that
each PSP evaluation receives and traps the first invalid floating-point
operation. The failing step was 0.8 ns long and started while RESET_N
ramped through 0.36 V. The reset flip-flop switched inside it, and Newton
did not converge within the iteration limit. ngspice cut the step by eight,
but started the shorter step from the last iterate of the rejected one, not
from the accepted point. Its built-in devices predict their voltages from
the accepted points after a rejection, while the kit's PSP and r3_cmc
models are OSDI devices that read the node voltages as they stand, and
nothing held the iterates near the rails. The iterates of the shorter step
reached 5 kV, PSP returned NaN, and every shorter step then failed. The
87.3 us stop and a 22.46 us stop (0.07 FS, with a 0.1 fF cshunt) came from
a step of about 0.35 ns taken as CLK fell through 0.8 V, and a later stop
at ss_cold (5.48 us at 0.38 FS) from a 0.56 ns step across the quantizer's
regeneration 11 ns after a CLK rise.

The loop bench now cuts every 2 ns ramp of CLK and RESET_N into ten
segments and gives CLK a corner every 0.5 ns for 20 ns after each edge.
Each corner is a breakpoint, after which ngspice shortens the step and
restarts with first-order integration, so no step near a switching latch
is much longer than the corner spacing. The edges stay linear 2 ns ramps
through 50 ohm. The largest step elsewhere is 5 ns. The operating point at ss_cold
and -0.43 FS had failed every method for the same reason, after a first
plain Newton pass diverged, so the loop deck starts with gmin stepping
(``noopiter``). With the ramps cut alone, the six runs at tt (-0.43, -0.21,
0.07 FS), ss_cold (-0.43, 0.07 FS) and ff_hot (-0.43, 0.38 FS) that were
tried finished, and the ss_cold run at 0.38 FS stopped at 5.48 us. With
the corners after each edge as well, that run and four more at tt (-0.3,
-0.1, 0.2 and 0.3 FS) finished, within 0.063 % FS, and so did all twelve
loop runs of the CI run of commit 004980e, within 0.085 % FS. The scratch
runs wrote ten digits of time, so their records were decoded after
dropping repeated time stamps; the bench now writes 16 digits.

The largest step of 5 ns was judged against 1 ns on the same bench at tt.
The decoded results at -0.43, 0.07 and 0.38 FS were -0.429466, 0.070488 and
0.380356 FS with 1 ns (scratch runs) and -0.429466, 0.070503 and 0.380356 FS
with 5 ns (the CI run), and power agreed within 0.01 %. The 5 ns step saves
only about 13 % here, because the corners after each edge set most steps.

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
     - The lead rppd is now 18.2 um (9.4 kohm) and the lead receivers
       4u/8u, so the lead is 1.41 ns at ff_hot and 2.58 ns at ss_cold,
       0.41 ns inside each limit (note 1.19).

1.12 Flicker noise of the first OTA
-----------------------------------

The first cut's in-band noise was 27.1 uVrms at tt against a total of
15 uVrms, nearly all flicker noise: input pair 15.4, folding sinks 13.9,
PMOS sources 11.0, CMFB sinks 10.7 and boosters 8.2 uVrms (the noise bench
with its device groups at tt, on the first cut). The pair had 40 um2 a
device, and every current source ran at a gm close to the pair's. Scratch
device decks at tt gave the kit's gate-referred flicker noise as roughly constant
per unit gate area, with the lv NMOS about 2.5 times quieter in power than
the PMOS. For a current source at a fixed gm/ID the referred noise power
then falls with the square of its length.

The input pair is now 960u/1.2u (1150 um2) in weak inversion at 45 to
50 uA a device. The sinks are 190u/8u and the PMOS sources 140u/4u, each
mirrored from a local diode of its own length. The common-mode feedback
moved from a third pair of sinks to a part of the tail (XMTC), where its
noise is common mode. The booster devices are 16u/2u (PMOS input) and
4u/4u (NMOS mirror). The sinks sit near their knee with 42 uS of output
conductance (scratch operating point at ss_hot), so a booster's input noise
drives a noise current into the folding node, and the booster devices are
sized for area as well.

1.13 Noise above 100 MHz
------------------------

Of the first cut's wideband noise at the summing nodes (231 uV before the
OSR), 196 uV lay above 100 MHz. The density (a scratch run of the noise deck
at tt, first cut) was flat near 16 nV/rtHz to 16 MHz and then fell slowly,
with a bump at 250 MHz where the booster and NMOS cascode columns rose by
two to three times between 126 and 251 MHz. The phase-2 loop crossed over
at 34 MHz and the phase-1 loop at 80 MHz (ota1 bench at ss_hot), and the
boosters, loaded by only the cascode gate, crossed over near the folding
pole. Two other sources grow at high frequency in the kit's PSP model, the
induced gate noise (the ``igig`` column) of the wide input devices and of
the long trim units.

Each booster output now carries 97 fF (cap_cmim 8u x 8u), which puts the
booster below the folding pole, and a 2.4 pF capacitor across the outputs
sets the loop crossover at 9.3 to 12.7 MHz (ota1 bench at the four
corners). The settling budget allowed it, and the capacitor narrows the
band of every noise source injected at the folding nodes and outputs.

1.14 Switch noise counted twice
-------------------------------

The first noise deck took the wideband noise of every device at the
summing nodes, so the switches' noise (9.5 uVrms after the OSR at tt) was
counted once there and again in the kT/C term. The bench now integrates
the device columns of the density plot by group. Its sampled term leaves
out the switches, the capacitors' plate resistance and the bench's source
resistors, which all sit in series with Cs1 while it samples.

1.15 Gain over the swing
------------------------

The first cut gave 61.0 dB at rest and 42.4 dB at 0.25 V a side at ss_hot,
because VBNC was VDD/5 and the stack had no room at 1.08 V. An intermediate
version with VBNC from a PTAT reference but the PMOS cascodes biased from
VBPC at 0.32 uA/um left 37 mV across a PMOS cascode at +0.21 V and gave
38 dB at 0.25 V a side. Narrower or longer cascodes on VBPC reached 58 to
59 dB at 0.21 V (scratch ``signoff sim`` of ota1 at ss_hot). The PMOS
cascodes are now 200u/0.5u in weak inversion, with their gate from a local
2u/0.5u diode, so at ss_hot the sources keep 0.175 V and a PMOS cascode
0.14 V at +0.21 V (scratch operating point). VBNC is the unit current in
an rppd of 1.5 times the reference resistor, 0.21 V at ss_hot, so it
follows the sinks' saturation voltage with temperature and not the supply. The gain at 0.21 V a side is
now a row of the project's own (``ota1_gain_swing``).

1.16 Operating point of the settling deck
-----------------------------------------

With the common-mode feedback on the PMOS tail, the settling deck failed its
operating point at one corner or another ("Transient op failed, timestep
too small"), because CMC1 has no DC path and a floating CMC1 can switch the
tail fully on. A 1 Gohm leak from each CMC node to its bias sets the point
and carries under 0.1 nA, against the 5 Mohm that the refresh capacitors
make at 2.56 MHz. The point also starts with gmin stepping, as in the loop
bench, because a plain Newton pass failed at tt even with the leaks.

The loop runs at ss_cold and 0.07 and 0.38 FS failed their operating point
in the same way in the CI run of commit 1b9151e, while the other ten runs
finished within 0.074 % FS. A 1 Gohm leak from the CMC1 test pin to ground
lets both points converge, and the loop bench now carries it. It moves CMC1
by about 3 mV. Scratch copies of the two CI decks with the leak finished at
0.038 and 0.030 % FS, and ``signoff sim`` of the loop bench with the leak
gave 0.056 % FS at tt and 0.07 FS (the CI figure to the last digit), 0.056
at ss_hot and 0.38 FS, 0.072 at ff_hot and 0.38 FS and 0.055 at ss_cold and
-0.43 FS. A PMOS pseudo-resistor from CMC to VBP inside ota1 did not let the
two points converge (the same scratch decks).

1.17 Trim range with the larger input pair
------------------------------------------

The new input pair has about twice the first cut's gm (1.0 to 1.2 mS), so
the first cut's 0.12 uA trim units would have left a range near 8 mV
against 15 mV. The units are now 5.5u/6.5u, which gives a step of 0.61 mV
at ss_cold and 0.89 mV at ff_hot and a short side of 19.0 mV at ss_cold
(``signoff sim`` of trim at the four corners, on the schematic before the
CI run). The worst residual of the 20 samples at tt is 0.338 mV, and the
offset before trim has a sigma of 0.154 mV, down from 1.87 mV with the
first cut's smaller devices.

1.18 Whole-loop run time
------------------------

Each whole-loop run took about 26 CPU-minutes, and the twelve runs of the
sign-off took most of the CI run of commit 1b9151e (71 minutes and 477
CPU-minutes on 8 cores against 30 minutes and 180 CPU-minutes). A
transient of the first 20 us at tt spent 89 % of its time evaluating the
devices, about 1.3 ms for each Newton iteration of the 323 PSP transistors,
and took about 960 time points a clock cycle. Over half of them come from
the CLK corners every 0.5 ns after each edge, because ngspice starts the
step after every breakpoint at a tenth of the corner spacing. The KLU
solver left the time unchanged, as expected with the solve at 8 % of it.

A changed tolerance or corner window is kept only where the decoded result
moves by at most 0.02 % FS and the power by at most 1 % at each of the
three inputs at tt. Scratch copies of the loop deck on the netlists of
commit 1b9151e, without supply decoupling, gave the figures below. The
times are wall times with five to nine simulations sharing the 8 cores.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Setting
     - -0.43 FS
     - 0.07 FS
     - 0.38 FS
   * - reltol 1e-4, corners for 20 ns (present)
     - -0.429626, 1604 s
     - 0.070564, 1530 s
     - 0.380623, 1548 s
   * - reltol 1e-3, corners for 20 ns
     - -0.429321, 915 s
     - 0.070564, 938 s
     - 0.380577, 941 s
   * - reltol 1e-3, corners for 14 ns
     - -0.429306, 882 s
     - 0.070549, 888 s
     - 0.380577, 884 s
   * - reltol 1e-4, corners for 14 ns
     - -0.429588, 1411 s
     - 0.070564, 1431 s
     - 0.380676, 1408 s
   * - reltol 3e-4, corners for 14 ns
     - -0.429459, 1044 s
     - 0.070564, 1205 s
     - 0.380615, 1134 s
   * - reltol 3e-4, corners for 20 ns (kept)
     - -0.429588, 1196 s
     - 0.070549, 1273 s
     - 0.380676, 1215 s

A reltol of 1e-3 moved the result at -0.43 FS by 0.031 % FS, so it was
rejected, although it saved 40 %. A reltol of 3e-4 with corners for 14 ns
moved it by at most 0.017 % FS and the power by under 0.1 % and saved a
third. Two loop runs at ss_cold (0.38 and -0.43 FS) with that setting, the
supply decoupling and the present clocks finished at 0.019 and 0.055 % FS,
but their time points show the circuit still switching past the window:
about 30 points in each 2 ns from 14 to 18 ns after a CLK edge, against 18
in the quiet part of the window and 2 to 4 after the switching ends. The corners
therefore stay for 20 ns, and the loop bench runs at a reltol of 3e-4,
which moved the result by at most 0.006 % FS and the power by under 0.1 %
and saves about a fifth. The decoded result moves by that much for a small
change of the circuit too: the 1 Gohm CMC1 leak moved it by 0.018 % FS at
-0.43 FS.

1.19 Top-plate lead at ff_hot
-----------------------------

The lead of each top-plate phase over its delayed phase was 1.21 ns at
ff_hot and 2.46 ns at ss_cold against its 1 to 3 ns window. The RC of the
lead (rppd and cap_cmim) spreads by a ratio of 1.46 between those corners,
and the 2u/4u receiver on the slow RC edge added 0.50 ns more. With the
lead rppd at 18.2 um (9.4 kohm) and 4u/8u receivers, the lead is 1.41 ns at
ff_hot, 2.58 ns at ss_cold and 1.54 to 2.10 ns at the supply crossings
(``signoff sim`` of quantizer at each corner and with ``--at vdd``), and
the gaps moved by under 10 ps. Receivers of 5u/10u and wider lost the
quantizer deck's operating point at ss_cold, the first receiver's NMOS
width deciding it, so the receivers stay at 4u/8u with a comment. A second
receiver for the selects and wider pre-drivers each cut gap21 at ff_hot
and were dropped. The loop at tt and 0.07 FS gave 0.0564 % FS and
0.3537 mW after the change.

1.20 Start-up bench and the common-mode loops at power-up
---------------------------------------------------------

The first start-up deck compared each node with its own final value in the
same run, so a reference that never started was flat from the second cycle
and read as settled, and a common mode still creeping at the end read as
settled too. The deck now holds each node, sampled 20 ns before every
rising CLK edge, to the operating point of a second rovsig_bias in the same
deck, powered from the start and solved apart from the macro. The windows
are given in the deck. A node must stay inside its window for 1.5 us, and a
node that stays flat outside its window ends the run as a failed start-up.
The planted fault ``dead_startup`` moves the drain of the kick device XS3
off VBP. With it the bench printed 1000 us, the figure for a start-up that
never settles, for the fast ramp at tt and ss_hot and for both ramps at
ss_cold, while ff_hot still started without the kick, in 4.45 and 1.54 us,
and the slow ramps at tt and ss_hot in 6.62 and 1.54 us (the fault's runs
in the CI run of commit dee8940, which caught it on the startup row).

On the old criterion the redesigned core settled in 10.7 us at ss_cold and
9.1 us at tt after the 1 us ramp (``signoff sim`` of startup). The output
common modes were the last to settle, for four reasons found in scratch
runs of the deck:

- The rhigh string at 4 uA let the charge that the integrators' summing
  nodes take at power-up pull VCMI and VOCM for several microseconds. It
  now runs at 16 uA.
- ota1's local bias diodes ran at 4 uA, so the sinks' 24 pF of gate lagged
  VBP by microseconds, the tail pulled both folding nodes to VDD and the
  boosters held the NMOS cascodes off until the sinks caught up. Both
  diodes now run at 16 uA.
- The refresh capacitors of both switched-capacitor CMFB loops were half
  the sense capacitors, which needs about eight cycles for a common-mode
  error. They now equal the sense capacitors, so the error halves each
  cycle.
- ota2's 1 um NMOS-only switches on CMC and VBN left enough charge each
  cycle to raise its output common mode by 12 to 28 mV. They are now
  0.3 um wide.

The two changes of bias current add 36 uA, 0.043 mW at 1.2 V, and the
loop's power at tt rose from 0.354 mW (note 1.19) to 0.404 mW (``signoff
sim`` of loop at tt on the netlists of commit fe9b5b1). With
them the macro settled in 3.28 us after the fast ramp and 1.15 us after the
slow ramp at tt, 4.84 and 1.15 us at ss_cold, 5.23 and 1.54 us at ss_hot
and 3.28 and 1.15 us at ff_hot (``signoff sim`` of startup on the
netlists of commit fe9b5b1). The figures are sampled once a clock cycle,
which explains the repeated values. Note 1.25 brings ss_cold and ss_hot to
3.28 and 4.06 us.

1.21 Bench stand-ins
--------------------

The ota1, ota2, noise, trim and trim_drift decks drove the switch phases
from bench pulse sources and loaded integ2 with 20 fF in place of the
quantizer. Their fixture now drives the clocked transient from
rovsig_clocks, with CLK and RESET_N cut into 0.2 ns segments as in the loop
bench, and loads integ2 with rovsig_quantizer in every deck, settle
included. In the held phases the clock block is left out (note 1.24), the
lines are held at the rails through 50 ohm, as the block's output
inverters would hold them, and the StrongARM stays in reset. The
clocked transient starts at x = -0.5 FS, where in the loop equations every
decision of its eight integrations is taken on at least 38 mV of v2, and
the deck fails if v1 ends more than 40 mV from zero, since a wrong decision
leaves v1 a multiple of 75 mV away.

The trim deck stepped the code with ``alterparam`` and solved an
operating point for each code. It now sweeps
one DC source across the codes, with each trim bit ramped over 0.8 of a
code between codes, and reads the 64 codes from the one sweep. Its
clocked transient runs at a reltol of 1e-3, because the held values that
it provides move the figures by under a microvolt for a millivolt of hold.
At tt the old and new decks gave an offset of -0.34514 and -0.34473 mV and
a range of 23.614 and 23.588 mV (``signoff sim`` of trim at tt, on commit
e680115 and on the netlists of commit fe9b5b1).

The trim_drift deck changed in the same way. At tt it gave a drift of
0.39349 mV on commit e680115 and 0.39327 mV on the netlists of commit
fe9b5b1 (``signoff sim`` of trim_drift at tt without mismatch). Both old
decks named code 31 as the best, with the residual that the new decks
measure at code 32. The sweep now checks that each point it reads carries
the code it is read as.

1.22 First-integrator reset at 1.08 V
-------------------------------------

After the changes of note 1.20 the ota1, ota2, noise and trim decks failed
at ss_cold, because their clocked transient ended with v1 at 249 mV against
the 40 mV that the deck allows. With the netlists of commit e680115 the
ota1 deck still passed there. A scratch copy of the ota1 deck at ss_cold
showed v1 rising to 65 mV while the integrators were in reset, so the
first decisions after reset differed from the loop equations. The reset
gate that shorts ota1's outputs was 2u/4u, and at mid-rail with 1.08 V at
ss_cold both of its devices sit near threshold, which gave 48 kohm
(scratch DC run). Against it the OTA's gain held its own offset at the
outputs. The gate is now 16u/32u, with 2.3 kohm there and 43 pA of leakage
at ff_hot with 0.6 V across it, and its channel charge at release is common
mode. The same scratch deck then ended reset with v1 at 6.6 mV and the
clocked transient at 3.4 mV, and the ss_cold decks met every row
(``signoff sim`` at ss_cold with the wider gate): ota1 gain 80.7 dB and
79.1 dB at 0.21 V a side, noise 9.69 uVrms, trim range 19.0 mV.

1.23 Operating point of the settling deck at ss_cold
----------------------------------------------------

With the real quantizer as the load of integ2 (note 1.21) the settling
deck failed its operating point at ss_cold. Gmin stepping, source stepping
and the transient operating point with ngspice's default 100 ns steps all
failed. A nodeset of 0.40 V on VBN found the point and one of 0.36 V did
not (the solution is 0.363 V), so nodesets were judged too fragile for the
corners and the mismatch samples. With ``optran 0 1 1 10n 50u 0`` the
transient operating point takes 10 ns steps, and it found the point at the
four corners (scratch runs of the operating point of the signoff deck).
The option acts only where the earlier methods fail.

1.24 Held-phase operating points of the trim decks
--------------------------------------------------

With the clock block and the quantizer in the fixture, the trim deck's DC
sweep failed its first point on three of the twenty mismatch samples at tt
(samples 4, 11 and 18) and at ss_cold with bcs passives, after gmin
stepping, source stepping and the transient operating point had all
failed. A plain Newton pass first, a nodeset on the quantizer's latch
alone, the transient operating point in 10 ns steps and nodesets on 29
nodes from the clocked transient's last point each left a sample failing
(scratch copies of the signoff decks, and one mismatch run of the deck
with the 29 nodesets, where sample 5 failed). The fixture now leaves the
clock block out of the held phases, where the bench levels hold every
line, and sets a nodeset on the latch there, which holds through the held
phases and has two solutions. The mismatch runs of trim and trim_drift at
tt (``signoff sim``, 20 samples each, on the netlists of note 1.25) then
found every point: the trimmed offset is at most 0.306 mV and the drift at
most 0.357 mV, both on sample 12. The nodeset guides only the first
iterations, so the figures are those of the operating point itself.

1.25 Output common-mode error of the CMFB loops
-----------------------------------------------

Each switched-capacitor CMFB loop holds OUT - CMC at VOCM less its bias
(VBP in ota1, VBN in ota2), so the output common mode sits off VOCM by
exactly the shift of CMC that the mismatch of sinks and sources needs. At
the end of the start-up runs the first integrator's common mode was
18.6 mV below VOCM at ss_hot and ota2's 19.2 mV above it at ss_cold,
against the start-up bench's 20 mV window (the ``signoff sim`` runs of note
1.20). The shift falls as the share of the current that CMC steers rises.
ota1's tail is now 40 uA fixed and 40 uA on CMC (from 56 and 24 uA), and
three fifths of ota2's sinks are on CMC (from two fifths). The worst errors
are now 11.9 mV in ota1 at ss_hot and 15.8 mV in ota2 at ss_cold, the
start-up times 3.28 us at tt, ss_cold and ff_hot and 4.06 us at ss_hot,
and the common-mode margins at least 86.0 deg in ota1 and 69.7 deg in ota2
(``signoff sim`` of startup, ota1 and ota2 at the four corners, with the
reset gate of note 1.22). The larger share in ota1's tail costs settling:
at ss_cold the settling error rose from 0.063 to 0.096 % against the
0.1 % limit (``signoff sim`` of settle before and after). The path was
not traced. The likely one is a step at the outputs that reaches CMC
through the sense capacitors and moves the tail, and with it the input
pair's gm, while v1 settles. The margin is thin for the drawn core and is
left to be won back there.

1.26 Common-mode holds and the tail's gate current
--------------------------------------------------

With the tail split of note 1.25, the ota1 and noise decks stopped at
ff_hot on their guard: the held-phase operating point put the first
integrator's output common mode 10.56 mV from the clocked transient's
last value (limit 10 mV), and 12.73 mV at ff with 1.08 V and 85 C
(``signoff sim`` of ota1 and noise). With the tail of commit fe9b5b1 the
same deck gave 6.52 mV, and with the earlier 2u/4u reset gate 10.56 mV
again (``signoff sim`` of ota1 at ff_hot on scratch copies, each with one
part put back), so the shift follows the gate area on CMC (60 to
100 um2), not the reset gate. The CMC node is held through 100 Mohm to its hold and to each
output, and the CMFB loop keeps CMC where the tail needs it, so a current
into CMC moves the outputs by half of 100 Mohm times that current: about
0.2 nA of gate current at ff_hot. In the clocked circuit the refresh
capacitors restore CMC's charge every cycle, and 0.2 nA over one period
moves it by well under a millivolt.
The decks now source ``benches/hold_cm.ngs`` after the first held-phase
point: it moves each CMC hold by twice the common-mode error and solves
the point again, and the 10 mV guard then judges the corrected point. At
ff_hot the first integrator's error went from -10.56 to 0.11 mV; gain
78.85 dB, swing gain 77.05 dB, noise 12.86 uVrms there (``signoff sim`` of
ota1 and noise). ``tests/test_hold_cm.py`` runs the script on a linear
case with a known leak into each CMC node, in both orders of unequal
leaks, and a case that lacks a transient value must fail. The trim and
trim_drift decks keep their holds without the correction and have no
common-mode guard; their figures are input-referred offsets, which were
not rerun with it.

1.27 Crossings of supply, temperature and passives
--------------------------------------------------

Each block's shortest bench ran once outside CI at four crossings, with
``signoff sim`` on a scratch copy of the project whose limits file had
four corners added (the locked file is not changed): ss at 1.32 V and
-40 C with wcs passives, ff at 1.08 V and 85 C with bcs passives, ss at
1.08 V and -40 C with bcs passives, and ff at 1.32 V and 85 C with wcs
passives. The netlists are those of notes 1.22 and 1.25. Every row was
met:

.. list-table::
   :header-rows: 1
   :widths: 22 20 20 20 20

   * - Bench (worst figure)
     - ss, 1.32 V, -40 C, wcs
     - ff, 1.08 V, 85 C, bcs
     - ss, 1.08 V, -40 C, bcs
     - ff, 1.32 V, 85 C, wcs
   * - quantizer, top-plate lead
     - 2.07 ns
     - 1.54 ns
     - 1.89 ns
     - 1.97 ns
   * - ota1, gain at 0.21 V
     - 80.9 dB
     - 69.4 dB
     - 78.7 dB
     - 77.7 dB
   * - ota2, phase margin
     - 85.3 deg
     - 80.4 deg
     - 72.2 deg
     - 81.2 deg
   * - settle, error
     - 0.0157 %
     - 0.00013 %
     - 0.0093 %
     - 0.0016 %
   * - trim, range
     - 19.8 mV
     - 27.1 mV
     - 19.1 mV
     - 27.2 mV
   * - startup, slower ramp
     - 2.50 us
     - 4.06 us
     - 3.28 us
     - 2.89 us

The ota1 deck at ff, 1.08 V and 85 C first stopped on the guard of note
1.26 and gave the figure above with the correction; the other ota1 and
ota2 crossings ran before the correction and passed the guard. The settle
deck's operating point at ss with 1.32 V, which the first cut lost, is
found with the transient operating point of note 1.23. On the netlists of
commit fe9b5b1 the start-up run at ss, 1.08 V, -40 C with bcs passives
failed: ota2's output common mode ended 20.5 mV above VOCM, outside its
20 mV window, which the common-mode loops of note 1.25 mended.

1.28 Common-mode dip while the first integrator slews
-----------------------------------------------------

The settling error at ss_cold was 0.0965 % against 0.0009 to 0.0034 % at
the other corners (CI run of commit 4a96541). A copy of the settle deck at
ss_cold that printed more nodes (scratch run on the netlists of that
commit) showed the cause. The tail carried about 90 uA and the sinks 76 uA,
so the fully steered pair cut off the NMOS cascode on its own side and
drove that folding node from 0.135 V to 0.67 V at 50 ns into phase 2. That
output rose on its 20 uA source while the other fell at about 45 uA, and
the output common mode dipped from 0.564 V to 0.501 V. Its recovery
overshot to 0.615 V at 130 ns, v1 overshot by 8 mV, and at 180 ns the
common mode was still 8 mV high and v1 0.22 mV off its final value.

The sources of ota1 now carry more than half the tail and the sinks half
the tail, the sources and half the trim. A fully steered pair then leaves
each cascode on, and both outputs slew at half the tail. In the same
probe on the first version with balanced slewing (note 1.29) the folding
nodes stayed within 40 mV and the common mode within 5 mV of its final
value through the step.

1.29 Sources in triode after the first current change
-----------------------------------------------------

The first version with balanced slewing (by its mirror ratios a tail of
96 uA, sources of 56 uA and sinks of 116 uA, PMOS cascodes of 400u, a
10u/0.5u cascode bias diode at 16 uA, and 3 pF across the outputs) gave 62.7 dB at rest and 54.9 dB at 0.21 V a side at
ss_hot, and 13.5 uVrms of noise at ff_hot (``signoff sim`` of ota1 and
noise). An operating-point printout of the ota1 deck showed the sources at
71 uA with 0.144 V across them against a saturation voltage of 0.179 V. Their
diode current came from VBN while the sinks and the tail come from VBP, and
at ss_hot the two references differ by 20 %, so the CMFB also moved the
output common mode 49 mV above VOCM. The diode of the PMOS cascode bias ran
at only 11 times the cascodes' density.

Every local branch current of ota1 (the source diode and the cascode
bias diode) is now mirrored from NBL in sink fingers, so the sources track
the sinks and the tail over the corners. The cascode bias diode runs at
18 times the cascodes' density. The sinks have 45 fingers, so that at
ss_hot CMC sits at VBP (0.3 mV apart in the ota1 deck's operating point).
With 44 fingers CMC sat 8 mV above VBP and the output common mode 26 mV
above VOCM, where the output stack has the least room.

1.30 Linear settling after the common-mode fix
----------------------------------------------

With the common mode held, the remaining error at ss_cold was a plain
exponential with a time constant of about 21 ns, 0.058 % at 180 ns
(``signoff sim`` of settle at ss_cold, tail 96 uA and 3 pF across the
outputs). The loop crossed over at 8.0 MHz at ss_hot. The wideband noise
that the first integrator samples follows kT over the load capacitance,
and the current sources' share of it follows their gm against the pair's,
so the crossover was raised with current, not by cutting the load. At tt
the tail now carries 150 uA, the sources 102 uA and the sinks 197 uA, at
the same current densities, and the load across the outputs is 24 units
(3.6 pF).
The crossover is then 9.7 MHz at ss_hot and 12.8 MHz at ff_hot, the error
at ss_cold 0.006 % with the estimated wire loads of note 1.32 (``signoff
sim`` of ota1 and settle), and the trim units were widened from 5.5u to 8u
to keep the trim range, 18.2 mV at ss_cold (``signoff sim`` of trim). The
macro's power at tt rose from 0.404 to 0.692 mW (``signoff sim`` of loop
at tt and -0.43 FS), within the 0.8 mW of the power row.

1.31 Booster input area
-----------------------

Booster input devices of 32u/4u in place of 16u/2u cut their in-band noise
from 1.72 to 1.30 uVrms at ff_hot but raised their wideband noise from
13.5 to 36.5 uV before the oversampling ratio, and the total from 12.77 to
13.14 uVrms (``signoff sim`` of noise at ff_hot, with and without them).
The larger gate on the folding node slows the booster loop. The boosters
keep 16u/2u inputs.

1.32 Estimated extracted loads
------------------------------

The wire loads of rovsig_integ1 and rovsig_ota1 now come from a floor plan
of the drawn core: one array of 14 by 14 unit sites at a 14 um pitch with
its ring of dummies, and ota1's rows beside it. Wires are taken at about
0.08 fF per um, each MIM unit's lower plate at 2 fF and its upper plate at
0.5 fF, because the kit's cap_cmim model holds neither. The largest loads
are 145 fF on each output (forty lower plates of Ci1 and 800 um), 24 fF
more from the twelve lower plates of the load units on each output, 75 fF
on each summing node and 65 fF on each source drain net. With them, the
settling error at ss_cold went from 0.008 % to 0.006 % (``signoff sim`` of
settle at ss_cold, before and after, with the booster change of note 1.31
in between), and the noise at ff_hot is 12.77 uVrms.

1.33 Noise groups by connection
-------------------------------

The noise bench assigned each device to a group by its instance path
(``xint1.xota.xm1``). The extracted netlist is flat and its devices are
named by the extractor, so the bench would have stopped on the first
unnamed device, and one group for everything would have put the switches
back into the sampled term. ``scripts/netlist_groups.py`` now reads the
netlist that ngspice runs, resolves it to the kit's devices and assigns
each one by what it connects to: a MOS whose gate is on a clock or reset
line is a switch, a cap_cmim a capacitor, a MOS with its gate on a summing
node the input pair. On the netlists of commit 4a96541 the grouped figures
at tt were equal to the last digit before and after the change, and the
bench gave 11.3621676 uVrms against 11.3621675 on a copy with the
integrator flattened and renamed (``signoff sim`` of noise at tt, and a
run of the bench by hand on the flattened copy).

1.34 Settling at the swing edge
-------------------------------

The settling step started at v1 = 0 and ended at 0.225 V, far from the
largest v1 of the loop, and nothing showed that the 600 ns reference had
settled. The settle deck now runs a second case after a reset of the
circuit: x = -0.51 FS from reset takes the decisions -1, +1 and +1, and
its third integration ends at -0.6325 FS (-0.3795 V), the largest v1 that
a -0.43 FS loop run reaches in the loop equations. In both cases CLK low is
stretched to 1.1 us, and the deck fails if v1 moves by more than 0.01 % of
the step from 600 ns to 1 us, or if the second case ends more than 5 %
from -0.3795 V. On the netlists of commit 4a96541 the second case gave
0.0631 % at ss_cold and ended at -0.3758 V, against 0.0965 % for the first
(``signoff sim`` of settle at tt and ss_cold). On those netlists the first
case at ss_cold also depended on how long reset lasted: released four
cycles later, with v1's common mode 14 mV lower at release, it gave
0.0712 % (a scratch copy of the deck). The deck keeps one reset edge for
both cases, because releasing the second case two cycles earlier, with its
common mode still moving, raised its error to 0.167 %. The deck takes
about 4.5 CPU-minutes a corner, against 2 before.

1.35 Output common mode at the cold crossing
--------------------------------------------

At ss with 1.32 V, -40 C and wcs passives the start-up bench failed both
ramps: the first integrator's output common mode settled 20.6 mV above
VOCM, just outside its 20 mV window (``signoff sim`` of startup at the
four crossings of note 1.27, on the netlists of commit 69d335e). At the
four corners of that CI run it ended between -0.4 mV (ss_hot) and
+13.4 mV (ss_cold) after the fast ramp. The sinks' mismatch to the
sources and the tail had grown with the currents of note 1.30, and the
CMFB corrects it through XMTC, so the shift of CMC is that error over
XMTC's gm. The CMFB now steers two thirds of the tail (XMTC 24 fingers
against XMT 12, from 18 and 18), and the sinks have 46 fingers, which
centres the error. With both changes the common mode ended between
-6.3 mV (ss_hot) and +9.9 mV (the crossing) after the fast ramp, and
every start-up run at the four corners and the four crossings settled
(``signoff sim`` of startup). The tail split alone left 15.3 mV at the
crossing and the slow ramp there still failed. At ss_hot the swing gain
rose from 65.8 to 66.6 dB and the common-mode margin from 95.0 to 96.6 deg
(``signoff sim`` of ota1).

1.36 Crossings of the ready-to-draw integrator
----------------------------------------------

The shortest benches of the blocks that changed ran once outside CI at the
four crossings of note 1.27, with ``signoff sim`` on a scratch copy whose
limits file had the four corners added (the locked file is not changed).
The netlists are those of commit 660ab60, but for 0.4 um more source
perimeter on XMTC in the copy. Every row was met:

.. list-table::
   :header-rows: 1
   :widths: 22 20 20 20 20

   * - Bench (worst figure)
     - ss, 1.32 V, -40 C, wcs
     - ff, 1.08 V, 85 C, bcs
     - ss, 1.08 V, -40 C, bcs
     - ff, 1.32 V, 85 C, wcs
   * - ota1, gain at 0.21 V
     - 74.8 dB
     - 64.3 dB
     - 71.8 dB
     - 72.8 dB
   * - ota1, phase margin
     - 84.1 deg
     - 80.9 deg
     - 83.4 deg
     - 82.7 deg
   * - settle, worse case
     - 0.0026 %
     - 0.0011 %
     - 0.0004 %
     - 0.0009 %
   * - noise
     - 9.65 uVrms
     - 12.81 uVrms
     - 10.38 uVrms
     - 11.83 uVrms
   * - trim, range
     - 18.1 mV
     - 24.2 mV
     - 17.7 mV
     - 23.7 mV
   * - startup, slower ramp
     - 4.06 us
     - 4.45 us
     - 4.06 us
     - 3.67 us

Two settle runs first stopped on the 30-minute limit of signoff, because
they were run at the lowest priority beside a CI run, and were run again
alone. The quantizer and ota2 did not change and were not rerun.

1.37 The drawn first integrator
-------------------------------

``layout/rovsig_integ1.tcl`` draws rovsig_integ1 in Magic from the kit's
generators (``make layout``). The capacitor array sits on top: 128 active
cap_cmim units of 10 um in ten columns and fourteen rows inside a ring of
dummy units, 202 by 243 um. Cs1, Ci1 and the load units of each side are
placed point-symmetric about the array's centre, so each group's centroid
is the centre, and the N side mirrors the P side. The one CMFB sense and
refresh unit of each side cannot be common-centroid and are a mirrored
pair in the first row. The transistors lie below in thirteen rows, each
row one kind of device with gate tracks above it, source and drain tracks
below it on Metal2, and a tap strip at both edges and in every gap. The
input pair is one row of 98 fingers in an ABBA pattern with a dummy at
each end. The sinks with their local diodes, and the PMOS sources with
their diode, are interdigitated over four rows each, with the sides
alternating from row to row. Every net runs vertically on Metal3 spines,
at the array's pins for the array's nets and in a channel on each side for
the rest. The summing nodes leave the array beside VSS pins and drop
straight to the pair's gate tracks. The clock spines lie in the outer
channels, and the clock tracks reach the switches from the sides. The core
is 0.216 mm2 and passes the kit's KLayout rules and LVS (``signoff run
signoff/rovsig_integ1.toml``, SIGNOFF PASS) and the wide-line spacing
check of note 1.38.

The array's groups sit on both halves, so the summing nodes cross once at
the centre, where VGP drops to Metal4 under a VSS patch, and the top
channel's TSP/TSN, BSP/BSN and OUTP/OUTN pairs swap sides in three short
twists. A VSS TopMetal1 wire between TSP and TSN keeps their coupling at
0.55 fF.

1.38 Failures met while drawing
-------------------------------

- The kit generator puts a Via1 and a Metal2 patch on every contact by
  default. Beside the script's own tracks these left 285 Metal2 pieces
  under the minimum area, 15 Via1 spacing errors and 30 Metal1 spacing
  errors. The script turns the generator's vias off and makes its own.
- The switch rows carry twenty source and drain tracks between their
  devices and the tap below, so 24 PMOS and 25 NMOS areas were more than
  20 um from a tie (LU.a, LU.b). Each row now also has a tap above its
  gate tracks and a tap column in every gap between devices.
- The upper tap's supply track was first placed at the lowest gate track,
  which shorted every gate net of the row to its supply (LVS: the ports
  shorted to the substrate's net). It now lies above the highest track.
- LVS could not find rovsig_ota1 once it was no longer a listed cell, so
  ``ip/rovsig_integ1.spice`` includes ``rovsig_ota1.spice``, and the
  benches no longer include it themselves.
- ``signoff extract`` refuses a configuration whose ``extracted`` file does
  not exist yet. ``make extract`` runs it with the merged netlist's path
  empty (``-D merged=``) and then merges.
- Magic writes each finger as a device of its own, 746 of them in ota1 and
  the switches. The settle deck at tt on such a netlist (the schematic
  with every finger split) had used 13.8 CPU-minutes when it was stopped,
  against 4.2 for the same deck with multi-finger devices.
  ``scripts/merge_fingers.py`` merges the parallel fingers of the
  extracted netlist into the multi-finger devices that the schematic
  writes (273 devices with the dummies), and every wiring capacitance
  stays. The integ1 deck at tt took 128 CPU-seconds on the merged netlist
  against 114 on the schematic without wire loads.
- The end dummies, whose every terminal is on one net, fell in no noise
  group and stopped the noise bench's grouping. They have a group of their
  own, and print 0.00002 uVrms at tt.
- Mn.e asks 0.24 um between Metal(n) lines where one is wider than
  0.39 um over a parallel run of more than 1 um. The kit's KLayout deck
  measures it from the metal to its own wide part with shielding on, and
  where both lines are wide the copy of the nearer one shields the pair,
  so the deck passes two wide lines at any space that Mn.b allows
  (0.21 um). The right booster capacitor's bottom plate drops 1.2 um
  further in along its tab than the left one's, so that its 0.6 um VSS
  spine clears the 2 um RTN pin by 1.42 um. ``scripts/wide_spacing.py``
  checks M1.e, M1.f, Mn.e and Mn.f without shielding in ``make check``.

1.39 Extracted loads against the estimates
------------------------------------------

Magic's wiring capacitance (``build/merged/rovsig_integ1.spice``) is far
above the floor-plan estimates of note 1.32, because every net reaches its
spine on a full-width track. Each summing node carries 364 to 368 fF
(estimated 75 fF), of which 106 fF is in the array and 55 fF of that is in
parallel with Ci1. Each folding node carries 364 to 377 fF (estimated
40 fF), each output 504 to 526 fF with 105 fF between the two outputs
(estimated 169 fF), and each of NBL and PBL about 1.5 pF. At tt ota1's
gain is 74.32 dB against 74.31 dB on the schematic without wire loads, its
phase margin 82.8 deg, the settling error 0.00062 % and the noise
11.33 uVrms (``signoff sim`` of integ1, ota1, settle and noise at tt on
the merged netlist, and of integ1 on the schematic).

The branches of the charge transfer include the wiring that lies in
parallel with each group. Each Cs1 unit carries 1.8 fF of it against
1.4 fF for each Ci1 unit, so Cs1/Ci1 is 0.25 % over 1/4 on both sides, and
the sides differ by 0.003 % (``scripts/extracted_caps.py``). A common
ratio error scales the loop's states and leaves its bits, and a difference
between the sides is a gain mismatch of the differential input far under
the loop's error rows. Each summing node couples 0.15 to 0.29 fF to each
clock line, and the two sides differ by 1.7 aF at most (P1B), which is
0.3 uV of differential step on Ci1 for a full clock edge.

Over the four corners the extracted integrator met every row in the CI run
of commit 7d4c489. The loads moved the settling and the loop most. The
worse settling step at ss_cold is 0.0073 % against 0.0044 % on the
schematic with estimated loads (CI run of commit 660ab60), the loop's
worst error 0.103 % FS at ff_hot and 0.38 FS against 0.072 %, and ota1's
common-mode phase margin 84.4 deg against 87.7 deg at ss_cold. The gain,
differential phase margin and noise moved by 0.2 dB, 0.1 deg and
0.1 uVrms at most. The offset sigma of the 20 samples rose from 0.182 to
0.245 mV while the trimmed offset went from 0.314 to 0.304 mV. Twenty
samples give sigma to about 16 %, and whether the extracted netlist's
device order changes the mismatch draws was not checked.

1.40 Model parameters from the integrator fixture
-------------------------------------------------

The model takes its charge gains, offsets and settling from one clocked
run of the first-integrator fixture (``benches/model_blocks.py``), five
integrations at -0.4 FS and five at +0.4 FS, and its gain curves and
summing-node loads from held-phase points after it. Four faults of the
first versions were found on ``signoff sim`` runs of the model bench.

- The fixture keeps its 100 Mohm holds and Ci shunts in the clocked run.
  Across Ci1 they take 0.06 % of v1 a cycle, which the fit read as an
  input gain 0.03 % under the DAC gain and an offset of +0.09 % FS. The
  model's decoded results at tt then lay up to 0.098 % FS from the
  transistor loop's (at -0.43 FS), against a limit of 0.1 %. The model's
  run now holds them at 1 Gohm, as the loop bench leaks CMC1. Left open
  (1 Tohm), the operating point of the ss_cold run failed.
- With reset released at 2.5 periods, the first two integrations at
  ss_hot came out 40 % and 15 % short and the fit missed by 0.033 FS,
  because the common-mode loops had not settled from the operating point.
  Reset is now released at 5.5 periods.
- The first integration after reset carries about 0.0006 FS more than the
  charge gains give, from the release of the reset switches. It is left out
  of the fit and enters the model as a term of its own (release1,
  release2), so that the model leaves reset as the macro does.
- At ss_cold an ngspice note on stderr landed inside a line of the gain
  record and the deck gave six gain points of seven. The bench now keeps
  stdout and stderr apart.

The first version ran two 16-period runs and took 4.1 CPU-minutes at tt,
over the 3 allowed. The single run takes 2.1 to 2.2 CPU-minutes a corner
with the noise analyses (``signoff sim`` of model at the four corners on
the work tree before commit 706eaa9). Against the bits of the loop runs
of the CI run of commit 7d4c489 (the loop deck is unchanged since), the
model fed with these parameters and no noise decodes within 0.019 % FS at
every corner and input. The model's SNDR for the -6 dBFS sine is 81.5 to
82.7 dB, 2.3 to 3.5 dB under the ideal loop's 85.0 dB, with 9.7 to
12.8 uVrms of circuit noise.

A single 256-bit record is sensitive to the trajectory of the states:
moving the model's offset by +/-0.0001 FS moves the decoded result at
-0.43 FS over a span of 0.12 % FS. The agreement therefore depends on the
model following the transistors from the first integration, which is why
the release charge is modelled.

In the CI run of commit 706eaa9 the model agreed within 0.019 % FS on all
twelve loop runs, and the model's part of each loop run took 1.46 to
1.85 CPU-minutes. The release term came out at -0.011 FS in v1 and
-0.014 FS in v2 at ss_cold, against 0.0005 to 0.0015 FS at the other
corners; the cause was not looked into, and the ss_cold runs agreed
within 0.016 % FS. The SNDR of one 2^16-sample record moves with the
noise seed: on that run's parameters, seeds 1 to 20 gave 79.8 to 82.2 dB
at ff_hot (one under 80 dB) where the row's fixed seed gave 81.0 dB
(scratch runs of the model). Their mean is 81.4 dB with a standard
deviation of 0.58 dB, so the margin of their mean at ff_hot is about 2.4 standard
deviations of one record. Without noise the model gives 84.1 to 84.8 dB,
so most of the 4 dB under the ideal loop is the circuit noise. The CI run
of commit d0d50cd, whose model also takes the quantizer's offset (below),
gave 81.7 to 82.3 dB at the fixed seed, and seeds 1 to 20 gave 80.4 to
82.1 dB at ff_hot, with the same agreement on the loop runs.

The quantizer's offset was at first left at zero in the model. It now
comes from a short deck of its own (``model_quantizer.sp``): the clock
block and the quantizer strobe a staircase of inputs from -0.8 to +0.8 mV
in 0.1 mV steps, one a cycle, through 2 kohm. Near the threshold the
decisions alternate from one strobe to the next (-0.2 to +0.1 mV at tt),
because each decision leaves a little charge in the latch for the next,
so the offset is taken at the middle of that band, -0.05 mV at every
corner. The deck's operating point failed at ss_cold until it started with
gmin stepping and the SR latch at D = 0, as the fixture's held phases do.
The deck's clock lines carry their wire loads but not the switches'
gates, so its strobe edges are faster than in the macro, and how much that
moves the offset was not checked. The deck adds about 0.5 CPU-minutes to
the model bench, which then took
2.4 to 2.5 CPU-minutes a corner (``signoff sim`` of model at the four
corners on the work tree of commit d0d50cd) and 2.1 to 2.3 in its CI run. The loop bench's model part
leaves it out, because the DC result does not depend on it.

1.41 Production trim search
---------------------------

The search (``model/trim_search.py``) converts on the model with the input
shorted, 16384 bits a conversion, and takes the mean of the sinc3 words
after the first four. It moves the code by the decimated offset over the
nominal step of 0.63 mV, at most twice, and then converts at the codes on
either side and keeps the smallest reading, so it never needs more than
seven conversions. It knows the design's step and direction, not the
part's table, which the trim bench's DC sweep gives it as the model's
offset at each code. The noise of each conversion is the kT/C of Cs1 at
the corner's temperature.

On its first run the search picked code 31 at tt where the DC sweep's best
code is 32. Both codes leave 0.307 mV, one of each sign, and the tie went
to the lower code. On the 20 mismatch samples at tt it picked the sweep's
best code every time, in three conversions, and the largest residual was
0.304 mV (``signoff sim`` of trim at tt on the work tree before commit
706eaa9). The samples' offsets before trim all lie within one step of
code 32 (sigma 0.245 mV), so these runs never moved the code by more than
one; ``tests/test_trim_search.py`` checks offsets of -9.7 to 12.9 mV, a
carry error at mid-scale and a step a fifth off nominal.

1.42 Decimator bench and flow
-----------------------------

The testbench's vectors (``tests/cases/sinc3_vectors.txt``, written by
``scripts/rtl_vectors.py``) are twelve model bitstreams with 608 output
words. They include overloaded inputs, whose long runs of ones and zeros
reach the extreme words of +/-2^18, because a DC input inside full scale
never fills the word. The planted fault ``sinc3_narrow`` (the third
integrator one bit short) is then caught with 283 mismatches, each exactly
2^19 off.

Two tool traps were met. The Icarus 12 in ``/usr/bin`` refused ``break``,
``return`` in a task and ``$fgets`` into a string, which Icarus 13 accepts,
so both testbenches are written without them and run on both. ORFS takes
a log left by a failed step as a finished step, so a second run in the
same folder passed a step that had failed. The flow bench deletes and
recreates its ORFS folder on every run.

The flow repairs hold against the slow and fast corners with a margin of
0.1 ns, and the routed design keeps 0.092 ns of hold slack at the fast
corner with the 5 % derate, the closest of its figures. Area mapping in
synthesis (ABC_AREA) cut the cells from 1613 to 1397 and the flow's CPU
time from about 3.8 to 2.4 minutes (``signoff sim`` of flow on the work
tree before commit 706eaa9).

1.43 Start-up deck at the cold corner
-------------------------------------

Once the right VSS spine had moved (note 1.38), the faulty circuit of
``dead_startup`` stopped the slow ramp at ss_cold at 11.2 us with
"timestep too small", and the fault check failed because that run gave no
value (CI run of commit 54bef84). With ``set ngdebug`` ngspice reports
node vdd as NaN there, where the clock block's reset latch resolves on a
supply of about 0.6 V. The same deck ran through when only the slow ramp
was simulated, so the stop depends on the steps taken before it. Which
device evaluation gives the NaN was not found.

The deck now gives every node 1 Tohm to ground (``.option rshunt=1e12``).
With it both circuits ran through at all four corners on the present
netlist (``signoff sim`` of startup on commit 54bef84 with the shunt
added): the healthy one settled in 4.84 us at worst (ss_cold), each
figure the same as without the shunt, and the faulty one stayed
unsettled at tt, ss_cold and ss_hot. On the netlist of commit 6ed4ba7 the
faulty circuit also ran through, but the healthy circuit's fast ramp at
ss_cold stopped at 0.69 us, again with vdd NaN, where the quantizer's
latch resolves. The shunt is therefore a workaround for this netlist and
not a cure, and a change to any block in the deck needs its start-up runs
at ss_cold, healthy and faulty.
