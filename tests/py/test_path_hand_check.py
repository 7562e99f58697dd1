import os
import re
import shutil
import subprocess
from bisect import bisect_right
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

REPO = Path(__file__).resolve().parents[2]
SAMPLE = REPO / "liberty" / "hd_sample__tt_025C_1v80.lib"
DESIGN = REPO / "tests" / "cases" / "designs" / "path_sample.v"

# OpenSTA prints 6 decimals of a ns and of a pF
TOLERANCE = 2e-5


def text(value):
    return str(getattr(value, "value", value)).strip('"')


def numbers(attribute):
    return [float(word) for word in text(attribute[0]).replace(",", " ").split()]


def interval(index, point):
    """Lower point of the interval that holds point, the end intervals extended."""
    if len(index) < 2 or point <= index[0]:
        return 0
    if point >= index[-1]:
        return len(index) - 2
    return bisect_right(index, point) - 1


def bilinear(index_1, index_2, values, x, y):
    """Rows follow index_1, as in Liberty; outside the index the end interval is extended."""
    i = interval(index_1, x)
    j = interval(index_2, y)
    i1 = min(i + 1, len(index_1) - 1)
    j1 = min(j + 1, len(index_2) - 1)
    dx = 0.0 if i1 == i else (x - index_1[i]) / (index_1[i1] - index_1[i])
    dy = 0.0 if j1 == j else (y - index_2[j]) / (index_2[j1] - index_2[j])
    return ((1 - dx) * (1 - dy) * values[i][j] + (1 - dx) * dy * values[i][j1]
            + dx * (1 - dy) * values[i1][j] + dx * dy * values[i1][j1])


# every corner differs and the surface is not bilinear, so a wrong cell,
# swapped axes or the wrong interval each give another number
INDEX_1 = [0.0, 1.0, 3.0]
INDEX_2 = [0.0, 2.0, 6.0]
VALUES = [[1.0, 2.0, 4.0], [3.0, 5.0, 11.0], [7.0, 13.0, 29.0]]


@pytest.mark.parametrize("x, y, expected", [
    (1.0, 2.0, 5.0),
    (3.0, 0.0, 7.0),
    (0.5, 1.0, 2.75),
    (2.0, 4.0, 14.5),
    (0.5, 8.0, 9.5),
    (5.0, 10.0, 73.0),
])
def test_bilinear_on_and_off_the_grid(x, y, expected):
    assert bilinear(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(expected, abs=1e-12)


def test_bilinear_rows_follow_index_1():
    assert bilinear(INDEX_1, INDEX_2, VALUES, 1.0, 0.0) == pytest.approx(3.0)
    assert bilinear(INDEX_1, INDEX_2, VALUES, 0.0, 2.0) == pytest.approx(2.0)


def read_path(report):
    """Pins of the one path in a report_checks -format full block, up to its arrival."""
    number = r"[-+0-9.eE]+"
    pin_line = re.compile(rf"^\s*((?:{number}\s+){{2,3}}{number})\s+([\^v])\s+(\S+)\s+\((\S+)\)$")
    arrival_line = re.compile(rf"^\s*({number})\s+data arrival time$")
    pins = []
    for line in report.splitlines():
        found = arrival_line.match(line)
        if found:
            return pins, float(found.group(1))
        found = pin_line.match(line)
        if found:
            values = [float(word) for word in found.group(1).split()]
            cap = values.pop(0) if len(values) == 4 else None
            slew, delay, time = values
            instance, port = found.group(3).rsplit("/", 1)
            pins.append(dict(instance=instance, port=port, cell=found.group(4),
                             edge="rise" if found.group(2) == "^" else "fall",
                             cap=cap, slew=slew, delay=delay, time=time))
    raise AssertionError("the report has no data arrival time")


@pytest.fixture(scope="module")
def timed(tmp_path_factory):
    for tool in ("yosys", "sta"):
        assert shutil.which(tool) is not None, f"{tool} is not on PATH"
    assert SAMPLE.exists(), f"{SAMPLE} is missing"
    folder = tmp_path_factory.mktemp("paths")
    netlist = folder / "path_sample.v"
    subprocess.run(["yosys", "-q", "-c", str(REPO / "synth" / "path_sample.tcl"), "--",
                    str(SAMPLE), str(DESIGN), str(netlist)],
                   check=True, capture_output=True, text=True, timeout=120)
    environment = dict(os.environ, EPOCHARC_PATHS_LIBERTY=str(SAMPLE), EPOCHARC_PATHS_NETLIST=str(netlist),
                       EPOCHARC_PATHS_TOP="path_sample", EPOCHARC_PATHS_SDC=str(REPO / "sta" / "path_sample.sdc"),
                       EPOCHARC_PATHS_OUT=str(folder / "sta"), EPOCHARC_PATHS_COUNT="1")
    subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(REPO / "sta" / "paths.tcl")],
                   check=True, capture_output=True, text=True, timeout=120, env=environment)
    blocks = (folder / "sta" / "checks.txt").read_text().split("Startpoint:")[1:]
    assert len(blocks) == 2, "one rise and one fall path expected"
    return parse_liberty(SAMPLE.read_text()), [read_path(block) for block in blocks]


