import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

REPO = Path(__file__).resolve().parents[2]
SAMPLE = REPO / "liberty" / "hd_sample__tt_025C_1v80.lib"
NETLIST = REPO / "netlists" / "sky130_fd_sc_hd__dfrtp_1.spice"
CELL = "sky130_fd_sc_hd__dfrtp_1"
VDD = 1.8
LOAD = 0.5e-15
STEP = 5e-12


def text(value):
    return str(getattr(value, "value", value)).strip('"')


def sample_library():
    assert SAMPLE.exists(), f"{SAMPLE} is missing; the sample flow writes it"
    return parse_liberty(SAMPLE.read_text())


def sample_cell(library):
    for cell in library.get_groups("cell"):
        if text(cell.args[0]) == CELL:
            return cell
    raise AssertionError(f"{SAMPLE} has no cell {CELL}")


def numbers(attribute):
    return [float(x) for x in text(attribute[0]).split(",")]


# a table repeats its template's indices only where they differ
def table_index(library, group, name):
    if group[name] is not None:
        return numbers(group[name])
    template = text(group.args[0])
    for candidate in library.get_groups("lu_table_template"):
        if text(candidate.args[0]) == template:
            assert candidate[name] is not None, f"template {template} has no {name}"
            return numbers(candidate[name])
    raise AssertionError(f"{SAMPLE} has no template {template}")


def pin_group(cell, name):
    for pin in cell.get_groups("pin"):
        if text(pin.args[0]) == name:
            return pin
    raise AssertionError(f"{CELL} has no pin {name}")


def constraint(library, pin, related, timing_type, table):
    cell = sample_cell(library)
    for timing in pin_group(cell, pin).get_groups("timing"):
        if text(timing["related_pin"]) == related and text(timing["timing_type"]) == timing_type:
            groups = timing.get_groups(table)
            assert groups, f"{pin} {timing_type} has no {table}"
            group = groups[0]
            index_1 = table_index(library, group, "index_1")
            index_2 = table_index(library, group, "index_2")
            values = group.get_array("values")
            return index_1, index_2, np.asarray(values, dtype=float)
    raise AssertionError(f"{CELL} has no {pin} {related} {timing_type} timing")


def models():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert path.exists(), f"{path} is missing"
    return path


def ramp(slew_ns):
    return slew_ns * 1e-9 / 0.6


class Session:
    """One ngspice in pipe mode serving many transients of one deck."""

    def __init__(self, folder, body):
        assert shutil.which("ngspice"), "ngspice is not on PATH"
        assert NETLIST.exists(), f"{NETLIST} is missing"
        self.folder = folder
        deck = folder / "hand.sp"
        deck.write_text(
            "* hand check deck\n"
            f'.lib "{models()}" tt\n'
            f'.include "{NETLIST}"\n'
            ".option scale=1e-6\n"
            ".temp 25\n"
            f"vpwr vpwr 0 {VDD}\n"
            "vgnd vgnd 0 0\n"
            f"{body}\n"
            f"x1 clk d rb vgnd vgnd vpwr vpwr q {CELL}\n"
            f"cq q 0 {LOAD}\n"
            ".end\n")
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        self.process = subprocess.Popen(
            ["ngspice", "-p", str(deck)], cwd=folder, stdin=subprocess.PIPE,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, env=environment)
        self.count = 0

    def command(self, lines):
        self.process.stdin.write("\n".join(lines) + "\necho @@END@@\n")
        self.process.stdin.flush()
        output = []
        while True:
            line = self.process.stdout.readline()
            assert line, "ngspice stopped:\n" + "".join(output[-20:])
            if line.strip() == "@@END@@":
                return output
            output.append(line)

    def run(self, params, stop, nodes):
        self.count += 1
        data = self.folder / f"run{self.count}.txt"
        lines = [f"alterparam {name}={value:.9g}" for name, value in params.items()]
        lines += ["reset", f"tran {STEP:.3g} {stop:.6g}", f"wrdata {data} {' '.join(nodes)}"]
        output = self.command(lines)
        for line in output:
            assert "error" not in line.lower(), line
        table = np.loadtxt(data, ndmin=2)
        assert table.shape[1] == 2 * len(nodes), f"{data} has {table.shape[1]} columns"
        assert table[-1, 0] >= stop * 0.999, f"{data} ends at {table[-1, 0]}"
        return table[:, 0], {node: table[:, 2 * k + 1] for k, node in enumerate(nodes)}

    def close(self):
        self.process.stdin.write("quit\n")
        self.process.stdin.flush()
        self.process.wait(timeout=60)


