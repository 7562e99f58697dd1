import os
import re
import shutil
import subprocess

import pytest

from handsim import REPO, VDD, agrees, band, cell_measures, pwl, ramp

SAMPLE = REPO / "liberty" / "hd_sample__tt_025C_1v80.lib"
DESIGN = REPO / "tests" / "cases" / "designs" / "path_alias.v"
CORNER = "tt_025C_1v80"
BOUND = 10.0

# check_paths on the alias design, one line for each path and each stage
RUN = r"""
lassign $argv home library design jobs
cd $home
lappend auto_path tcl
package require epocharc
read_kit sky130_fd_sc_hd -corner tt_025C_1v80
set result [check_paths -corner tt_025C_1v80 -library $library -design $design -top path_alias \
    -constraints sta/path_sample.sdc -paths 2 -jobs $jobs]
puts [list summary [dict get $result pass] [dict get $result passed] [dict get $result asked]]
foreach path [dict get $result results] {
    puts [list path {*}[lmap key {launch launch_edge capture edge sta spice error pass deck} {dict get $path $key}]]
    foreach stage [dict get $path stages] {
        puts [list stage {*}[lmap key {instance from from_edge to to_edge delay spice} {dict get $stage $key}]]
    }
}
"""

PATH_KEYS = ("launch", "launch_edge", "capture", "edge", "sta", "spice", "error", "pass", "deck")
STAGE_KEYS = ("instance", "from", "from_edge", "to", "to_edge", "delay", "spice")


def number_or_text(word):
    try:
        return float(word)
    except ValueError:
        return word


@pytest.fixture(scope="module")
def checked(tmp_path_factory):
    for tool in ("tclsh", "yosys", "sta", "ngspice"):
        assert shutil.which(tool) is not None, f"{tool} is not on PATH"
    assert SAMPLE.exists(), f"{SAMPLE} is missing"
    folder = tmp_path_factory.mktemp("path_alias")
    script = folder / "run.tcl"
    script.write_text(RUN)
    jobs = os.environ.get("EPOCHARC_JOBS") or "2"
    environment = dict(os.environ, EPOCHARC_BUILD=str(folder / "build"), OMP_NUM_THREADS="1")
    result = subprocess.run(["tclsh", str(script), str(REPO), str(SAMPLE), str(DESIGN), jobs],
                            capture_output=True, text=True, timeout=900, env=environment)
    assert result.returncode == 0, f"check_paths stopped:\n{result.stdout[-3000:]}\n{result.stderr[-3000:]}"

    summary, paths = None, []
    for line in result.stdout.splitlines():
        words = line.split()
        if words[:1] == ["summary"]:
            summary = dict(zip(("pass", "passed", "asked"), map(int, words[1:])))
        elif words[:1] == ["path"]:
            assert len(words) == 1 + len(PATH_KEYS), line
            paths.append(dict(zip(PATH_KEYS, map(number_or_text, words[1:])), stages=[]))
        elif words[:1] == ["stage"]:
            assert paths and len(words) == 1 + len(STAGE_KEYS), line
            paths[-1]["stages"].append(dict(zip(STAGE_KEYS, map(number_or_text, words[1:]))))
    assert summary is not None, f"no summary line:\n{result.stdout[-3000:]}"
    return summary, paths, folder / "build" / "paths" / CORNER


def find_path(paths, capture, edge):
    found = [path for path in paths if path["capture"] == capture and path["edge"] == edge]
    assert len(found) == 1, f"{len(found)} paths to {capture} D {edge}"
    return found[0]


def find_stage(path, instance):
    found = [stage for stage in path["stages"] if stage["instance"] == instance]
    assert len(found) == 1, f"{len(found)} stages of {instance}"
    return found[0]


# Yosys writes the kept inverter output and both ports fed from other nets
# as assigns, and OpenSTA reports those nets once for each name
def test_alias_design_holds_aliased_nets(checked):
    _, _, folder = checked
    netlist = (folder / "path_alias.v").read_text()
    assert re.search(r"^\s*assign watch = copy;$", netlist, re.MULTILINE), netlist
    assert re.search(r"^\s*assign through = enable;$", netlist, re.MULTILINE), netlist
    nets = (folder / "sta" / "nets.txt").read_text()
    assert len(re.findall(r"^Net copy$", nets, re.MULTILINE)) > 1
    assert len(re.findall(r"^Net enable$", nets, re.MULTILINE)) > 1


def test_alias_design_timed_end_to_end(checked):
    summary, paths, _ = checked
    assert summary == {"pass": 1, "passed": 4, "asked": 4}
    assert sorted((path["capture"], path["edge"]) for path in paths) == [
        ("launch_reg", "fall"), ("launch_reg", "rise"), ("y_reg", "fall"), ("y_reg", "rise")]
    for path in paths:
        assert path["pass"] == 1 and abs(path["error"]) <= BOUND, path


