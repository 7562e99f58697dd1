import math
import re

import numpy as np
import pytest
from liberty.parser import parse_liberty

import handsim
from handsim import REPO, VDD, text

REPORT = REPO / "reports" / "corners" / "fits_only_gate.txt"
FITS = REPO / "reports" / "devices" / "fits.txt"
LIBRARY = REPO / "liberty" / "hd_sample__tt_025C_1v80.lib"
CORNER = "tt_125C_1v80_scaled"
CELL = "sky130_fd_sc_hd__inv_1"
ARC = "Y/A/combinational"
TABLE = "cell_fall"
SLEW = 0.01
EXPECTED_LOAD = 0.181284
NETLIST = REPO / "netlists" / f"{CELL}.spice"
MODEL_PREFIX = "sky130_fd_pr__"
HOT = 125
ROOM = 25

T0 = 298.15
ZERO_CELSIUS = 273.15
SLEW_SPAN = 0.6
HALVINGS = 60
START = 0.2

# At this load the ramp term is about a quarter of a picosecond, so a
# swapped input sense moves the value by only 0.07%. The hand value is held
# to 0.02%, which the rounding of the printed fits (near 0.002% here)
# clears by a wide margin.
HAND_SHARE = 2e-4

# ns
AGREEMENT = 0.3e-3

NUMBER = r"[+-]?\d+(?:\.\d+)?(?:[eE][+-]?\d+)?"
POINT = re.compile(rf"(\S+) (\S+) (cell_rise|cell_fall) ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER}) "
                   rf"({NUMBER})% ({NUMBER})( FAIL)?")
SUMMARY = re.compile(rf"(\S+) (\S+) (cell_rise|cell_fall) at ({NUMBER}) ns: "
                     rf"(?:pass|FAIL, \d+ of \d+ loads missed), (\d+) loads, worst .*")
FLAVOUR = re.compile(r"(\w+) \((n|p)-channel, [^()]*\)")
ROW = re.compile(rf"\s*({NUMBER})" + rf"\s+({NUMBER}) \+- {NUMBER}" * 5 + rf"(?:\s+{NUMBER}%){{5}}\s+{NUMBER}")
PAIRS = re.compile(r"^fits: (\d+) of (\d+) flavour and width pairs", re.MULTILINE)

SAMPLE_REPORT = "\n".join([
    "sky130_fd_sc_hd__inv_1 Y/A/combinational cell_fall at 0.01 ns: pass, 2 loads, worst +0.34% (+1.59 ps) "
    "at 0.124586 pF",
    "sky130_fd_sc_hd__inv_1 Y/A/combinational cell_fall 0.01 0.124586 0.474373 0.472787 +0.34% 23.64",
    "sky130_fd_sc_hd__inv_1 Y/A/combinational cell_fall 0.01 0.181284 0.683758 0.681643 +0.31% 34.08",
])

SAMPLE_FITS = "\n".join([
    "nfet_01v8 (n-channel, used by 10 cells)",
    "  W um  K0 uA/V^alpha    km                V_T0 V              alpha_T mV/C      alpha             rms"
    "       0 C    50 C   125 C  150 C*  sensitivity",
    "  0.65  287.46 +- 0.31   -0.5969 +- 0.0045 0.7718 +- 0.0012    -0.4859 +- 0.0058 1.1356 +- 0.0033  0.6%"
    "   -0.9%   -0.7%   +1.8%   +2.5%   +0.209",
    "",
    "fits: 1 of 1 flavour and width pairs within 5% at 0, 50 and 125 C",
])


# report lines

def gate_points(report, cell, arc, table, slew):
    summary_prefix = f"{cell} {arc} {table} at "
    summaries = [line for line in report.splitlines() if line.startswith(f"{summary_prefix}{slew:g} ns: ")]
    if len(summaries) != 1:
        raise ValueError(f"the report has {len(summaries)} summary lines for {cell} {arc} {table} at {slew:g} ns")
    match = SUMMARY.fullmatch(summaries[0])
    if not match:
        raise ValueError(f"garbled summary line: {summaries[0]}")
    count = int(match.group(5))

    points = {}
    for line in report.splitlines():
        if not line.startswith(f"{cell} {arc} {table} ") or line.startswith(summary_prefix):
            continue
        match = POINT.fullmatch(line)
        if not match:
            raise ValueError(f"garbled report line: {line}")
        if float(match.group(4)) != slew:
            continue
        load, fits_only, ngspice, percent, bound_ps = (float(value) for value in match.groups()[4:9])
        if load in points:
            raise ValueError(f"the report gives {load} pF twice: {line}")
        if ngspice <= 0 or abs(100 * (fits_only - ngspice) / ngspice - percent) > 0.005 + 1e-4 / ngspice:
            raise ValueError(f"the error does not follow from the two values: {line}")
        points[load] = {"fits_only": fits_only, "ngspice": ngspice, "percent": percent,
                        "bound_ps": bound_ps, "failed": match.group(10) is not None}
    if not points:
        raise ValueError(f"the report has no load lines for {cell} {arc} {table} at {slew:g} ns")
    if len(points) != count:
        raise ValueError(f"the summary counts {count} loads, the report lists {len(points)}")
    return points


