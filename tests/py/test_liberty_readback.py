import itertools
import json
import os
import re
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

REPO = Path(__file__).resolve().parents[2]
CASES = REPO / "tests" / "cases" / "liberty"
CELLS = ["dfrtp_1", "dlclkp_4"]
SAMPLE = REPO / "liberty" / "hd_sample__tt_025C_1v80.lib"
SAMPLE_CELLS = re.findall(r"sky130_fd_sc_hd__\w+", (REPO / "flows" / "hd_sample_cells.tcl").read_text())
EXPRESSION_ATTRIBUTES = ["clocked_on", "next_state", "clear", "preset", "enable", "data_in"]


def text(value):
    return str(getattr(value, "value", value))


# Liberty boolean expressions: ! and ' negate, & * and juxtaposition are
# AND, ^ is XOR, | and + are OR.
def tokens_of(expression):
    tokens = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|[01]|[!'&*|+^()]|\S", expression)
    for token in tokens:
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*|[01]|[!'&*|+^()]", token):
            raise ValueError(f"bad character {token!r} in {expression!r}")
    return tokens


class Expression:
    def __init__(self, expression):
        self.tokens = tokens_of(expression)
        self.position = 0
        self.tree = self.parse_or()
        if self.position != len(self.tokens):
            raise ValueError(f"unexpected {self.tokens[self.position]!r} in {expression!r}")

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        if token is None:
            raise ValueError("expression ends early")
        self.position += 1
        return token

    def parse_or(self):
        node = self.parse_xor()
        while self.peek() in ("|", "+"):
            self.take()
            node = ("or", node, self.parse_xor())
        return node

    def parse_xor(self):
        node = self.parse_and()
        while self.peek() == "^":
            self.take()
            node = ("xor", node, self.parse_and())
        return node

    def parse_and(self):
        node = self.parse_unary()
        while self.peek() in ("&", "*") or (self.peek() is not None and self.peek() not in ("|", "+", "^", ")", "'")):
            if self.peek() in ("&", "*"):
                self.take()
            node = ("and", node, self.parse_unary())
        return node

    def parse_unary(self):
        token = self.take()
        if token == "!":
            node = ("not", self.parse_unary())
        elif token == "(":
            node = self.parse_or()
            if self.take() != ")":
                raise ValueError("missing )")
        elif re.fullmatch(r"[01]", token):
            node = ("const", int(token))
        elif re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", token):
            node = ("var", token)
        else:
            raise ValueError(f"unexpected {token!r}")
        while self.peek() == "'":
            self.take()
            node = ("not", node)
        return node

    def names(self, node=None):
        node = self.tree if node is None else node
        if node[0] == "var":
            return {node[1]}
        if node[0] == "const":
            return set()
        return set().union(*(self.names(child) for child in node[1:]))

    def value(self, levels, node=None):
        node = self.tree if node is None else node
        kind = node[0]
        if kind == "var":
            return levels[node[1]]
        if kind == "const":
            return node[1]
        if kind == "not":
            return 1 - self.value(levels, node[1])
        first, second = self.value(levels, node[1]), self.value(levels, node[2])
        return {"and": first & second, "or": first | second, "xor": first ^ second}[kind]


def equivalent(first, second):
    left, right = Expression(first), Expression(second)
    names = sorted(left.names() | right.names())
    for bits in itertools.product((0, 1), repeat=len(names)):
        levels = dict(zip(names, bits))
        if left.value(levels) != right.value(levels):
            return False
    return True


# a library written from cells as discovered with synthetic tables, and the
# committed sample against a fresh discovery of its cells from the committed
# netlists
@pytest.fixture(scope="module", params=["cases", "sample"])
def written(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp("liberty")
    json_path = folder / "discovery.json"
    environment = dict(os.environ, EPOCHARC_BUILD=str(folder / "build"))
    if request.param == "cases":
        library_path = folder / "readback.lib"
        subprocess.run(
            ["tclsh", str(CASES / "write_case.tcl"), str(library_path), str(json_path), *CELLS],
            check=True, capture_output=True, text=True, timeout=300, env=environment)
    else:
        library_path = SAMPLE
        assert library_path.exists(), f"{library_path} is missing; the sample flow writes it"
        subprocess.run(
            ["tclsh", str(CASES / "discovery_json.tcl"), str(json_path), *SAMPLE_CELLS],
            check=True, capture_output=True, text=True, timeout=300, env=environment)
    library = parse_liberty(library_path.read_text())
    discovery = json.loads(json_path.read_text())
    return library_path, library, discovery


@pytest.fixture(scope="module")
def written_cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tables")
    library_path, json_path = folder / "tables.lib", folder / "tables.json"
    subprocess.run(
        ["tclsh", str(CASES / "write_case.tcl"), str(library_path), str(json_path), *CELLS],
        check=True, capture_output=True, text=True, timeout=300,
        env=dict(os.environ, EPOCHARC_BUILD=str(folder / "build")))
    return parse_liberty(library_path.read_text()), json.loads(json_path.read_text())


def test_evaluator_tells_functions_apart():
    assert equivalent("(D&!SCE) | (SCD&SCE)", "D SCE' + SCD*SCE")
    assert equivalent("A^B", "A&!B | !A&B")
    assert not equivalent("IQ", "IQ_N")
    assert not equivalent("(D&DE) | (IQ&!DE)", "(D&DE) | (IQ&DE)")
    with pytest.raises(ValueError):
        Expression("IQ &")
    with pytest.raises(ValueError):
        Expression("(D")


def test_cells_and_pins(written):
    _, library, discovery = written
    cells = {text(cell.args[0]): cell for cell in library.get_groups("cell")}
    assert sorted(cells) == sorted(discovery)
    for name, found in discovery.items():
        pins = {text(pin.args[0]): pin for pin in cells[name].get_groups("pin")}
        assert sorted(pins) == sorted(found["pins"])
        for pin_name, attributes in found["pins"].items():
            assert text(pins[pin_name]["direction"]) == attributes["direction"]


def test_functions_by_truth_table(written):
    _, library, discovery = written
    checked = 0
    for name, found in discovery.items():
        cell = library.get_group("cell", name)
        for pin_name, attributes in found["pins"].items():
            pin = cell.get_group("pin", pin_name)
            for key in ("function", "state_function"):
                if key in attributes:
                    assert equivalent(text(pin[key]), attributes[key]), (name, pin_name, key)
                    checked += 1
                else:
                    assert pin.get(key) is None, (name, pin_name, key)
    # every output has a function or a state function
    assert checked == sum(1 for found in discovery.values()
                          for attributes in found["pins"].values() if attributes["direction"] == "output")


def test_state_groups_by_truth_table(written):
    _, library, discovery = written
    for name, found in discovery.items():
        cell = library.get_group("cell", name)
        group = found["group"]
        if group["kind"] in ("ff", "latch"):
            state = cell.get_groups(group["kind"])
            assert len(state) == 1
            state = state[0]
            assert [text(argument) for argument in state.args] == group["names"]
            for key in EXPRESSION_ATTRIBUTES:
                if key in group["attributes"]:
                    assert equivalent(text(state[key]), group["attributes"][key]), (name, key)
                else:
                    assert state.get(key) is None, (name, key)
        elif group["kind"] == "clock_gate":
            assert text(cell["clock_gating_integrated_cell"]) == group["attributes"]["clock_gating_integrated_cell"]
            assert len(cell.get_groups("statetable")) == 1
        else:
            assert group["kind"] == "combinational", (name, group["kind"])
            for kind in ("ff", "latch", "statetable"):
                assert not cell.get_groups(kind), (name, kind)


def test_timing_types_and_senses(written):
    _, library, discovery = written
    for name, found in discovery.items():
        cell = library.get_group("cell", name)
        written_arcs = []
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                sense = timing.get("timing_sense")
                written_arcs.append((text(pin.args[0]), text(timing["related_pin"]),
                                     text(timing["timing_type"]), "" if sense is None else text(sense),
                                     tuple(sorted(table.group_name for table in timing.groups))))
        expected = [(arc["pin"], arc["related_pin"], arc["timing_type"], arc.get("timing_sense", ""),
                     tuple(sorted(arc["tables"]))) for arc in found["arcs"]]
        assert sorted(written_arcs) == sorted(expected)


def numbers(attribute):
    return [float(x) for x in text(attribute[0]).strip('"').split(",")]


def table_axis(library, group, name):
    if group[name] is not None:
        return numbers(group[name])
    template = text(group.args[0]).strip('"')
    for candidate in library.get_groups("lu_table_template"):
        if text(candidate.args[0]).strip('"') == template and candidate[name] is not None:
            return numbers(candidate[name])
    return []


# every entry of every table against the tables it was written from
def test_tables_read_back(written_cases):
    library, discovery = written_cases
    checked = 0
    for name, found in discovery.items():
        cell = library.get_group("cell", name)
        for arc in found["arcs"]:
            pin = cell.get_group("pin", arc["pin"])
            timings = [timing for timing in pin.get_groups("timing")
                       if text(timing["related_pin"]).strip('"') == arc["related_pin"]
                       and text(timing["timing_type"]).strip('"') == arc["timing_type"]]
            assert len(timings) == 1, (name, arc["pin"], arc["timing_type"])
            for table_name in arc["tables"]:
                expected = found["tables"][arc["id"]][table_name]
                group = timings[0].get_group(table_name)
                assert table_axis(library, group, "index_1") == expected["index_1"]
                assert table_axis(library, group, "index_2") == expected["index_2"]
                assert group.get_array("values").tolist() == expected["values"], (name, arc, table_name)
                checked += 1
    assert checked == sum(len(arc["tables"]) for found in discovery.values() for arc in found["arcs"]) > 0
