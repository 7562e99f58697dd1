import re

import numpy as np
import pytest
from liberty.parser import parse_liberty

import handsim
from handsim import REPO, VDD, text

REPORT = REPO / "reports" / "corners" / "tt_125C_1v80_scaled.txt"
LIBRARY = REPO / "liberty" / "hd_sample__tt_125C_1v80_scaled.lib"
CELL = "sky130_fd_sc_hd__inv_1"
ARC = "Y/A/combinational"
NETLIST = REPO / "netlists" / f"{CELL}.spice"
HOT = 125
ROOM = 25

# ns
AGREEMENT = 0.3e-3
SHARE = 0.05
FLOOR = 0.002
START = 0.2

NUMBER = r"[+-]?\d+(?:\.\d+)?(?:[eE][+-]?\d+)?"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
FORM = (rf"(calibrated|fits_only) (pass|FAIL), worst ({NUMBER})% \(({NUMBER}) ps\) "
        rf"at ({NUMBER}) ns, ({NUMBER}) pF in ({'|'.join(TABLES)})")
LINE = re.compile(rf"\S+ \S+: {FORM}; {FORM}; \d+ direct points?; (?:written \w+|left out.*)")

REAL_LINE = ("sky130_fd_sc_hd__inv_1 Y/A/combinational: calibrated pass, worst -2.89% (-2.74 ps) at "
             "0.650743 ns, 0.0005 pF in rise_transition; fits_only FAIL, worst -22.89% (-9.07 ps) at "
             "0.122474 ns, 0.0005 pF in rise_transition; 46 direct points; written calibrated")


# report line

def calibrated_worst(report, cell, arc):
    lines = [line for line in report.splitlines() if line.startswith(f"{cell} {arc}: ")]
    if len(lines) != 1:
        raise ValueError(f"the report has {len(lines)} lines for {cell} {arc}")
    match = LINE.fullmatch(lines[0].strip())
    if not match:
        raise ValueError(f"garbled report line: {lines[0]}")
    parts = match.groups()
    forms = {parts[0]: parts[:7], parts[7]: parts[7:]}
    if set(forms) != {"calibrated", "fits_only"}:
        raise ValueError(f"the report line does not hold both forms: {lines[0]}")
    _, outcome, percent, ps, slew, load, table = forms["calibrated"]
    return {"passed": outcome == "pass", "percent": float(percent), "ps": float(ps),
            "slew": float(slew), "load": float(load), "table": table}


# library tables

def timing_group(library, cell_name, arc):
    pin, related, timing_type, *sense = arc.split("/")
    cells = [cell for cell in library.get_groups("cell") if text(cell.args[0]) == cell_name]
    assert len(cells) == 1, f"{LIBRARY.name} has {len(cells)} cells {cell_name}"
    pins = [group for group in cells[0].get_groups("pin") if text(group.args[0]) == pin]
    assert len(pins) == 1, f"{cell_name} has {len(pins)} pins {pin}"
    found = [timing for timing in pins[0].get_groups("timing")
             if text(timing["related_pin"]) == related and text(timing["timing_type"]) == timing_type
             and (not sense or text(timing["timing_sense"]) == sense[0])]
    assert len(found) == 1, f"{cell_name} has {len(found)} timing groups {arc}"
    return found[0]


def written_table(library, timing, name):
    groups = timing.get_groups(name)
    assert len(groups) == 1, f"the timing group has {len(groups)} tables {name}"
    index_1 = handsim.table_index(library, groups[0], "index_1")
    index_2 = handsim.table_index(library, groups[0], "index_2")
    values = np.asarray(groups[0].get_array("values"), dtype=float)
    assert values.shape == (len(index_1), len(index_2)), f"{name} is {values.shape} for its indices"
    return index_1, index_2, values


