import numpy as np
import pytest

from handsim import REPO, VDD, cell_measures, pin_group, pwl, ramp, sample_library, table_index, text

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
    body = "\n".join([
        "vgate gate_n 0 0",
        f"vd d 0 {pwl([(0, 0), (edge - r / 2, 0), (edge + r / 2, VDD)])}",
        f"x1 d gate_n vgnd vgnd vpwr vpwr q {CELL}",
        f"cq q 0 {load_pf * 1e-12:.6g}",
        f".tran 1p {edge + 6e-9:.6g}",
    ])
    values = cell_measures(folder, "dlxtn_d_to_q", NETLIST, body,
                           {"delay": f"trig v(d) val={VDD / 2} rise=1 targ v(q) val={VDD / 2} rise=1"})
    return values["delay"] * 1e9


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
