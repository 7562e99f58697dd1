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

A flow is a Tcl script that a library engineer can read from top to bottom. The sample flow, which CI builds on every landing, characterises dfrtp_1 at ``tt_025C_1v80``.

.. code-block:: tcl

   read_kit sky130_fd_sc_hd -corner tt_025C_1v80
   define_cell sky130_fd_sc_hd__dfrtp_1
   extract_cell sky130_fd_sc_hd__dfrtp_1
   discover_arcs sky130_fd_sc_hd__dfrtp_1
   confirm_arcs sky130_fd_sc_hd__dfrtp_1
   compare_reference sky130_fd_sc_hd__dfrtp_1
   char_arcs -corner tt_025C_1v80 -jobs $jobs
   write_liberty -corner tt_025C_1v80 build/lib/hd_sample__tt_025C_1v80.lib
   report_left_out build/reports/left_out.txt
   report_grid build/reports/grid.txt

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
     - ``hd_sample.tcl`` (the CI sample), ``netlists.tcl`` (the committed extractions) and ``check_pending.tcl``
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

Libraries are judged by the ``signoff`` command with the configuration ``signoff/hd_sample.toml``. It includes the locked limits file ``signoff/hd_sample.limits.toml``, which holds the kit, the corner conditions and the bounds of the specification, and it adds the cells, the netlist that is simulated, the library of each corner built and two ``[[rebuilt]]`` entries. These hold the committed netlists and the committed sample library equal to the ones just built.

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

``signoff/pending`` holds one row for each item not met, as a key and a reason. Keys of the form ``hd_sample:CHECK:ITEM`` belong to ``signoff``, and keys of the form ``epocharc:AREA:ITEM`` are the project's own list of parts not built yet, arcs left out (``left_out``) and grids over the midpoint limit (``grid``). An accuracy gate never stands on the list. The gates are the kit median (``reference``) and the delay and slew arcs (``arcs``) of any configuration, the unseen-point judge (``epocharc:judge``) and the timed paths (``epocharc:paths``). The one exception is the row ``epocharc:paths:timed`` while its reason starts with ``not built yet``, because the path check does not exist yet. The unseen points of a scaled corner are judged when the corner is built, so they stand under the corner's ``present`` row. ``flows/check_pending.tcl`` fails on any other gate row, on a line of ``build/reports/left_out.txt`` or ``build/reports/grid.txt`` missing from the list, and on a ``left_out`` or ``grid`` row that neither report gives.

Continuous integration
----------------------

``.ci/run`` installs Tcl and tcllib where they are absent and the Python test packages, and stops with a message if ``ngspice``, ``magic``, ``sta``, ``yosys`` or ``signoff`` is missing. It then runs ``make test``, which runs the Tcl test files on both cores beside the pytest files, builds the sample afresh in an empty ``build/`` (failing when the build changes a committed discovery report), runs ``signoff run signoff/hd_sample.toml`` whole, prints ``signoff/pending`` and the two reports of the flow, and holds the list to them with ``flows/check_pending.tcl``. It fails on a verdict of ``SIGNOFF FAIL`` or ``SIGNOFF ERROR``. It prints the seconds spent on set-up, tests, the sample, sign-off and in total, and must end within 60 minutes on 2 cores. The budget for the sample as it stands is 15 minutes, with 200 s of tests.
