# epoch-arc

epoch-arc characterises the sequential cells of the sky130_fd_sc_hd library (flip-flops, latches and clock gates), and the gates that timed paths run through, from their transistor netlists. It splits each cell into channel-connected stages, finds the storage loops and the clocks that open them, and writes every timing arc in Liberty terms. Each arc is confirmed in ngspice, characterised into NLDM tables on the cell's Magic extraction, and written to a Liberty library whose header is taken from the kit's shipped Liberty of the same corner. The kit's own tables are read only as a reference.

The tool is a Tcl package run from `tclsh`. A flow is a list of commands in the style of production characterisers.

```tcl
lappend auto_path tcl
package require epocharc
read_kit sky130_fd_sc_hd -corner tt_025C_1v80
define_cell sky130_fd_sc_hd__dfrtp_1
extract_cell sky130_fd_sc_hd__dfrtp_1
discover_arcs sky130_fd_sc_hd__dfrtp_1
confirm_arcs sky130_fd_sc_hd__dfrtp_1
compare_reference sky130_fd_sc_hd__dfrtp_1
char_arcs -corner tt_025C_1v80 -jobs 8
write_liberty -corner tt_025C_1v80 build/lib/hd_sample__tt_025C_1v80.lib
report_left_out build/reports/left_out.txt
```

## Set-up and use

On a fresh machine, these two commands do all the set-up that is needed. The first builds the full library of the six sequential cells at 25 C, which takes several times as long as the sample, and the second runs the tests.

```sh
make full
make test
```

CI builds the smaller sample instead (`make sample`).

Both start with `make setup`, which installs Tcl and tcllib with `apt-get` where they are absent and the Python packages of `tests/requirements.txt` (pytest, liberty-parser and NumPy) with `pip`. The tools `ngspice`, `magic`, `sta` (OpenSTA), `yosys` and `signoff` must be on `PATH`, and `PDK_ROOT` must name the folder that holds `sky130A`. Set-up stops with a message when one is missing. All output goes to `build/`, and nothing is written under `$PDK_ROOT`.

| target | action |
|---|---|
| `make sample` | runs `flows/hd_sample.tcl` and writes `build/lib/hd_sample__tt_025C_1v80.lib`, fits the devices of its cells into `build/devices/hd_sample.json`, scales the tables to 125 C from direct tables at -40 and 85 C and judges them at 125 C (`build/lib/hd_sample__tt_125C_1v80_scaled.lib`, `reports/corners/`), and lists the cells and arcs it left out in `build/reports/left_out.txt` and the delay and constraint grids still over their limits in `build/reports/grid.txt` |
| `make test` | runs `tclsh tests/all.tcl`, which runs the Tcl test files on every core, beside `python3 -m pytest -q tests/py` |
| `make full` | runs `flows/hd_full.tcl` and writes `build/lib/hd_full__tt_025C_1v80.lib` with the six sequential cells (dfrtp_1, dfbbp_1, sdfxtp_1, edfxtp_1, dlxtn_1 and dlclkp_4) at 25 C, its reports in `build/reports/hd_full/` |
| `make signoff` | builds the full library and runs `signoff run signoff/hd_full.toml` on it, writing the printed report without its notes to `reports/signoff/hd_full.txt` |
| `make netlists` | extracts the cells of both libraries again into `netlists/` |
| `make sample-commit` | builds the sample and copies both its libraries to `liberty/` |
| `make libraries` | runs `flows/libraries.tcl` on every library in `build/lib/`: Yosys maps `tests/cases/designs/seq_mix.v` (one register of each kind the library holds) and OpenSTA reads the library, failing on any warning; it writes `build/reports/libraries.txt` |
| `make paths` | runs `flows/paths.tcl` on the built sample: Yosys maps `tests/cases/designs/path_sample.v`, OpenSTA times it, and each worst path is simulated in ngspice on `netlists/` and held to 10%; it writes `build/reports/paths.txt` and exits with 1 on a miss |
| `make constraints` | runs `flows/constraints.tcl` on the built sample: every grid entry of every constraint and pulse-width table, and the centre of every cell between them, is decided in ngspice on `netlists/` within 5% or 2 ps, and one entry of each table and the listed cases again at a 1 ps step with the steps played; it writes `reports/constraints/hd_sample.txt` and exits with 1 on a miss |
| `make gate` | runs `flows/fits_only_gate.tcl` on the built sample: `check_fits_only` holds the form from the fits alone at 125 C to ngspice on 13 named delay tables at 0.01 ns, every load of the judging list, within 5% or 2 ps; it writes `reports/corners/fits_only_gate.txt` and exits with 1 on a miss |
| `make devices` | runs `flows/devices.tcl`: `fit_devices` sweeps every device flavour of the sample and full cells from -40 to 150 C, fits the mobility, threshold and alpha-power laws jointly at -40, 25 and 85 C for each width, and judges them at 0, 50 and 125 C; it writes `reports/devices/fits.txt`, the JSON in `build/devices/fits.json`, and the flavours and widths over 5% in `build/reports/devices_misses.txt` |
| `make bench` | runs `flows/bench.tcl`, which characterises dfrtp_1's clock-to-Q and one setup table with the default settings and with the previous ones, and compares both with reference decks; it writes `build/reports/bench.txt` |
| `make bench-rows` | runs `flows/bench_rows.tcl`, which characterises dfrtp_1's delay tables with one transient a point and with a row of loads in each transient, from empty caches, and writes `build/reports/bench_rows.txt` |

The number of ngspice workers is the core count, or `EPOCHARC_JOBS` where it is set, and the number of test files run at once is the core count, or `EPOCHARC_TEST_JOBS`. Decks load the kit's models through a wrapper that holds only the devices of the cell, written to `build/models/` (or `EPOCHARC_MODELS`) and checked against the kit's whole model section before first use.

## Sign-off

The project needs the `signoff` command, which judges the libraries it builds. The configurations are `signoff/hd_sample.toml`, which CI runs on the sample (dfrtp_1, dlxtn_1 and the four gates of the timed paths), and `signoff/hd_full.toml`, which `make signoff` runs on the full library before a release. The locked limits they include must not be edited. A run whose last line is `SIGNOFF PASS` is the only signed-off result. `SIGNOFF OPEN` means that the only failing items stand on `signoff/pending`, which lists every part not built yet, every arc left out and every grid over the midpoint limit, each with its reason. CI (`.ci/run`) runs the tests, builds the sample afresh, runs `signoff` whole, fits the devices, runs the timed-path check, the constraint check and the library checks, and fails on `SIGNOFF FAIL`, `SIGNOFF ERROR`, a device fit report that differs from the committed one, a missed timed path, a constraint point more than 5% or 2 ps from ngspice, a constraint report that differs from the committed one, a library that does not map or read cleanly, an accuracy gate on the pending list, or a pending list that does not match the flows' reports of left-out arcs, grids and device fits.

The committed netlists in `netlists/` and the sample libraries in `liberty/` are held equal to a fresh build by the sign-off run.

The reference manual is in `doc/`.
