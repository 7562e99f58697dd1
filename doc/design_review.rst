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

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 29 22

   * - Case
     - Failing case
     - Severity
     - Resolution
     - Covered by
   * - 1
     - A hold or pulse-width limit set where the cell first fails to store lets the clock-to-output delay at that limit grow far beyond the table's value.
     - serious
     - The keep and pulse criteria also require the clock-to-output delay to stay within 1.10 times the undisturbed delay, as the capture criterion does.
     - tcltests of the keep and pulse criteria just inside and just past the 1.10 limit
