import re

import pytest

from handsim import REPO, agrees, ramp, setup_limit

REPORT = REPO / "reports" / "constraints" / "hd_sample.txt"
HALF = 50e-12
NUMBER = r"(-?[0-9]+\.[0-9]+)"
LINE = re.compile(rf"^(\S+) (\S+) (\S+) (\S+) (\S+) at {NUMBER} ns, {NUMBER} ns: table {NUMBER} ns, "
                  rf"second bisection {NUMBER} ns \(.*\), difference \S+ ps, bound \S+ ps, (pass|FAIL)$")


CORNER = re.compile(r"^corner (\S+), library ")


# entries of one corner's section of the report
def gate_entries(path=REPORT, corner="tt_025C_1v80"):
    assert path.exists(), f"{path} is missing; flows/constraints.tcl writes it"
    entries = {}
    current = None
    for line in path.read_text().splitlines():
        heading = CORNER.match(line)
        if heading:
            current = heading.group(1)
            continue
        found = LINE.match(line)
        if found and current == corner:
            cell, pin, related, timing_type, table, related_slew, constrained_slew, _, second, _ = \
                found.groups()
            entries[(cell, pin, related, timing_type, table)] = (float(related_slew), float(constrained_slew),
                                                                   float(second) * 1e-9)
    assert entries, f"{path} holds no searched entry at {corner}"
    return entries


# The gate's second bisection of dfrtp_1's rising setup at 0.5 ns and
# 0.5 ns against a deck written here, at a 5 ps step and 9 halvings.
def test_gate_setup_entry_against_a_hand_run(tmp_path):
    entries = gate_entries()
    key = ("sky130_fd_sc_hd__dfrtp_1", "D", "CLK", "setup_rising", "rise_constraint")
    related_slew, constrained_slew, second = entries[key]
    assert (related_slew, constrained_slew) == (0.5, 0.5)

    found = setup_limit(tmp_path, True, ramp(related_slew), ramp(constrained_slew), (second + HALF, second - HALF))
    print(f"setup rise at 0.5 ns, 0.5 ns: hand run {found * 1e9:.5f} ns, gate {second * 1e9:.5f} ns")
    assert agrees(found, second), (found, second)

    # twice the value, or the falling entry in its place, is outside the band
    falling = entries[("sky130_fd_sc_hd__dfrtp_1", "D", "CLK", "setup_rising", "fall_constraint")][2]
    assert not agrees(found, 2 * second)
    assert not agrees(found, second / 2)
    assert not agrees(found, falling)


def test_gate_report_lines_are_read():
    for corner in ("tt_025C_1v80", "tt_125C_1v80_scaled"):
        entries = gate_entries(corner=corner)
        assert ("sky130_fd_sc_hd__dfrtp_1", "D", "CLK", "hold_rising", "fall_constraint") in entries
        assert ("sky130_fd_sc_hd__dlxtn_1", "D", "GATE_N", "setup_rising", "rise_constraint") in entries
        assert len(entries) == 10, "ten constraint tables of the sample have two slew axes"

    # the two corners' sections are read apart
    cold = gate_entries()[("sky130_fd_sc_hd__dfrtp_1", "D", "CLK", "setup_rising", "fall_constraint")][2]
    hot = gate_entries(corner="tt_125C_1v80_scaled")[
        ("sky130_fd_sc_hd__dfrtp_1", "D", "CLK", "setup_rising", "fall_constraint")][2]
    assert cold != hot


def test_a_garbled_report_line_is_not_taken(tmp_path):
    garbled = tmp_path / "hd_sample.txt"
    garbled.write_text("corner tt_025C_1v80, library lib/hd_sample__tt_025C_1v80.lib, bound 5% or 2 ps\n"
                       "sky130_fd_sc_hd__dfrtp_1 D CLK setup_rising rise_constraint at 0.5 ns, 0.5 ns: "
                       "table 0.10585 ns, second bisection x ns (RESET_B=1), difference +0.29 ps, "
                       "bound 5.28 ps, pass\n")
    with pytest.raises(AssertionError, match="holds no searched entry"):
        gate_entries(garbled)
    with pytest.raises(AssertionError, match="is missing"):
        gate_entries(tmp_path / "none.txt")