# device fits, K0 in A/V^alpha and alpha_T in V/K

def device_fits(report):
    fits = {}
    flavour, header = None, False
    for number, line in enumerate(report.splitlines(), 1):
        if flavour is None:
            match = FLAVOUR.fullmatch(line)
            if match:
                flavour, header = match.group(1), True
                if flavour in fits:
                    raise ValueError(f"fits.txt:{number}: {flavour} comes twice")
                fits[flavour] = {"channel": match.group(2), "laws": {}}
            continue
        if not line.strip():
            if not fits[flavour]["laws"]:
                raise ValueError(f"fits.txt:{number}: {flavour} has no rows")
            flavour = None
            continue
        if header:
            if line.split()[:2] != ["W", "um"]:
                raise ValueError(f"fits.txt:{number}: {flavour} has no column header")
            header = False
            continue
        match = ROW.fullmatch(line)
        if not match:
            raise ValueError(f"fits.txt:{number}: garbled row: {line}")
        width, k0, km, vt0, alpha_t, alpha = (float(value) for value in match.groups())
        if width in fits[flavour]["laws"]:
            raise ValueError(f"fits.txt:{number}: {flavour} has {width} um twice")
        fits[flavour]["laws"][width] = {"k0": k0 * 1e-6, "km": km, "vt0": vt0, "alpha_t": alpha_t * 1e-3,
                                        "alpha": alpha}
    if flavour is not None and not fits[flavour]["laws"]:
        raise ValueError(f"fits.txt: {flavour} has no rows")

    pairs = PAIRS.search(report)
    listed = sum(len(entry["laws"]) for entry in fits.values())
    if not pairs or int(pairs.group(2)) != listed:
        raise ValueError(f"fits.txt lists {listed} flavour and width pairs, against its count line")
    return fits


def cell_devices(netlist, cell):
    assert netlist.exists(), f"{netlist} is missing"
    inside, devices = False, []
    for line in netlist.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and words and words[0].upper().startswith("X"):
            sizes = dict(word.split("=", 1) for word in words[6:])
            devices.append({"gate": words[2], "model": words[5], "w": float(sizes["w"]), "l": float(sizes["l"])})
    assert inside, f"{netlist} has no subckt {cell}"
    return devices


def device_law(fits, device):
    assert device["model"].startswith(MODEL_PREFIX), f"{device['model']} is not a kit device"
    flavour = device["model"][len(MODEL_PREFIX):]
    assert flavour in fits, f"{FITS.name} has no {flavour}"
    laws = [law for width, law in fits[flavour]["laws"].items() if math.isclose(width, device["w"], rel_tol=1e-9)]
    assert len(laws) == 1, f"{FITS.name} has {len(laws)} fits of {flavour} at {device['w']} um"
    return fits[flavour]["channel"], laws[0]


# the fitted law and the matched square law

def kelvin(celsius):
    return celsius + ZERO_CELSIUS


def threshold(law, temperature):
    return law["vt0"] + law["alpha_t"] * (temperature - T0)


def current(law, gate, temperature):
    overdrive = gate - threshold(law, temperature)
    if overdrive <= 0:
        return 0.0
    return law["k0"] * (temperature / T0) ** law["km"] * overdrive ** law["alpha"]


def matched_drive(law, temperature):
    overdrive = VDD - threshold(law, temperature)
    assert overdrive > 0, f"no overdrive at {temperature} K"
    span = 2 * overdrive / law["alpha"]
    return current(law, VDD, temperature) / span ** 2, VDD - span


def step_delay(k, vt):
    overdrive = VDD - vt
    return 2 * vt / (k * overdrive ** 2) + math.log((1.5 * VDD - 2 * vt) / (0.5 * VDD)) / (k * overdrive)


def stage_factor(law):
    return step_delay(*matched_drive(law, kelvin(HOT))) / step_delay(*matched_drive(law, kelvin(ROOM)))


