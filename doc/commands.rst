Commands
========

The user commands are procedures of the namespace ``::epocharc``, imported into the global namespace when the package is loaded. Arguments follow the conventions of OpenSTA. Keys take a value, and a wrong or missing argument stops the command with its usage string. Every error carries the Tcl error code ``EPOCHARC KIND``.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Command
     - Usage
   * - ``read_kit``
     - ``read_kit kit -corner corner``
   * - ``define_cell``
     - ``define_cell [-netlist path] cell``
   * - ``extract_cell``
     - ``extract_cell [-out path] [-work folder] cell``
   * - ``discover_arcs``
     - ``discover_arcs cell``
   * - ``confirm_arcs``
     - ``confirm_arcs [-jobs count] cell``
   * - ``compare_reference``
     - ``compare_reference cell [-report path]``
   * - ``char_arcs``
     - ``char_arcs -corner corner [-jobs count] [-preamble long|short] [-stop fixed|follow] [-search halving|illinois] [-loads row|point] [-arcs arc_ids] [-kinds {pincap delay constraint}] [-grids corner] [-seeds corner] [cell ...]``
   * - ``write_liberty``
     - ``write_liberty -corner corner [-cells cells] [-library name] [-comment text] path``
   * - ``report_left_out``
     - ``report_left_out [-corner corners] path``
   * - ``report_grid``
     - ``report_grid [-corner corner] path``
   * - ``leave_out``
     - ``leave_out [-corner corner] -reason text cell``
   * - ``check_paths``
     - ``check_paths -corner corner -library path [-netlists folder] [-paths count] [-jobs count] [-design file] [-top module] [-constraints file]``
   * - ``check_constraints``
     - ``check_constraints -corner corner -library path [-netlists folder] [-cases cases] [-jobs count]``
   * - ``check_libraries``
     - ``check_libraries [-design file] library ...``
   * - ``fit_devices``
     - ``fit_devices -cells cells [-fit temperatures] [-judge temperatures] [-extrapolate temperatures] [-netlists folder] [-jobs count] [-json path] [-report path] [-misses path]``
   * - ``scale_corner``
     - ``scale_corner -from corner -to corner -calibration {corner corner} [-jobs count] [cell ...]``
   * - ``judge_corner``
     - ``judge_corner [-jobs count] [-report path] corner``
   * - ``kit_trial``
     - ``kit_trial -from corner -calibration {corner corner} -reference corner [-report path] [cell ...]``
   * - ``report_picks``
     - ``report_picks -corner corner -from corner -calibration {corner corner} path``
   * - ``check_fits_only``
     - ``check_fits_only -corner corner -entries entries [-results path] [-report path]``

read_kit
--------