# points past the table are refused rather than extrapolated, because the
# judge only picks points on or inside the grid
def bilinear(index_1, index_2, values, slew, load):
    x, y = np.asarray(index_1, dtype=float), np.asarray(index_2, dtype=float)
    assert x[0] <= slew <= x[-1], f"slew {slew} ns is off the table"
    assert y[0] <= load <= y[-1], f"load {load} pF is off the table"
    i = min(int(np.searchsorted(x, slew, side="right")) - 1, len(x) - 2)
    j = min(int(np.searchsorted(y, load, side="right")) - 1, len(y) - 2)
    u = (slew - x[i]) / (x[i + 1] - x[i])
    v = (load - y[j]) / (y[j + 1] - y[j])
    return ((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
            + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def output_edge(name):
    match = re.fullmatch(r"cell_(rise|fall)|(rise|fall)_transition", name)
    if not match:
        raise ValueError(f"{name} is not a delay or slew table")
    return match.group(1) or match.group(2)


def other_edge(edge):
    return {"rise": "fall", "fall": "rise"}[edge]


def input_edge(sense, edge):
    if sense == "positive_unate":
        return edge
    if sense == "negative_unate":
        return other_edge(edge)
    raise ValueError(f"timing sense {sense} gives no single input edge")


def other_table(name):
    edge = output_edge(name)
    return name.replace(edge, other_edge(edge))


# comparison

def bound(measured):
    return max(SHARE * abs(measured), FLOOR)


def within_bound(table, measured):
    return abs(table - measured) <= bound(measured)


def agrees_with_report(table, measured, report_ps):
    return abs((table - measured) - report_ps * 1e-3) <= AGREEMENT


def comparison_holds(table, measured, report_ps):
    return agrees_with_report(table, measured, report_ps) and within_bound(table, measured)


# hand deck

def subckt_ports(netlist, cell_name):
    for line in netlist.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell_name]:
            return words[2:]
    raise AssertionError(f"{netlist} has no subckt {cell_name}")


def hand_deck(library, timing, figure):
    pin, related = ARC.split("/")[:2]
    edge_out = output_edge(figure["table"])
    edge_in = input_edge(text(timing["timing_sense"]), edge_out)
    assert float(library["slew_derate_from_library"]) == 1.0, "the library derates its slews"
    middle_in = VDD * float(library[f"input_threshold_pct_{edge_in}"]) / 100
    middle_out = VDD * float(library[f"output_threshold_pct_{edge_out}"]) / 100
    lower = VDD * float(library[f"slew_lower_threshold_pct_{edge_out}"]) / 100
    upper = VDD * float(library[f"slew_upper_threshold_pct_{edge_out}"]) / 100

    nodes = {pin: pin.lower(), related: related.lower(),
             "VGND": "vgnd", "VNB": "vgnd", "VPB": "vpwr", "VPWR": "vpwr"}
    ports = subckt_ports(NETLIST, CELL)
    assert sorted(ports) == sorted(nodes), f"{CELL} has side inputs the hand deck does not drive: {ports}"
    source, output = nodes[related], nodes[pin]

    start, ramp = START * 1e-9, handsim.ramp(figure["slew"])
    before, after = (0, VDD) if edge_in == "rise" else (VDD, 0)
    stop = start + ramp + 2e-9 + 40e-9 * figure["load"]
    first, second = (lower, upper) if edge_out == "rise" else (upper, lower)
    body = "\n".join([
        f"v{source} {source} 0 PWL(0 {before} {start:.9g} {before} {start + ramp:.9g} {after})",
        f"x1 {' '.join(nodes[port] for port in ports)} {CELL}",
        f"cload {output} 0 {figure['load'] * 1e-12:.9g}",
        f".tran {handsim.STEP:.3g} {stop:.6g}",
    ])
    measures = {
        "delay": f"trig v({source}) val={middle_in:.6g} {edge_in}=1 targ v({output}) val={middle_out:.6g} {edge_out}=1",
        "transition": f"trig v({output}) val={first:.6g} {edge_out}=1 targ v({output}) val={second:.6g} {edge_out}=1",
    }
    return body, measures


# fixtures

@pytest.fixture(scope="module")
def figure():
    assert REPORT.exists(), f"{REPORT} is missing; judge_corner writes it"
    return calibrated_worst(REPORT.read_text(), CELL, ARC)


@pytest.fixture(scope="module")
def library():
    assert LIBRARY.exists(), f"{LIBRARY} is missing; the sample flow writes it"
    return parse_liberty(LIBRARY.read_text())


@pytest.fixture(scope="module")
def timing(library):
    return timing_group(library, CELL, ARC)


@pytest.fixture(scope="module")
def written(library, timing, figure):
    return bilinear(*written_table(library, timing, figure["table"]), figure["slew"], figure["load"])


@pytest.fixture(scope="module")
def runs(library, timing, figure, tmp_path_factory):
    body, measures = hand_deck(library, timing, figure)
    kind = "delay" if figure["table"].startswith("cell_") else "transition"
    result = {}
    for celsius in (HOT, ROOM):
        folder = tmp_path_factory.mktemp(f"corner_{celsius}")
        values, deck, log = handsim.corner_measures(folder, f"inv_1_{celsius}C", NETLIST, body, measures, celsius)
        result[celsius] = {"value": values[kind] * 1e9, "deck": deck, "log": log}
    return result


# report parsing

def test_report_gives_the_calibrated_worst(figure):
    assert figure["table"] in TABLES
    assert figure["slew"] > 0 and figure["load"] > 0
    assert calibrated_worst(REAL_LINE, CELL, ARC) == {
        "passed": True, "percent": -2.89, "ps": -2.74, "slew": 0.650743, "load": 0.0005, "table": "rise_transition"}


def test_parser_takes_the_calibrated_form_in_either_order():
    fits_first = ("sky130_fd_sc_hd__inv_1 Y/A/combinational: fits_only FAIL, worst -22.89% (-9.07 ps) at "
                  "0.122474 ns, 0.0005 pF in fall_transition; calibrated pass, worst -2.89% (-2.74 ps) at "
                  "0.650743 ns, 0.0005 pF in cell_rise; 46 direct points; written calibrated")
    assert calibrated_worst(fits_first, CELL, ARC)["table"] == "cell_rise"
    assert calibrated_worst(REAL_LINE, CELL, ARC)["ps"] == -2.74
    assert calibrated_worst(REAL_LINE.replace("-2.74 ps", "-9.50 ps"), CELL, ARC)["ps"] == -9.50


@pytest.mark.parametrize("garbled", [
    REAL_LINE.replace("-2.74 ps", "-2.7x ps"),
    REAL_LINE.replace("0.650743 ns", "ns"),
    REAL_LINE.replace(" in rise_transition;", ";", 1),
    REAL_LINE.replace("in rise_transition;", "in rise_power;", 1),
    REAL_LINE.replace("(-2.74 ps)", "-2.74 ps"),
    REAL_LINE.replace("fits_only", "calibrated"),
    REAL_LINE.split(";")[0],
])
def test_parser_refuses_a_garbled_line(garbled):
    with pytest.raises(ValueError):
        calibrated_worst(garbled, CELL, ARC)


def test_parser_refuses_a_missing_or_doubled_cell():
    others = REAL_LINE.replace("inv_1", "buf_1").replace("Y/A", "X/A")
    with pytest.raises(ValueError):
        calibrated_worst(others, CELL, ARC)
    with pytest.raises(ValueError):
        calibrated_worst("", CELL, ARC)
    with pytest.raises(ValueError):
        calibrated_worst(REAL_LINE + "\n" + REAL_LINE, CELL, ARC)


# written table

def test_bilinear_between_and_on_the_grid():
    index_1, index_2 = [0.1, 0.3, 0.9], [0.001, 0.004]
    plane = np.array([[0.02 + 0.5 * s + 7.0 * c for c in index_2] for s in index_1])
    assert bilinear(index_1, index_2, plane, 0.3, 0.004) == pytest.approx(plane[1, 1])
    assert bilinear(index_1, index_2, plane, 0.9, 0.001) == pytest.approx(plane[2, 0])
    assert bilinear(index_1, index_2, plane, 0.6, 0.002) == pytest.approx(0.02 + 0.5 * 0.6 + 7.0 * 0.002)
    falling = np.array([[0.9 - 0.5 * s + 7.0 * c for c in index_2] for s in index_1])
    assert bilinear(index_1, index_2, falling, 0.2, 0.003) == pytest.approx(0.9 - 0.5 * 0.2 + 7.0 * 0.003)


@pytest.mark.parametrize("slew, load", [(0.9 + 1e-9, 0.002), (0.1 - 1e-9, 0.002), (0.5, 0.004 + 1e-12),
                                        (0.5, 0.001 - 1e-12)])
def test_bilinear_refuses_a_point_just_past_the_table(slew, load):
    with pytest.raises(AssertionError):
        bilinear([0.1, 0.3, 0.9], [0.001, 0.004], np.ones((3, 2)), slew, load)


def test_table_edges_and_input_edges():
    assert [output_edge(name) for name in TABLES] == ["rise", "fall", "rise", "fall"]
    assert other_table("rise_transition") == "fall_transition"
    assert other_table("cell_fall") == "cell_rise"
    assert input_edge("negative_unate", "rise") == "fall"
    assert input_edge("negative_unate", "fall") == "rise"
    assert input_edge("positive_unate", "rise") == "rise"
    with pytest.raises(ValueError):
        input_edge("non_unate", "rise")
    with pytest.raises(ValueError):
        output_edge("rise_power")


def test_missing_arc_or_table_fails(library, timing):
    with pytest.raises(AssertionError):
        timing_group(library, CELL, "Y/B/combinational")
    with pytest.raises(AssertionError):
        timing_group(library, "nokit_inv_1", ARC)
    with pytest.raises(AssertionError):
        written_table(library, timing, "rise_constraint")


def test_written_value_at_the_reported_point(library, timing, written, figure):
    index_1, index_2, values = written_table(library, timing, figure["table"])
    i = int(np.searchsorted(index_1, figure["slew"]))
    j = int(np.searchsorted(index_2, figure["load"]))
    assert 0 <= i < len(index_1) and 0 <= j < len(index_2), f"{figure} is off the {figure['table']} table"
    on_grid = index_1[i] == figure["slew"] and index_2[j] == figure["load"]
    if on_grid:
        assert written == values[i, j]
    else:
        around = values[max(i - 1, 0):i + 1, max(j - 1, 0):j + 1]
        assert around.min() <= written <= around.max()


# comparison rules

def test_bound_just_inside_and_past_in_both_orders():
    assert within_bound(0.1049, 0.1) and within_bound(0.0951, 0.1)
    assert not within_bound(0.1051, 0.1) and not within_bound(0.0949, 0.1)
    assert within_bound(0.0219, 0.02) and within_bound(0.0181, 0.02)
    assert not within_bound(0.0221, 0.02) and not within_bound(0.0179, 0.02)


def test_agreement_just_inside_and_past_in_both_orders():
    assert agrees_with_report(0.1, 0.1029, -2.61) and agrees_with_report(0.1, 0.1029, -3.19)
    assert not agrees_with_report(0.1, 0.1029, -2.59) and not agrees_with_report(0.1, 0.1029, -3.21)
    assert agrees_with_report(0.1029, 0.1, 3.19) and not agrees_with_report(0.1029, 0.1, 3.21)


def test_log_temperature_check():
    line = "Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\n"
    assert handsim.logged_temperatures("Circuit: x\n" + line, HOT) == [125.0]
    with pytest.raises(AssertionError):
        handsim.logged_temperatures(line, ROOM)
    with pytest.raises(AssertionError):
        handsim.logged_temperatures("Circuit: x\n", HOT)
    with pytest.raises(AssertionError):
        handsim.logged_temperatures(line.replace("125.000000", "12x5"), HOT)
    with pytest.raises(AssertionError):
        handsim.logged_temperatures(line + line.replace("125.000000", "25.000000"), HOT)


# hand simulation

def test_deck_states_the_temperature_and_the_ramp(runs, timing, figure):
    for celsius in (HOT, ROOM):
        deck = runs[celsius]["deck"]
        assert re.search(rf"^\.temp {celsius}$", deck, re.MULTILINE), deck
        assert handsim.logged_temperatures(runs[celsius]["log"], celsius) == [float(celsius)]
        assert f'.include "{NETLIST}"' in deck
        assert f"\ncload y 0 {figure['load'] * 1e-12:.9g}\n" in deck

    # rail to rail, lasting slew / 0.6
    ramp = re.search(r"^va a 0 PWL\(0 (\S+) (\S+) (\S+) (\S+) (\S+)\)$", runs[HOT]["deck"], re.MULTILINE)
    assert ramp, runs[HOT]["deck"]
    before, start, held, end, after = (float(value) for value in ramp.groups())
    falling = input_edge(text(timing["timing_sense"]), output_edge(figure["table"])) == "fall"
    assert (before, held, after) == ((VDD, VDD, 0) if falling else (0, 0, VDD))
    assert end - start == pytest.approx(figure["slew"] * 1e-9 / 0.6)


def test_hand_value_matches_the_report(runs, written, figure):
    hand = runs[HOT]["value"]
    assert agrees_with_report(written, hand, figure["ps"]), \
        f"table {written:.6f} ns less hand {hand:.6f} ns is {(written - hand) * 1e3:+.3f} ps, report {figure['ps']:+.2f} ps"
    assert within_bound(written, hand), f"hand {hand:.6f} ns is past the bound of table {written:.6f} ns"
    assert figure["passed"]

    # the report's percentage is taken of the size of the measured value
    percent = 100 * (written - hand) / abs(hand)
    assert abs(percent - figure["percent"]) <= 100 * AGREEMENT / abs(hand) + 0.005


def test_comparison_fails_for_the_other_edge_table(runs, library, timing, figure):
    other = bilinear(*written_table(library, timing, other_table(figure["table"])), figure["slew"], figure["load"])
    assert not comparison_holds(other, runs[HOT]["value"], figure["ps"]), \
        f"{other_table(figure['table'])} at the same point ({other:.6f} ns) passes too"


def test_comparison_fails_for_twice_the_hand_value(runs, written, figure):
    assert not comparison_holds(written, 2 * runs[HOT]["value"], figure["ps"])


def test_comparison_fails_at_25_C(runs, written, figure):
    hot, room = runs[HOT]["value"], runs[ROOM]["value"]
    assert abs(room - hot) > bound(hot), f"25 C gives {room:.6f} ns and 125 C {hot:.6f} ns"
    assert not comparison_holds(written, room, figure["ps"])