def cell_group(library, name):
    for cell in library.get_groups("cell"):
        if text(cell.args[0]) == name:
            return cell
    raise AssertionError(f"{SAMPLE} has no cell {name}")


def arcs(library, cell_name, related, output):
    for pin in cell_group(library, cell_name).get_groups("pin"):
        if text(pin.args[0]) != output:
            continue
        for timing in pin.get_groups("timing"):
            if text(timing["related_pin"]) == related:
                yield timing


def sole_source(library, cell_name, related, output, edge):
    """True where no other input has an arc to this output edge."""
    for pin in cell_group(library, cell_name).get_groups("pin"):
        if text(pin.args[0]) == output:
            return all(text(timing["related_pin"]) == related for timing in pin.get_groups("timing")
                       if timing.get_groups(f"cell_{edge}"))
    raise AssertionError(f"{cell_name} has no pin {output}")


def senses_allow(timing, input_edge, output_edge):
    kind = text(timing["timing_type"]) if timing["timing_type"] is not None else "combinational"
    if kind == "rising_edge":
        return input_edge == "rise"
    if kind != "combinational":
        return False
    sense = text(timing["timing_sense"])
    if sense == "positive_unate":
        return input_edge == output_edge
    if sense == "negative_unate":
        return input_edge != output_edge
    return sense == "non_unate"


def lookup(library, timing, table_name, slew, load):
    tables = timing.get_groups(table_name)
    assert len(tables) == 1, f"{table_name} missing"
    table = tables[0]
    template = [candidate for candidate in library.get_groups("lu_table_template")
                if text(candidate.args[0]) == text(table.args[0])]
    assert len(template) == 1, f"template {text(table.args[0])} missing"
    assert text(template[0]["variable_1"]) == "input_net_transition"
    assert text(template[0]["variable_2"]) == "total_output_net_capacitance"

    # a table repeats its template's indices only where they differ
    index_1, index_2 = (numbers(table[name] if table[name] is not None else template[0][name])
                        for name in ("index_1", "index_2"))
    values = [[float(word) for word in row.replace(",", " ").split()]
              for row in (text(value) for value in table["values"])]
    return bilinear(index_1, index_2, values, slew, load)


def stage_figures(library, source, target, swap=False):
    """Delay and output slew of one stage from the tables, the slowest arc that fits."""
    output_edge = target["edge"]
    if swap:
        output_edge = "fall" if output_edge == "rise" else "rise"
    found = []
    for timing in arcs(library, source["cell"], source["port"], target["port"]):
        if senses_allow(timing, source["edge"], target["edge"]):
            found.append((lookup(library, timing, f"cell_{output_edge}", source["slew"], target["cap"]),
                          lookup(library, timing, f"{output_edge}_transition", source["slew"], target["cap"])))
    assert found, f"{source['cell']} has no arc {source['port']} to {target['port']}"
    return max(found)


def stages(pins):
    return [(pins[index], pins[index + 1]) for index in range(0, len(pins) - 1, 2)]


# Each stage's delay and slew are interpolated at the input slew and the
# net load that OpenSTA reports, and the delays add up to its arrival.
# OpenSTA keeps the largest slew of every arc into a pin, so a stage's own
# slew is held equal only where no other input drives that edge.
@pytest.mark.parametrize("which", [0, 1], ids=["rise", "fall"])
def test_arrival_recomputed_from_the_tables(timed, which):
    library, paths = timed
    pins, arrival = paths[which]
    assert pins[-1]["edge"] == ("rise" if which == 0 else "fall")
    total = 0.0
    for source, target in stages(pins):
        delay, slew = stage_figures(library, source, target)
        assert delay == pytest.approx(target["delay"], abs=TOLERANCE), f"{target['instance']} delay"
        if sole_source(library, source["cell"], source["port"], target["port"], target["edge"]):
            assert slew == pytest.approx(target["slew"], abs=TOLERANCE), f"{target['instance']} slew"
        else:
            assert slew <= target["slew"] + TOLERANCE, f"{target['instance']} slew"
        total += delay
    assert total == pytest.approx(arrival - pins[0]["time"], abs=TOLERANCE * len(pins))


# the hand sum with rise and fall swapped, or doubled, lies outside the tolerance
@pytest.mark.parametrize("which", [0, 1], ids=["rise", "fall"])
def test_hand_check_is_tight_enough(timed, which):
    library, paths = timed
    pins, arrival = paths[which]
    total = sum(stage_figures(library, source, target)[0] for source, target in stages(pins))
    swapped = sum(stage_figures(library, source, target, swap=True)[0] for source, target in stages(pins))
    reported = arrival - pins[0]["time"]
    assert abs(swapped - reported) > 10 * TOLERANCE * len(pins)
    assert abs(2 * total - reported) > 10 * TOLERANCE * len(pins)
