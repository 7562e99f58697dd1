epoch-arc reference manual
==========================

epoch-arc characterises sequential standard cells of sky130_fd_sc_hd from their transistor netlists. A cell's netlist is split into channel-connected stages, the storage loops and the clocks that open them are found in a switch-level model, and every timing arc is written in Liberty terms. Each arc is confirmed in ngspice before it is characterised. Tables are measured at 25 C on the cell's Magic extraction and written to a Liberty library whose header attributes come from the kit's shipped Liberty of the same corner. The kit's timing tables are read only as a reference, never copied.

The tool is the Tcl package ``epocharc``, loaded into plain ``tclsh``. Every command stores its result in the package state and returns it as a dict, and the results that tests and reports read are written as JSON under ``build/``.

.. toctree::
   :maxdepth: 2

   commands
   method
   design_review

Flow
----

A flow is a Tcl script that a library engineer can read from top to bottom. The sample flow, which CI builds on every landing, characterises dfrtp_1, dlxtn_1 and the four gates that the timed paths run through (inv_1, buf_1, nand2_1 and mux2_1) at ``tt_025C_1v80``, fits the devices of those cells, and scales the tables to ``tt_125C_1v80_scaled``. The cell list is kept in ``flows/hd_sample_cells.tcl``, which ``flows/netlists.tcl`` reads too.

.. code-block:: tcl

   read_kit sky130_fd_sc_hd -corner tt_025C_1v80
   source flows/hd_sample_cells.tcl
   foreach cell $cells {
       define_cell $cell
       extract_cell $cell
       discover_arcs $cell
       confirm_arcs $cell
       compare_reference $cell
   }
   char_arcs -corner tt_025C_1v80 -jobs $jobs
   write_liberty -corner tt_025C_1v80 build/lib/hd_sample__tt_025C_1v80.lib
   fit_devices -cells $cells -jobs $jobs
   char_arcs -corner tt_n40C_1v80 -kinds delay -grids tt_025C_1v80 -jobs $jobs
   char_arcs -corner tt_085C_1v80 -kinds delay -grids tt_025C_1v80 -jobs $jobs
   kit_trial -from tt_025C_1v80 -calibration {tt_n40C_1v80 tt_085C_1v80} -reference tt_100C_1v80
   scale_corner -from tt_025C_1v80 -to tt_125C_1v80_scaled -calibration {tt_n40C_1v80 tt_085C_1v80} -jobs $jobs
   judge_corner tt_125C_1v80_scaled -jobs $jobs -report reports/corners/tt_125C_1v80_scaled.txt
   report_picks -corner tt_125C_1v80_scaled -from tt_025C_1v80 -calibration {tt_n40C_1v80 tt_085C_1v80} reports/corners/picks.txt
   write_liberty -corner tt_125C_1v80_scaled build/lib/hd_sample__tt_125C_1v80_scaled.lib
   report_left_out -corner {tt_025C_1v80 tt_125C_1v80_scaled} build/reports/left_out.txt
   report_grid -corner tt_025C_1v80 build/reports/grid.txt

A cell without a storage loop is combinational. Its output function comes from the switch-level model by truth table, and each input that the function depends on gets one ``combinational`` arc with its ``timing_sense``. An input that moves the output both ways (the select of mux2_1) is ``non_unate``, and its tables hold the slowest side state at each entry. The kit writes such a pin as a ``positive_unate`` and a ``negative_unate`` group, which ``compare_reference`` reads as one ``non_unate`` arc and names in its report.

The flow deletes the library and both reports before it starts, so a build that stops leaves nothing for ``signoff`` to judge. The number of ngspice workers is taken from ``EPOCHARC_JOBS`` and defaults to the core count.

Files
-----

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Path
     - Contents
   * - ``tcl/epocharc/``
     - the package, one file for each concern
   * - ``decks/``
     - ngspice deck templates, each with a title line
   * - ``extract/extract.tcl``
     - the Magic batch script used by ``extract_cell``
   * - ``flows/``
     - ``hd_sample.tcl`` (the CI sample) and ``hd_full.tcl`` (the six sequential cells), each with its cell list, both running ``library.tcl``, ``netlists.tcl`` (the committed extractions), ``paths.tcl`` (the timed paths), ``libraries.tcl`` (mapping and reads), ``constraints.tcl`` (the constraint gate), ``devices.tcl`` (the device fits), ``bench.tcl`` and ``bench_rows.tcl`` (the cost benchmarks) and ``check_pending.tcl``
   * - ``synth/``, ``sta/``
     - the Yosys scripts that map the path design and the register design, the OpenSTA scripts and constraints that time the paths and read each library
   * - ``netlists/``
     - committed Magic extractions, one flat subcircuit for each cell
   * - ``liberty/``
     - committed sample libraries, each naming in its header comment the flow that wrote it
   * - ``signoff/``
     - the sign-off configuration, the locked limits files and the pending list
   * - ``tests/``
     - tcltest suites (``tests/all.tcl``), pytest files, the project's own inputs in ``cases/`` and files from elsewhere in ``fixtures/``
   * - ``build/``
     - all generated output, never committed

Nothing is written under ``$PDK_ROOT``.

Sign-off
--------

