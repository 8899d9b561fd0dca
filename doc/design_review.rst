============================
Rovsig Design Review Record
============================

1. Findings
===========

The plan was reviewed before design work by reviewers who worked concrete
cases through it. The table below keeps each finding, the fix carried into
the design and the test or run that covers it. Findings R1 to R9 come from
the first review, S1 from a second reading of the plan, F1 to F8 from the
review of the first cut, F9 from the runs that closed the corners, G1
to G5 from the review of the corners landing, before the first integrator
is drawn, and H1 to H4 from the hazards of its drawing.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A -6 dBFS sine drives the half-gain first integrator to 1.37 FS
       (0.41 V a side), so the output stack at 1.08 V and 85 C drops to
       about 25 dB of gain and the loop loses 20 to 40 dB of SNDR.
     - serious
     - Both integrator states are halved (Cs1/Ci1 = 1/4, Cs2/Ci2 = 1/2,
       Cd2/Ci2 = 1/4). The decisions are those of the half-gain loop.
     - ``tests/test_ideal_loop.py`` and ``tests/test_model.py`` (bit
       equality with the half-gain loop); the project's own row
       ``ota1_gain_swing`` at every corner; the loop row at ss_hot; the
       sndr row at every corner with ota1's measured gain against output.
   * - R2
     - The trim step follows n Ut, so at -40 C the short side of the span
       falls to 13.2 mV, under the 15 mV row.
     - serious
     - Step sized for the cold end (0.49 mV at -40 C), unit sigma of 3 % or
       less, residual bound of half the largest local step.
     - ``trim_range`` at every corner; ``offset_trimmed``; the
       ``offset_drift`` stretch row.
   * - R3
     - A NAND latch behind a PMOS-input StrongARM forces both outputs high
       in reset, closes both DAC selects and shorts REFP to REFN.
     - serious
     - NOR SR latch that holds on low inputs; DAC selects gated by P2D and
       made break-before-make from D.
     - ``loop_typical`` and ``loop``; the quantizer bench (1 mV decisions,
       D held through phase 2, zero select overlap) at every corner.
   * - R4
     - Switched-capacitor nodes have no DC path, so AC and noise decks take
       an undefined operating point with no error.
     - serious
     - Summing nodes and CMFB nodes are test pins, held at their values
       from a clocked transient, with a shunt across each Ci. The holds are
       100 Mohm rather than the planned 1 Tohm, which equals ngspice's gmin
       (see the design notes). The deck fails if the point moves v1 (v2 in
       the ota2 deck) over 5 mV or a common mode over 10 mV from its
       transient value.
     - The guards in ``benches/ota1.sp``, ``ota2.sp`` and ``noise.py`` at
       every corner.
   * - R5
     - Phase margin taken only in the integrating phase misses phase 1, in
       which the feedback factor rises to about 0.95.
     - serious
     - Both switch states are measured for the differential and the
       common-mode loop, and the smaller margin is printed.
     - ``ota1_phase_margin``, ``ota2_phase_margin``,
       ``ota1_cm_phase_margin``, ``ota2_cm_phase_margin``.
   * - R6
     - A transient for each trim code makes CI take about 18 CPU-hours.
     - serious
     - Trim and drift are DC sweeps after one short clocked transient.
     - Measured bench times in section 2.
   * - R7
     - Weak-inversion current sources give ota1 a noise factor near 4 and
       the total reaches 15.06 uV at ff_hot.
     - moderate
     - ota1 current sources long and out of weak inversion, from local
       diodes of their own length (design notes, note 1.12).
     - ``noise`` at ff_hot; ``sndr`` at ff_hot (model, not built yet).
   * - R8
     - A 256-cycle run can end before bit 256 when RESET_N rises in CLK
       high, and one unknown sample spoils every later word.
     - moderate
     - The result is defined by bit index after the first strobe, RESET_N is
       sampled on CLK falling edges, the run lasts one cycle longer, and a
       missing word or mid-level sample fails the run.
     - The loop bench releases RESET_N in CLK high for negative inputs and
       in CLK low otherwise; ``tests/test_bitstream.py`` covers both.
   * - R9
     - Finite gain adds v1/A to an offset read from the integrator drift.
     - moderate
     - The trim bench nulls v1 through the summing nodes and reads the
       offset there, so no v1 term remains.
     - ``offset_trimmed``.
   * - S1
     - With a phase 2 that ends 2 ns after the 180 ns point, the bench has
       no settled reference, so a 25 ns time constant (0.25 % error) reads
       as 0.02 %, and a small step hides slewing.
     - serious
     - CLK low is stretched in the measured cycle (650 ns at first, 1.1 us
       since G2), the step is the largest of the loop (x = 0.5 FS with the
       decision D = -1 held from reset) and the 180 ns value is compared
       with the value at 600 ns, in % of the step.
     - ``settling`` at every corner (``benches/settle.sp``), worst
       0.018 % at ss_hot in the CI run of commit 8ffcea5, and the
       project's own row ``settle_step``, which needs a v1 step of at least
       0.2 V (0.224 V at every corner).
   * - F1
     - The noise estimate is 35.1 uVrms at tt and 39.6 uVrms at ss_hot
       against 15 uVrms, 27.1 uVrms of it flicker noise of a 40 um2 input
       pair and of current sources with a gm close to the pair's.
     - serious
     - ota1 redesigned (design notes 1.12 and 1.13): a 1150 um2 pair in weak
       inversion, long sinks and sources from local diodes of their own
       length, the common-mode feedback on the tail, quiet boosters and a
       2.4 pF differential load.
     - ``noise`` at every corner (``benches/noise.py``), with the in-band
       and wideband figure of each device group printed.
   * - F2
     - The wideband term counts the switches' noise, which the kT/C term
       already holds, and most of it lies above 100 MHz, with a booster
       peak near 250 MHz.
     - serious
     - The bench integrates the device columns of the density plot by
       group and its sampled term leaves out the switches, the capacitor
       plates and the bench's source resistors (note 1.14). The boosters
       carry output capacitors and the loop crossover sits near 10 MHz
       (note 1.13).
     - ``tests/test_noise_groups.py`` (resistors of known 4kTR in two
       groups of unequal size, both orders of the table, missing and
       garbled input) and ``tests/test_noise_bench.py``; the ``noise`` row.
   * - F3
     - ota1 keeps 61.0 dB at rest but 42.4 dB at 0.25 V a side at ss_hot,
       and no row holds its gain over the swing.
     - serious
     - VBNC from a PTAT reference, PMOS cascodes in weak inversion with a
       local gate bias, wide long sources (note 1.15).
     - The project's own row ``ota1_gain_swing`` (60 dB at 0.21 V a side)
       at every corner; the ota1 bench also prints the gain at 0.25 V.
   * - F4
     - The start-up deck compares each node with its own final value in
       the same run, so a reference that never starts reads as settled in
       about 0.2 us, and a creeping common mode reads as settled too.
     - serious
     - Absolute windows against a separately solved reference bias in the
       same deck, and a node flat outside its window fails the run. The
       VOCM string and ota1's local diodes run at 16 uA and the CMFB
       refresh capacitors equal the sense capacitors (note 1.20).
     - The ``startup`` row at every corner from both ramps, and the
       planted fault ``dead_startup``, which must fail that row.
   * - F5
     - Whole-loop runs stop with "timestep too small" at node vdd (the tt
       run at -0.43 FS at 87.3 us), and the ss_cold run at -0.43 FS fails
       its operating point, so the loop rows have no value.
     - serious
     - A step across a switching latch is rejected, and ngspice restarts
       the kit's OSDI devices from the diverged iterate (design notes,
       note 1.10). The loop bench cuts the CLK and RESET_N ramps into
       0.2 ns segments and holds a CLK corner every 0.5 ns for 20 ns after
       each edge, and its operating point starts with gmin stepping. The
       top level carries 350 pF of cap_cmim between VDD and VSS, sized
       from the 1.5 pC that the drivers draw at each CLK edge.
     - The 12 loop runs of the sign-off (``loop_typical``, ``loop``,
       ``power``) and scratch runs of the loop deck at five more inputs
       and corners, named in note 1.10.
   * - F6
     - CI takes 82 minutes and about 484 CPU-minutes on 8 cores against 30
       minutes and 180 CPU-minutes, the 12 loop runs most of it.
     - serious
     - The loop bench runs at a reltol of 3e-4, the one setting that kept
       the decoded result within 0.02 % FS (note 1.18). The trim decks
       sweep the code in one DC sweep (note 1.21). The aim is not met:
       the CI run of commit dee8940 took 58 minutes and 371 CPU-minutes.
     - The CI time table of section 2, and the ``ci_time`` row of
       ``signoff/pending``.
   * - F7
     - Five decks load integ2 with 20 fF and drive the switch phases from
       bench sources, and the two-injection loop-gain formulas have no
       known-answer test.
     - moderate
     - The fixture drives its clocked transient from rovsig_clocks and
       loads integ2 with rovsig_quantizer in every deck (note 1.21). The
       formulas sit in ``benches/loop_gain.ngs`` and
       ``benches/loop_margins.ngs``, shared by both OTA decks.
     - The ota1, ota2, noise, trim, trim_drift and settle decks, and
       ``tests/test_loop_gain.py`` (a two-pole circuit whose loop gain and
       margin are known in closed form).
   * - F8
     - ota1's gain was 1.0 dB over its limit at ss_hot, the trim range
       0.2 mV over at ss_cold and the top-plate lead 0.21 ns over its
       minimum at ff_hot.
     - moderate
     - The redesigned ota1 (notes 1.12 to 1.15), 5.5u/6.5u trim units
       (note 1.17) and a longer lead (note 1.19).
     - The same rows at every corner, with their worst figures in the
       README's results.
   * - F9
     - At ff_hot the held-phase operating point of the ota1 and noise
       decks put v1's common mode 10.56 mV from its clocked value, over
       the decks' 10 mV guard: 0.2 nA of gate current into CMC through the
       100 Mohm holds.
     - moderate
     - Each deck corrects its common-mode holds once and solves the point
       again (``benches/hold_cm.ngs``, note 1.26).
     - ``tests/test_hold_cm.py`` (known leaks in both orders, a missing
       value fails) and the guard of the ota1, ota2 and noise decks at
       every corner.
   * - G1
     - Settling at ss_cold is 0.0965 % against 0.1 %, with nothing left for
       the drawn core. The fully steered pair cuts a cascode off, the
       outputs slew at 20 and 45 uA, and the common mode dips 60 mV and
       is still 8 mV off at 180 ns.
     - serious
     - The sources carry more than half the tail, so both outputs slew at
       half the tail and no cascode turns off. The tail is 159 uA at tt and the
       load 3.6 pF for the linear settling (notes 1.28 to 1.30 and 1.35).
     - ``settling`` at every corner, and the project's own row
       ``settling_margin`` (0.03 %), both on the schematic with the
       estimated loads of note 1.32.
   * - G2
     - The settling step starts at v1 = 0 and never ends near the largest
       v1 of the loop, where the output stack has the least room, and
       nothing shows that the 600 ns reference has settled.
     - moderate
     - A second case with x = -0.51 FS ends its third integration at
       -0.6325 FS, the peak v1 of a -0.43 FS loop run. In both cases v1
       at 600 ns and at 1 us must agree within 0.01 % of the step, or the
       deck fails.
     - ``benches/settle.sp`` at every corner (both cases, the worse
       printed).
   * - G3
     - Mirrors mix finger widths (8 um diode against 10 um sources, 12.5 um
       booster tails against the 10 um reference, a 2 um cascode bias
       diode against 10 um cascodes), which cannot share an
       interdigitated row.
     - serious
     - Every mirrored group of ota1 uses one finger width, with its ratio
       set by the finger count (note 1.29).
     - The ota1 deck's currents at the four corners, and the drawn core's
       rows.
   * - G4
     - The differential load is one cap_cmim, so its lower plate loads one
       output only.
     - moderate
     - Twelve units face each way (XCDP, XCDN), and each output carries
       their lower plates as a wire load.
     - The extracted netlist's output capacitances: 504 fF on OUTP and
       526 fF on OUTN (note 1.39).
   * - G5
     - The noise bench groups devices by instance names that a flat,
       renamed extracted netlist does not keep.
     - serious
     - Groups by connection (note 1.33).
     - ``tests/test_netlist_groups.py`` (a flattened, renamed copy of the
       fixture gives each group's device count; garbled input fails) and
       the ``noise`` row.
   * - H1
     - Capacitor ratio error from the array's edges and from the wires that
       reach each unit. A unit at the array's edge etches differently, and
       the wiring that lies in parallel with Cs1 or Ci1 adds to it.
     - moderate
     - A ring of dummy units surrounds the array, each group is
       point-symmetric about its centre, and the two sides are mirror
       images. The extracted Cs1/Ci1 is 0.25 % over 1/4 on both sides, and
       the sides differ by 0.003 % (note 1.39).
     - ``scripts/extracted_caps.py`` on the extracted netlist (``make
       extract``), with ``tests/test_extracted_caps.py`` (a known wiring
       share, a lost unit, a garbled value), and the loop rows on the
       extracted integrator.
   * - H2
     - Coupling from the clock lines into the summing nodes. A clock edge
       that reaches VGP and VGN unequally leaves a differential step on
       Ci1.
     - moderate
     - The clock spines run in the outer channels, the summing nodes leave
       the array between VSS pins, and the sides are mirror images. Each
       summing node couples 0.15 to 0.29 fF to each clock line, and the
       sides differ by 1.7 aF at most (P1B), 0.3 uV on Ci1 for a full edge.
     - ``scripts/extracted_caps.py`` (every clock line, the worst
       difference picked in either order) and the settle and loop rows on
       the extracted integrator.
   * - H3
     - The extracted loads are far above the estimates of the floor plan:
       each folding node 364 to 377 fF against 40 fF, each output 504 to
       526 fF against 169 fF, each summing node about 366 fF against 75 fF.
     - moderate
     - Accepted. The folding pole and the output load still leave ota1 a
       phase margin of 82.8 deg at tt (note 1.39).
     - The ota1, settle, noise and loop rows at every corner on the
       extracted integrator, and the integ1_gain row of
       ``signoff/rovsig_integ1.toml``.
   * - H4
     - Two wide metal lines closer than the kit's rule for the space beside
       a wide line (M1.e, M1.f, Mn.e, Mn.f) pass the kit's KLayout deck,
       which measures from the metal to its own wide part with shielding
       on, so the nearer wide line shields the pair.
     - serious
     - The right booster capacitor's VSS spine lies 1.42 um from the 2 um
       RTN pin, where Mn.e asks 0.24 um (note 1.38).
     - ``scripts/wide_spacing.py`` on the drawn integrator in ``make
       check``, the same rules without shielding, with
       ``tests/test_wide_spacing.py`` (limits of space, width and run, both
       lines wide, the worst in either order, missing and garbled inputs).

2. CI time
==========

Every CI run below is ``bash .ci/run`` in a fresh clone with an empty
HOME on 8 cores. Wall and CPU time are what ``/usr/bin/time`` gave for the
whole of ``.ci/run``, CPU time being user plus system time.

.. list-table::
   :header-rows: 1
   :widths: 15 20 15 50

   * - Commit
     - Wall, min
     - CPU-min
     - Note
   * - d0d50cd
     - 67 (4033 s)
     - 450
     - The model bench also takes the quantizer's offset
   * - 706eaa9
     - 74 (4432 s)
     - 492
     - Loop model in the loop and model benches, trim search, decimator bench and flow, three faults
   * - 7d4c489
     - 78 (4678 s)
     - 481
     - Extracted integrator in every bench that holds it, and rovsig_integ1.toml
   * - 7d4c489
     - not measured
     - not measured
     - Cut off after about 45 minutes when the machine was shut down
   * - 660ab60
     - 89 (5333 s)
     - 446
     - Shared the cores with the crossing runs of note 1.36 for part of its time
   * - 69d335e
     - 61 (3683 s)
     - 398
     - Tail split 18 to 18, 45 sink fingers
   * - 4a96541
     - 67
     - 424
     -
   * - 004980e
     - 73
     - 514
     -
   * - 1b9151e
     - 71
     - 477
     -
   * - dee8940
     - 58
     - 371
     -

The table below gives the CPU time of the runs that one sign-off makes,
from the CI run of commit d0d50cd. The figure of each bench adds the
largest CPU time that ``/proc`` showed for each of its processes, sampled
every 5 s, so each run is read up to 5 s short. The flow's OpenROAD and
Yosys processes ran in the flow's own folder and were not sampled (about
2.2 CPU-minutes in a ``signoff sim`` of flow). The mismatch rows run their
20 samples at tt only, and the planted faults rerun the start-up and model
benches at the four corners.

