import re

import numpy as np
import pytest

from handsim import REPO, constraint, ramp, sample_library, setup_limit

REPORT = REPO / "reports" / "constraints" / "hd_sample.txt"
HALF = 50e-12
CORNER = re.compile(r"^corner (\S+), library ")
LINE = re.compile(r"^(\S+) (\S+) (\S+) (\S+) (\S+), (dense|anchor): (.*), (all within the bound|FAIL, \d+ outside the bound)$")
ANCHOR = re.compile(r"^entry at ([0-9.]+) ns(?:, ([0-9.]+) ns)?")


# the gate's band: 5% of the table value over 1.05, or 2 ps
def gate_band(written):
    return max(0.05 * abs(written) / 1.05, 2e-12)


def within(measured, written):
    return abs(measured - written) <= gate_band(written)


# the tables of one corner's section, each with its tiers and outcome
def gate_lines(path=REPORT, corner="tt_025C_1v80"):
    assert path.exists(), f"{path} is missing; flows/constraints.tcl writes it"
    found = {}
    current = None
    for line in path.read_text().splitlines():
        heading = CORNER.match(line)
        if heading:
            current = heading.group(1)
            continue
        match = LINE.match(line)
        if match and current == corner:
            key = match.group(1, 2, 3, 4, 5)
            found.setdefault(key, {})[match.group(6)] = (match.group(7), match.group(8))
    assert found, f"{path} holds no table at {corner}"
    return found


def test_gate_report_lines_are_read():
    for corner in ("tt_025C_1v80", "tt_125C_1v80_scaled"):
        tables = gate_lines(corner=corner)
        assert len(tables) == 14, "the sample has 14 constraint and pulse-width tables"
        for tiers in tables.values():
            assert set(tiers) == {"dense", "anchor"}
    assert REPORT.read_text().splitlines()[-1].startswith("constraints: PASS")


# The gate's decision at dfrtp_1's rising setup entry nearest 0.5 ns on both
# slews, against a deck written here at a 5 ps step and 9 halvings. Twice
# the value, half of it, or the falling entry in its place lie outside the
# gate's band about the hand run.
def test_gate_setup_entry_against_a_hand_run(tmp_path):
    key = ("sky130_fd_sc_hd__dfrtp_1", "D", "CLK", "setup_rising", "rise_constraint")
    places, outcome = gate_lines()[key]["anchor"]
    assert outcome == "all within the bound"
    anchor = ANCHOR.match(places)
    related_slew, constrained_slew = float(anchor.group(1)), float(anchor.group(2))
    assert (related_slew, constrained_slew) == (0.5, 0.5)

    library = sample_library()
    index_1, index_2, values = constraint(library, "D", "CLK", "setup_rising", "rise_constraint")
    written = values[index_1.index(related_slew), index_2.index(constrained_slew)] * 1e-9
    found = setup_limit(tmp_path, True, ramp(related_slew), ramp(constrained_slew), (written + HALF, written - HALF))
    print(f"setup rise at 0.5 ns, 0.5 ns: hand run {found * 1e9:.5f} ns, table {written * 1e9:.5f} ns")
    assert within(found, written), (found, written)

    index_1, index_2, falling = constraint(library, "D", "CLK", "setup_rising", "fall_constraint")
    swapped = falling[index_1.index(related_slew), index_2.index(constrained_slew)] * 1e-9
    assert not within(found, 2 * written)
    assert not within(found, written / 2)
    assert not within(found, swapped)


def test_gate_band_edges():
    assert within(0.21e-9 + 0.0099e-9, 0.21e-9) and not within(0.21e-9 + 0.0101e-9, 0.21e-9)
    assert within(-0.0019e-9, 0.0) and not within(-0.0021e-9, 0.0)
    assert np.isclose(gate_band(-0.21e-9), 0.01e-9)


def test_a_garbled_report_line_is_not_taken(tmp_path):
    garbled = tmp_path / "hd_sample.txt"
    garbled.write_text("corner tt_025C_1v80, library lib/hd_sample__tt_025C_1v80.lib\n"
                       "sky130_fd_sc_hd__dfrtp_1 D CLK setup_rising rise_constraint, anchor: entry at 0.5 ns, "
                       "0.5 ns, all within the bounds\n")
    with pytest.raises(AssertionError, match="holds no table"):
        gate_lines(garbled)
    with pytest.raises(AssertionError, match="is missing"):
        gate_lines(tmp_path / "none.txt")
