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
     - The model bench at every corner (row model_agreement, with the model's own code printed
       beside the transistor code). tests/test_model.py runs the trim on a die 0.04 mV from the
       half step between codes 16 and 17 (tests/cases/model_half_step.csv) against a model 1 mV
       low: the error at the transistor code is 1 mV, while the model's own search moves to code 17.
     - met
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
     - The core is drawn (layout/refcore.tcl) and has its configuration of kind analog (DRC, LVS,
       extraction and its own row). The models configuration names the same layout, so every bench
       simulates the extracted core, with the kit's mismatch where sampled.
     - fixed

Review of the first circuit
---------------------------

The first whole circuit was simulated outside CI at the crossings, with supply ramps of 1 us and
10 ms, supply dips, open code pins, slow code edges and untrimmable dies. The plan was revised from
what failed, and the revision was reviewed again before the circuit was changed. Each case below was
run on the first circuit before it was entered here, and each has the row, bench or test named
beside it. Figures are from the sign-off run quoted in the README unless a deck is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 24 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 10
     - The production trim accepted a die that it cannot trim: readings that reach only 0.962 V at
       code 31 gave code 31 and exit 0, and a die at 1.030 V at code 0 likewise.
     - high
     - A die whose best code reads outside 0.990 V to 1.010 V is rejected with its best code and
       reading and a non-zero exit, from `make trim` and `make trim-tester`. The signoff trim bench
       prints the reject as the figure ``rejected`` and exits zero.
     - tests/test_trim.py: both directions, a die exactly at each edge (accepted), one just outside
       (rejected), the tester cases, and the bench's figures on a rejected die.
     - fixed
   * - 11
     - After a supply dip to 0.3 V at ss, 1.5 V, 0 C, vcore sat near 0.32 V with the injector
       released, and vref came back after 19 ms (3.1 ms after a dip to 0.5 V).
     - high
     - The start-up releases kick only while vcore is near its level and IP flows, two senses in
       series, against a pull-up on vcore that does not scale with IP. A capacitor from vdd to kick
       fires the injector on the return from a deep dip.
     - brownout bench: dips to 0, 0.3, 0.5, 0.8, 1.1 and 1.4 V (2 us edges, 50 us) and three forced
       partial states (.ic on vcore and the mirror gate), row brownout_recovery (1 ms) at every
       corner.
     - fixed
   * - 12
     - vref peaked at 1.15 to 1.23 V on the 100 us ramp and 1.93 V on a 1 us ramp at fast, because
       with ibias at zero the Miller capacitor kept the output pMOS gate near vref while vdd rose.
     - medium
     - The start-up's ready signal holds the output pMOS gate at vdd (Mhold, lvt) until the core
       has settled, and kick follows the ramp through its capacitor.
     - rows startup_peak and startup_slow_peak (at most 1.05 times the trimmed level) at every
       corner.
     - fixed
   * - 13
     - Open code pins read code 31 (1.119 V), and t4 at 0.72 V drew 1.135 uA. A rail-gated long
       pull draws 0.5 to 3.5 uA.
     - medium
     - Pulls of about 2 nA, mirrors of the buffer's bias diode, t4 up and t0 to t3 down. The
       amitrimref architecture (Ladder and trim) asks for about 1 nA. Against the failing case, a
       pin leaking through 1 GOhm to 0.9 V, 1 nA is only just enough: by Ohm's law (not simulated)
       a 1 nA pull-down meets the leak below 0.1 V, and one 30% weak leaves the pin 0.2 V above vss.
       At 2 nA the open pins sat within 26 mV of their rails at every corner (openpins bench, extracted core, run
       at 5eae15f), for 2 to 4 nA of supply current.
     - openpins bench (rows openpins_code at every corner, openpins_current at tt); idd bench at
       codes 15 and 16 (rows supply_current_code15 and supply_current_code16).
     - fixed
   * - 14
     - The buffer's multi-unit devices used mult, so the units of one device shared one mismatch
       draw.
     - medium
     - Every matched device is an instance array. Note that the kit already scales a mult device's
       mismatch by the square root of mult, so the spread of each device was right and only the
       correlation between its units was missing. Over 20 seeds at tt the buffer's offset sigma
       read 2.24 mV before and 2.87 mV after the split (buffer_op deck), which 20 samples cannot
       tell apart.
     - mismatch rows run again; untrimmed spread per corner in the README.
     - fixed
   * - 15
     - The extracted core is flat and renumbered, so the probes of MR1 and MR2 and the core margins
       voided drift and line.
     - medium
     - The nets that benches read are brought up to the core's own level, where both netlists name
       them alike. Each stack's vds/vdsat is read from a replica of its top unit in the bench, set
       to the unit's node voltages.
     - drift and line run on the extracted core at every corner.
     - fixed
   * - 16
     - Headroom margins and the stacks' vds/vdsat were printed and gated nothing.
     - low
     - Rows of the project's configuration.
     - rows margin_pstack, margin_nstack, margin_tail, margin_core (worst of 0 C, 27 C and 70 C at
       1.5 V) and mr_triode (worst of 0 C and 70 C) at every corner.
     - fixed
   * - 17
     - The drawn core recovered from a 0.5 V dip at slow in 948 us against 523 us for its schematic,
       because the wiring on kick and ready slowed the start-up.
     - medium
     - The kick capacitor grew to 0.4 pF and the injector to W 1 um, so the return from a deep dip
       restarts the core whatever state it was left in.
     - brownout bench on the extracted core at every corner.
     - fixed
   * - 18
     - The three sheets of the core were typed out by a script (a schematic writer), so the design
       was edited in Python rather than in its sheets, and a regeneration test only compared the
       script with its own output.
     - low (style)
     - startup, bmult and tlbias are xschem schematics edited as sources, with instance arrays for
       the unit arrays and the reason for each size as text beside its devices. The script and its
       regeneration test are gone. Only the ladder string, which is regular, is still typed out.
     - `make netlist` netlists every sheet with xschem, and tests/test_core_bins.py reads the
       netlisted core. Every bench and the core's LVS run on those netlists.
     - fixed