Reads the kit and one corner of its shipped Liberty. The corner name gives the process, the temperature and the supply (``tt_025C_1v80`` is tt at 25 C and 1.80 V, and ``n40C`` is -40 C). The kit's Liberty is read as a reference for the header attributes only.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - Value
   * - ``kit``
     - library name (``sky130_fd_sc_hd``)
   * - ``-corner``
     - corner name, required
   * - reads
     - ``$PDK_ROOT/sky130A`` (SPICE netlist, layouts, the corner's Liberty header, Magic startup file, combined device models)
   * - sets
     - ``kit`` (paths, supply, temperature, thresholds, units, header attributes, ``ramp`` driver waveform, delay and constraint slews)
   * - fails
     - ``PDK_ROOT`` unset, an unknown kit, a missing corner Liberty

define_cell
-----------

Reads one subcircuit and keeps its ports, supply pins, signal pins and devices. The direction of a signal pin comes from the devices. A pin that only reaches gates is an input, and one that only drives a channel is an output.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - Value
   * - ``cell``
     - subcircuit name (``sky130_fd_sc_hd__dfrtp_1``)
   * - ``-netlist``
     - SPICE file to read, the kit netlist by default
   * - sets
     - ``cells(CELL)``, with ``extracted`` empty

extract_cell
------------

Extracts the cell's layout with Magic and writes a flat, capacitance-only subcircuit with the kit's port order. The kit's ``.mag`` file is copied into a work folder and Magic is run there in batch mode. Only the layout copy, Magic's ``.ext`` file and netlist, and its log are replaced in that folder.

.. code-block:: sh

   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc extract/extract.tcl

The output is the same on every run. Magic lists coupling capacitors in a different order each time, so the capacitors are written with their two nodes sorted, sorted as a list and renumbered. The first line of the netlist is a comment naming the command that made it.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - Value
   * - ``cell``
     - a cell defined by ``define_cell``
   * - ``-out``
     - netlist to write, ``build/extracted/CELL.spice`` by default
   * - ``-work``
     - folder for the layout copy and Magic's files, ``build/extract/CELL/`` by default
   * - reads
     - the kit's ``CELL.mag``, the ``.subckt`` line of the kit netlist, the Magic startup file
   * - writes
     - the netlist, and Magic's files and log in the work folder
   * - sets
     - ``extracted`` of ``cells(CELL)``, to ``netlists/CELL.spice`` where that file is committed, else to the netlist written
   * - returns
     - ``cell built extracted ports devices capacitors capacitance seconds`` (capacitance in pF)
   * - fails
     - no kit read, cell not defined, no layout, Magic missing or failing, a port set that differs from the kit's, a line of Magic's netlist that is not a device, a capacitor or the subcircuit's bounds

The committed netlists are made with ``make netlists`` and are the ones that both the characterisation decks and ``signoff`` simulate.

discover_arcs
-------------

Splits the cell into stages, finds the storage loops, clocks and asynchronous pins in the switch-level model, and derives the state group, pin functions and arcs. Each arc carries the stimuli that set up its side state and the events that make the output switch, and a second stimulus for confirmation in which the output holds (or moves, where the case holds it). The second stimulus moves one side pin where one blocks the arc. A latch or clock-gate setup has no such pin, so its events are played in the other order, the data changing after the enable closes.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - Value
   * - ``cell``
     - a defined cell
   * - sets
     - ``discovery(CELL)``
   * - writes
     - ``build/discovery/CELL.json``
   * - fails
     - a loop that no pin clocks, a ring with no stable state. A sequential cell with no delay arc to an output, or a combinational cell with no arc, is refused with ``EPOCHARC REFUSE``

confirm_arcs
------------

Writes one ngspice batch deck for each arc and runs it. The arc is confirmed when its enabling side state makes the output switch and the opposite state does not, or, for an arc whose case holds the output (removal, and a hold onto the stored value), when the case holds it and the same events in the other order move it (see the method). An arc for which no deck can be written, or whose deck fails to simulate, fails its confirmation and is named in the report with the reason. The command stops when the cell has no discovery or no arcs, and it refuses the cell with ``EPOCHARC REFUSE`` when no arc is confirmed, after the report is written.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - Value
   * - ``cell``
     - a cell with a discovery
   * - ``-jobs``
     - number of decks run at once, the core count by default
   * - writes
     - ``build/confirm/CELL/ARC.sp`` and the report ``build/reports/confirm/CELL.txt``
   * - sets
     - ``confirmations(CELL)``

compare_reference
-----------------

Compares the discovery with the kit's shipped Liberty cell, read as a reference only. Groups, group attributes and functions are compared by truth table, and arcs by pin, related pin, timing type and sense. The report lists the arcs found in both, those found only by discovery and those only in the kit. The internal node of a statetable has no name in the netlist (discovery calls it ``IQ``, the kit's dlclkp_4 ``M0``), so the kit's name is replaced by the discovered one before the group, the statetable, the state functions and the internal pin are compared, and the report lists the renaming among the matches.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - Value
   * - ``cell``
     - a cell with a discovery
   * - ``-report``
     - report file, ``reports/discovery/CELL.txt`` by default
   * - sets
     - ``references(CELL)``, with the lists and a count of misses

char_arcs
---------