def crossing(time, value, level, rising, after):
    mask = time >= after
    t, v = time[mask], value[mask]
    if rising:
        hits = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    else:
        hits = np.nonzero((v[:-1] > level) & (v[1:] <= level))[0]
    if not len(hits):
        return None
    k = hits[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def pwl(corners):
    return "PWL(" + " ".join(f"{c}" for point in corners for c in point) + ")"


def test_clk_pin_capacitance_by_charge(tmp_path):
    clk = pin_group(sample_cell(sample_library()), "CLK")
    written = {edge: float(text(clk[f"{edge}_capacitance"])) for edge in ("rise", "fall")}

    # D low, RESET_B released, then one clock pulse
    body = "\n".join([
        ".param tr=3n tf=6n r=0.2n",
        f"vrb rb 0 {pwl([(0, 0), ('0.5n', 0), ('0.55n', VDD)])}",
        "vd d 0 0",
        f"vclk clk 0 PWL(0 0 {{tr-r/2}} 0 {{tr+r/2}} {VDD} {{tf-r/2}} {VDD} {{tf+r/2}} 0)",
    ])
    session = Session(tmp_path, body)
    try:
        params = {"tr": 3e-9, "tf": 6e-9, "r": ramp(0.1)}
        time, waves = session.run(params, 9e-9, ["i(vclk)"])
    finally:
        session.close()
    current = waves["i(vclk)"]

    def charge(start, end):
        mask = (time >= start) & (time <= end)
        return abs(np.trapezoid(current[mask], time[mask]))

    r = params["r"]
    measured = {
        "rise": charge(params["tr"] - r / 2, params["tr"] + r / 2) / VDD * 1e12,
        "fall": charge(params["tf"] - r / 2, params["tf"] + r / 2) / VDD * 1e12,
    }
    for edge in ("rise", "fall"):
        assert measured[edge] == pytest.approx(written[edge], rel=0.05), (edge, measured, written)


def search(session, bracket, judge, steps=8):
    passing, failing = bracket
    assert judge(passing), f"the passing end {passing} fails"
    assert not judge(failing), f"the failing end {failing} passes"
    for _ in range(steps):
        middle = (passing + failing) / 2
        if judge(middle):
            passing = middle
        else:
            failing = middle
    return passing


def test_hold_entry_by_second_search(tmp_path):
    related, constrained, values = constraint(sample_library(), "D", "CLK", "hold_rising", "rise_constraint")
    i, j = 1, 1
    written = values[i, j] * 1e-9
    clock_ramp, data_ramp = ramp(related[i]), ramp(constrained[j])

    # Q set to 1, D back to 0, then the clock edge and D rising after it
    tc = 12e-9
    stop = tc + 8e-9
    body = "\n".join([
        f".param tc={tc} rc={clock_ramp} th=1n rd={data_ramp}",
        f"vrb rb 0 {pwl([(0, 0), ('0.5n', 0), ('0.55n', VDD)])}",
        f"vd d 0 PWL(0 {VDD} 5n {VDD} 5.05n 0 {{tc+th-rd/2}} 0 {{tc+th+rd/2}} {VDD})",
        f"vclk clk 0 PWL(0 0 2n 0 2.05n {VDD} 3.5n {VDD} 3.55n 0 {{tc-rc/2}} 0 {{tc+rc/2}} {VDD})",
    ])
    session = Session(tmp_path, body)
    reference = {}

    def delay_and_kept(hold):
        time, waves = session.run({"th": hold, "tc": tc, "rc": clock_ramp, "rd": data_ramp},
                                  stop, ["v(q)"])
        q = waves["v(q)"]
        start = tc - clock_ramp / 2
        assert np.interp(start, time, q) > 0.9 * VDD, "Q is not high before the clock edge"
        middle = crossing(time, q, VDD / 2, False, start)
        if middle is None:
            return None, False
        arrived = crossing(time, q, 0.1 * VDD, False, middle)
        if arrived is None:
            return middle - tc, False
        return middle - tc, bool(q[time >= arrived].max() <= 0.1 * VDD)

    def judge(hold):
        delay, kept = delay_and_kept(hold)
        return kept and delay <= 1.10 * reference["delay"]

    try:
        reference["delay"], kept = delay_and_kept(2e-9)
        assert kept, "the undisturbed run does not capture 0"
        found = search(session, (written + 0.12e-9, written - 0.08e-9), judge)
    finally:
        session.close()
    assert abs(found - written) <= max(5e-12, 0.05 * abs(written)), (found, written)


def test_removal_entry_by_second_search(tmp_path):
    related, constrained, values = constraint(sample_library(), "RESET_B", "CLK", "removal_rising",
                                              "rise_constraint")
    i, j = 1, 1
    written = values[i, j] * 1e-9
    clock_ramp, reset_ramp = ramp(related[i]), ramp(constrained[j])

    # D high and RESET_B held low through the clock edge, released after it
    tc = 6e-9
    stop = tc + 8e-9
    body = "\n".join([
        f".param tc={tc} rc={clock_ramp} tv=1n rr={reset_ramp}",
        f"vrb rb 0 PWL(0 0 {{tc+tv-rr/2}} 0 {{tc+tv+rr/2}} {VDD})",
        f"vd d 0 {VDD}",
        f"vclk clk 0 PWL(0 0 {{tc-rc/2}} 0 {{tc+rc/2}} {VDD})",
    ])
    session = Session(tmp_path, body)

    def judge(removal):
        time, waves = session.run({"tv": removal, "tc": tc, "rc": clock_ramp, "rr": reset_ramp},
                                  stop, ["v(q)"])
        q = waves["v(q)"]
        start = min(tc - clock_ramp / 2, tc + removal - reset_ramp / 2)
        return bool(q[time >= start].max() <= 0.1 * VDD)

    try:
        found = search(session, (written + 0.12e-9, written - 0.08e-9), judge)
    finally:
        session.close()
    assert abs(found - written) <= max(5e-12, 0.05 * abs(written)), (found, written)
