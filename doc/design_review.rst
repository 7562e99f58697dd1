Design review
=============

The architecture was worked through on real kit cells before design work started, and only faults shown with a failing case were kept. The table gives each finding with its fix and the test or run that covers it. A finding on a part not built yet names that part, and the part stands on ``signoff/pending`` until it lands.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 29 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A single 125 C factor for a whole arc cannot hold 5%. The kit's 100 C to 25 C ratio of dlxtn_1 D to Q fall runs from 0.87 at (1.5 ns, 0.5 fF) to 1.13 at (0.01 ns, 162 fF), and the best single factor is still 12.9% off.
     - serious
     - Each entry is predicted on its own, from the threshold shift of the first stage and the share of each stage at that point, with a calibrated form beside the one from fits alone. Both are tried on the kit's own 25 C and 100 C tables.
     - ``reports/corners/kit_trial.txt``, and ``judge_corner`` at 125 C on dlxtn_1 D to Q at (1.5 ns, 0.5 fF) and (0.01 ns, 162 fF), two corners of its judging list, in ``reports/corners/tt_125C_1v80_scaled.txt``
   * - R2
     - Taking dfrtp_1's transmission gate as the loop cut gives ``clocked_on : "!CLK"``, and edfxtp_1's 4-cycle through the master mux turns into extra loops.
     - serious
     - A loop is a cycle that some input state closes in the switch-level model, and its cut is found by tracing the feedback path. A cycle never closed is a recirculation path and puts ``IQ`` in ``next_state``.
     - tcltests of the stage graphs and groups of dfrtp_1 (``clocked_on : "CLK"``) and edfxtp_1 (``next_state`` equal by truth table to ``(D&DE)|(IQ&!DE)``)
   * - R3
     - In dfbbp_1 with both asynchronous pins low, Q is 1, so RESET_B=0 alone does not force 0 and the clear is lost.
     - serious
     - Asynchronous pins are classified together, in passes that hold each pin already found at its inactive level.
     - tcltest of dfbbp_1 expecting clear, preset and both ``clear_preset_var`` values, with the pins given in both orders
   * - R4
     - One capture criterion for every constraint puts dfrtp_1's removal on its recovery contour, about 0.2 ns where the kit has +0.3 to +0.94 ns.
     - serious
     - Capture, keep, stay-at-rail and pulse criteria are separate procedures, each with its own direction, and the pulse bracket starts at the ramp length.
     - tcltests of each criterion on synthetic waveforms, and pytest hand checks re-running one hold and one removal entry of dfrtp_1 in a second deck
   * - R5
     - Doubling the clocked keeper of dlxtn_1 moves its arcs by 2.2% at most at 125 C, and its special_nfet keeper has no model bin at 0.30 um.
     - serious
     - The keeper is chosen by a sensitivity run of every keeper at 125 C, at twice the bound on a named entry and never a special_nfet. The keeper fault is not built yet.
     - ``epocharc:faults:keeper_length`` on the pending list
   * - R6
     - The tables and ``signoff`` simulated two different extractions, which can differ by more than the 5% bound.
     - serious
     - One Magic extraction is committed under ``netlists/`` and named by ``netlist`` in the sign-off configuration, and the characterisation decks include a copy of it.
     - ``[[rebuilt]]`` of ``netlists/*.spice`` in ``signoff/hd_sample.toml``, tcltest ``extract-1.4``, and the sample's ``arcs`` check at 25 C
   * - R7
     - Every pull-up of the six cells is a pfet_01v8_hvt whose current barely moves with temperature, so the upper bound of the width-ratio window is undefined for every loop.
     - serious
     - The sign is taken from the fitted currents directly and reported as undecided within the fit's uncertainty. Loop checks are not built yet.
     - ``epocharc:loops:width_ratio`` and ``epocharc:loops:sign`` on the pending list
   * - R8
     - At one transient a point, the CI sample needs 118 core-minutes before session starts, sign-off and fault rebuilds.
     - serious
     - A deck carries a row of loads, brackets away from 25 C are seeded, CI judges a fixed list of unseen points, fault copies reuse cached runs, and ``.ci/run`` prints a line-item budget.
     - the time budget printed by ``.ci/run`` on 2 cores, in the CI run of commit 1df992b on a clean clone under ``taskset -c 0,1``: set-up 3 s, tests 181 s, sample 276 s, sign-off 12 s, 473 s in all, with 451 core-seconds of ``char_arcs``
   * - R9
     - The full build was put at about 100 minutes on 8 cores, and dfbbp_1 alone needs 26.8 core-minutes a corner.
     - serious
     - The figure is restated after the first measured full run. At 25 C alone, ``make full`` from an empty build of commit 1c9fbab took 1001 s on 6 cores, with 4682 core-seconds of ``char_arcs`` (dfbbp_1 1781, sdfxtp_1 1119, edfxtp_1 871, dfrtp_1 499, dlclkp_4 256, dlxtn_1 156), while a CI run used the other 2 cores. The scaled corners of the full build are not built yet.
     - ``epocharc:signoff:hd_full`` on the pending list
   * - R10
     - dlxtn_1 D to Q fall is slowest at 125 C at (0.01 ns, 175 fF) but 25% slower at 25 C at (1.5 ns, 0.5 fF), so one slowest temperature per arc is wrong.
     - serious
     - The slowest temperature is picked for each entry among -40, 25, 85 and 125 C, and the tables whose pick changes are listed. In the sample, 17 delay tables change, dlxtn_1 D to Q fall among them (125 C at a fast edge and heavy load, -40 C at a slow edge and light load), and inv_1's rise is slowest at -40 C at every entry.
     - tcltests ``picks-slowest-1.1`` to ``picks-slowest-1.4`` and ``picks-table-1.1``, and ``reports/corners/picks.txt``

Two smaller points came with the first review.

.. list-table::
   :header-rows: 1
   :widths: 40 9 29 22

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The kit's minimum pulse width at 0.5 and 1.5 ns slews equals the ramp length, up to 2.5 ns.
     - minor
     - The pulse search starts at the ramp length.
     - tcltests of the pulse criterion and its bracket
   * - dlxtn_1's rise transition at loads of 25 fF and more is 17 to 23% above the kit's table on the schematic netlist, which eats into the 10% median margin.
     - minor
     - None yet. The margin is watched in the first sign-off run that includes dlxtn_1, which is not built yet.
     - ``epocharc:cells:sky130_fd_sc_hd__dlxtn_1`` on the pending list

Second review
-------------

A second reading of the plan worked six more cases through it without simulating. Each was then tried with the shortest ngspice run that could show it, on the extracted dfrtp_1 or the kit's schematic netlists at ``tt`` and 25 C unless stated.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 32 22

   * - Case
     - Failing case
     - Severity
     - Resolution
     - Covered by
   * - 1
     - A hold or pulse-width limit taken where the cell first fails to store lets the clock-to-output delay at that limit grow far past the table's value. The run shows it on dfrtp_1 with D falling after a rising CLK (10 ps edges, 0.5 fF): clock-to-Q is 300.6 ps undisturbed, 508.5 ps when D falls 60 ps before the clock, and Q no longer rises at 65 ps. A functional limit would be about -62 ps where the 1.10 growth limit gives about -27 ps.
     - serious
     - The keep and pulse criteria also hold the clock-to-output delay within 1.10 times the undisturbed delay, as the capture criterion does.
     - tcltests of the keep and pulse criteria just inside and just past the 1.10 limit, and the hand check of one hold entry of dfrtp_1
   * - 2
     - A setup search on dlclkp_4 could pass a runt pulse on GCLK when GATE falls just before CLK rises, because a gated clock has no clock-to-output delay to compare. The run on dlclkp_4 (1 fF) found no runt at 1 ps steps: GCLK stays within 7 mV of ground when GATE falls 109 ps before a 10 ps CLK edge and passes a full pulse at 108.6 ps, and the same happens between 34 and 33 ps for a 1.5 ns edge. For dlxtn_1 a delay from the enable moves with the data edge, so it cannot show degradation.
     - moderate
     - For a disabling GATE edge, GCLK must stay within 10% of ground from the first edge to the end of the transient, which holds CLK high after its edge, and a latch's setup limits the growth of its D to Q delay to 10%, the delay measured from the edge that moved the output in the undisturbed run.
     - tcltests ``search-1.9`` to ``search-1.11`` and ``criteria-3.1`` to ``criteria-3.6``, and the setup tables of dlxtn_1 and dlclkp_4
   * - 3
     - The calibrated temperature form fits two weights for each entry to two direct tables, so it matches them whatever the sign of alpha_T, and a library that takes the form that passes hides the alpha_T fault.
     - serious
     - The fits-only form is always judged on its own and gated at 125 C on named entries that pass with margin in the healthy build, and the alpha_T fault is held to that gate whichever form is written (rows R21 and R22).
     - the fits-only gate in ``.ci/run`` (``make gate``), tcltests ``gate-*`` and the alpha_T ``[[fault]]``
   * - 4
     - CI never simulates a timed path, so a whole-path error at 125 C would land unseen, and the sample holds no combinational cell that a path needs.
     - serious
     - The inverter, buffer, NAND2 and MUX2 join the sample, and ``.ci/run`` times the mapped design after the build, fails on a miss or a missing result and gives the step its own budget line.
     - ``check_paths`` in ``.ci/run`` (``make paths``), tcltests ``paths-*`` and pytest ``test_path_hand_check.py``
   * - 5
     - A ring period mixes both write directions, so it cannot confirm the sign predicted for one of them. The run on a five-stage ring of pfet_01v8_hvt and nfet_01v8 inverters (0.42 um each) from -40 to 125 C shows it: the falling stage delay goes from 21.2 to 22.6 ps, the rising one from 36.8 to 34.4 ps, and the period from 290.0 to 285.2 ps.
     - serious
     - A sign is predicted and reported for each write direction, and the rising and falling stage delays are measured apart in ngspice, each compared with its own driver and keeper pair. Loop checks are not built yet.
     - ``epocharc:review:loop_sign_per_direction`` on the pending list
   * - 6
     - Marking a loop undecided when abs(KI_P) lies within its fit uncertainty can reject every loop, although the Eq. (12) difference stays decided by the NMOS term (0 +/- 0.02 against -0.20 still gives +0.20 +/- 0.02).
     - moderate
     - The uncertainty test is applied to the whole Eq. (12) difference, with the errors of both terms combined. Loop checks are not built yet.
     - ``epocharc:review:loop_sign_uncertainty`` on the pending list

Review of the first landing
---------------------------

The first landing was run against its own code and against independent ngspice runs. The 25 C tables held (off-grid delays and slews of dfrtp_1 within 1% of ngspice, constraints within 1 ps of a second bisection), and the faults lay in the checks around them.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 32 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ``confirm_arcs`` wrote FAIL lines and ``char_arcs`` never read them, so an unconfirmed arc was characterised and written.
     - serious
     - ``char_arcs`` characterises confirmed arcs only and keeps the others in ``omitted`` with the failing reason. ``write_liberty`` leaves them out, ``report_left_out`` lists them as pending keys, and CI fails when the pending list does not match. The flow deletes its library and reports before it builds.
     - tcltests ``gating-1.1`` to ``gating-1.5`` (a planted opposite that moves Q), ``char-6.4``, ``char-6.5``, ``pending-4.4`` and ``pending-5.1`` to ``pending-5.6``
   * - 2
     - dfrtp_1's removal was confirmed by two runs that both kept Q low, which shows nothing.
     - serious
     - A case that holds the output is paired with its events in the other order, which must move it (RESET_B released 2 ns before the clock lets it capture). Exactly one of the two runs must switch, and a pair that only holds is a failed confirmation.
     - tcltests ``discover-1.11``, ``discover-2.*``, ``confirm-1.2``, ``confirm-2.5`` and ``confirm-2.6``
   * - 3
     - Setup, recovery and pulse width had no second simulation, so a swap of setup's rise and fall tables or a pulse width at twice its value passed every test. The pin-capacitance check integrated current with the same rule as the product.
     - serious
     - Second, separately written ngspice decks and bisections re-measure one entry of each, with the 1.10 growth limit, two-sided within 2 ps or 2%. The pin capacitance is integrated by ngspice's own ``meas ... INTEG``.
     - pytest ``test_setup_entry`` (rise and fall), ``test_recovery_entry``, ``test_clock_high_pulse_entry``, ``test_clock_low_pulse_entry``, ``test_reset_low_pulse_entry``, ``test_band_rejects_double_and_swapped_entries`` and ``test_clk_pin_capacitance_by_charge``
   * - 4
     - Pulse widths at 0.5 and 1.5 ns slews are the ramp length, taken because the lower end of the bracket already passed, and looked like measurements.
     - minor
     - Such entries are marked in ``floor`` of the table in the characterisation JSON, and the method says so.
     - tcltests ``bisect-3.4.1``, ``char-3.10``, ``char-3.11`` and ``char-3.12``
   * - 5
     - ``compare_reference`` and ``write_liberty`` crashed on the discovered dlclkp_4, because discovery gave the statetable as rows and both read a key ``table`` that only a hand-written case had.
     - serious
     - Discovery writes the statetable in Liberty's own form (``table``) with an internal pin for its node, and the comparison renames the kit's node (``M0``) to the discovered one.
     - tcltests ``reference-discovered-1`` to ``reference-discovered-3``, ``liberty-discovered-1`` and ``loops-2.4``, and pytest ``test_tables_read_back`` on a library written from the discovery
   * - 6
     - The pending check let any gate row stand whose reason began with "not built yet", so a measured unseen-point miss could stand.
     - moderate
     - No gate row may stand, whatever its reason. Until the timed-path check was built, ``epocharc:paths:timed`` could stand while it was not built. The unseen points of the 125 C corner stand under its ``present`` row. Left-out arcs and grids over the midpoint limit are listed by name and held to the flow's reports.
     - tcltests ``pending-1.*``, ``pending-2.1`` to ``pending-2.7``, ``pending-4.1`` to ``pending-4.5`` and ``report-1.1`` to ``report-2.2``
   * - 7
     - Some tests could not fail on project code. One read a garbled file with liberty-parser, one damaged a library for OpenSTA, and ``char-5.3``, ``char-5.5`` and ``extract-1.2`` had bands that a factor of 2 passed.
     - moderate
     - The tests assert on the project's output. The written tables are read back entry by entry, OpenSTA's delay calculation at a grid point must give the written rise and fall entries, and the three bands are 2 ps or 2% of a stated value.
     - pytest ``test_tables_read_back`` and ``test_sta_times_clock_to_q_from_the_written_tables``, tcltests ``char-5.5`` and ``extract-1.2``. ``char-5.3`` is a listed miss: a single-entry hold search lands 2.9 ps from the sample's nine-entry table search, which is inside the 5% constraint bound but outside the test's 2 ps, and ``epocharc:constraints:second_bisection`` names it
   * - 8
     - Six single-operator mutants of the checking code survived their own test files: the edge and the slack of both rail bands in ``criteria.tcl``, a single-corner node and a first-interval crossing in ``wave.tcl``, an empty solve in ``switch_path`` and the default step count of ``bisect.tcl``.
     - moderate
     - Cases on each edge: an output ending exactly on the band edge with its slack and one 1.5 uV past the plain edge, a node with one corner, a crossing in the first interval, an empty and a first-stage ``switch_path``, and a search on the default count.
     - tcltests ``criteria-1.14`` to ``criteria-1.19``, ``criteria-5.7``, ``criteria-5.8``, ``wave-cross-1.11``, ``wave-synthetic-1.4``, ``switch-6.1``, ``switch-6.2`` and ``bisect-3.8``. The six survivors were tried again as 14 single-operator changes, each against its own test file, and every one failed at least one of these.

Review of the revised plan
--------------------------

The plan was revised for confirmation gating, the cost of characterisation, the timed-path gate and the measured budgets, and the revised parts were worked through with short ngspice runs on the committed dfrtp_1 extraction.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 32 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - A maximum step that follows the input ramp keeps delays but breaks light-load slews. On dfrtp_1's 0.01 ns CLK to Q fall row a 20 ps step kept delays within 1.2 ps of a 1 ps reference and moved the 0.5 fF slew from 30.1 to 34.1 ps, and the 1.5 ns row's light-load slew by 22%.
     - serious
     - The step stays at 5 ps in every delay deck, and no deck takes a longer one. The cost came down instead from shorter runs (C2, C4 and the split of a row's loads by settling).
     - the bench's worst slew difference against its 1 ps reference decks (``reports/bench.txt``)
   * - R12
     - With confirmation gating, the dlxtn_1 polarity fault makes every arc fail. A flow that stopped would write no library, and a library left from an earlier build could pass ``logic`` and ``arcs``.
     - serious
     - The flow deletes its outputs first, writes the library with the failed arcs left out and lists them. Under the polarity fault discovery finds no delay arc in dlxtn_1 and stops on it, and the flow leaves the cell out and lists it, so the fault is caught by the ``present`` item of dlxtn_1 at 25 C, because ``signoff`` judges nothing else of a cell missing from the library. The 125 C part waits for that corner.
     - tcltests ``gating-1.1`` to ``gating-1.5``, ``discover-8.1``, ``report-1.5`` and ``flow-2.1`` to ``flow-2.3``, the ``[[fault]]`` of ``signoff/hd_sample.toml``, and ``epocharc:faults:dlxtn_enable_polarity`` on the pending list
   * - R13
     - A path deck from ``write_path_spice`` has no ``.temp``, so a 125 C path would run at 27 C, and the kit's own path delay moves only 1.2% from 25 to 100 C, which the 10% bound cannot see.
     - serious
     - The project's model wrapper sets the model section and ``.temp`` in every path deck, and ``check_paths`` reads the analysis temperature from ngspice's log and fails on a mismatch. On the path from ``toggle_reg`` a run at 27 C moved the arrival by 0.05 ps, so only the log check sees it.
     - tcltests ``paths-log-1.1`` to ``paths-log-1.3``
   * - R14
     - CI does not fit in 60 minutes at the measured cost (tests 502 s and dfrtp_1 1309 s, with about 900 s for dlxtn_1 and 1300 s for a keeper-fault rebuild to come), and plain regula falsi on dfrtp_1's hold curve ends 1.6 ps off after 12 steps.
     - serious
     - The cost of a cell was cut by the model wrapper (C1), ``.ic`` state for delay rows (C2), rows that stop after their settling and split their loads, seeded searches (C4), and test files run in parallel. Fault builds that rebuild only what their patch moves come with the faults, which stand on the pending list.
     - ``reports/bench.txt`` (new over previous core-seconds) and the budget of R8
   * - R15
     - A latch has no clock-to-output delay at its closing edge, so the growth rule of the hold criterion has nothing to measure and stops both hold tables of dlxtn_1.
     - serious
     - A latch hold keeps the output within 10% of its rail from the closing edge to the end of the transient, with no delay to compare.
     - tcltests ``criteria-2.10`` to ``criteria-2.12`` and the hold tables of dlxtn_1

Review of the cost work
-----------------------

The cost of a cell was cut with the settings in the reference manual's method chapter, and each saving was held to the reference decks of ``make bench`` and to single-entry runs on the committed dfrtp_1 extraction. These findings came out of that work.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 32 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Loading the kit's whole tt section takes about 10 s in every ngspice session, longer than most transients of a short deck.
     - moderate
     - Decks load a wrapper that keeps every parameter of the section and only the devices the cell uses. Each wrapper is checked once against the whole section by the drain currents of every device kind, to the last digit written, before any deck uses it.
     - tcltests ``models-1.1`` to ``models-3.3``, pytest ``test_hand_models_match_the_kit``, and the bench's reference decks, which load the whole section
   * - C2
     - With steps 1 ns apart and 4 ns to settle, an output that the last step switches into 175 fF is still 3% short of its rail when the measured edge starts. dfrtp_1's clear arc with CLK and D high measured 665.7 ps at (0.01 ns, 175 fF) against 697.0 ps after 12 ns of settling, and the table's slowest state was 4.7 ps fast.
     - serious
     - A delay row whose steps move the output sets the stored state by ``.ic`` on the loop nodes, so the output starts at its rail. The bench's reference decks settle 12 ns.
     - tcltests ``stimulus-1.1`` to ``stimulus-3.1`` and the bench's delay and slew figures
   * - C3
     - Set by ``.ic`` alone, nodes of the reset path that float after the steps start at their DC values instead of the charge the steps leave. Single-entry searches on the extraction moved by 23 ps (setup fall at 1.5 ns and 1.5 ns) and 19 ps (hold fall at 0.01 ns and 1.5 ns), while steps 0.2 ns apart agreed with steps 1 ns apart within 1 ps.
     - serious
     - Searches, pin capacitance and delay rows play the steps 0.2 ns apart with 0.5 ns to settle. Only a delay row whose steps move the output uses ``.ic`` (C6).
     - tcltest ``search-3.1``
   * - C4
     - The Illinois update saves about 16% of the steps on dfrtp_1's recorded setup curve, costs about 5% on its hold curve, and saves nothing from the plus and minus 2 ns bracket, where the failing end has no delay to measure. Seeding every entry from the first one misses by up to 0.55 ns across the constrained slews.
     - moderate
     - The first entry of each side state takes 12 halvings from the full bracket. The first row and column are seeded from it and the inner entries from the sum of their row and column, each bracket widened at most 3 times. A falsi step is taken only while the steps left could still halve the bracket to 1 ps.
     - tcltests ``bisect-6.1`` to ``bisect-8.3``, ``search-2.1`` and ``search-2.2``
   * - C5
     - A reference deck at a 1 ps step stopped with "Timestep too small" at the corner of a source's ramp and printed no measure, which the first version of the bench took as a failing setup and so ended its search 37 ps off.
     - serious
     - The bench runs such a deck again with a step 0.1% shorter, and stops when a deck prints no final value.
     - the bench's setup figure
   * - C6
     - With ``.ic`` on every delay row, dfrtp_1's clock-to-Q rise at 0.01 ns and 0.5 fF came out 1.24 ps fast of the played steps, and 1.65 ps (0.55%) fast of the 1 ps reference deck in the bench run of commit 18a0298, past the 0.5% or 1 ps that each saving must hold. Its steps hold Q at the cleared rail throughout, so nothing needs ``.ic`` there.
     - serious
     - ``.ic`` is kept for the rows whose steps move the output in the switch-level model. The others play the brief preamble, which gave the same delay within 0.001 ps.
     - tcltests ``stimulus-1.4`` and ``stimulus-1.5``, and the bench's delay figure
   * - C7
     - Between 3 by 3 entries, dfrtp_1's 125 C hold read -28.4 ps where ngspice needs -17.7 ps (0.1 ns clock, 0.01 ns data).
     - serious
     - Grids are refined at every corner, and searches start from settled ``.ic`` voltages.
     - ``make constraints``, tcltest ``constraints-command-1.5``

Review of the timed-path work
-----------------------------

The first run of ``check_paths`` on the sample with the four gates found the faults below. Each was fixed before the gate landed, and the figures of the fixed library are given in the results of the method chapter.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 32 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - mux2_1's select was written as one ``non_unate`` group, whose ``cell_rise`` holds the slower input edge for both. On the path through ``pick_n_cell`` OpenSTA gave 0.259 ns for S rising to X rising where ngspice took 0.188 ns, and the whole path was 10.41% slow, past the bound.
     - serious
     - A combinational pin that moves its output both ways is written as a ``positive_unate`` and a ``negative_unate`` group, each from its own input edge, as the kit writes it. The path is now 0.15% slow.
     - tcltests ``discover-7.3``, ``discover-7.4``, ``reference-kit-gates`` and ``liberty-discovered-2``
   * - P2
     - Pin capacitance was taken with the other inputs low, so a series input saw its stack cut off. nand2_1's A came out at 1.81 fF against 2.32 fF in the kit's table and mux2_1's A1 at 1.60 fF against 1.88 fF, and each nand2_1 stage on the paths was 7% to 11% fast in OpenSTA.
     - moderate
     - A pin with a combinational arc is measured in that arc's first side state, where its edge reaches the output. nand2_1's A is now 2.42 fF and mux2_1's A1 1.84 fF. Pins of the flip-flop keep their state, so dfrtp_1's values are unchanged.
     - tcltests ``char-4.1`` and ``char-4.3``
   * - P3
     - A path deck held each gate's side pins at the first state that lets the path through, while the tables hold the slowest side state. mux2_1's A1 falling read 9.3% and 9.8% slow in OpenSTA with A0 low, and A0 high is the state its table holds.
     - moderate
     - Every combination of the gates' side states is simulated, 16 at most, and the path is compared in the slowest one.
     - tcltests ``paths-state-1.8``, ``paths-state-1.9`` and ``paths-compare-1.9``
   * - P4
     - ``write_path_spice`` decks could not be run as written. Beyond the five faults known from the plan, they tied the launch register's RESET_B low, gave the clock a 16.7 ps ramp for a 0.1 ns transition and ran a 0.1 ps step over three periods.
     - moderate
     - Path decks are written from the project's template ``decks/path.sp``, with the model wrapper's header, and ``write_path_spice`` is not used.
     - tcltest ``paths-deck-1.1``


Review of the latch and flip-flop work
--------------------------------------

Carrying dlxtn_1, dlclkp_4, dfbbp_1, sdfxtp_1 and edfxtp_1 through the flow found the faults below. Each was fixed in the product.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 32 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - A latch or clock-gate setup had no confirmation deck, because the second run was searched by moving side pins and the closed enable is the only state that blocks it.
     - serious
     - The second run plays the events in the other order, the data changing 2 ns after the enable closes, which must leave the output where it was.
     - tcltests ``discover-3.dlxtn_1`` and ``discover-3.dlclkp_4``, which were listed misses before
   * - L2
     - The capture criterion measured a latch setup from the closing edge, which comes after the output has already followed D, so the undisturbed delay was negative and the search could not run.
     - serious
     - The delay of a capture is measured from the last edge before the output switched in the undisturbed run, the data edge of an open latch, which gives the D to Q growth limit that the plan asks for.
     - tcltests ``search-1.10`` and ``search-1.11``
   * - L3
     - Under the polarity fault, dlxtn_1's discovery found no arc at all, and confirmation then stopped the whole flow, which signoff counts as a crash and not as a catch.
     - serious
     - A sequential cell with no delay arc is refused by discovery, and the flow leaves the cell out, lists it and goes on.
     - tcltests ``discover-8.1``, ``report-1.5`` and ``report-1.6``, and the ``[[fault]]`` of ``signoff/hd_sample.toml``
   * - L4
     - The copied build of a fault found none of the cached runs, because every deck names the model wrapper by its absolute path, so a fault build would have characterised the whole sample again.
     - serious
     - The cache key leaves out the wrapper's folder, whose file name is a digest of what it holds.
     - tcltest ``cache-digest-1.6``, and the fault build in CI
   * - F1
     - dfbbp_1's SET_B pulse-width deck held RESET_B low as its second run, in which the switch-level model ends with Q low but Q goes high while both pins are asserted. ngspice showed Q at 1.864 V and the confirmation failed.
     - moderate
     - A held output must hold after every event of the stimulus, not only after the last.
     - tcltest ``discover-2.dfbbp_1``, whose replay checks a held output after every event, and the confirmation of dfbbp_1
   * - F2
     - Every constraint search of edfxtp_1 failed at both ends, because its 0.2 ns preamble clock pulse does not load the flip-flop, which keeps its power-up state.
     - serious
     - A search whose first entry fails at both ends after the brief steps is run again with the steps 1 ns apart, and the flow prints the table.
     - tcltests ``search-1.12`` and ``search-1.13``
   * - F3
     - A clock pulse width was searched only in the side states that load a 1. ``signoff`` found sdfxtp_1 still failing at a 228.2 ps low pulse that loads a 0, where the table gave 217.4 ps, and edfxtp_1 at 169.3 ps against 159.7 ps for a high pulse.
     - serious
     - Pulse widths are searched in the side states that load either value, and the table holds the longest.
     - tcltest ``discover-1.9``, and the arcs items of ``make signoff``


Review of the checking code at commit 058a0c1
---------------------------------------------

A reading of the code at commit 058a0c1, a mutation score of the checking code (seed 20261221, 40 mutants, 33 killed) and a timed-path run on a deeper design found the faults below. Each is fixed, and each test named here fails on commit 058a0c1.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 32 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - No check compared the constraint tables with a second bisection, and ``check_pending.tcl`` did not count constraints as an accuracy gate, so CI passed with the gate on the pending list. ``signoff`` checks only that a cell works at each constraint and fails 30% short of it.
     - serious
     - ``check_constraints`` searches the middle entry of every constraint and pulse-width table again in a single-instance deck with the steps 1 ns apart, a 1 ps step and a 0.25 ps resolution, from a 0.3 ns bracket whose ends must pass and fail, and holds the table to 5% or 2 ps. The table's own searches now end within 0.5 ps. CI runs it on the sample at every corner built and fails on a miss, and ``constraints`` is a gate area of the pending list. In the run that wrote the committed report all 14 entries passed, the worst 1.46 ps apart.
     - tcltests ``constraints-*`` and ``pending-2.1``, the pytest ``test_gate_setup_entry_against_a_hand_run``, and the ``constraints`` line of the CI budget
   * - G2
     - ``check_paths`` asked OpenSTA for 4 paths to each capture edge but checked only that both edges were present, so a report of one path per edge passed as 2 of 2.
     - serious
     - Every path asked for counts. An edge with fewer paths is a miss for each one missing, and a report with more stops the command.
     - tcltests ``paths-count-1.1`` to ``paths-count-1.5`` and ``paths-report-2.0``, on the committed one-path case
   * - G3
     - A kept net on an output port made OpenSTA report the net under both names, and ``read_nets`` stopped the corner with "net copy is reported twice".
     - serious
     - A net reported again with the same pins is kept once under its first name. A repeat with other pins, or a pin on two nets, stops the read. ``check_paths`` takes ``-design``, ``-top`` and ``-constraints``.
     - tcltests ``paths-nets-2.1`` to ``paths-nets-2.5`` and ``paths-deck-1.3``, and the pytest ``test_path_alias.py``, which times ``tests/cases/designs/path_alias.v`` end to end (4 of 4 paths, worst -1.45%)
   * - G4
     - A hand-check assertion compared OpenSTA's arrival doubled with itself, so it could not fail, and no figure of ``check_paths`` had a second simulation.
     - moderate
     - The assertion doubles the hand sum. A deck written in pytest (a launch register and two gates of the committed netlists) gives CLK 50% to D 50% of 0.6059 ns against 0.6062 ns from ``check_paths``, and 0.1417 ns against 0.1419 ns for the inverter stage.
     - the pytests ``test_hand_check_is_tight_enough`` and ``test_path_alias.py``
   * - G5
     - ``flows/library.tcl`` left a cell out on any ``EPOCHARC`` error, ``EPOCHARC POOL`` from a dead worker among them, so a fault build whose workers crashed would have counted as caught.
     - serious
     - Only a design refusal (``EPOCHARC REFUSE``) leaves a cell out: discovery that finds no delay arc, and confirmation that fails every arc. Any other error stops the flow with a non-zero exit and no library.
     - tcltests ``flow-1.1``, ``flow-1.2`` (a worker made to die), ``flow-2.1`` to ``flow-2.3``, ``confirm-4.1``, ``confirm-4.2``, ``discover-8.1`` and ``discover-8.2``
   * - G6
     - ``check_pending.tcl`` compared keys only, so a grid row could keep figures that the build no longer gave, and a left-out key named no corner. The polarity fault row named the ``logic`` check, and the constraints row gave 2.9 ps where the known miss gives 3.2 ps.
     - moderate
     - Left-out and grid keys name their corner, and a row of those areas must equal its report line in every character. The two stale rows were rewritten or removed.
     - tcltests ``pending-5.1`` to ``pending-5.11``, ``pending-3.4``, ``pending-3.5``, ``pending-4.4`` to ``pending-4.7``, ``report-1.1`` to ``report-1.10`` and ``gating-1.4``
   * - G7
     - Four mutants survived: the arrival tolerance of ``check_pins`` doubled, the path deck's clock fall at a third of the period, ``$strong1 > 1`` in the switch-level model, and the undisturbed delay's recording negated in the search.
     - moderate
     - Tests with a report whose arrival is 0.15 ps off its last pin, a check of the whole clock source, an inverter with a long pfet, and a search with the transient and criterion stubbed.
     - tcltests ``paths-report-2.2``, ``paths-report-2.3``, ``paths-deck-1.2``, ``switch-1.5``, ``search-4.1`` and ``search-4.2``
   * - G8
     - The larger value of a min-max port load had no test.
     - minor
     - A test with the range in both orders, and garbled loads.
     - tcltests ``paths-nets-1.5`` and ``paths-nets-1.6``

Review of the Release 2 plan
----------------------------

Short ngspice runs on the committed extractions (device sweeps from -40 to 150 C, and inv_1 at -40, 25, 85 and 125 C) sized the Release 2 plan before any of it was built, and the revised parts were then worked through on those runs. Each row below is added with the part that it guards, and the rows for the loops and the keeper fault come with those parts. Rows R24 and R25 came out of the first build of the 125 C corner, and rows R26 and R27 out of the build of the fits-only gate.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 32 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - A temperature set by ``option temp`` before a ``reset`` is dropped without a message. inv_1 at 20 fF gave a fall of 111.30 ps at a requested 125 C, equal to 25 C to the digit, and 120.06 ps with the option set after the ``reset``.
     - serious
     - The device sweep sets ``option temp`` in its control loop with no ``reset`` after it, and every analysis is read back twice, from the ``Doing analysis at TEMP`` lines of the log in order and from a ``temper`` source written beside every point. A mismatch stops ``fit_devices`` with the file named.
     - tcltest ``devices-job-1.1``, which runs a deck template with the ``reset`` after the option (``tests/cases/devices/sweep_reset_after_temp.sp``) and must fail at -40 C, ``devices-job-1.2``, ``devices-read-2.5`` to ``devices-read-2.9`` and ``devices-read-3.1`` to ``devices-read-3.5``, the pytest ``test_hand_runs_are_at_their_temperatures``, and for the characterisation decks, which state ``.temp`` and have every transient's temperature read back, ``spice-temperature-1.0`` to ``spice-temperature-1.3``
   * - R17
     - A separate fit at each temperature trades alpha against V_T. pfet_01v8_hvt at 0.42 um gave alpha 1.77, 1.45 and 1.52 and V_T 0.899, 0.880 and 0.760 V at -40, 25 and 85 C, and the averaged law missed the current at 1.2 V by up to 17%.
     - serious
     - One joint fit for each flavour and width over the three fit temperatures, with one alpha and standard errors from the covariance. In the run that wrote ``reports/devices/fits.txt`` (commit aa7c8e4) every one of the 17 pairs of flavour and width stayed within 3.7% at 0, 50 and 125 C and within 5.3% at 150 C.
     - tcltests ``fit-joint-1.1`` to ``fit-joint-1.7`` and ``fit-limits-1.1`` to ``fit-limits-1.11``, the pytest ``test_fit_against_an_independent_fit``, and the prediction columns of ``reports/devices/fits.txt``
   * - R18
     - The form from the fits alone leaves slow-edge entries out. On inv_1 from 25 to 125 C it held 3.2% at 0.01 ns and was 6% to 39% off at 0.2 and 1.5 ns, light loads worst.
     - serious
     - The calibrated form is built in the same step, and the library takes, arc by arc, the form that passes. In the sample at 125 C the form from the fits alone failed on all 12 delay arcs (worst between 14.4% and 24.1% either way, with the matched drive of row R26), and the calibrated form passed on all 12 (worst -3.16%).
     - the histograms of each arc class and form in ``reports/corners/tt_125C_1v80_scaled.txt``
   * - R19
     - A slew carried by the last stage's factor alone misses. inv_1's fall slew at 0.01 ns and 20 fF grows by 1.17 from 25 to 125 C where f is 1.11.
     - serious
     - Slews take the same two terms with the last stage's factor, and the calibrated weights. In the sample at 125 C the calibrated slews held -5.86% at worst (within 2 ps), and the slews from the fits alone reached +17.6%.
     - the slew histograms of ``reports/corners/tt_125C_1v80_scaled.txt``
   * - R20
     - The calibrated form misses ramp-dominated entries. inv_1's fall at 1.5 ns and 0.5 fF is -10.1, -22.4, -10.1 and +3.6 ps at -40, 25, 85 and 125 C, and its two terms are 5.9 degrees apart.
     - serious
     - An entry whose 25 C delay is below 15% of slew/0.6 is run at the corner in both forms, named in the library's header comment and counted apart by the judge. The sample has 193 such entries (inv_1 87, nand2_1 76, mux2_1 18, buf_1 12).
     - ``judge_corner``'s direct points in ``reports/corners/tt_125C_1v80_scaled.txt``, and tcltests ``scale-direct-1.1``, ``corner-scale-3.1`` and ``corner-scale-3.2``
   * - R21
     - Leaving a missed arc out hides the keeper and alpha_T faults from ``signoff``'s ``arcs`` check. Under the alpha_T patch every delay arc of the sample misses at 125 C in both forms, ``judge_corner`` leaves all 12 out, and a missing arc is only noted by ``arcs``, so no item turns from pass to fail.
     - serious
     - Each such fault is a ``[[fault]]`` whose command is the project's own gate, built by the product's flow from the cache. The fits-only gate (``flows/fits_only_gate.tcl``, ``make gate``) holds 13 named delay tables of the sample at 0.01 ns, at every load of the judging list, to 5% or 2 ps of ngspice at 125 C. They are the tables whose form from the fits alone used at most three quarters of the bound in the healthy build, inv_1 and dfrtp_1 CLK to Q on both edges among them. The gate fails on a miss, a missing run or a missing result.
     - tcltests ``gate-*``, the gate's step in ``.ci/run``, ``reports/corners/fits_only_gate.txt``, the pytest ``test_fits_only_gate_hand_check.py`` and the alpha_T ``[[fault]]``
   * - R22
     - A flip written into the fitted law is undone by the fit. With +alpha_T in the law, the joint least squares returns +0.547 mV/C for nfet_01v8 with every current unchanged, so no table moves.
     - serious
     - The patch ``tests/faults/alpha_t_sign.patch`` negates alpha_T as the fitter returns it, with V_T0 kept. In its build the fits-only gate fails 11 of 13 entries, and inv_1's fall at 0.01 ns moves from +0.31% to +7.53% at 181 fF and to +8.13% at worst.
     - the alpha_T ``[[fault]]`` of ``signoff/hd_sample.toml`` and the pytest ``test_alpha_t_fault.py``
   * - R23
     - The kit trial cannot try the calibrated form, because the kit ships tt only at 25 and 100 C.
     - moderate
     - The form from the fits alone is held to the kit's 100 C tables, and the calibrated form's ratio d(100)/d(25) from the project's tables to the kit's ratio, after the calibration tables are built.
     - ``reports/corners/kit_trial.txt``
   * - R24
     - Two nearly parallel terms make the exact two-weight solve extrapolate wildly. dlxtn_1 GATE_N to Q fall at (0.01 ns, 61.8 fF) had terms 2.3 degrees apart, weights a = -6300 and b = 240, and a prediction 6.25% above ngspice at 125 C. dfrtp_1 RESET_B to Q fall at (53 ps, 65.9 fF), inside the table where the judging list does not reach, had terms 0.0 degrees apart and was 10.0% low, found by ``signoff``'s ``arcs`` check.
     - serious
     - Terms closer than 5 degrees to parallel are fitted along their common direction only, by the pseudo-inverse with the small singular value dropped. Both entries then pass, and all 236 ``arcs`` items of ``signoff`` pass at both corners.
     - tcltests ``scale-calibrate-1.4``, ``scale-calibrate-1.5`` and ``scale-calibrate-1.7``, and ``signoff``'s ``arcs`` at ``tt_125C_1v80_scaled``
   * - R25
     - A latch whose clocked arc is left out is no model. With dlxtn_1's GATE_N to Q arc left out at 125 C, OpenSTA warned that the D to Q arc has no latch enable, and ``signoff``'s ``liberty`` check failed.
     - serious
     - A cell whose clocked arc misses its unseen points is left out of the corner whole, and listed at that corner.
     - tcltests ``judge-clocked-1.1`` and ``judge-clocked-1.2``
   * - R26
     - The step-input equations assume a square law, and fed with the alpha-power law's own K and V_T they give a threshold too much of the current's drift. At 0.01 ns the form from the fits alone missed inv_1's rise by -10.2% to -13.8% and dfrtp_1's clock to Q rise by -7.3% to -10.0% in the healthy build, so no gate could name them.
     - serious
     - For the form from the fits alone each device enters Eqs. (2) and (3) as the square law with the fitted law's current and transconductance at VDD (the matched drive). Those entries then hold -1.8% to +2.2% and +0.3% to +2.5%. The calibrated form keeps the fitted law's own K and V_T as its stage term, because a trial build with the matched drive in both forms made the two terms nearly parallel and four arcs missed at 1.5 ns, worst +8.81% (dlxtn_1 D to Q).
     - tcltests ``scale-square-1.1`` to ``scale-square-1.5``, ``scale-drive-1.1``, ``corner-terms-1.1`` and ``corner-scale-1.1`` to ``corner-scale-1.3``, and the pytest ``test_fits_only_gate_hand_check.py``
   * - R27
     - Where the fitted thresholds add up to more than VDD, the pull-down and pull-up are both off over a zone of inputs and the switching threshold has no single value. Under the alpha_T patch inv_1's zone at 125 C runs from 0.752 to 0.820 V, and ``kit_trial`` stopped at 100 C. At 1.60 V, the supply of the kit's ss corners, the healthy tt fits of nfet_01v8 and pfet_01v8_hvt (0.78 V and 0.84 V at 25 C) leave such a zone too.
     - moderate
     - The ramp term takes the side of the zone that its input edge turns on: the top for a rising input, where the pull-down starts to conduct, and the foot for a falling one. Without an input edge a zone still fails.
     - tcltests ``scale-threshold-1.5`` to ``scale-threshold-1.7`` and ``scale-ramp-1.3``, and the alpha_T fault build, which runs to its end