Characterises every confirmed arc of the named cells, or of every cell with a discovery, at one corner. An arc whose confirmation failed is neither characterised nor written. It is kept in ``omitted`` of the tables with the failing transient's reason, and ``write_liberty`` names it in the header comment. A cell that has not been through ``confirm_arcs`` stops the command. Work is split into jobs that each run one ngspice session over many transients, and ``-jobs`` sets the number of workers.

A table whose run ends with an ngspice error, a missing measurement or a value outside the bracket is stopped. Its arc is left out, the other tables are kept, and the command then fails, so that no library is written from a broken run.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - Value
   * - ``-corner``
     - corner name
   * - ``-jobs``
     - number of workers, the core count by default
   * - ``-preamble``
     - ``short`` (default) plays the stimulus steps 0.2 ns apart with 0.5 ns to settle, sets the stored state by ``.ic`` on the storage-loop nodes for a delay row whose steps move the output, and starts a constraint search from every node's voltage after the steps played 1 ns apart, ``long`` plays every stimulus's steps 1 ns apart and settles 4 ns
   * - ``-stop``
     - ``follow`` (default) stops each row after the settling of the row before and places constraint edges from the start of the deck, ``fixed`` stops 5 ns after the last edge and places every constraint edge 2 ns after the start
   * - ``-search``
     - ``illinois`` (default) halves the first entry of each table from the full bracket and seeds the others from it and from their row and column, ``halving`` takes 12 halvings of the full bracket for every entry of the kit's grid. Either way a constraint or pulse-width grid is then refined, and its added entries are searched from predicted values
   * - ``-loads``
     - ``row`` (default) runs the loads of a table row as instances of one transient, ``point`` runs every load in a deck and session of its own, one transient a point, for the benchmark ``make bench-rows``
   * - ``-arcs``
     - arc identifiers to characterise, each as ``ID`` or ``ID:rise`` or ``ID:fall`` for one edge's tables; every confirmed arc by default
   * - ``-kinds``
     - the kinds of table to characterise, ``pincap``, ``delay`` and ``constraint`` by default
   * - ``-grids``
     - takes the delay grids of another corner's tables as they stand, runs their grid points only and refines nothing (the calibration tables of a scaled corner)
   * - ``-seeds``
     - takes every constraint and pulse-width grid of another corner's tables, searches its entries from that corner's values shifted as a few of them moved, and refines the grid at this corner (the constraints of a scaled corner)
   * - reads
     - the discovery, ``confirmations(CELL)``, the cell's ``extracted`` netlist, the kit's combined models through the model wrapper
   * - writes
     - ``build/char/CORNER/CELL.json``, worker folders under ``build/work/CORNER/CELL/``, cached runs in ``build/cache/``, the model wrapper in ``build/models/``
   * - sets
     - ``tables(CORNER,CELL)``, with ``omitted`` holding each arc left out and its reason, and ``constraint_grid`` the rounds and remaining misses of each constraint and pulse-width grid
   * - prints
     - transients, ngspice sessions, core-seconds, grid centres over the midpoint limit and arcs left out for each cell

The corner's temperature is stated in each deck, and every transient's analysis temperature is read back from ngspice's output, so a deck that runs at another temperature stops its table. A corner away from the kit's own, such as ``tt_n40C_1v80``, runs at its temperature with the thresholds of the kit corner read.

write_liberty
-------------

Writes one library for one corner from the discovery and the tables. The header attributes come from the kit's header of that corner. A cell whose tables are missing stops the command, and nothing is written for it.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - Value
   * - ``path``
     - Liberty file to write
   * - ``-corner``
     - corner name, required
   * - ``-cells``
     - cells to write, every cell with tables at the corner by default
   * - ``-library``
     - library name, the file name without its extension by default
   * - ``-comment``
     - text added to the header comment, such as the flow that wrote the file

report_left_out
---------------

Writes the cells and arcs left out of the libraries, one line for each, as the key that ``signoff/pending`` must hold and its reason. Cells come first, as ``epocharc:left_out:CORNER/CELL  at CORNER, REASON``, then arcs, as ``epocharc:left_out:CORNER/CELL/ARC  at CORNER, REASON``. With ``-corner`` only the lines of the corners it lists are written. The file is written, with its header line only, when nothing is left out.

