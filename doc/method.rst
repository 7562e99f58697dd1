Method
======

Every figure in a written library comes from ngspice runs of the cell's extracted netlist with the kit's combined device models (``libs.tech/combined/sky130.lib.spice``). The thresholds, the slew derate and the input waveform are those of the kit's header for the corner, so the tables can be compared entry by entry with the kit's own.

Measurements
------------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Quantity
     - Definition
   * - input edge
     - straight ramp from 0 to 100% of the supply lasting slew/0.6 (the kit's ``ramp`` driver waveform)
   * - delay
     - 50% of the input to 50% of the output
   * - slew
     - 20% to 80% of the output, not rescaled (``slew_derate_from_library`` is 1.0)
   * - pin capacitance
     - charge drawn from the pin's source over an edge, divided by the swing, rise and fall apart
   * - units
     - ns, pF and V

Extraction
----------

Cells are extracted from the kit's layout by Magic in its default extract style, which gives coupling capacitance and no resistance. The netlist is written with ``ext2spice lvs`` and ``ext2spice cthresh 0``. For dfrtp_1 the extracted capacitance is 14.8 fF in all, and one extraction takes under a second.

Note that switching the style off with ``extract no all`` and then on again for capacitance and coupling alone gives about 1 pF on dfrtp_1, and the cell then fails to switch. The default style must be kept.

Grids
-----

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Table
     - Grid
   * - delay and slew
     - the kit cell's own 7 input slews (0.01 to 1.5 ns) and 7 loads (0.5 to 175 fF for dfrtp_1), with points added where the bilinear midpoint error exceeds 2%
   * - setup, hold, recovery, removal
     - the kit cell's 3 related-pin slews by 3 constrained-pin slews (0.01, 0.5 and 1.5 ns), with points added where a midpoint misses its share of the bound
   * - minimum pulse width
     - one row over the related-pin slews, with points added the same way

Points are added in a counted number of rounds. For a delay or slew table the centre of each interval is simulated in both axes and compared with bilinear interpolation of its four corners, and the slew or load of a failing centre joins the index. Centres still above 2% after the last round are written by ``report_grid``, and each must stand on ``signoff/pending`` by name.

A constraint table is bent most at fast edges and near zero, where its bound is 2 ps (dfrtp_1's rising hold at 125 C with a 0.01 ns data edge is -39.7 ps at a 0.01 ns clock edge and +14.8 ps at 0.5 ns in the committed library, and ngspice puts it at -17.7 ps at 0.1 ns, the first case of the constraint gate), and each of its points is a search, so its grid is refined on its edges and predicted inside. In each round the midpoint of every interval of the first and last rows and columns is searched and compared with the interpolation of its ends, and an interval whose midpoint is off by more than its share gains that midpoint. The share is the 5% or 2 ps bound less 0.75 ps, which covers half the searches' 0.25 ps last bracket, whose middle is the value written, and the 0.59 ps by which their 5 ps step moved a value against a 1 ps step (dfrtp_1's rising hold at 125 C with a 1.5 ns clock edge and a 0.01 ns data edge). The errors of bilinear interpolation along the two slews add at a cell's centre, so each centre is predicted to miss by the sum of the misses of its two intervals, interpolated between the table's edges. A centre predicted past its share splits the interval with the larger part, and any other whose part is past half the share. One predicted past half its share is decided in ngspice, and splits the larger part if it misses. New entries are predicted from the grid before (along the edges by the line through their neighbours, inside by the deviation that their new row or column shows at both edges) and searched from there. The rounds stop when nothing misses, 6 at most, and points still missing are written by ``report_grid``. A pulse-width row is refined by the midpoints of its intervals. Its measured entries at fast edges meet the ramp-length floor (slew/0.6) at a kink, which the rounds close in on.

At another corner the grid starts as the 25 C table's. The entries at its first, middle and last slews are searched from brackets of 0.15 ns about their 25 C values, every other entry from its 25 C value plus the shift of those entries interpolated the same way, and the rounds then run at that corner.

An arc without a ``when`` condition is taken by STA for every side state, so each entry holds the slowest side state at that point. Delay and transition take their own slowest state, because the state with the largest delay can change across a table while the states differ in output slew by several percent (dfrtp_1's clear arc: 5% between CLK high and CLK low at 45 fF). The side state chosen is recorded for each entry.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Setting
     - Value
   * - instances in a delay deck
     - one for each load of a table row, each with its own sources, so one transient gives the row
   * - transient step
     - 5 ps for delay, slew, pin capacitance and constraint searches
   * - preamble of a pin capacitance or a delay row
     - the stimulus steps 0.2 ns apart with 50 ps edges, then 0.5 ns to settle before the first edge
   * - preamble of a constraint search
     - the stimulus steps played 1 ns apart with 4 ns to settle, once for each side state in a deck of its own, and every node of the cell and its output set by ``.ic`` to the voltages they end at. The first edge follows 0.1 ns later. Steps 0.2 ns apart with 0.5 ns to settle moved dfrtp_1's rising hold at 125 C, 0.01 ns on both pins, by 1.3 ps, and the voltages taken after the played steps gave the played deck's value to the last digit at 8 entries of both cells at 125 C
   * - instances in a search deck
     - one. A side state's entries are searched one after another in one session, each run setting its sources' points with ``alter`` and no ``reset``, because an instance is stepped wherever any instance of its deck switches (52 staggered instances cost 4.6 times as much a run as one) and a ``reset`` costs a third of a short run
   * - stored state of a delay row whose steps move the output
     - both nodes of every storage loop set by ``.ic`` to their levels after the stimulus steps in the switch-level model, every input at its level after the steps, and 0.1 ns before the first measured edge, because the output would still be settling into a heavy load after a played preamble
   * - stop of a delay row
     - a first guess of 20 ns/pF times the largest load, then 1.25 times the settling of the row before (from the end of the input ramp to the output's entry into its 10% band), run again at twice the length where an output ends outside its band, 3 runs at most
   * - loads of a delay deck
     - every load of the row in the first row, then two decks that split the loads where the instance count times the settling adds up least
   * - stop of a constraint run
     - 1 ns after the last edge, the earlier edge placed at the end of the preamble, run once more at half the step where ngspice stops with a time step too small (dfrtp_1's recovery at a 0.19 ns clock edge)
   * - models
     - a wrapper of the kit's model section that keeps every parameter and only the devices the cell uses, checked against the whole section by drain currents of every device kind before it is used
   * - constraint and pulse-width load
     - 0.5 fF on the observed output
   * - pin capacitance
     - charge over the 0.1 ns input ramp only; ``capacitance`` is the mean of rise and fall. A pin with a ``combinational`` arc is held in that arc's first side state, where its edge reaches the output, and any other pin has the other inputs low and the asynchronous pins inactive
   * - confirmation decks
     - one instance, 0.1 ns edges and 5 fF, the two stimuli selected by a parameter

Confirmation
------------

Each deck runs the arc's case and a second transient selected by a parameter. For most arcs the case switches the output and the second run moves one side input to the opposite state. Removal, and a hold onto the stored value, keep the output where it is, so their second run is the same state with the two events in the other order, which must move the output (dfrtp_1's removal: RESET_B released 2 ns after the clock keeps Q cleared, and released 2 ns before it lets the clock capture D). A latch or clock-gate setup has no side pin that could block it, because the closed enable is the blocking state, so its second run plays the data edge 2 ns after the closing edge and must leave the output where it was (dlxtn_1: D rising after GATE_N rises keeps Q low).

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Transient
     - Passes when
   * - one that should switch
     - the output crosses 50% of the supply and ends within 10% of the new rail
   * - one that should hold
     - the output stays within 10% of its rail

An output that follows its related pin alone (the inverter and the buffer) has no side pin that could block the arc, so its deck (``decks/confirm_alone.sp``) runs the case alone, which must switch. A lone case is refused for an arc with a side pin.

Both must pass, and exactly one of the two must be a switching run, so a pair that only holds the output, or one that only moves it, is a failed confirmation. A deck that cannot be written or fails to simulate is a failed confirmation too. An arc that fails is neither characterised nor written. The sample flow deletes its library and reports before it starts, writes the library without the failed arcs, and lists them with ``report_left_out``, so a planted fault that breaks every arc of a cell is judged on a fresh library.

Timed paths
-----------

``check_paths`` (``make paths``) proves the library on whole paths. The register-to-register design ``tests/cases/designs/path_sample.v`` is mapped by Yosys onto the sample library (``synth/path_sample.tcl``, with ``dfflibmap`` and ``abc`` and one buffer placed by ``insbuf``), and the mapping fails on any cell that is not the library's. OpenSTA (``sta/paths.tcl``) reads the library, the mapped netlist and ``sta/path_sample.sdc`` and reports the four worst paths to a rising and to a falling capture D, with every net's pins and port loads. Each path is then simulated in ngspice on the committed extracted netlists and compared with OpenSTA's data arrival, on the whole path and stage by stage.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Setting
   * - design
     - five dfrtp_1 registers, four of them toggling through their own inverse, and paths of up to four gates through inv_1, nand2_1, mux2_1 and buf_1
   * - constraints
     - ideal 5 ns clock, 0.1 ns clock and input transitions, 5 fF on each output port
   * - deck
     - ``decks/path.sp``: the model wrapper with the corner's ``.lib`` section and ``.temp``, every cell of the path from its extracted netlist, a copy of every other cell on the path's nets as its load (the capture register among them), a capacitor for each output port, at a 5 ps step
   * - stimulus
     - the launch register is clocked twice, its D driven by a source of its own that changes between the edges, so the first edge sets it and the second launches the reported edge. Each gate's side pins are tied to a state in which the output follows the path input the reported way
   * - side states
     - every combination of the gates' side states is simulated, 16 at most, and the path is compared in the slowest one, because the library holds the slowest side state at each entry
   * - measure
     - each pin's crossing of the library thresholds after the second clock edge, the arrival taken from the launch clock pin
   * - bound
     - 10% on each whole path. A path that cannot be simulated or measured, or whose log shows another temperature than the corner's, is a miss

``write_path_spice`` was not used. On this machine its decks tied the launch register's RESET_B low, gave a 0.1 ns clock transition a 16.7 ps ramp and ran a 0.1 ps step over three periods, on top of the five faults already known (subcircuit calls read as devices, 1e-4 ohm ties, no measures or temperature, an unloaded capture D, a launch register with a constant D). A deck template of the project's own was shorter than its repair.

Constraint criteria
-------------------

Each constraint is found by a bracketing search with its own pass criterion, so that a search can only land on its own contour. The undisturbed delay is that of the same stimulus with the constrained edge at the safe end of the full bracket.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Criterion
     - Passes when
   * - capture (setup, recovery)
     - the output crosses 50% towards its new value, ends within 10% of that rail, and its delay is at most 1.10 times the undisturbed delay. The delay is measured from the edge that moved the output in the undisturbed run, the last edge before its crossing: the clock of a flip-flop or a clock gate, and the data of an open latch (dlxtn_1's D)
   * - keep (hold)
     - the output takes the value captured before the data change, stays within 10% of that rail from when it first gets there to the end of the transient, and its clock-to-output delay is at most 1.10 times the undisturbed delay. A latch hold keeps the stored rail from the closing edge to the end and has no delay to compare
   * - stay at rail (removal, and a setup that disables a clock gate)
     - the output stays within 10% of its cleared, preset or gated rail from the first event to the end of the transient. For dlclkp_4, GATE falls before CLK rises and GCLK must stay low while CLK stays high to the end
   * - pulse (minimum pulse width)
     - the output ends within 10% of the value that the pin's function gives, and where it switches, its delay is at most 1.10 times that of a long pulse. A clock pulse is searched in every side state that loads a 1 and every one that loads a 0, and the table holds the longest

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Search
     - Rule
   * - first entry of each side state
     - 14 halvings of the bracket -2 ns to +2 ns, to 0.24 ps, both ends checked first (the pass end must pass and the fail end must fail)
   * - first row and column
     - a bracket of plus and minus 0.15 ns about the first entry's value
   * - inner entries
     - a bracket of plus and minus 0.05 ns about the sum of the first entries of the entry's row and column less the first entry
   * - seeded brackets
     - doubled and moved outward at most 3 times where both ends pass or both fail, then steps to 0.25 ps limited to 14
   * - step
     - the regula falsi point of the delay growth over its limit with the Illinois update, where both ends of the bracket measured a delay and the steps left could still halve the bracket to 0.25 ps with one to spare, otherwise the midpoint
   * - entries added by refinement, and those of another corner
     - a run at the predicted value, then runs stepping away from it by 0.5 ps, doubling the step, to the first run of the other verdict, then halvings to 0.25 ps. A prediction within 0.5 ps of the limit takes three runs
   * - undisturbed delay
     - taken for every entry with its own slews, at the passing end of the full bracket, because dfrtp_1's recovery at 25 C with a 0.47 ns clock edge and a 1.5 ns RESET_B edge landed 6 ps early with the undisturbed delay of its 0.01 ns neighbour
   * - value
     - the middle of the last bracket, within 0.125 ps of the limit either way
   * - pulse width
     - from the ramp length slew/0.6 (up to 2.5 ns) to 2 ns above it, and the ramp length itself where it passes

A pulse width taken at the ramp length is the floor of a full-swing pulse, not a measured limit. Such entries (0.5 and 1.5 ns on dfrtp_1) are marked in ``floor`` of the table in ``build/char/CORNER/CELL.json``.

Searches are limited by counts of steps, never by time. A run that ends with an ngspice error or a missing measurement stops its table with a message naming the deck, and nothing is written in its place.

Constraint gate
---------------

``check_constraints`` decides every entry of every setup, hold, recovery, removal and minimum pulse width table of a written library, the centre of every cell of a table with two slews and of every interval of a pulse-width row, the last ones included, and a list of cases, against ngspice on the committed extractions. The table's value at a centre is its bilinear interpolation, as STA reads it. The pass criteria are those of the table, given above, so the gate measures the grids and the searches and not the criteria, which the criterion tests and the hand checks cover.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - Setting
   * - netlist
     - the committed extraction in ``netlists/``, which ``signoff`` simulates too, discovered again for the arc's stimuli
   * - decision
     - with b the larger of 5% of the table value over 1.05 and 2 ps, the value plus b must pass in every side state and the value less b must fail in at least one, so that the slowest state's limit lies within 5% of itself or 2 ps of the table. A pulse width less b below the ramp length is no full-swing pulse and is taken as failing without a run
   * - undisturbed delay
     - taken for every point with its own slews, at the passing end of the 2 ns bracket
   * - points and decks
     - every entry and centre in a deck of one instance at 0.5 fF for each side state, with the settled preamble and a 5 ps step. The entry nearest 0.5 ns on both slews of each table, the first entry of a pulse-width row (a measured limit, where the slower edges give the ramp-length floor) and the listed cases again with the steps played 1 ns apart and settled for 4 ns, at a 1 ps step
   * - a point outside its band
     - searched from the table value in every side state, as the tables' added entries are, and reported with the slowest state's value, the difference and the bound of 5% of that value or 2 ps
   * - cases
     - points where the sample's 3 by 3 tables of commit 8aba4bf missed ngspice between their entries, and one of their entries, listed in ``flows/constraints.tcl``

A decision that cannot be made, an ngspice error or a missing measurement is a miss, never a pass. The decks of every entry and centre share the tables' settled preamble and 5 ps step. Those of the anchors and cases share neither, so they hold the settled preamble to played steps and the 5 ps step to a 1 ps one, at one point of every table.

The committed report ``reports/constraints/hd_sample.txt`` is written by ``flows/constraints.tcl`` (``make constraints``), and CI runs it after the sample flow and requires the committed report to match. Its dense lines count the entries and centres of each table, its anchor lines name their points, and a point outside its band gets a line of its own.

On the libraries committed at commit 8aba4bf, with 3 by 3 constraint grids and pulse-width rows of three slews, the gate failed 51 of 340 points (run of the code of commit 8ffd8e1 on 8 cores). dfrtp_1's rising hold at 125 C with a 0.1 ns clock edge and a 0.01 ns data edge was written -28.43 ps where ngspice needs -17.68 ps, 10.75 ps optimistic on a bound of 2 ps, and dfrtp_1's high clock pulse at 0.255 ns was 71.4 ps pessimistic at 25 C. The grid entry of the last case, dfrtp_1's falling hold at 25 C with a 1.5 ns clock edge and a 0.5 ns data edge, was within its band there: -63.50 ps in the table against -62.77 ps from a 1 ps deck with the steps played 1 ns apart.

In the run that wrote the committed report, on the sample built with the code of commit 3aa6f5d on 8 cores, all 1843 points were within their band: at 25 C 869 entries and centres, 14 anchors and 2 cases, at 125 C 934, 14 and 10. The refined grids hold 501 constraint and pulse-width entries at 25 C and 535 at 125 C, where the kit's grids hold 102. The largest are dfrtp_1's recovery, 14 clock slews by 5 RESET_B slews at 25 C and 14 by 6 at 125 C, and its rising hold, 9 by 8 and 9 by 9, and no grid ended its rounds with a miss.

One decision of the report, dfrtp_1's rising setup at 0.5 ns and 0.5 ns, is held in pytest to a deck written in the test (``test_constraint_gate_hand_check.py``), and the first entries of the 25 C tables at 0.01 ns to hand decks in ``test_constraint_hand_checks.py``.

Device fits
-----------

``fit_devices`` sweeps the drain current of every device flavour against its gate voltage, in one ngspice session for each flavour with one instance for each width behind its own ammeter. Each width is taken at L = 0.15 um, and the sweep runs from -40 to 150 C in 5 C steps, at a drain voltage of the supply and of 50 mV, with the gate in 10 mV steps from 0 V to the supply. A p-channel device is swept with both voltages negated, and its currents and voltages are fitted as magnitudes.

The temperature of each analysis is set by ``option temp`` inside the control loop with no ``reset`` after it, because a ``reset`` drops an earlier ``option temp`` without a message and the analysis then runs at 27 C. Every analysis is checked twice against the temperature asked for: the log must carry one ``Doing analysis at TEMP`` line for each temperature in order, and a behavioural source that writes ``temper`` puts the applied temperature beside every point of the data. A mismatch, a missing block, a garbled or truncated file and a width that carries no current stop the command with the file named.

The law is fitted once for each flavour and width over the three fit temperatures together, with one alpha.

.. math::

   I = K_0 \left(\frac{T}{T_0}\right)^{k_m} \left(V_{GS} - V_{T0} - \alpha_T (T - T_0)\right)^{\alpha}, \qquad T_0 = 298.15\ \mathrm{K}

The fit is a damped Gauss-Newton least squares on ln I, limited to 100 iterations, and each parameter carries its standard error from the residual variance times the inverse normal matrix. The covariance is kept in the JSON for the loop checks. The points of each temperature run from 0.2 V above a first threshold estimate to the supply at full drain voltage. The estimate is the linear extrapolation of the 50 mV curve at its greatest transconductance, less half the drain voltage, and it fixes the range before the fit starts. A separate fit at each temperature is not used, because alpha then trades against V_T (design review R17). KI of the paper's Eq. (13) is taken as the temperature derivative of the fitted law without K0, because the printed expression has lost a factor 1/T0 in its first term and a factor alpha in its second.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Limit
     - Value
   * - points at each fit temperature
     - at least 20
   * - fit temperatures
     - at least 2
   * - iterations
     - at most 100, each with at most 40 damping steps
   * - overdrive
     - positive at every fitted point for the starting law and for every accepted step

The fitted law is judged against the sweep at 0, 50 and 125 C, and at 150 C as extrapolation, for gate voltages from 1.2 V to the supply at full drain voltage. The worst error for each flavour and width is reported, and an error above 5% at a judged temperature is a miss, listed on ``signoff/pending`` as ``epocharc:fits:FLAVOUR/WIDTH`` with its value. The current sensitivity of the paper is (I at -40 C - I at 125 C) / I at -40 C at Vgs = Vds = supply, taken from the sweep. The paper's ranges for km (-2.0 to -1.2) and alpha_T (-3.0 to -0.5 mV/C) and its Table 1 sensitivities are printed beside the fitted values as a comparison, and bound nothing.

The figures below come from ``flows/devices.tcl`` with the code of commit aa7c8e4, which wrote the committed report ``reports/devices/fits.txt``. All 17 pairs of flavour and width passed. km lies outside the paper's range for every flavour, and both p-channel flavours carry more current hot than cold at full gate and drain voltage, so their sensitivity is negative.

.. list-table::
   :header-rows: 1
   :widths: 20 16 12 14 12 13 13

   * - Flavour
     - Widths (um)
     - km
     - alpha_T (mV/C)
     - alpha
     - Worst judged error, extrapolated error
     - Sensitivity
   * - ``nfet_01v8``
     - 0.42 to 0.65 (4)
     - -0.61 to -0.58
     - -0.58 to -0.49
     - 1.11 to 1.14
     - 1.8%, 2.5%
     - +0.19 to +0.21
   * - ``special_nfet_01v8``
     - 0.36
     - -0.54
     - -0.58
     - 1.07
     - 1.6%, 2.1%
     - +0.18
   * - ``pfet_01v8_hvt``
     - 0.42 to 1.0 (6)
     - -0.56 to -0.45
     - -1.80 to -1.66
     - 1.43 to 1.56
     - 3.7%, 5.3%
     - -0.23 to -0.15
   * - ``pfet_01v8``
     - 0.42 to 1.0 (6)
     - -0.47 to -0.46
     - -1.93 to -1.89
     - 1.55 to 1.60
     - 2.8%, 3.4%
     - -0.22 to -0.17

One value of each fitted figure is recomputed in ``tests/py/test_device_fit_hand_check.py``: the sensitivity by a second ngspice run with its temperature stated in the deck text, the parameters and their errors by an independent fit of the raw sweep, one prediction error, and KI by the corrected Eq. (13) against a finite difference of the law.

Temperature scaling
-------------------

The 125 C corner of the sample (``tt_125C_1v80_scaled``) is scaled from the 25 C tables by ``scale_corner``, one entry at a time. Each 25 C delay deck records the 50% crossing of every internal node that the related edge moves, as the switch-level model gives them. At each entry the path is traced back from the output, taking for each node the gate input of its stage that crossed last before it, until the related pin is reached. The entry is then split into the shares of the stages on the path. A slow ramp can move the first stage's output before the input's own 50% crossing, so the first share can be negative.

Each stage's factor f_k(T) is the ratio at T to 25 C of the paper's step-input delay, Eq. (2) for a falling stage output and Eq. (3) for a rising one, with K and V_T of the devices on the conducting path that sets the node in the switch-level model. The devices of a path are taken in series, K_eff = 1 / sum(1/K_i) and V_T the largest of the devices of the conducting type. A node of a loop whose keeper is never cut is written against the keeper, and its stage takes the appendix form (Eqs. (A3) to (A6)), integrated numerically because the printed Eq. (A5) does not follow from Eq. (A4).

The equations assume a square law, and two drives put the fitted alpha-power law into them. The form from the fits alone takes the matched drive, the square law with the fitted law's current and transconductance at VDD: a span of 2 (VDD - V_T) / alpha below VDD for the threshold, and the fitted current at VDD over the span squared for K. The calibrated form takes the fitted drive, the fitted law's own K0 (T/T0)^km and V_T, as its stage term (design review R26). The matched threshold of nfet_01v8 lies near zero, because its alpha is close to 1.

The ramp term is the shift of the first stage's switching threshold, where the fitted pull-down and pull-up currents are equal, times slew/0.6 over the supply, with the sign of the input edge. Where the fitted thresholds add up to more than VDD both sides are off over a zone of inputs, and a rising input takes the top of the zone and a falling one its foot (design review R27).

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Form
     - Delay
     - Slew
   * - from the fits alone
     - d25 + R(T) + sum d_k (f_k(T) - 1)
     - s25 + s25 (f_last(T) - 1)
   * - calibrated
     - d25 + a R(T) + b sum d_k (f_k(T) - 1)
     - s25 + a R(T) + b s25 (f_last(T) - 1)

The calibrated weights a and b are solved for each entry from the direct tables at -40 and 85 C, which ``char_arcs -kinds delay -grids tt_025C_1v80`` characterises on the 25 C grids, grid points only. An entry whose 25 C delay is below 15% of slew/0.6 is dominated by the wait for a near-threshold crossing, which neither form carries, so it is run directly at 125 C in both forms and named in the library's header comment (design review R20). Pin capacitances are measured at 125 C, and constraint and pulse-width grids start from the 25 C grids and are refined at 125 C, as given under Grids.

``judge_corner`` runs ngspice at 125 C over the judging list and takes, arc by arc, the calibrated form where it passes and the form from the fits alone where only that passes. The bound is 5% or 2 ps, whichever is larger, over the whole list of the arc's delay and slew tables. The direct entries are judged too, and counted apart in the report. An arc that passes in neither form is left out of the library and stands on ``signoff/pending`` as ``epocharc:left_out:tt_125C_1v80_scaled/CELL/ARC`` with its worst error in each form.

The form from the fits alone is also held on its own, whichever form is written, because two weights fitted at two temperatures would absorb a wrong fit (design review R21). ``check_fits_only`` (``flows/fits_only_gate.tcl``, ``make gate``) reads the judge's results and holds 13 named delay tables at 0.01 ns, every load of their judging lists, to 5% or 2 ps of ngspice at 125 C. The list is fixed in the flow. It holds the tables whose form from the fits alone used at most three quarters of the bound at that edge in the healthy build, among them inv_1 and dfrtp_1 CLK to Q on both edges. CI runs the gate after the sample and fails on a miss or when ``reports/corners/fits_only_gate.txt`` changes. The alpha_T fault is held to it (design review R22).

``report_picks`` names, for every delay entry, the temperature of its slowest delay among -40, 25, 85 and 125 C, from the calibration tables, the 25 C tables and the written 125 C tables (``reports/corners/picks.txt``). One answer for a whole arc is wrong for part of many tables. In the sample the pick changes across 17 of the 24 delay tables, and inv_1's rise is slowest at -40 C at every entry while its fall is slowest at 125 C at every edge up to 0.12 ns and at heavy loads, and at -40 C over a band of slower edges and lighter loads.

``kit_trial`` tries both forms on the kit's own tables, ``tt_025C_1v80`` to ``tt_100C_1v80``. The form from the fits alone predicts each kit entry with the project's stage shares scaled to the kit's 25 C value. The calibrated form needs tables at -40 and 85 C, which the kit does not ship, so only its predicted ratio d(100)/d(25) from the project's tables is compared with the kit's ratio (design review R23). The trial bounds nothing.

The sample's 125 C corner was built by ``flows/hd_sample.tcl`` with the code of commit 4d79bf5 on 6 cores of this machine, which wrote the committed reports ``reports/corners/tt_125C_1v80_scaled.txt``, ``reports/corners/kit_trial.txt`` and ``reports/corners/fits_only_gate.txt`` and the committed library ``liberty/hd_sample__tt_125C_1v80_scaled.lib``. All 12 delay arcs passed in the calibrated form and none in the form from the fits alone, and 193 entries were run directly. The fits-only gate passed all 13 entries, the worst at +3.86% (inv_1's fall at 0.71 fF).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Arc class
     - Calibrated, median and worst
     - From the fits alone, median and worst
   * - ``combinational`` delays, rise and fall
     - -0.04% and -0.13%, -1.99% and -3.04%
     - +2.17% and +3.37%, +22.50% and +24.12%
   * - ``combinational`` slews, rise and fall
     - -0.02% and -0.19%, -3.16% and -5.86%
     - -0.70% and -0.21%, -17.54% and +17.58%
   * - ``rising_edge`` (dfrtp_1) and ``falling_edge`` (dlxtn_1) delays
     - within -1.71%
     - +2.50% to +4.66% at the median, +14.59% at worst
   * - ``clear`` (dfrtp_1) delays and slews
     - -3.00% and -1.52% at worst
     - +16.02% and +10.73% at worst

One figure of the judge's report is held in ``tests/py/test_corner_hand_check.py`` to a deck written in the test: inv_1's worst calibrated entry, the rise transition at 0.650743 ns and 0.5 fF, is 92.29 ps in the library against 94.93 ps from the test's own deck at 125 C, -2.64 ps where the report gives -2.74 ps. The -5.86% slew lies within the 2 ps floor. The form from the fits alone holds its delays within 5% at the median of every class, and misses most at slow ramps and light loads, where the delay waits on the near-threshold current that neither drive carries. In the kit trial the calibrated ratio d(100)/d(25) agrees with the kit's to -0.5% to -3.0% at the median of each class, and the form from the fits alone predicts the kit's 100 C entries to -6.4% to +3.7% at the median.

The constraint gate of that build, which searched the middle entry of each table again, held all 28 entries at both corners, the worst at 125 C 1.90 ps apart (dfrtp_1 falling setup at 0.5 ns and 0.5 ns), and the timed paths held 8 of 8 at 125 C, worst -0.80%. In the first build of the corner, from an empty cache on 6 cores, the parts of the flow took 287 s at 25 C, 3 s for the fits, 184 s for the calibration tables, 131 s for the 125 C corner and 104 s for the judge.

Bounds
------

The bounds are the specification's and are held in the locked limits file that the sign-off configuration includes.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Bound
   * - delay or slew against ngspice
     - 5% or 2 ps, whichever is larger
   * - median error against the kit's tables, extracted netlists
     - 10%
   * - median error against the kit's tables, plain netlists
     - 25%
   * - committed Liberty against a rebuild
     - 1% or 0.5 ps

Results
-------

The figures below come from the sample flow (``flows/hd_sample.tcl``), the sign-off run, the timed-path check and the library checks that ``.ci/run`` makes on it, in the CI run of commit 221c04b on a clean clone restricted to 2 cores. The committed sample ``liberty/hd_sample__tt_025C_1v80.lib`` is that flow's output. Its dfrtp_1 cell differs from the CI run of commit 1df992b only in the low clock pulse width at 0.01 ns, 0.1959 ns then and 0.2388 ns now, because pulse widths are now searched for either loaded value.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure at ``tt_025C_1v80``
     - Value
   * - median error of delays and slews against the kit's tables (``signoff``, 4008 entries of the six cells)
     - 7.12%
   * - the same median for each cell, from ``signoff``'s ``models/reference.tt_025C_1v80.csv``
     - dfrtp_1 3.73%, inv_1 5.09%, nand2_1 7.14%, dlxtn_1 8.45%, mux2_1 9.69%, buf_1 10.62%
   * - median error of constraints against the kit's (``signoff``, not judged)
     - 11.42%
   * - ``signoff`` arcs items (delays, slews, constraints, pulse widths, capacitances)
     - 118 of 118 pass
   * - the polarity fault (``[[fault]]`` of ``signoff/hd_sample.toml``)
     - caught, its build and check 99 s
   * - transients, ngspice sessions and core-seconds of ``char_arcs``
     - dfrtp_1 691, 108 and 391; dlxtn_1 354, 48 and 132; inv_1 206, 34 and 32; buf_1 63, 17 and 14; nand2_1 383, 69 and 82; mux2_1 365, 93 and 253
   * - ``.ci/run`` time budget: set-up, tests, sample build, sign-off with the fault build, timed paths, library checks, in all
     - 2 s, 131 s, 574 s, 115 s, 15 s, 2 s, 839 s
   * - library checks (``make libraries``) on the sample
     - reset and latch kinds mapped onto dfrtp_1 and dlxtn_1, read by OpenSTA with no warning
   * - grid after refinement, clear arc RESET_B to Q
     - 10 slews by 9 loads, worst centre 1.1% from bilinear interpolation
   * - grid after refinement, inv_1 A to Y falling
     - 17 slews by 18 loads, 9 centres still above 2% (8.1% at most, at 1.18 ns and 0.6 fF), listed on ``signoff/pending``
   * - dlxtn_1 D to Q rising at 0.053 ns and 9.0 fF, table against a second simulation of one latch and one load with the trapezoidal method (``test_latch_hand_check.py``)
     - 0.3936 ns against 0.3932 ns, 0.11%

Since commit 7ca65a0 the constraint searches end within 0.5 ps, which moved the constraint and pulse-width entries of the committed sample by 0.68 ps at most and left the delay tables unchanged. The CI run of commit 2131506 built a library equal to the committed one (``rebuilt`` 7 of 7), passed 118 of 118 arcs items, caught the polarity fault, timed 8 of 8 paths with the same figures as below and held all 14 constraint entries of the sample to their second search. Its time budget was 4 s for set-up, 230 s for the tests, 674 s for the sample, 136 s for sign-off with the fault build, 24 s for the timed paths, 347 s for the constraint gate and 2 s for the library checks, 1417 s in all.

With the device fits and the 125 C corner, the CI run of commit 5855327 on a clean clone restricted to 2 cores ended in ``SIGNOFF PASS``, with 236 of 236 arcs items at both corners and the polarity fault caught. Its time budget is given below, 49 minutes in all against the 60 allowed.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Line of the budget
     - Seconds
   * - set-up and tests
     - 4 and 282
   * - sample: 25 C, device fits, calibration tables, 125 C corner, judge
     - 725, 25, 377, 223 and 234, 1585 in all
   * - sign-off with the fault build
     - 363
   * - device fits of every width, timed paths at both corners, constraint gate at both corners, library checks
     - 6, 38, 642 and 3
   * - in all
     - 2923

The gates are slower than the kit's tables on the same extraction that ``signoff`` simulates (buf_1's A to X falling at 0.01 ns and 0.5 fF: 67.8 ps against the kit's 59.3 ps), while every sampled delay and slew agrees with ``signoff``'s own ngspice runs within 5% or 2 ps.

``make signoff`` on ``signoff/hd_full.toml`` (the six sequential cells at 25 C, run of commit a7abc70, short report in ``reports/signoff/hd_full.txt``) ended in ``SIGNOFF OPEN`` with only the five scaled corners open: 157 of 157 arcs items, 7 of 7 logic items, a median of 5.90% against the kit's delays and slews and 12.90% against its constraints. ``make libraries`` on that library mapped all six register kinds onto their cells and read it with no warning. Every search of edfxtp_1 ran a second time with the steps 1 ns apart. ``make full`` from an empty build of commit 1c9fbab took 1001 s on 6 cores, 4682 core-seconds of ``char_arcs`` of which dfbbp_1 took 1781 and sdfxtp_1 1119. Neither ``make full`` nor ``make signoff`` has been run since constraint and pulse-width grids are refined (commit 3aa6f5d), so these figures are of 3 by 3 constraint grids.

The timed-path check of the same run gave these paths, the same to the last digit as in the CI run of commit d29bd2c. Errors are OpenSTA's arrival less ngspice's, over ngspice's.

.. list-table::
   :header-rows: 1
   :widths: 8 40 13 13 13 13

   * - Path
     - Launch to capture, edges at Q and D
     - OpenSTA (ns)
     - ngspice (ns)
     - side states
     - error
   * - 1
     - pick_reg Q fall to y_reg D rise (inv_1, mux2_1 S, buf_1)
     - 0.7528
     - 0.7517
     - 1
     - +0.15%
   * - 2
     - pick_reg Q rise to y_reg D rise
     - 0.7338
     - 0.7357
     - 1
     - -0.26%
   * - 3
     - gate_reg Q fall to y_reg D rise (nand2_1 A, mux2_1 A1, buf_1)
     - 0.7337
     - 0.7335
     - 2
     - +0.03%
   * - 4
     - toggle_reg Q rise to y_reg D rise (inv_1, nand2_1 B, mux2_1 A1, buf_1)
     - 0.7148
     - 0.7196
     - 2
     - -0.67%
   * - 5
     - toggle_reg Q fall to y_reg D fall
     - 0.9491
     - 0.9512
     - 2
     - -0.23%
   * - 6
     - pick_reg Q fall to y_reg D fall
     - 0.9405
     - 0.9358
     - 1
     - +0.49%
   * - 7
     - gate_reg Q rise to y_reg D fall
     - 0.8605
     - 0.8626
     - 2
     - -0.25%
   * - 8
     - pick_reg Q rise to y_reg D fall
     - 0.8527
     - 0.8518
     - 1
     - +0.11%

The worst whole path is 0.67% off. Single stages are further off, because OpenSTA drives each stage with a ramp of the slew it computed while ngspice passes the real waveform of the stage before, and the errors of neighbouring stages largely cancel. The worst stages are inv_1 A falling (+7.91% on paths 1 and 6, driving mux2_1's S and a register's D) and nand2_1 B rising (-7.53% on path 5), with the flip-flop's clock-to-Q within 1%. The kit's own Liberty, cut to the same five cells and timed by ``check_paths`` in a run of commit 0321bc6 outside CI, gave paths 6.0% to 11.1% faster than ngspice, and two of its eight paths missed the 10% bound.

The cost benchmark (``make bench``, report in ``reports/bench.txt``) characterises dfrtp_1's clock-to-Q tables and the setup table of a rising D with these settings and with the previous ones (steps 1 ns apart and 4 ns to settle in every deck, every row stopped 5 ns after its edge, 12 halvings of the full bracket for every entry of the kit's grid), and compares both with reference decks of one instance at a 1 ps step, whose state is clocked in and settled for 12 ns before a delay edge and 4 ns before a setup search. Both settings refine the setup grid, the kit's 3 by 3 to 10 by 7. A reference setup is the middle of the last bracket of 16 halvings of the 4 ns bracket, within 0.03 ps of its limit. The figures below are of the run of commit 3aa6f5d with that reference search, written before it was committed, on 4 cores. The run of commit cd74f15, before the grids were refined and with 12 reference halvings that end on their passing side within 0.98 ps, had given 110.2 against 490.3 core-seconds, a ratio of 0.225, and a worst setup difference of 0.90 ps, that of commit 9ef9c27 a ratio of 0.293, that of commit 2131506 0.308 and that of commit 1df992b 0.290.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - these settings
     - previous settings
   * - transients, ngspice sessions, core-seconds
     - 640, 29, 147.9
     - 656, 19, 516.9
   * - core-seconds over those of the previous settings
     - 0.286
     - 1
   * - worst delay difference from the reference decks (10 points)
     - 0.51 ps (0.15%)
     - 0.44 ps (0.14%)
   * - worst slew difference (10 points)
     - 0.61 ps (1.87%)
     - 0.61 ps (1.87%)
   * - worst setup difference (2 entries)
     - 0.12 ps (0.08%)
     - 0.52 ps

A second benchmark (``make bench-rows``, report in ``reports/bench_rows.txt``) characterises dfrtp_1's two delay arcs from empty caches once with one transient a point (``char_arcs -loads point``) and once with a row of loads in each transient. In the run of commit 350b7da on 6 cores it gave 266.4 core-seconds, 1322 transients and 281 sessions a point, against 256.5 core-seconds, 220 transients and 68 sessions with rows, a ratio of 0.963, and the two sets of tables agreed within 0.01 ps. A second run, of commit 32aa12d, gave 333.2 core-seconds with rows against 262.5 a point (1.269), so the core-seconds of one run vary by more than the two methods differ. A row saves sessions and transients but hardly any time, because each instance adds its own equations to the transient, so the target of a third of the one-point cost is met only by the shorter transients and fewer search steps of the first benchmark. The miss stands on ``signoff/pending``.

Against the sample of commit 52c09e9, built with the previous settings, the constraint entries moved by 3.0 ps at most (setup of a falling D, with a 0.5 ns clock edge and a 0.01 ns data edge) and the pulse width of RESET_B at 0.01 ns by 2.9 ps. Delays moved by 0.35% at most and slews by 1.4 ps at most, both on the clear arc at a 1.5 ns edge, where the previous preamble left the state less settled (design review C2).

Rules for parts not built yet
-----------------------------

These rules come from the second review of the plan and apply when each part is built.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Part
     - Rule
   * - loop temperature coefficients
     - a sign is predicted for each write direction and confirmed by rising and falling stage delays measured apart; the undecided test applies to the whole Eq. (12) difference with the errors of both terms combined