def switching_threshold(pull_down, pull_up, temperature):
    low, high = 0.0, VDD
    assert current(pull_down, low, temperature) < current(pull_up, VDD, temperature)
    assert current(pull_down, VDD, temperature) > current(pull_up, 0.0, temperature)
    for _ in range(HALVINGS):
        middle = (low + high) / 2
        if current(pull_down, middle, temperature) < current(pull_up, VDD - middle, temperature):
            low = middle
        else:
            high = middle
    middle = (low + high) / 2
    assert current(pull_down, middle, temperature) > 0, f"both sides are off where they meet at {temperature} K"
    return middle


def ramp_term(pull_down, pull_up, slew, sign):
    hot = switching_threshold(pull_down, pull_up, kelvin(HOT))
    room = switching_threshold(pull_down, pull_up, kelvin(ROOM))
    return sign * (hot - room) / VDD * slew / SLEW_SPAN


def fits_only(d25, ramp, factor):
    return d25 + ramp + d25 * (factor - 1)


def agrees_by_hand(hand, report):
    return abs(hand - report) <= HAND_SHARE * abs(report)


# fixtures

@pytest.fixture(scope="module")
def report_text():
    assert REPORT.exists(), f"{REPORT} is missing; flows/fits_only_gate.tcl writes it"
    return REPORT.read_text()


@pytest.fixture(scope="module")
def points(report_text):
    return gate_points(report_text, CELL, ARC, TABLE, SLEW)


@pytest.fixture(scope="module")
def library():
    assert LIBRARY.exists(), f"{LIBRARY} is missing; the sample flow writes it"
    return parse_liberty(LIBRARY.read_text())


@pytest.fixture(scope="module")
def table(library):
    cells = [cell for cell in library.get_groups("cell") if text(cell.args[0]) == CELL]
    assert len(cells) == 1, f"{LIBRARY.name} has {len(cells)} cells {CELL}"
    pin, related, timing_type = ARC.split("/")
    pins = [group for group in cells[0].get_groups("pin") if text(group.args[0]) == pin]
    assert len(pins) == 1, f"{CELL} has {len(pins)} pins {pin}"
    timings = [timing for timing in pins[0].get_groups("timing")
               if text(timing["related_pin"]) == related and text(timing["timing_type"]) == timing_type]
    assert len(timings) == 1, f"{CELL} has {len(timings)} timing groups {ARC}"
    assert text(timings[0]["timing_sense"]) == "negative_unate"
    groups = timings[0].get_groups(TABLE)
    assert len(groups) == 1, f"{CELL} {ARC} has {len(groups)} tables {TABLE}"
    index_1 = handsim.table_index(library, groups[0], "index_1")
    index_2 = handsim.table_index(library, groups[0], "index_2")
    values = np.asarray(groups[0].get_array("values"), dtype=float)
    assert values.shape == (len(index_1), len(index_2)), f"{TABLE} is {values.shape} for its indices"
    return index_1, index_2, values


@pytest.fixture(scope="module")
def load(points, table):
    index_2 = table[1]
    on_grid = [value for value in points if any(math.isclose(value, grid, rel_tol=1e-9) for grid in index_2)]
    assert on_grid, f"no load of the report is a grid load of {LIBRARY.name}"
    return max(on_grid)


@pytest.fixture(scope="module")
def d25(table, load):
    index_1, index_2, values = table
    assert index_1[0] == SLEW, f"{TABLE} starts at {index_1[0]} ns, not {SLEW} ns"
    columns = [j for j, grid in enumerate(index_2) if math.isclose(grid, load, rel_tol=1e-9)]
    assert len(columns) == 1, f"{load} pF is {len(columns)} grid loads"
    return values[0, columns[0]]


@pytest.fixture(scope="module")
def laws():
    assert FITS.exists(), f"{FITS} is missing; flows/devices.tcl writes it"
    fits = device_fits(FITS.read_text())
    devices = cell_devices(NETLIST, CELL)
    assert [device["model"] for device in devices] == [MODEL_PREFIX + "nfet_01v8", MODEL_PREFIX + "pfet_01v8_hvt"]
    found = {}
    for device in devices:
        assert device["gate"] == "A", f"{device['model']} is gated by {device['gate']}"
        assert device["l"] == 0.15, f"{device['model']} has L = {device['l']} um"
        channel, law = device_law(fits, device)
        assert channel not in found, f"{CELL} has two {channel}-channel devices"
        found[channel] = law
    assert set(found) == {"n", "p"}
    return found