Review of the completed specification
-------------------------------------

With every row of the specification met on the extracted core, the macro was simulated as an
integrator would use it (short and long supply dips at seven corners and crossings, supply steps,
supply rejection, noise and the tester files), and the plan gained the drawn buffer, ladder and
top, a power-down mode with a vref_ok flag, and rows on dips, supply rejection and noise. A fresh
reviewer read that plan with the requirements and the landed circuit. The numbers below are the
review's own, so 17 and 18 here are not the entries of the same numbers above. Findings 18 and 19
belong to the supply-rejection and noise work, which is not built yet, and stay open;
signoff/pending lists them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 24 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 17
     - tt: a 5 us dip of the supply to 0.9 V (2 us edges) brought vref back at 1.089 times its
       trimmed level, and the brownout bench's 50 us dips peaked at up to 1.063 (fast, 0.8 V)
       ungated. The core runs on through such a dip while the buffer drops out, and the returning
       supply finds its output pMOS wide open.
     - high
     - A supply-low sense in the start-up (an lvt pfet from vdd with its gate at vcore against a
       copy of IP, then an inverter) clears ready during the dip itself, so the buffer is held
       through every dip deep enough for it to drop out. It trips near 1.43 V at slow, 1.28 V at
       tt and 1.11 V at fast. A dip above that level leaves core and buffer running, and its return
       is a supply step that peaks at 1.03 at most. The sense's gate is small and its node is
       wired short, since vcore and the node's 70 fF of first wiring carried the supply's edges.
     - brownout bench: 50 us dips to 0 V to 1.4 V, 5 us dips to 0.3, 0.9, 1.2 and 1.4 V and
       three forced states; row brownout_peak at most 1.05 at every corner, brownout_recovery
       kept. Worst 1.035 (tt, 5 us dip to 1.2 V) and recovery at most 597 us, in the sign-off run at 6177bb7 quoted in the README.
     - fixed
   * - 18
     - tt: supply rejection 44 dB at 10 Hz, 30 dB at 1 kHz and 17 dB at its worst near 14 kHz
       (15.4 dB at fast); vref follows the ripple on vcore.
     - medium
     - A low-pass between vcore and the buffer, bypassed during start-up; vcore's wiring kept off
       vdd. Rows psrr_10hz and psrr_worst.
     - supply-rejection and noise deck, not built yet
     - open
   * - 19
     - Noise is not reported, and the kit's res_xhigh_po is noiseless in ngspice.
     - low
     - The noise deck adds the ladder's thermal noise; the datasheet reports both bands.
     - the same deck, not built yet
     - open
   * - 20
     - Only the core was drawn, and half of its 24,847 um2 was empty; the buffer, the ladder and
       the top had no layout and the macro no abstract.
     - medium
     - layout/buffer.tcl, layout/ladder.tcl and layout/amitrimref.tcl draw the rest, Magic writes
       the macro's LEF, and layout/refcore.tcl packs the core into 11,849 um2.
     - signoff/buffer.toml, ladder.toml and macro.toml, each with a row and a planted layout
       fault; refcore's area figure. All four ended SIGNOFF PASS at 6177bb7, each fault caught by LVS.
     - fixed
   * - 21
     - A vref_ok taken from ready cannot mean vref within 1% (load and supply steps leave the core
       running; a dip left ready high).
     - high
     - vref_ok is a power-good flag: a delay of an IP/10 mirror current into 1.2 pF after the
       squared-up ready, taken low at once by en, by the supply-low sense or by ready. Load steps,
       supply steps and dips above the trip are reported, not flagged.
     - rows vref_ok_violation, vref_ok_violation_startup, vref_ok_violation_slow_ramp and
       vref_ok_violation_sense (0 us at every corner); loadstep prints the flag's state and the
       datasheet gives each dip's excursion.
     - fixed
   * - 22
     - Power-down that disables the start-up leaves ready high and the core unable to restart.
     - high
     - With en low a pfet takes kick to vdd, ready is cleared directly, a series nfet on en stops
       the injection and the mirror gates go to their rails; the buffer's pull takes vref to vss
       only when en and ready are both low.
     - en pulses of 0.2 us to 10 ms from the settled macro (brownout) and of 0.2 us to 1 ms during
       start-up (startup), all by transient: rows wakeup, wakeup_startup, wakeup_peak,
       wakeup_peak_startup, vref_ok_fall and powerdown_current.
     - fixed
   * - 23
     - Open code pins draw crowbar current in power-down.
     - medium
     - Each pin's inverter is a NAND2 of the pin and en.
     - row powerdown_current with the pins driven and open (openpins), printed at every corner;
       the ladder's own block deck benches/blocks/ladder_powerdown.sp.
     - fixed
   * - 24
     - The top kept ideal wire capacitors, which LVS refuses, and a macro deck that includes the
       top defines it twice.
     - medium
     - cells/amitrimref.spice holds instances only. The wire capacitance of the top's extraction
       goes into benches/wires.inc, which every macro deck reads through benches/macro.inc, and
       the macro row's deck (benches/macro_idd.sp) instantiates the extracted top alone.
     - signoff/macro.toml: DRC, LVS, extraction, the abstract and its row (SIGNOFF PASS at 6177bb7, 0.644 uA at tt).
     - fixed
   * - 25
     - CI time was planned from a stale figure, and the extracted ladder lost its tap nodesets.
     - medium
     - The string sits at the ladder's own level and the nodesets are deck includes on names that
       survive the extraction. Refused operating points over trim, drift, line and idd at tt, slow
       and fast fell from 27 to 10 (buffer and ladder extracted, schematic core, at 6a16ce3).
     - one whole run with minutes per bench, in the README; the refused operating points counted in the trim, drift, line and idd logs.
     - fixed
   * - 26
     - The model's supply current is wrong at fast (iq 1.115 uA against 0.695 uA of the
       transistors), since the fit's buffer deck settles in a state that the macro does not.
     - medium
     - The fit reads every supply current from a settled transient, since a point that falls back
       to ngspice's transient operating point has the right voltages and the wrong branch
       currents, and refuses a buffer deck whose bias nodes miss the macro's by 5 mV.
     - row model_supply on the model bench, within 5 % at every corner.
     - fixed