leave_out
---------

Leaves a cell out of every library written after it and drops its discovery, so that ``char_arcs`` passes it over. The cell is listed at the corner of the kit read, or at the corner given with ``-corner``, and the reason is kept on one line. A corner name that does not parse, or no kit read and no ``-corner``, stops the command.

The flows call it only on a design refusal, which is an error with the code ``EPOCHARC REFUSE``. ``discover_arcs`` raises it on a cell in which it finds no delay arc to an output, and ``confirm_arcs`` on a cell none of whose arcs is confirmed. A cell with some arcs confirmed is kept, and its failed arcs are listed by ``report_left_out``. Any other error, such as a worker that dies (``EPOCHARC POOL``), an ngspice error or a missing measurement, stops the flow with a non-zero exit and no library, because a crash must never count as a caught fault.

report_grid
-----------

Writes the delay grids that still have centres above the midpoint limit after the last refinement round, one line for each arc and edge, as the key ``epocharc:grid:CORNER/CELL/ARC/EDGE`` and a reason that gives the corner, the number of centres and rounds and each centre's slew, load and error. A constraint or pulse-width grid with points still missing their share of the bound gets a line keyed ``epocharc:grid:CORNER/CELL/ARC/TABLE``, with each point's slews and its error or the side it left.

check_paths
-----------

Times a register-to-register design with OpenSTA on one library and simulates each reported path in ngspice on the extracted netlists. The design is the path design ``tests/cases/designs/path_sample.v`` unless ``-design`` names another. Yosys maps the path design with ``synth/path_sample.tcl``, which places its delay buffer, and any other design with ``synth/paths.tcl``. OpenSTA reads the library, the mapped netlist and the constraints in ``sta/paths.tcl``, which writes the worst register-to-register paths to each edge at a capture D (``report_checks -format full``) and every net with its pins and port loads (``report_net``). Each path becomes one deck from ``decks/path.sp``. The method is given in the timed-path section of the method chapter.

The report must hold exactly as many paths to a rising capture D, and to a falling one, as ``-paths`` asks for. Each path missing from an edge is a miss, and a report with more paths than asked for stops the command. A design with fewer register-to-register paths than asked for therefore fails, and is checked with ``-paths`` set to the number it holds. A path more than 10% from ngspice, or one that cannot be simulated or measured, is a miss as well, and the corner passes only when every path asked for is reported and within the bound. A design that cannot be mapped or timed stops the command.

A net that Yosys writes with an ``assign`` (a kept wire on an output port, or an output port fed straight from another port or net) has several names. OpenSTA reports it once for each name, always under the one name it keeps. The net is read once, every pin stands on that net alone, and each of its loads is placed in the deck once. A net that is reported again with other pins, or that shares a pin with another net, stops the command.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - Value
   * - ``-corner``
     - corner name, which must be the corner that ``read_kit`` read
   * - ``-library``
     - Liberty file to time with
   * - ``-netlists``
     - folder of extracted netlists, ``netlists/`` by default
   * - ``-paths``
     - paths asked for to each capture edge, 4 by default
   * - ``-jobs``
     - number of ngspice workers, the core count by default
   * - ``-design``
     - Verilog file of the design, ``tests/cases/designs/path_sample.v`` by default
   * - ``-top``
     - top module, the design file's name without its extension by default
   * - ``-constraints``
     - SDC file with an ideal clock, ``sta/path_sample.sdc`` by default
   * - writes
     - ``build/paths/CORNER/`` (mapped netlist, OpenSTA and Yosys logs, decks and ngspice logs)
   * - returns
     - each path's OpenSTA and ngspice arrival, its error and its stages, the paths found to each edge, the paths asked for and passed, and the lines of the report
   * - fails
     - a missing tool, library, design, constraint file or netlist, a Yosys or OpenSTA stop, a report section that is missing or cannot be read, more paths to an edge than asked for, a net reported twice with other pins

``flows/paths.tcl`` (``make paths``) runs the command at every corner of ``build/lib/hd_sample__*.lib``, writes ``build/reports/paths.txt`` and exits with 1 on any miss.