# the two output ports and the launch register's D load the inverter output
# once each, and the capture D is a clocked copy of the register
def test_alias_loads_counted_once(checked):
    _, paths, _ = checked
    deck = find_path(paths, "y_reg", "fall")["deck"]
    text = open(deck).read()
    assert sorted(re.findall(r"^cload_(\S+) n_copy 0 5e-15$", text, re.MULTILINE)) == ["copy", "watch"]
    assert len(re.findall(r"^cload_", text, re.MULTILINE)) == 2
    assert len(re.findall(r"^xload\d+_launch_reg n_clk n_copy vpwr ", text, re.MULTILINE)) == 1
    assert len(re.findall(r"^xload\d+_y_reg n_clk n_mixed vpwr ", text, re.MULTILINE)) == 1
    assert len(re.findall(r"^xload", text, re.MULTILINE)) == 2


# A second simulation of the path from launch_reg to a falling y_reg D,
# written here: the launch register clocked twice (D high for the first edge
# and low for the second), inv_1 and nand2_1 with A held high, the inverter
# output loaded by a register copy and the two 5 fF ports, and the capture D
# by a clocked register copy. It runs with the default trapezoidal method at
# a 1 ps step, where check_paths runs gear at 5 ps.
def hand_path(folder):
    period, first, clock_ramp = 5e-9, 1e-9, ramp(0.1)
    second = first + period
    clock = [(0, 0), (first, 0), (first + clock_ramp, VDD), (first + period / 2, VDD),
             (first + period / 2 + clock_ramp, 0), (second, 0), (second + clock_ramp, VDD)]
    data = [(0, VDD), (first + period / 4, VDD), (first + period / 4 + clock_ramp, 0)]
    cell = "sky130_fd_sc_hd__{}"
    body = "\n".join([
        f"vclk clk 0 {pwl(clock)}",
        f"vdata data 0 {pwl(data)}",
        f"xlaunch clk data vpwr vgnd vgnd vpwr vpwr q {cell.format('dfrtp_1')}",
        f"xinv q vgnd vgnd vpwr vpwr n {cell.format('inv_1')}",
        f"xnand vpwr n vgnd vgnd vpwr vpwr d {cell.format('nand2_1')}",
        f"xreload clk n vpwr vgnd vgnd vpwr vpwr reload_q {cell.format('dfrtp_1')}",
        "cwatch n 0 5f",
        "ccopy n 0 5f",
        f"xcapture clk d vpwr vgnd vgnd vpwr vpwr capture_q {cell.format('dfrtp_1')}",
        f".tran 1p {second + 3e-9:.6g}",
    ])
    middle = VDD / 2
    netlists = [REPO / "netlists" / f"{cell.format(name)}.spice" for name in ("dfrtp_1", "inv_1", "nand2_1")]
    values = cell_measures(folder, "path_alias_fall", netlists, body, {
        "arrival": f"trig v(clk) val={middle} td={second:.6g} rise=1 targ v(d) val={middle} td={second:.6g} fall=1",
        "stage": f"trig v(q) val={middle} td={second:.6g} fall=1 targ v(n) val={middle} td={second:.6g} rise=1",
    })
    return values["arrival"] * 1e9, values["stage"] * 1e9


def test_path_figures_by_second_simulation(checked, tmp_path):
    _, paths, _ = checked
    path = find_path(paths, "y_reg", "fall")
    assert path["launch"] == "launch_reg" and path["launch_edge"] == "fall"
    stage = find_stage(path, "copy_cell")
    assert (stage["from_edge"], stage["to_edge"]) == ("fall", "rise")
    arrival, delay = hand_path(tmp_path)
    print(f"CLK to D: check_paths {path['spice']:.4f} ns, hand deck {arrival:.4f} ns, "
          f"OpenSTA {path['sta']:.4f} ns")
    print(f"copy_cell A to Y: check_paths {stage['spice']:.4f} ns, hand deck {delay:.4f} ns, "
          f"OpenSTA {stage['delay']:.4f} ns")
    for measured, reported in ((arrival, path["spice"]), (delay, stage["spice"])):
        assert agrees(measured * 1e-9, reported * 1e-9), (measured, reported, band(reported * 1e-9))
        assert not agrees(measured * 1e-9, 2 * reported * 1e-9)

    # the same figures of the path with the other edge at D lie outside the band
    other = find_path(paths, "y_reg", "rise")
    assert not agrees(arrival * 1e-9, other["spice"] * 1e-9), (arrival, other["spice"])
    assert not agrees(delay * 1e-9, find_stage(other, "copy_cell")["spice"] * 1e-9)
