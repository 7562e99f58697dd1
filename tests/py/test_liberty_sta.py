import shutil
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]
CASES = REPO / "tests" / "cases" / "liberty"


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
    subprocess.run(
        ["tclsh", str(CASES / "write_case.tcl"), str(library_path), str(folder / "discovery.json"),
         "dfrtp_1", "dlclkp_4"],
        check=True, capture_output=True, text=True, timeout=300)
    return folder, library_path


def test_sta_reads_written_library_cleanly(library):
    folder, library_path = library
    code, lines = run_sta(folder, library_path,
                          "report_lib_cell hd_seq/sky130_fd_sc_hd__dfrtp_1\n"
                          "report_lib_cell hd_seq/sky130_fd_sc_hd__dlclkp_4\n")
    assert code == 0
    assert [line for line in lines if "Warning" in line or "Error" in line] == []
    report = "\n".join(lines)
    for expected in ("Reg Clk to Q", "Reg Set/Clr", "setup", "hold", "recovery", "removal", "width"):
        assert expected in report, expected


@pytest.mark.parametrize("damage", ["unclosed", "unknown_template"])
def test_sta_check_fails_on_a_damaged_library(library, damage):
    folder, library_path = library
    whole = library_path.read_text()
    if damage == "unclosed":
        damaged = whole[:whole.rstrip().rfind("}")]
    else:
        damaged = whole.replace('cell_rise ("del_1_3_3")', 'cell_rise ("del_9_9_9")')
    assert damaged != whole
    garbled = folder / f"{damage}.lib"
    garbled.write_text(damaged)
    code, lines = run_sta(folder, garbled)
    assert code != 0 or [line for line in lines if "Warning" in line or "Error" in line]