``tests/cases/designs/path_alias.v`` is a design of the second kind. Its inverter output is kept and drives two output ports, one through the other, and an input port feeds an output port straight. It holds two paths to each capture edge, of which the one from ``launch_reg`` to a falling ``y_reg`` D runs through the register, inv_1 and nand2_1. ``test_path_alias.py`` times it with ``-paths 2`` on the committed sample library and compares that path's ngspice arrival and its inv_1 stage with a second deck written in the test.

check_libraries
---------------

Maps ``tests/cases/designs/seq_mix.v`` with Yosys onto each named library and reads each library with OpenSTA. The design holds one module for each register kind that the six sequential cells provide, and the check maps onto a library every kind whose cell it holds.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Kind
     - Cell
     - Yosys pass
   * - reset
     - dfrtp_1
     - ``dfflibmap``
   * - set and reset
     - dfbbp_1
     - ``dfflibmap``, from Yosys's own ``$_DFFSR_PNN_`` cell, because the Verilog reader adds a gate to a behavioural set-and-reset register and the library holds no gate
   * - scan
     - sdfxtp_1
     - ``extract`` against the cell as ``read_liberty`` builds it, because ``dfflibmap`` takes no ``next_state`` of that form
   * - enable
     - edfxtp_1
     - ``dfflibmap``
   * - latch
     - dlxtn_1
     - ``dfflibmap``
   * - clock gate
     - dlclkp_4, clocking two dfrtp_1
     - ``clockgate -liberty`` and ``dfflibmap``

Each module must map onto exactly its cells with every pin on the expected net, and no Yosys cell may be left. A library with no kind, a cell with a register group that the table does not name, a Yosys warning other than the design's own latch warning, or any OpenSTA output besides the script's summary line is a miss. ``abc`` is not run, because no module has logic outside its registers.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - Value
   * - ``library``
     - Liberty files to check
   * - ``-design``
     - Verilog design, ``tests/cases/designs/seq_mix.v`` by default
   * - writes
     - ``build/mapping/LIBRARY/`` (Yosys logs and netlists, OpenSTA log)
   * - returns
     - for each library the kinds checked and not held, each kind's cells and pins, the read result, and the lines of the report
   * - fails
     - a missing tool or design, a Yosys netlist that cannot be read