@pytest.fixture(scope="module")
def hand(laws, d25):
    ramp = ramp_term(laws["n"], laws["p"], SLEW, +1)
    factor = stage_factor(laws["n"])
    return {"ramp": ramp, "factor": factor, "value": fits_only(d25, ramp, factor)}


@pytest.fixture(scope="module")
def run(library, load, tmp_path_factory):
    assert float(library["slew_derate_from_library"]) == 1.0, "the library derates its slews"
    assert float(library["slew_lower_threshold_pct_rise"]) == 20.0
    assert float(library["slew_upper_threshold_pct_rise"]) == 80.0
    middle_in = VDD * float(library["input_threshold_pct_rise"]) / 100
    middle_out = VDD * float(library["output_threshold_pct_fall"]) / 100

    start, ramp = START * 1e-9, handsim.ramp(SLEW)
    stop = start + ramp + 2e-9 + 40e-9 * load
    # Integrate by gear, as the characteriser's decks do: the default
    # trapezoidal rule reads this delay about 0.4 ps later, past the agreement.
    body = "\n".join([
        ".option method=gear",
        f"va a 0 PWL(0 0 {start:.9g} 0 {start + ramp:.9g} {VDD})",
        f"x1 a vgnd vgnd vpwr vpwr y {CELL}",
        f"cload y 0 {load * 1e-12:.9g}",
        f".tran {handsim.STEP:.3g} {stop:.6g}",
    ])
    measures = {"delay": f"trig v(a) val={middle_in:.6g} rise=1 targ v(y) val={middle_out:.6g} fall=1"}
    folder = tmp_path_factory.mktemp("fits_only_gate")
    values, deck, log = handsim.corner_measures(folder, f"inv_1_{HOT}C", NETLIST, body, measures, HOT)
    return {"value": values["delay"] * 1e9, "deck": deck, "log": log}


# report and grid

def test_report_names_the_corner(report_text):
    assert report_text.startswith(f"# the fits-only gate of {CORNER}, "), report_text.splitlines()[0]


def test_largest_grid_load_of_the_entry(points, table, load):
    assert load == EXPECTED_LOAD
    assert load in points and not points[load]["failed"]


# hand value from the fits

def test_hand_value_matches_the_report(points, load, d25, hand):
    report = points[load]["fits_only"]
    print(f"\nhand {hand['value']:.6f} ns, report {report:.6f} ns "
          f"(d25 {d25:.6f} ns, ramp {hand['ramp'] * 1e3:+.4f} ps, factor {hand['factor']:.6f})")
    assert agrees_by_hand(hand["value"], report), \
        f"hand {hand['value']:.6f} ns against the report's {report:.6f} ns"


def test_swapped_edge_falls_outside(points, load, d25, laws, hand):
    swapped = fits_only(d25, hand["ramp"], stage_factor(laws["p"]))
    print(f"\np-channel in place of the n-channel {swapped:.6f} ns")
    assert not agrees_by_hand(swapped, points[load]["fits_only"])


def test_swapped_sense_falls_outside(points, load, d25, laws, hand):
    falling = fits_only(d25, ramp_term(laws["n"], laws["p"], SLEW, -1), hand["factor"])
    crossed = fits_only(d25, ramp_term(laws["p"], laws["n"], SLEW, +1), hand["factor"])
    print(f"\nfalling input {falling:.6f} ns, pull-up and pull-down crossed {crossed:.6f} ns")
    assert not agrees_by_hand(falling, points[load]["fits_only"])
    assert not agrees_by_hand(crossed, points[load]["fits_only"])


def test_doubled_terms_fall_outside(points, load, d25, hand):
    report = points[load]["fits_only"]
    assert not agrees_by_hand(fits_only(d25, hand["ramp"], 2 * hand["factor"] - 1), report)
    assert not agrees_by_hand(fits_only(d25, 2 * hand["ramp"], hand["factor"]), report)
    assert not agrees_by_hand(2 * hand["value"], report)


# direct ngspice run

def test_deck_states_the_temperature_and_the_ramp(run, load):
    deck = run["deck"]
    assert re.search(rf"^\.temp {HOT}$", deck, re.MULTILINE), deck
    assert re.search(r"^\.option method=gear$", deck, re.MULTILINE), deck
    assert handsim.logged_temperatures(run["log"], HOT) == [float(HOT)]
    assert f'.include "{NETLIST}"' in deck
    assert f"\ncload y 0 {load * 1e-12:.9g}\n" in deck
    ramp = re.search(r"^va a 0 PWL\(0 (\S+) (\S+) (\S+) (\S+) (\S+)\)$", deck, re.MULTILINE)
    assert ramp, deck
    before, start, held, end, after = (float(value) for value in ramp.groups())
    assert (before, held, after) == (0, 0, VDD)
    assert end - start == pytest.approx(SLEW * 1e-9 / 0.6)


