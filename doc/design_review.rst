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
     - Each entry is predicted on its own, from the threshold shift of the first stage and the share of each stage at that point, with a calibrated form beside the one from fits alone. Temperature scaling is not built yet.
     - ``epocharc:scaling:temperature`` and ``epocharc:judge:unseen_points`` on the pending list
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
     - the time budget printed by ``.ci/run`` on 2 cores
   * - R9
     - The full build was put at about 100 minutes on 8 cores, and dfbbp_1 alone needs 26.8 core-minutes a corner.
     - serious
     - The figure is restated after the first measured full run. The full configuration is not built yet.
     - ``epocharc:signoff:hd_full`` on the pending list
   * - R10
     - dlxtn_1 D to Q fall is slowest at 125 C at (0.01 ns, 175 fF) but 25% slower at 25 C at (1.5 ns, 0.5 fF), so one slowest temperature per arc is wrong.
     - serious
     - The slowest temperature is picked for each entry, and arcs whose pick changes across the table are listed. The pick is not built yet.
     - ``epocharc:picks:hot_cold`` on the pending list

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
     - For a disabling GATE edge, GCLK must stay within 10% of ground through the whole high phase of CLK, and a latch's setup limits the growth of its D to Q delay to 10%. Both cells are not built yet.
     - ``epocharc:review:clock_gate_setup`` on the pending list
   * - 3
     - The calibrated temperature form fits two weights for each entry to two direct tables, so it matches them whatever the sign of alpha_T, and a library that takes the form that passes hides the alpha_T fault.
     - serious
     - The fits-only form is always judged on its own and gated at 125 C on named arcs that pass in the healthy build, and the alpha_T fault is held to that gate whichever form is written. Temperature scaling is not built yet.
     - ``epocharc:review:fits_only_gate`` on the pending list
   * - 4
     - CI never simulates a timed path, so a whole-path error at 125 C would land unseen, and the sample holds no combinational cell that a path needs.
     - serious
     - The inverter, buffer, NAND2 and MUX2 join the sample, and ``.ci/run`` times the mapped design after the build, fails on a miss or a missing result and gives the step its own budget line. Timed paths are not built yet.
     - ``epocharc:paths:timed`` on the pending list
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
