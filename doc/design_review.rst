Design review
=============

The plan was reviewed before any design work by reviewers who saw only the requirements and the
plan. Each finding below names its failing case, its severity, the fix that went into the plan and
the test or run that now covers it. A second review of the plan added four cases, listed after the
first table. Status is as of the last whole sign-off run, whose report is quoted in the README.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 24 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 1
     - A string of exactly plus and minus 10% puts code 16 at 0.9982 of the top, so the span below
       code 16 is only 9.84% and trim_span_down fails at every corner.
     - high
     - A fixed step of 0.75% a code, spans counted from code 16 (11.9% up, 11.3% down).
     - Rows trim_span_up and trim_span_down at every corner. The ladder script computes both spans
       from the rounded string and refuses a plus and minus 10% string, which its tests check.
     - met
   * - 2
     - A Monticelli loop of standard pfet_01v8 needs 2 VSGp + 0.1 V, up to 1.8 V, so at 1.5 V the
       output quiescent current collapses.
     - high
     - The pMOS side of the class-AB loop is pfet_01v8_lvt, never mixed with standard devices.
       Headroom is checked as 2 VSGp + VDS(sink) and 2 VGSn + VSD(source) below vdd.
     - The line bench prints margin_pstack_mv and margin_nstack_mv at 1.5 V, at 27 C and at 0 C, at
       every corner; the loop bench runs at the slow corner with no load.
     - met
   * - 3
     - A pMOS mirror one VSG above vcore, or a cascode there, needs 1.6 V or more.
     - medium
     - No cascode above vcore. No branch stacks a pMOS diode on an nMOS diode, and every mirror
       output keeps 0.1 V of VSD.
     - The line bench prints margin_core_mv (the smallest mirror VSD and sink VDS less 0.1 V) at
       1.5 V, at 27 C and at 0 C, at every corner, and the line row runs at every corner.
     - met
   * - 4
     - A model that runs its own trim search can pick a neighbouring code and miss the transistors
       by a whole step, and 60 dB of loop gain alone leaves the output 1.3 mV low.
     - high
     - The model bench evaluates the model at the transistor trim's code and carries the loop gain.
     - The model bench and its test case within 1 mV of a half step.
     - not built yet (pending)
   * - 5
     - MR1 needs W/L near 1/150, longer than the longest nfet_01v8 bin, and a narrow MR1 beside a
       wide M4 loses most of its overdrive to the bin's higher threshold.
     - medium
     - MR1 and MR2 are stacks of five equal devices (W 1.2 um, L 10 um) in the W and L bin of M4.
     - tests/test_core_bins.py reads the core's netlists and fails when MR1, MR2 and M4 fall in
       different bins; a planted narrow-MR1 netlist must be refused.
     - met
   * - 6
     - With K2/K1 = 4 and the K2 cubed term through MR2, MR2 leaves deep triode and the zero-TC
       condition is lost.
     - medium
     - K2/K1 = 1.6, MR2 a copy of MR1 at the same current, the PTAT gain taken in the pairs.
     - The drift bench prints the worst vds/vdsat of each stack at 0 C and 70 C, and the drift row
       runs at every corner.
     - met (vds/vdsat near 0.02)
   * - 7
     - CI time was counted for half the runs.
     - medium
     - Trim in one ngspice session, short benches for the planted fault.
     - One whole sign-off run, with the time of each bench read from its report and recorded in the
       README.
     - recorded
   * - 8
     - The start-up budget took the wrong slew rate.
     - low
     - Start-up budget of 325 us.
     - The startup bench prints rise_us at every corner.
     - met
   * - 9
     - The supply budget left out the ibias branch.
     - low
     - Refcore 180 nA, 695 nA in all.
     - The idd row at tt.
     - met

Cases of the second review
--------------------------

Each case was run on the first whole circuit before it was entered here.

.. list-table::
   :header-rows: 1
   :widths: 4 36 30 12

   * - #
     - Case
     - Test or run
     - Status
   * - 1
     - A settling time measured against the run's own final value also passes when the output
       settles at a wrong level, after a supply ramp or under load.
     - Rows startup_level (every corner) and load_step_level (slow, 0 C) hold the settled output
       within 3% of 1.000 V, beside the unchanged settling rows.
     - fixed
   * - 2
     - A 100 us ramp injects through the core's capacitance about as much current as IP, so a
       startup too weak in DC still passes. A battery rises in about 100 ms.
     - The startup_slow bench ramps the supply over 100 ms from the zero-current state at every
       corner, and row startup_slow_ramp holds the output within 1% of its trimmed level 20 ms
       after the ramp.
     - fixed
   * - 3
     - Stepping the code with alterparam might draw a new mismatch sample at every reset, so the
       trim would keep the best of several dies.
     - ngspice draws the kit's mismatch again at each reset, but from the run's fixed seed, so every
       draw gives the same die. The trim bench reads code 8 again at the end of every run, mismatch
       samples included, and fails when the two readings differ by more than 1 uV.
     - does not hold; guarded
   * - 4
     - No bench uses the extracted core, which every binding row requires, so a drawn core worse
       than its schematic would pass.
     - Once the core is drawn it gets a configuration of kind analog (DRC, LVS, extraction), and
       every binding bench includes the extracted core, with mismatch where sampled, and fails
       without it.
     - not built yet (pending)

Changes since the plan
----------------------

These changes were made during the first design and are covered by the same benches.

* M3 and M5 drain into node a instead of vdd. The loop equation is the same, and the nfet's drain
  conductance in weak inversion no longer carries the supply into the pairs (line 0.98% to 0.28%
  in an exploratory netlist of the core).
* M2 is a composite device, a lower pair and an upper part of eight units on the same gate. It
  needs no bias of its own and no headroom above vcore, so it keeps to the rule of finding 3, and
  it takes the line change of the beta multiplier from 0.94% to 0.28%.
* A 1 pF MIM capacitor from the ladder's top to its mid tap cancels the pole that the string and
  tree capacitance put near 160 kHz on fb, which cost the loop 8 to 12 degrees.
* Every piece of the ladder string is one res_xhigh_po instance drawn to the length of its whole
  units, since the kit's behavioural resistor sets the operating point time of the macro.
* Every operating point in the benches is checked for a running core and a regulating loop, and
  taken again by a transient from zero when it is not (see the design failure log).
