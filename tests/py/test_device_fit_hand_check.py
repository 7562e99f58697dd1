import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from handsim import (REPO, VDD, ZERO_CELSIUS, device_law, device_sweep, fit_device_law, law_ki, models,
                     threshold_estimate, worst_error)

CELL = "sky130_fd_sc_hd__inv_1"
FLAVOURS = {
    "sky130_fd_pr__nfet_01v8": ("n", [0.65]),
    "sky130_fd_pr__pfet_01v8": ("p", [1.0]),
    "sky130_fd_pr__pfet_01v8_hvt": ("p", [1.0]),
}
RANGE_OFFSET = 0.2
JUDGED_FROM = 1.2
SENSITIVITY_TOLERANCE = 1e-4
PARAMETER_RELATIVE = 1e-3
PARAMETER_SIGMAS = 0.05
ERROR_RELATIVE = 0.02
PREDICTION_TOLERANCE = 1e-6
KI_RELATIVE = 1e-6
KI_KELVIN = 398.15

RUN = """\
lassign $argv repo json
lappend auto_path [file join $repo tcl]
package require epocharc
::epocharc::read_kit sky130_fd_sc_hd -corner tt_025C_1v80
set kit [::epocharc::require_kit hand_check]
puts "models [dict get $kit models]"
puts "section [dict get $kit model_section]"
::epocharc::fit_devices -cells sky130_fd_sc_hd__inv_1 -jobs 2 -json $json
"""

KI = """\
lassign $argv repo k0 km vt0 alpha_t alpha vgs kelvin
lappend auto_path [file join $repo tcl]
package require epocharc
set parameters [dict create k0 $k0 km $km vt0 $vt0 alpha_t $alpha_t alpha $alpha]
puts [format %.17g [::epocharc::fit::ki $parameters $vgs $kelvin]]
"""

READ = """\
lassign $argv repo data log type widths
lappend auto_path [file join $repo tcl]
package require epocharc
set temperatures [::epocharc::devices::sweep_temperatures]
set sweep [::epocharc::devices::read_sweep $data [::epocharc::read_text $log] $temperatures $widths 1.8 $type]
puts "gates [llength [dict get $sweep gates]]"
"""

# The p-channel device is biased with its source and body at the supply,
# not negated as in the product's sweep, so the hand run also covers the
# negation.
HAND_DECK = """\
* hand check of the drain currents at {temperature} C
.lib "{models}" tt
.temp {temperature}
vdd vdd 0 {vdd}
vn vdd dn 0
xn dn vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
vp dp 0 0
xp dp 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.control
set num_threads=1
set numdgt=12
op
wrdata {data} i(vn) i(vp)
.endc
.end
"""
HAND_SOURCES = {"sky130_fd_pr__nfet_01v8": 0, "sky130_fd_pr__pfet_01v8_hvt": 1}
HAND_TEMPERATURES = (-40, 125)


def environment(**values):
    result = dict(os.environ, OMP_NUM_THREADS="1", **values)
    result.pop("EPOCHARC_CACHE", None)
    return result


def tclsh(folder, name, script, *args):
    assert shutil.which("tclsh"), "tclsh is not on PATH"
    path = folder / name
    path.write_text(script)
    return subprocess.run(["tclsh", str(path), str(REPO), *map(str, args)], capture_output=True, text=True,
                          timeout=120, env=environment())