``flows/libraries.tcl`` (``make libraries``) runs the command on every ``build/lib/*.lib``, writes ``build/reports/libraries.txt`` and exits with 1 on any miss or when there is no library.

check_constraints
-----------------

Decides every grid entry of every setup, hold, recovery, removal and minimum pulse width table of one written library, and the centre of every cell between them, against ngspice within the bound about the table value, in a deck of its own for each side state. One entry of each table and the listed cases are decided again with the steps played and a 1 ps step. A point outside its band is searched, and the slowest side state is compared with the table. The cells are defined from the committed netlists and discovered again for their stimuli. The method and its bound are given in the constraint gate section of the method chapter.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - Value
   * - ``-corner``
     - the corner of the library, the kit's corner or one scaled from it
   * - ``-library``
     - the Liberty file to check
   * - ``-netlists``
     - the folder of extracted netlists, ``netlists/`` by default
   * - ``-cases``
     - points to decide besides the grid, each ``{corner cell pin related_pin timing_type table related_slew constrained_slew}``, the last empty for a pulse width; a case at another corner is skipped
   * - ``-jobs``
     - the number of ngspice workers, the core count by default
   * - writes
     - ``build/work/constraints/CORNER/`` (one folder for each table and deck, with its decks and decision log)
   * - returns
     - each table's and deck's points, the points within their band, ngspice's value at each point outside, the number passed and the lines of the report
   * - fails
     - a missing library, tool or netlist, a library without constraint tables, a table that discovery gives no arc for, a garbled table, or a case that is garbled, names no table of the library or gives the wrong slews

A point that cannot be decided, or whose runs stop on an ngspice error or a missing measurement, is a miss in the result and never a pass. ``flows/constraints.tcl`` (``make constraints``) runs the command with its cases on every ``build/lib/hd_sample__*.lib``, writes ``reports/constraints/hd_sample.txt`` and exits with 1 on any miss, on a corner that could not be checked or when there is no library.

fit_devices
-----------

Sweeps every device flavour that the named cells use, and ``pfet_01v8`` beside them, in one ngspice session for each flavour, and fits the paper's mobility, threshold and alpha-power laws jointly for each width. The flavours and widths are read from the committed netlists of the cells, at L = 0.15 um. A flavour that the specification names and no cell uses is swept at every width that the cells give devices of its type. The sweep, the fit and the judging are described in the device fit section of the method chapter.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - Value
   * - ``-cells``
     - the cells whose devices are fitted
   * - ``-fit``
     - the fit temperatures in C, -40, 25 and 85 by default
   * - ``-judge``
     - the judged temperatures, 0, 50 and 125 by default, each bounded at 5%
   * - ``-extrapolate``
     - temperatures judged and reported as extrapolation, 150 by default, never bounded
   * - ``-netlists``
     - the folder of extracted netlists, ``netlists/`` by default
   * - ``-jobs``
     - the number of ngspice workers, the core count by default
   * - ``-json``
     - the full results, ``build/devices/fits.json`` by default
   * - ``-report``
     - the short text report
   * - ``-misses``
     - the flavours and widths whose law misses the sweep by more than 5% at a judged temperature, as ``epocharc:fits:FLAVOUR/WIDTH`` rows for ``signoff/pending``
   * - writes
     - ``build/work/devices/MODEL/`` (the deck, its data and its log)
   * - returns
     - for each flavour and width the fitted parameters, their standard errors and covariance, the fitted ranges, the worst prediction error at each judged temperature and the current sensitivity, with the report lines and the misses
   * - fails
     - a temperature off the sweep grid, a missing netlist or tool, a sweep at another temperature than asked, a garbled or truncated sweep, a width without current, and a fit that misses one of its limits

Every temperature must lie on the sweep grid of -40 to 150 C in 5 C steps. The fitted laws of the last run are kept in ``::epocharc::devices::fits`` by model and width. ``flows/devices.tcl`` (``make devices``) fits every width of the sample and full cells and writes ``reports/devices/fits.txt``, and the sample and full flows fit the widths of their own cells.

scale_corner
------------

Writes the tables of a scaled corner (``tt_125C_1v80_scaled``) from the tables of the source corner, the device fits and the tables of two calibration corners on the same grids. Every delay and slew entry is predicted in both forms described in the temperature scaling section of the method chapter, and an entry whose source delay is below 15% of the input ramp is run at the corner instead. Constraint, pulse-width and pin capacitance tables are characterised at the corner by ``char_arcs`` with ``-seeds``. The corner's tables take the calibrated form until ``judge_corner`` chooses.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - Value
   * - ``-from``
     - the source corner, whose delay tables must carry the node crossings that ``char_arcs`` records
   * - ``-to``
     - the scaled corner, a corner name with a suffix
   * - ``-calibration``
     - two corners characterised with ``char_arcs -kinds delay -grids`` on the source grids
   * - reads
     - ``tables`` of the source and calibration corners, ``::epocharc::devices::fits``, the discovery and the switch-level model of each cell
   * - sets
     - ``tables(CORNER,CELL)`` and ``::epocharc::corner::scaled``
   * - fails
     - missing fits or tables, an entry whose stage chain cannot be traced or whose calibration is singular, and any stopped run at the corner

judge_corner
------------

Runs ngspice at the scaled corner's temperature over the judging list of every delay and slew table (each grid point of the first and last rows and columns and the centre of every interval along them), compares both forms with the runs, and writes each arc in the form that passes, calibrated first. An arc that passes in neither is left out and kept in ``omitted`` with its worst error in each form, so that ``report_left_out`` lists it. The report gives the worst error of each arc in each form and a histogram of the errors of each arc class and form, with the direct entries counted apart.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - Value
   * - ``corner``
     - a corner written by ``scale_corner``
   * - ``-report``
     - the text report
   * - returns
     - for each cell and arc the chosen form and the errors of both forms, and the report lines

kit_trial
---------

Tries both temperature forms on the kit's own tables, as a comparison that bounds nothing. The form from the fits alone predicts the kit's entry at the reference corner (``tt_100C_1v80``) from its 25 C entry with the project's stage shares, and the calibrated form's predicted ratio to 25 C from the project's tables is compared with the kit's ratio, entry by entry at the project's grid points. The report holds a histogram of each arc class and form.

report_picks
------------

Writes the temperature of the slowest delay of every entry of a scaled corner's delay tables, among the first calibration corner, the source corner, the second calibration corner and the scaled corner itself, in that order, and lists the tables whose pick changes across the table. Of equal delays the first in that order is named. Each table is printed as a matrix with a row for each input slew.

check_fits_only
---------------

Holds the form from the fits alone of a scaled corner to ngspice on a fixed list of entries, whichever form the library writes. An entry is a cell, an arc, a delay table (``cell_rise`` or ``cell_fall``) and an input slew in ns, and stands for every load of that slew on the table's judging list. The values are read from the judge's results (``build/corners/CORNER.judge.json`` unless ``-results`` names another file), and each error is worked out again from the predicted and ngspice values. The bound is that of ``judge_corner``, 5% or 2 ps. An entry fails on a miss at any load, and the command fails on an empty or doubled list, an entry that the judge did not run, a point without its ngspice value, an entry that was run directly at the corner, or results that cannot be read. The report gives each entry's worst error and then every load.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - Value
   * - ``-corner``
     - a corner judged by ``judge_corner``
   * - ``-entries``
     - a list of ``{cell arc table slew}``
   * - ``-results``
     - the judge's results, by default those of the corner in the build folder
   * - ``-report``
     - the text report
   * - returns
     - for each entry its errors at every load, its worst and whether it passes, and the counts and report lines

Error codes
-----------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Code
     - Cause
   * - ``EPOCHARC USAGE``
     - wrong arguments
   * - ``EPOCHARC NOKIT``
     - no kit read
   * - ``EPOCHARC NOCELL``
     - the cell is not defined
   * - ``EPOCHARC EXTRACT``
     - a missing layout or netlist, or a Magic run or output that could not be used
   * - ``EPOCHARC TOOL``
     - a program is not on ``PATH``
   * - ``EPOCHARC LIBERTY``
     - a library that cannot be written as asked
   * - ``EPOCHARC CONFIRM``
     - a cell without a discovery or without arcs
   * - ``EPOCHARC CHAR``
     - a corner that ngspice cannot run, a cell not confirmed, an arc named in ``-arcs`` that is not confirmed, or stopped tables
   * - ``EPOCHARC MAPPING``
     - a missing design, or a Yosys netlist that cannot be read
   * - ``EPOCHARC PATHS``
     - a path that cannot be mapped, timed, simulated or measured, a log at another temperature than the corner's
   * - ``EPOCHARC CONSTRAINTS``
     - a library that cannot be checked, a table that no discovered arc matches, or a value that is not a number
   * - ``EPOCHARC DEVICES``
     - a device sweep that did not run, ran at another temperature than asked, or is garbled, truncated or without current
   * - ``EPOCHARC FIT``
     - a fit that misses one of its limits, or normal equations that cannot be solved
   * - ``EPOCHARC SCALE``
     - a scaled corner that cannot be predicted: missing fits or tables, a stage chain that cannot be traced, or a singular calibration
   * - ``EPOCHARC JUDGE``
     - a judging list or error that cannot be formed, or a value that is not a number
   * - ``EPOCHARC PICK``
     - a side state or temperature pick with nothing to pick from, a garbled value, or tables of another grid
   * - ``EPOCHARC GATE``
     - a gate list, judge result or value that cannot be read, or an entry that the judge did not run
   * - ``EPOCHARC TRIAL``
     - a kit Liberty missing for the trial's reference corner
   * - ``EPOCHARC MODELS``
     - a model section, include or device that cannot be read, or a model wrapper whose currents differ from the kit's section
