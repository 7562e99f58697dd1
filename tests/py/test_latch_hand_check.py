import re
import subprocess

import numpy as np
import pytest

from handsim import (REPO, VDD, environment, hand_models, pin_group, pwl, ramp, sample_library, table_index,
                     text)

CELL = "sky130_fd_sc_hd__dlxtn_1"
NETLIST = REPO / "netlists" / f"{CELL}.spice"


def latch_table(library, table_name):
    for cell in library.get_groups("cell"):
        if text(cell.args[0]) != CELL:
            continue
        for timing in pin_group(cell, "Q").get_groups("timing"):
            if text(timing["related_pin"]) == "D" and text(timing["timing_type"]) == "combinational":
                group = timing.get_groups(table_name)[0]
                return (table_index(library, group, "index_1"), table_index(library, group, "index_2"),
                        np.asarray(group.get_array("values"), dtype=float))
    raise AssertionError(f"the sample library has no D to Q arc of {CELL}")


# one latch held open (GATE_N low), one load, D rising after Q has settled low
def d_to_q_rise(folder, slew_ns, load_pf):
    edge, r = 3e-9, ramp(slew_ns)
    deck = folder / "dlxtn_d_to_q.sp"
    deck.write_text("\n".join([
        "* dlxtn_1 D to Q rise, latch open",
        f'.lib "{hand_models(folder)}" tt',
        f'.include "{NETLIST}"',
        ".temp 25",
        f"vpwr vpwr 0 {VDD}",
        "vgnd vgnd 0 0",
        "vgate gate_n 0 0",
        f"vd d 0 {pwl([(0, 0), (edge - r / 2, 0), (edge + r / 2, VDD)])}",
        f"x1 d gate_n vgnd vgnd vpwr vpwr q {CELL}",
        f"cq q 0 {load_pf * 1e-12:.6g}",
        f".tran 1p {edge + 6e-9:.6g}",
        f".meas tran delay trig v(d) val={VDD / 2} rise=1 targ v(q) val={VDD / 2} rise=1",
        ".control\nset num_threads=1\n.endc",
        ".end",
    ]) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                            env=environment(), timeout=600)
    output = result.stdout + result.stderr
    assert result.returncode == 0, f"ngspice -b {deck} ended with {result.returncode}:\n{output[-2000:]}"
    found = re.findall(r"^\s*delay\s*=\s*(\S+)", output, re.MULTILINE)
    assert len(found) == 1, f"ngspice gave {len(found)} results for delay:\n{output[-2000:]}"
    return float(found[0]) * 1e9


def test_dlxtn_d_to_q_rise_by_second_simulation(tmp_path):
    library = sample_library()
    slews, loads, values = latch_table(library, "cell_rise")
    _, _, falls = latch_table(library, "cell_fall")
    i, j = 2, 3
    written = values[i, j]
    measured = d_to_q_rise(tmp_path, slews[i], loads[j])
    assert measured == pytest.approx(written, rel=0.02), (slews[i], loads[j], measured, written)
    # the fall entry at the same point is another number, so a swapped edge fails
    assert measured != pytest.approx(falls[i, j], rel=0.02), (measured, falls[i, j])
    assert measured != pytest.approx(2 * written, rel=0.02)