def test_ngspice_value_matches_the_report(run, points, load):
    report = points[load]["ngspice"]
    print(f"\nngspice hand {run['value']:.6f} ns, report {report:.6f} ns")
    assert abs(run["value"] - report) <= AGREEMENT, \
        f"hand {run['value']:.6f} ns less report {report:.6f} ns is {(run['value'] - report) * 1e3:+.3f} ps"


# parsers

def test_report_parser_reads_the_sample():
    points = gate_points(SAMPLE_REPORT, CELL, ARC, TABLE, SLEW)
    assert points[0.181284] == {"fits_only": 0.683758, "ngspice": 0.681643, "percent": 0.31,
                                "bound_ps": 34.08, "failed": False}
    assert sorted(points) == [0.124586, 0.181284]


@pytest.mark.parametrize("garbled", [
    SAMPLE_REPORT.replace("0.683758", "0.68x758"),
    SAMPLE_REPORT.replace(" 0.681643 ", " "),
    SAMPLE_REPORT.replace("+0.31%", "+0.31"),
    SAMPLE_REPORT.replace("+0.31%", "+3.10%"),
    SAMPLE_REPORT.replace("34.08", "34.08 MISS"),
    SAMPLE_REPORT.replace("2 loads", "3 loads"),
    SAMPLE_REPORT.replace("pass, 2 loads", "pass 2 loads"),
    SAMPLE_REPORT.replace("0.124586 0.474373", "0.181284 0.474373"),
])
def test_report_parser_refuses_a_garbled_line(garbled):
    with pytest.raises(ValueError):
        gate_points(garbled, CELL, ARC, TABLE, SLEW)


def test_report_parser_refuses_a_missing_entry():
    with pytest.raises(ValueError):
        gate_points(SAMPLE_REPORT, CELL, ARC, "cell_rise", SLEW)
    with pytest.raises(ValueError):
        gate_points(SAMPLE_REPORT, "sky130_fd_sc_hd__buf_1", "X/A/combinational", TABLE, SLEW)
    with pytest.raises(ValueError):
        gate_points(SAMPLE_REPORT, CELL, ARC, TABLE, 0.02)
    with pytest.raises(ValueError):
        gate_points(SAMPLE_REPORT.split("\n")[0], CELL, ARC, TABLE, SLEW)
    with pytest.raises(ValueError):
        gate_points("", CELL, ARC, TABLE, SLEW)


def test_fits_parser_reads_the_sample():
    fits = device_fits(SAMPLE_FITS)
    assert fits == {"nfet_01v8": {"channel": "n", "laws": {0.65: {
        "k0": pytest.approx(287.46e-6), "km": -0.5969, "vt0": 0.7718, "alpha_t": pytest.approx(-0.4859e-3),
        "alpha": 1.1356}}}}


@pytest.mark.parametrize("garbled", [
    SAMPLE_FITS.replace("287.46 +- 0.31", "287.46 0.31"),
    SAMPLE_FITS.replace("-0.5969", "-0.59x69"),
    SAMPLE_FITS.replace("1.1356 +- 0.0033", "1.1356"),
    SAMPLE_FITS.replace("  +0.209", ""),
    SAMPLE_FITS.replace("+1.8%", "+1.8"),
    SAMPLE_FITS.replace("  W um", "  width"),
    SAMPLE_FITS.replace("fits: 1 of 1", "fits: 2 of 2"),
    SAMPLE_FITS.replace("fits: 1 of 1 flavour and width pairs", "fits: all pairs"),
    SAMPLE_FITS.replace("\n\n", "\n" + SAMPLE_FITS.split("\n")[2] + "\n\n"),
])
def test_fits_parser_refuses_a_garbled_row(garbled):
    with pytest.raises(ValueError):
        device_fits(garbled)


def test_missing_fit_fails():
    fits = device_fits(SAMPLE_FITS)
    with pytest.raises(AssertionError):
        device_law(fits, {"model": MODEL_PREFIX + "nfet_01v8", "w": 0.42})
    with pytest.raises(AssertionError):
        device_law(fits, {"model": MODEL_PREFIX + "pfet_01v8_hvt", "w": 1.0})