Review of the drawn macro and of the plan for its modes
--------------------------------------------------------

With the whole macro drawn and every leaf extracted, the macro was run as an integrator would use
it: its abstract placed, powered and routed in an OpenROAD sky130hd flow, the brownout deck at sf
and fs, shallow and deep dips at seven corners and crossings, and the supply-low sense's trip over
mismatch. The plan then gained a revised power-down mode and an abstract for an integrator's flow,
and one fresh reviewer read it with the requirements, the plan and the landed circuit. Findings 27,
33 and 34 belong to the abstract and its integration bench, which are not built yet, and stay
open; signoff/pending lists them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 24 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 27
     - An integrator's grid cannot power the macro: pdngen stops on vss under a met5 obstruction
       and leaves vdd without shapes, while signoff's LEF check passes.
     - high
     - Supplies along the edges on the layers a grid reaches, signal pins on their tracks, the
       connect lines in the datasheet.
     - the integration bench, not built yet
     - open
   * - 28
     - The peak after a 5 us dip to 0.9 V reached 1.057 at sf, since the sense's one sink unit
       slewed its node too slowly to trip within the dip.
     - medium
     - Three sink units and a wider sense pfet slew the node three times as fast.
     - the brownout deck at sf and fs in doc/crossings.md (make crossings), a peak of 1.034 at sf and
       1.033 at fs; row brownout_peak at every corner.
     - fixed
   * - 29
     - The crossings record was three circuits old.
     - low
     - Rerun at a clean commit of the current circuit, with the brownout deck added.
     - doc/crossings.md, which names its commit.
     - fixed
   * - 30
     - A short en-low pulse stops the core and leaves it off for about 0.4 s, with a weak pull-up
       on kick.
     - high
     - en's complement pulls kick up through a pfet of W 0.42 um, L 1 um and clears ready directly.
       Wake-up is judged by the core's current (a probe copy of the pMOS mirror) and fb at vcore as
       well as by vref.
     - rows wakeup and wakeup_startup for pulses of 0.2 us up; the planted fault
       kick_pullup_length (the pfet typed at L 20 um) is caught by row wakeup.
     - fixed
   * - 31
     - A sag just under the minimum supply blanks the reference: no hysteresis, and a pull from
       ready alone.
     - high
     - The pull acts only when en and ready are both low. The sense has 25 to 27 mV of
       hysteresis, and the release stays under 1.48 V at slow. A held buffer also holds its output
       nMOS, so vref decays through the ladder instead of being pulled to zero.
     - rows sense_release (20 samples at slow), sense_hysteresis and sense_above_dropout; the
       brownout deck's sag to 1.44 V and ripple on 1.5 V, printed with the flag's state.
     - fixed
   * - 32
     - vref_ok_violation over every dip cannot be met, and a delay timed from a plain inverter on
       ready raises the flag while vref still slews.
     - medium
     - The violation counts over ramps, en pulses and dips more than 50 mV below the corner's
       trip, once the flag has been driven low; the others are printed. The hold, the pull and the
       delay take one squared-up ready.
     - rows vref_ok_violation, vref_ok_violation_startup, vref_ok_violation_slow_ramp,
       vref_ok_violation_sense, vref_ok_fall and vref_ok_fall_trip at every corner.
     - fixed
   * - 33
     - The integration bench's supply row cannot see a missing supply pin.
     - high
     - Count each supply by name; PDN-0231 to PDN-0233 fail the bench.
     - the integration bench, not built yet
     - open
   * - 34
     - An abstract that obstructs only drawn metal lets routes run beside fb.
     - low
     - met1 to met4 obstructed over the whole macro except pin access.
     - the integration bench, not built yet
     - open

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
* The trimmed output's curve over temperature had its vertex near 20 C at every corner. M4 at
  W 2.1 um instead of 2 um lowers the PTAT part of its VGS and moves the vertex to 33 to 35 C, so
  the box drift fell from 15 to 17 ppm/C to about 9.5 ppm/C. Row drift_centred holds it at 12.
* Each side of the buffer's input pair is an instance array of two W 2 um units, so that the pair
  can be drawn as a common centroid.
