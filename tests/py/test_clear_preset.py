import json
import subprocess

import pytest

from handsim import REPO, VDD, cell_measures, pwl

CELL = "sky130_fd_sc_hd__dfbbp_1"
NETLIST = REPO / "netlists" / f"{CELL}.spice"
LEVELS = {"H": 1, "L": 0}


def discovered_group(tmp_path):
    path = tmp_path / "discovery.json"
    subprocess.run(["tclsh", str(REPO / "tests" / "cases" / "liberty" / "discovery_json.tcl"), str(path), CELL],
                   check=True, capture_output=True, text=True)
    return json.loads(path.read_text())[CELL]["group"]


# Q and Q_N at the end of a run that holds RESET_B and SET_B low together,
# after D was clocked in at the given level
def both_asserted(folder, d_level):
    clock = [(0, 0), ("1n", 0), ("1.05n", VDD), ("2n", VDD), ("2.05n", 0)]
    asserted = [(0, VDD), ("3n", VDD), ("3.05n", 0)]
    body = "\n".join([
        f"vd d 0 {VDD * d_level}",
        f"vclk clk 0 {pwl(clock)}",
        f"vrb rb 0 {pwl(asserted)}",
        f"vsb sb 0 {pwl(asserted)}",
        f"x1 clk d rb sb vgnd vgnd vpwr vpwr q qn {CELL}",
        "cq q 0 1f",
        "cqn qn 0 1f",
        ".tran 5p 8n",
    ])
    return cell_measures(folder, f"dfbbp_both_d{d_level}", NETLIST, body,
                         {"q_end": "find v(q) at=7.9n", "qn_end": "find v(qn) at=7.9n"})


def level(voltage):
    assert voltage < 0.1 * VDD or voltage > 0.9 * VDD, f"{voltage} V is at neither rail"
    return int(voltage > VDD / 2)


@pytest.mark.parametrize("d_level", [0, 1])
def test_clear_preset_vars_by_second_run(tmp_path, d_level):
    group = discovered_group(tmp_path)
    attributes = group["attributes"]
    expected = (LEVELS[attributes["clear_preset_var1"]], LEVELS[attributes["clear_preset_var2"]])
    values = both_asserted(tmp_path, d_level)
    measured = (level(values["q_end"]), level(values["qn_end"]))
    assert measured == expected, (attributes, values)
