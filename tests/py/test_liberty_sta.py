import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]
CASES = REPO / "tests" / "cases" / "liberty"
CELL = "sky130_fd_sc_hd__dfrtp_1"

# a grid point of the synthetic tables, on both axes
SLEW = 0.5
LOAD = 0.01

TOP = f"""module top (clk, d, rb, q);
  input clk, d, rb;
  output q;
  {CELL} u1 (.CLK(clk), .D(d), .RESET_B(rb), .Q(q));
endmodule
"""


def run_sta(folder, library_path, extra=""):
    sta = shutil.which("sta")
    assert sta is not None, "OpenSTA (sta) is not on PATH"
    script = folder / "read.tcl"
    script.write_text(f"read_liberty {library_path}\n{extra}")
    result = subprocess.run([sta, "-no_init", "-exit", str(script)],
                            capture_output=True, text=True, timeout=120)
    lines = (result.stdout + result.stderr).splitlines()
    return result.returncode, lines


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sta")
    library_path = folder / "hd_seq.lib"
    json_path = folder / "discovery.json"
    environment = dict(os.environ, EPOCHARC_BUILD=str(folder / "build"))
    subprocess.run(
        ["tclsh", str(CASES / "write_case.tcl"), str(library_path), str(json_path), "dfrtp_1", "dlclkp_4"],
        check=True, capture_output=True, text=True, timeout=300, env=environment)
    return folder, library_path, json.loads(json_path.read_text())


def test_sta_reads_written_library_cleanly(library):
    folder, library_path, _ = library
    code, lines = run_sta(folder, library_path,
                          "report_lib_cell hd_seq/sky130_fd_sc_hd__dfrtp_1\n"
                          "report_lib_cell hd_seq/sky130_fd_sc_hd__dlclkp_4\n")
    assert code == 0
    assert [line for line in lines if "Warning" in line or "Error" in line] == []
    report = "\n".join(lines)
    for expected in ("Reg Clk to Q", "Reg Set/Clr", "setup", "hold", "recovery", "removal", "width"):
        assert expected in report, expected


def dcalc(lines):
    """{(input edge, output edge): (delay, slew)} from report_dcalc."""
    found, edges, delay = {}, None, None
    for line in lines:
        heading = re.match(r"^CLK ([\^v]) -> Q ([\^v])$", line.strip())
        if heading:
            edges, delay = heading.groups(), None
            continue
        value = re.match(r"^(Delay|Slew) = ([-0-9.eE+]+)$", line.strip())
        if value and edges:
            if value.group(1) == "Delay":
                delay = float(value.group(2))
            elif delay is not None:
                found[edges] = (delay, float(value.group(2)))
    return found


# OpenSTA's delay calculation at a grid point must give the written entry,
# so a swapped rise and fall table or a scaled unit shows
def test_sta_times_clock_to_q_from_the_written_tables(library):
    folder, library_path, discovery = library
    (folder / "top.v").write_text(TOP)
    code, lines = run_sta(folder, library_path,
                          f"read_verilog {folder / 'top.v'}\nlink_design top\n"
                          f"set_input_transition {SLEW} [get_ports clk]\n"
                          f"set_load {LOAD} [get_ports q]\n"
                          "report_dcalc -from u1/CLK -to u1/Q -digits 6\n")
    assert code == 0, "\n".join(lines)
    timed = dcalc(lines)
    assert sorted(timed) == [("^", "^"), ("^", "v")], "\n".join(lines)
    tables = discovery[CELL]["tables"]["Q/CLK/rising_edge"]

    def entry(name):
        table = tables[name]
        return table["values"][table["index_1"].index(SLEW)][table["index_2"].index(LOAD)]

    for output, edge in (("^", "rise"), ("v", "fall")):
        delay, slew = timed[("^", output)]
        assert delay == pytest.approx(entry(f"cell_{edge}"), abs=1e-6), (edge, delay)
        assert slew == pytest.approx(entry(f"{edge}_transition"), abs=1e-6), (edge, slew)
    assert entry("cell_rise") != pytest.approx(entry("cell_fall"), abs=1e-3)