Libraries are judged by the ``signoff`` command. Each configuration includes its locked limits file, which holds the kit, the corner conditions and the bounds of the specification, and adds the cells, the netlist that is simulated, the library of each corner built and ``[[rebuilt]]`` entries that hold the committed netlists (and the committed sample library) equal to the ones just built. A corner not built yet is listed without a library and stands on ``signoff/pending`` under its ``present`` row.

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - Configuration
     - Cells
     - Run by
   * - ``signoff/hd_sample.toml``
     - dfrtp_1, dlxtn_1, inv_1, buf_1, nand2_1, mux2_1, at ``tt_025C_1v80`` and ``tt_125C_1v80_scaled``
     - CI on every landing
   * - ``signoff/hd_full.toml``
     - dfrtp_1, dfbbp_1, sdfxtp_1, edfxtp_1, dlxtn_1, dlclkp_4
     - ``make signoff``, before a release, with its short report in ``reports/signoff/hd_full.txt``

Each fault that the specification names is a ``[[fault]]`` of ``signoff/hd_sample.toml``, built with the part it tests. ``signoff`` applies the patch in ``tests/faults/`` to a copy of the tree and its build, runs the build and expects the named item to go from pass to fail, or, for a fault with a ``command``, that command to pass on the clean copy and fail on the patched one with the line it names. The runs cached in the copied build are found again, because the cache key leaves out the folder of the model wrapper, so a fault build runs only the decks that its patch changes and the confirmation decks.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Fault
     - Patch
     - Caught by
   * - the active-low enable of dlxtn_1 read as active-high
     - ``tests/faults/dlxtn_enable_polarity.patch``: the clock tracer counts an ``_N`` pin name as one more inversion
     - discovery finds no delay arc in dlxtn_1, the flow leaves it out, and ``liberty`` items ``sky130_fd_sc_hd__dlxtn_1/tt_025C_1v80/present`` and ``sky130_fd_sc_hd__dlxtn_1/tt_125C_1v80_scaled/present`` fail, one ``[[fault]]`` each
   * - alpha_T returned with its sign flipped
     - ``tests/faults/alpha_t_sign.patch``: the joint fit negates alpha_T after the least squares, with V_T0 kept (design review R22)
     - its ``command`` is the fits-only gate (``make gate``), which fails 11 of its 13 entries and prints inv_1's fall at 0.01 ns at +8.13% at worst

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Last line
     - Meaning
   * - ``SIGNOFF PASS``
     - Every check passed. This is the only signed-off result.
   * - ``SIGNOFF OPEN``
     - Every failing item stands on ``signoff/pending``.
   * - ``SIGNOFF FAIL``, ``SIGNOFF ERROR``
     - A check failed, or the configuration could not be read.

``signoff/pending`` holds one row for each item not met, as a key and a reason. Keys of the form ``hd_sample:CHECK:ITEM`` belong to ``signoff``, and keys of the form ``epocharc:AREA:ITEM`` are the project's own list of parts not built yet, cells and arcs left out (``left_out``), grids over the midpoint limit (``grid``) and device fits over their bound (``fits``). The item of a ``left_out`` or ``grid`` key begins with its corner (``epocharc:grid:tt_025C_1v80/CELL/ARC/EDGE``). An accuracy gate never stands on the list. The gates are the kit median (``reference``) and the delay and slew arcs (``arcs``) of any configuration, the unseen-point judge (``epocharc:judge``), the fits-only gate (``epocharc:fits_only``), the timed paths (``epocharc:paths``) and the constraints against a second bisection (``epocharc:constraints``). ``judge_corner`` judges the unseen points of a scaled corner whenever the flow builds it, and writes only arcs that pass, so an arc that misses stands under its ``left_out`` key with its error.

``flows/check_pending.tcl`` holds the list to three reports, ``build/reports/left_out.txt`` and ``build/reports/grid.txt`` of the sample flow and ``build/reports/devices_misses.txt`` of ``flows/devices.tcl``. It fails on any of the following:

* a gate row, whatever its reason
* a report line missing from the list
* a ``left_out``, ``grid`` or ``fits`` row that no report gives
* a ``left_out``, ``grid`` or ``fits`` row whose text after the key differs from its report line in any character, a figure, a word or a space
* a ``left_out`` or ``grid`` key that does not begin with a corner, a key that stands twice, and a line that is not a key and a reason
* a missing report, a report without the header line of ``report_left_out``, ``report_grid`` or ``fit_devices``, and a key that stands in two reports

Continuous integration
----------------------

``.ci/run`` installs Tcl and tcllib where they are absent and the Python test packages, and stops with a message if ``ngspice``, ``magic``, ``sta``, ``yosys`` or ``signoff`` is missing. It then runs ``make test``, which runs the Tcl test files on both cores beside the pytest files, builds the sample afresh in an empty ``build/`` (failing when the build changes a committed discovery report), runs the fits-only gate (``make gate``, failing on a miss or when its report differs from the committed one), runs ``signoff run signoff/hd_sample.toml`` whole, fits the devices of the sample and full cells (``make devices``, failing when the fit report differs from the committed one), runs the timed-path check (``make paths``) on the library just built and prints its paths, runs the constraint gate at both corners (``make constraints``, failing when its report differs from the committed one), maps the register design with Yosys onto every library built and reads each with OpenSTA (``make libraries``), prints the judge's error histograms of the 125 C corner for each arc class and form, prints ``signoff/pending`` and the reports it is held to, and holds the list to them with ``flows/check_pending.tcl``. It fails on a verdict of ``SIGNOFF FAIL`` or ``SIGNOFF ERROR``, on a missed or unchecked path and on a library that does not map or read cleanly. It prints the seconds spent on set-up, tests, the sample (with its parts at 25 C, the fits, the calibration tables, the 125 C corner and the judge), the fits-only gate, sign-off, the device fits, the timed paths, the constraint gate, the library checks and in total, and must end within 60 minutes on 2 cores. The sample flow rewrites the committed reports of ``reports/corners/``, and CI fails when they change.