@pytest.fixture(scope="module")
def fitted(tmp_path_factory):
    for tool in ("tclsh", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    folder = tmp_path_factory.mktemp("device_fits")
    script = folder / "run.tcl"
    script.write_text(RUN)
    path = folder / "fits.json"
    build = folder / "build"
    result = subprocess.run(["tclsh", str(script), str(REPO), str(path)], capture_output=True, text=True,
                            timeout=600, env=environment(EPOCHARC_BUILD=str(build),
                                                         EPOCHARC_MODELS=str(folder / "models")))
    assert result.returncode == 0, f"fit_devices stopped:\n{result.stdout[-3000:]}\n{result.stderr[-3000:]}"
    kit = dict(line.split(" ", 1) for line in result.stdout.splitlines()
               if line.startswith(("models ", "section ")))
    assert path.exists(), f"fit_devices wrote no {path}"
    return {"json": json.loads(path.read_text()), "build": build, "kit": kit}


def flavour(fits, model):
    found = [entry for entry in fits["flavours"] if entry["model"] == model]
    assert len(found) == 1, f"{len(found)} entries for {model}"
    return found[0]


def width_fit(fits, model, width):
    found = [entry for entry in flavour(fits, model)["widths"] if entry["width"] == width]
    assert len(found) == 1, f"{len(found)} entries for {model} at {width} um"
    return found[0]


def sweep_of(fits, model):
    entry = flavour(fits, model)
    widths = [width["width"] for width in entry["widths"]]
    return widths, device_sweep(Path(entry["sweep"]), widths)


def fitted_points(gates, curves, index, temperatures):
    vgs, kelvin, current, estimates = [], [], [], {}
    for temperature in temperatures:
        estimate = threshold_estimate(gates, curves[temperature]["low"][:, index])
        estimates[temperature + ZERO_CELSIUS] = estimate
        chosen = in_range(gates, estimate + RANGE_OFFSET, VDD)
        vgs.append(gates[chosen])
        kelvin.append(np.full(chosen.sum(), temperature + ZERO_CELSIUS))
        current.append(curves[temperature]["high"][chosen, index])
    return np.concatenate(vgs), np.concatenate(kelvin), np.concatenate(current), estimates


def in_range(gates, low, high):
    return (gates >= low - 1e-9) & (gates <= high + 1e-9)


def within(value, expected, tolerance):
    return abs(value - expected) <= tolerance


def correlation(covariance):
    covariance = np.asarray(covariance)
    sigma = np.sqrt(np.diag(covariance))
    return covariance / np.outer(sigma, sigma)


def sensitivity(cold, hot):
    return (cold - hot) / cold


@pytest.fixture(scope="module")
def hand_currents(fitted, tmp_path_factory):
    folder = tmp_path_factory.mktemp("device_hand")
    library = models()
    assert fitted["kit"] == {"models": str(library), "section": "tt"}, fitted["kit"]
    runs = {}
    for temperature in HAND_TEMPERATURES:
        deck = folder / f"hand_{temperature}.sp"
        data = folder / f"hand_{temperature}.data"
        deck.write_text(HAND_DECK.format(temperature=temperature, models=library, vdd=VDD, data=data))
        runs[temperature] = (data, subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=subprocess.PIPE,
                                                    stderr=subprocess.STDOUT, text=True, env=environment()))
    currents, logs = {}, {}
    for temperature, (data, process) in runs.items():
        output, _ = process.communicate(timeout=300)
        assert process.returncode == 0, \
            f"the hand deck at {temperature} C ended with {process.returncode}:\n{output[-2000:]}"
        logs[temperature] = output
        table = np.loadtxt(data, ndmin=2)
        assert table.shape == (1, 4), f"{data} holds {table.shape}"
        currents[temperature] = np.abs(table[0, 1::2])
    return currents, logs


def test_fit_devices_sweeps_the_inverter_flavours(fitted):
    fits = fitted["json"]
    assert fits["sweep"] == list(range(-40, 151, 5))
    assert (fits["fit"], fits["judge"], fits["extrapolate"]) == ([-40, 25, 85], [0, 50, 125], [150])
    assert fits["t0"] == 298.15 and fits["vdd"] == VDD
    assert sorted(entry["model"] for entry in fits["flavours"]) == sorted(FLAVOURS)
    for model, (kind, widths) in FLAVOURS.items():
        entry = flavour(fits, model)
        assert entry["type"] == kind
        assert [width["width"] for width in entry["widths"]] == widths
        assert entry["cells"] == ([] if model == "sky130_fd_pr__pfet_01v8" else [CELL])
        assert entry["sweep"] == str(fitted["build"] / "work" / "devices" / model / "sweep.data")


def test_hand_runs_are_at_their_temperatures(hand_currents):
    _, logs = hand_currents
    for temperature, log in logs.items():
        ran = re.findall(r"^Doing analysis at TEMP = (\S+)", log, re.MULTILINE)
        assert [float(value) for value in ran] == [float(temperature)], ran
        assert f"Doing analysis at TEMP = {temperature}" in log


@pytest.mark.parametrize("model, width", [("sky130_fd_pr__nfet_01v8", 0.65), ("sky130_fd_pr__pfet_01v8_hvt", 1.0)])
def test_sensitivity_against_hand_runs(fitted, hand_currents, model, width):
    currents, _ = hand_currents
    cold, hot = (currents[temperature][HAND_SOURCES[model]] for temperature in HAND_TEMPERATURES)
    written = width_fit(fitted["json"], model, width)["sensitivity"]
    found = sensitivity(cold, hot)
    print(f"{model} {width} um: hand {found:+.6f}, json {written:+.6f}")
    assert within(found, written, SENSITIVITY_TOLERANCE), (found, written)

    # the sweep's own rows at full gate and drain carry the same currents
    widths, (gates, curves) = sweep_of(fitted["json"], model)
    index = widths.index(width)
    for temperature, current in zip(HAND_TEMPERATURES, (cold, hot)):
        assert gates[-1] == pytest.approx(VDD)
        assert curves[temperature]["high"][-1, index] == pytest.approx(current, rel=1e-6)

    # twice the value, a swapped sign and swapped temperatures all fall outside
    assert not within(found, 2 * written, SENSITIVITY_TOLERANCE)
    assert not within(found, -written, SENSITIVITY_TOLERANCE)
    assert not within(found, sensitivity(hot, cold), SENSITIVITY_TOLERANCE)