The loop runs start 14 minutes into the sign-off, after the shorter
benches, in two waves of eight and four. Each run now also fits and runs
the model, which took 1.35 to 1.62 CPU-minutes of each run. They took 21.1
to 21.8 CPU-minutes at tt and ss_cold, 24.1 to 25.2 at ff_hot, and 23.2 to
41.2 at ss_hot, where the two runs of the first wave took 41.2 and 34.2.
The last loop run ended 61 minutes into the run, and the fault runs took
the last 6. The run of commit 706eaa9 on the same benches took 332
CPU-minutes for its loop runs and 492 in all, and that of commit 7d4c489,
without the model, 336 for its loop runs: the machine's speed varies by
about a tenth from run to run.

CI aims at 30 minutes and 180 CPU-minutes, which every run misses. The
twelve loop runs alone take 266 to 336 CPU-minutes, and on 2 cores a run
would take over three hours, beyond CI's 120-minute limit. The attempts to
shorten the loop runs are in design notes 1.10 and 1.18, and the trim
decks' single DC sweep in note 1.21.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20

   * - Bench
     - Runs
     - CPU-min each
     - CPU-min
   * - loop, with its model part
     - 12
     - 21.1 to 41.2
     - 301.8
   * - trim, with the trim search
     - 4 + 20 samples
     - 1.08
     - 26.0
   * - trim_drift
     - 20 samples
     - 1.19
     - 23.8
   * - faults dead_startup and cd2_unit_lost
     - 4 + 4
     - 1.7 to 3.5
     - 19.1
   * - settle
     - 4
     - 4.15
     - 16.6
   * - startup
     - 4
     - 3.53
     - 14.1
   * - model
     - 4
     - 2.20
     - 8.8
   * - ota2
     - 4
     - 1.73
     - 6.9
   * - ota1
     - 4
     - 1.68
     - 6.7
   * - noise
     - 4
     - 1.63
     - 6.5
   * - integ1 (rovsig_integ1.toml)
     - 4
     - 1.50
     - 6.0
   * - quantizer
     - 4
     - 0.43
     - 1.7
   * - Python tests, scripts and the rtl bench
     -
     -
     - 2.3
   * - Total of the sampled processes
     -
     -
     - 440.4
