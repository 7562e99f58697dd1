import os
import re
import shutil
import subprocess

import pytest
from liberty.parser import parse_liberty

import handsim
from handsim import REPO, text

PATCH = REPO / "tests" / "faults" / "alpha_t_sign.patch"
GATE_REPORT = REPO / "reports" / "corners" / "fits_only_gate.txt"
ROOM_LIBRARY = REPO / "liberty" / "hd_sample__tt_025C_1v80.lib"
CELL = "sky130_fd_sc_hd__inv_1"
ARC = "Y/A/combinational"
TABLE = "cell_fall"
SLEW = 0.01
LOAD = 0.181284
NFET = ("sky130_fd_pr__nfet_01v8", 0.65)
PFET = ("sky130_fd_pr__pfet_01v8_hvt", 1.0)
HOT = 125.0

# ns
SHARE = 0.05
FLOOR = 0.002

# inv_1 is one stage gated by A, so its share is the whole 25 C delay
FACTORS = """\
lassign $argv repo json
lappend auto_path [file join $repo tcl]
package require epocharc
::epocharc::read_kit sky130_fd_sc_hd -corner tt_025C_1v80
::epocharc::fit_devices -cells sky130_fd_sc_hd__inv_1 -jobs 2 -json $json
set fits $::epocharc::devices::fits
set down [list [list %(nfet)s]]
set up [list [list %(pfet)s]]
puts "factor [::epocharc::scale::stage_factor $down fall $fits 1.8 %(hot)s matched]"
puts "ramp [::epocharc::scale::ramp_shift rise $down $up $fits 1.8 %(slew)s %(hot)s]"
"""

POINT = re.compile(rf"{CELL} {re.escape(ARC)} {TABLE} (\S+) (\S+) (\S+) (\S+) (\S+)% (\S+)( FAIL)?")


def environment(**values):
    result = dict(os.environ, OMP_NUM_THREADS="1", **values)
    result.pop("EPOCHARC_CACHE", None)
    return result


def gate_point(report, slew, load):
    found = []
    for line in report.splitlines():
        match = POINT.fullmatch(line.strip())
        if match and float(match.group(1)) == slew and float(match.group(2)) == load:
            found.append(match)
    if len(found) != 1:
        raise ValueError(f"the gate report has {len(found)} lines for {CELL} {ARC} {TABLE} at {slew} ns, {load} pF")
    values = found[0].groups()
    try:
        return {"fits_only": float(values[2]), "measured": float(values[3])}
    except ValueError:
        raise ValueError(f"garbled gate report line: {found[0].group(0)}") from None


def room_delay(slew, load):
    library = parse_liberty(ROOM_LIBRARY.read_text())
    cells = [cell for cell in library.get_groups("cell") if text(cell.args[0]) == CELL]
    assert len(cells) == 1, f"{ROOM_LIBRARY.name} has {len(cells)} cells {CELL}"
    pins = [pin for pin in cells[0].get_groups("pin") if text(pin.args[0]) == "Y"]
    timings = [timing for timing in pins[0].get_groups("timing") if text(timing["related_pin"]) == "A"]
    assert len(timings) == 1, f"{CELL} Y has {len(timings)} timing groups from A"
    tables = timings[0].get_groups(TABLE)
    assert len(tables) == 1, f"{CELL} has {len(tables)} {TABLE} tables"
    slews = handsim.table_index(library, tables[0], "index_1")
    loads = handsim.table_index(library, tables[0], "index_2")
    assert slew in slews and load in loads, f"{slew} ns, {load} pF is no grid point of {TABLE}"
    return tables[0].get_array("values")[slews.index(slew)][loads.index(load)]


def factors(folder, repo, build):
    script = folder / "factors.tcl"
    script.write_text(FACTORS % {"nfet": " ".join(map(str, NFET)), "pfet": " ".join(map(str, PFET)),
                                 "hot": HOT, "slew": SLEW})
    result = subprocess.run(["tclsh", str(script), str(repo), str(folder / "fits.json")], capture_output=True,
                            text=True, timeout=600, env=environment(EPOCHARC_BUILD=str(build),
                                                                    EPOCHARC_MODELS=str(build / "models")))
    assert result.returncode == 0, f"the factors stopped:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}"
    values = dict(line.split(" ", 1) for line in result.stdout.splitlines() if line.startswith(("factor ", "ramp ")))
    assert set(values) == {"factor", "ramp"}, f"no factor and ramp in:\n{result.stdout[-2000:]}"
    return {name: float(value) for name, value in values.items()}


@pytest.fixture(scope="module")
def moved(tmp_path_factory):
    for tool in ("tclsh", "ngspice", "patch"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    assert PATCH.exists(), f"{PATCH} is missing"
    root = tmp_path_factory.mktemp("alpha_t")
    copy = root / "copy"
    for folder in ("tcl", "decks", "netlists"):
        shutil.copytree(REPO / folder, copy / folder)
    applied = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, f"the patch does not apply:\n{applied.stdout}{applied.stderr}"

    # one build folder, so that the second run takes the sweeps from the cache
    build = root / "build"
    result = {}
    for name, repo in (("healthy", REPO), ("patched", copy)):
        folder = root / name
        folder.mkdir()
        result[name] = factors(folder, repo, build)
    return result


def test_the_patch_is_a_marked_test_bug():
    head = PATCH.read_text().splitlines()[0]
    assert "deliberate test bug" in head.lower()


def test_the_patch_moves_the_fast_fall_of_inv_1_past_its_bound(moved):
    point = gate_point(GATE_REPORT.read_text(), SLEW, LOAD)
    room = room_delay(SLEW, LOAD)
    measured = point["measured"]
    bound = max(SHARE * measured, FLOOR)
    errors = {}
    for name, values in moved.items():
        predicted = room + values["ramp"] + room * (values["factor"] - 1.0)
        errors[name] = (predicted - measured) / measured
        print(f"{name}: factor {values['factor']:.5f}, ramp {values['ramp'] * 1000:+.4f} ps, "
              f"{predicted:.6f} ns against {measured:.6f} ns, {100 * errors[name]:+.2f}%")
    print(f"the alpha_T patch moves {CELL} {TABLE} at {SLEW} ns, {LOAD} pF from {100 * errors['healthy']:+.2f}% "
          f"to {100 * errors['patched']:+.2f}%, bound {100 * bound / measured:.2f}%")
    assert abs(errors["healthy"]) * measured <= bound
    assert abs(errors["patched"]) * measured > bound
    assert errors["patched"] - errors["healthy"] > 0.05


def test_the_healthy_factor_gives_the_gate_report_value(moved):
    point = gate_point(GATE_REPORT.read_text(), SLEW, LOAD)
    room = room_delay(SLEW, LOAD)
    healthy = moved["healthy"]
    predicted = room + healthy["ramp"] + room * (healthy["factor"] - 1.0)
    assert abs(predicted - point["fits_only"]) <= 2e-6, f"{predicted:.6f} ns against the report's {point['fits_only']}"


def test_gate_point_refuses_a_missing_or_garbled_line():
    line = f"{CELL} {ARC} {TABLE} 0.01 0.181284 0.706800 0.681643 +3.69% 34.08"
    assert gate_point(line, 0.01, 0.181284) == {"fits_only": 0.7068, "measured": 0.681643}
    with pytest.raises(ValueError):
        gate_point(line, 0.01, 0.12)
    with pytest.raises(ValueError):
        gate_point(line.replace("0.681643", "0.68x643"), 0.01, 0.181284)
    with pytest.raises(ValueError):
        gate_point("\n".join([line, line]), 0.01, 0.181284)