@pytest.mark.parametrize("model", sorted(FLAVOURS))
def test_fit_against_an_independent_fit(fitted, model):
    fits = fitted["json"]
    widths, (gates, curves) = sweep_of(fits, model)
    assert sorted(curves) == fits["sweep"]
    for index, width in enumerate(widths):
        written = width_fit(fits, model, width)
        vgs, kelvin, current, estimates = fitted_points(gates, curves, index, fits["fit"])
        for temperature in fits["fit"]:
            assert estimates[temperature + ZERO_CELSIUS] == pytest.approx(
                written["ranges"][str(temperature)]["threshold_estimate"], abs=1e-9)
        assert len(vgs) == written["points"]

        parameters, errors, covariance = fit_device_law(vgs, kelvin, current, estimates)
        for name, value in parameters.items():
            expected, sigma = written["parameters"][name], written["errors"][name]
            print(f"{model} {width} um {name}: hand {value:.9g}, json {expected:.9g} +- {sigma:.3g}")
            tolerance = min(PARAMETER_RELATIVE * abs(expected), PARAMETER_SIGMAS * sigma)
            assert within(value, expected, tolerance), (name, value, expected)

            # a factor of 2 or a flipped sign lies far outside
            assert abs(expected) > 10 * tolerance
            assert not within(value, 2 * expected, tolerance)
            assert not within(value, -expected, tolerance)
        for name, value in errors.items():
            assert value == pytest.approx(written["errors"][name], rel=ERROR_RELATIVE), name
        assert np.allclose(correlation(covariance), correlation(written["covariance"]), rtol=0, atol=ERROR_RELATIVE)


def test_prediction_error_at_125_c(fitted):
    fits = fitted["json"]
    model, width, temperature = "sky130_fd_pr__nfet_01v8", 0.65, 125
    written = width_fit(fits, model, width)
    widths, (gates, curves) = sweep_of(fits, model)
    chosen = in_range(gates, JUDGED_FROM, VDD)
    assert gates[chosen][0] == pytest.approx(JUDGED_FROM) and gates[chosen][-1] == pytest.approx(VDD)
    predicted = device_law(written["parameters"], gates[chosen], temperature + ZERO_CELSIUS)
    gate, error = worst_error(gates[chosen], predicted / curves[temperature]["high"][chosen, widths.index(width)] - 1)
    expected = written["predictions"][str(temperature)]
    print(f"{model} {width} um at {temperature} C: hand {error:+.9f} at {gate:.2f} V, json {expected['error']:+.9f} "
          f"at {expected['gate']:.2f} V")
    assert within(error, expected["error"], PREDICTION_TOLERANCE)
    assert gate == pytest.approx(expected["gate"], abs=1e-9)


def law_without_k0(parameters, vgs, kelvin):
    return device_law(dict(parameters, k0=1.0), vgs, kelvin)


@pytest.mark.parametrize("model", sorted(FLAVOURS))
def test_ki_against_the_law_and_the_product(fitted, tmp_path, model):
    fits = fitted["json"]
    for width in FLAVOURS[model][1]:
        parameters = width_fit(fits, model, width)["parameters"]
        value = law_ki(parameters, VDD, KI_KELVIN)
        step = 1e-3
        difference = (law_without_k0(parameters, VDD, KI_KELVIN + step)
                      - law_without_k0(parameters, VDD, KI_KELVIN - step)) / (2 * step)
        result = tclsh(tmp_path, "ki.tcl", KI, *(repr(parameters[name]) for name in
                                                  ("k0", "km", "vt0", "alpha_t", "alpha")), VDD, KI_KELVIN)
        assert result.returncode == 0, result.stderr
        product = float(result.stdout.split()[-1])
        print(f"{model} {width} um: KI {value:.9g}, difference {difference:.9g}, product {product:.9g}")
        assert value == pytest.approx(difference, rel=KI_RELATIVE)
        assert product == pytest.approx(value, rel=KI_RELATIVE)

        # dropping alpha from the second term, or taking T0 for T in the
        # first, is caught
        km, alpha, alpha_t = parameters["km"], parameters["alpha"], parameters["alpha_t"]
        overdrive = VDD - parameters["vt0"] - alpha_t * (KI_KELVIN - fits["t0"])
        mobility = (KI_KELVIN / fits["t0"]) ** km
        no_alpha = km / KI_KELVIN * mobility * overdrive ** alpha - alpha_t * mobility * overdrive ** (alpha - 1)
        at_t0 = km / fits["t0"] * mobility * overdrive ** alpha - alpha * alpha_t * mobility * overdrive ** (alpha - 1)
        for variant in (no_alpha, at_t0):
            assert variant != pytest.approx(difference, rel=100 * KI_RELATIVE)


def test_threshold_estimate_takes_the_greatest_transconductance():
    gates = np.arange(181) * 0.01

    # steeper above 1 V, then steeper below it
    rising = np.where(gates < 1.0, np.maximum(gates - 0.5, 0) * 1e-4, 0.5e-4 + (gates - 1.0) * 2e-4)
    falling = np.where(gates < 1.0, np.maximum(gates - 0.5, 0) * 2e-4, 1e-4 + (gates - 1.0) * 1e-4)
    assert threshold_estimate(gates, rising) == pytest.approx(0.75 - 0.025, abs=1e-9)
    assert threshold_estimate(gates, falling) == pytest.approx(0.5 - 0.025, abs=1e-9)
    with pytest.raises(AssertionError, match="no rising transconductance"):
        threshold_estimate(gates, np.full_like(gates, 1e-6))


def test_worst_error_by_size_in_both_orders():
    assert worst_error([1.2, 1.3], [0.01, -0.02]) == (1.3, -0.02)
    assert worst_error([1.2, 1.3], [-0.02, 0.01]) == (1.2, -0.02)
    assert worst_error([1.2, 1.3], [0.03, -0.02]) == (1.2, 0.03)
    with pytest.raises(AssertionError, match="no error"):
        worst_error([], [])


def test_range_and_tolerance_limits():
    gates = np.arange(181) * 0.01
    assert in_range(gates, 0.95, VDD)[95] and in_range(gates, 0.95, VDD)[-1]
    assert not in_range(gates, 0.95 + 1e-6, VDD)[95]
    assert in_range(gates, JUDGED_FROM, VDD).sum() == 61
    assert within(0.2, 0.2 + 0.99e-4, SENSITIVITY_TOLERANCE)
    assert not within(0.2, 0.2 + 1.01e-4, SENSITIVITY_TOLERANCE)
    assert not within(0.2 + 1.01e-4, 0.2, SENSITIVITY_TOLERANCE)


def drop_row(text):
    lines = text.splitlines()
    del lines[100]
    return "\n".join(lines) + "\n"


def garble_current(text):
    lines = text.splitlines()
    words = lines[100].split()
    lines[100] = " ".join(words[:-1] + ["x"])
    return "\n".join(lines) + "\n"


GARBLES = {
    "dropped row": (drop_row, None, "points at|rows, not"),
    "garbled current": (garble_current, None, "is not a"),
    "missing analysis": (None, lambda log: log.replace("Doing analysis at TEMP = -40.", "Skipped -40."),
                         "no analysis|ran at"),
}


@pytest.mark.parametrize("case", sorted(GARBLES))
def test_a_garbled_sweep_fails(fitted, tmp_path, case):
    model = "sky130_fd_pr__nfet_01v8"
    source = fitted["build"] / "work" / "devices" / model
    data, log = tmp_path / "sweep.data", tmp_path / "sweep.log"
    shutil.copy(source / "sweep.data", data)
    shutil.copy(source / "sweep.log", log)
    result = tclsh(tmp_path, "read.tcl", READ, data, log, "n", 0.65)
    assert result.returncode == 0 and result.stdout.split() == ["gates", "181"], result.stderr

    change_data, change_log, message = GARBLES[case]
    if change_data:
        data.write_text(change_data(data.read_text()))
        with pytest.raises(AssertionError, match=message):
            device_sweep(data, [0.65])
    if change_log:
        log.write_text(change_log(log.read_text()))
    result = tclsh(tmp_path, "read.tcl", READ, data, log, "n", 0.65)
    assert result.returncode != 0 and re.search(message, result.stderr), result.stderr


def test_a_missing_sweep_fails(tmp_path):
    with pytest.raises(AssertionError, match="is missing"):
        device_sweep(tmp_path / "sweep.data", [0.65])
    (tmp_path / "sweep.log").write_text("")
    result = tclsh(tmp_path, "read.tcl", READ, tmp_path / "sweep.data", tmp_path / "sweep.log", "n", 0.65)
    assert result.returncode != 0 and "wrote no data" in result.stderr, result.stderr
