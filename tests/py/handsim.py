import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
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
            # a pulse-width table has one axis
            index_2 = None if timing_type == "min_pulse_width" else table_index(library, group, "index_2")
            values = group.get_array("values")
            return index_1, index_2, np.asarray(values, dtype=float)
    raise AssertionError(f"{CELL} has no {pin} {related} {timing_type} timing")


def models():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert path.exists(), f"{path} is missing"
    return path


# The kit's tt section spends about eight seconds loading legacy discrete
# models, of which the cell uses only the special FETs. Hand decks load the
# continuous models and those FETs alone, and test_hand_models_match_the_kit
# holds the two libraries to the same waveform.
def hand_models(folder):
    kit = models()
    lines, inside, special = [], False, 0
    for line in kit.read_text().splitlines():
        words = line.split()
        if words[:2] == [".lib", "tt"]:
            inside = True
        elif not inside:
            continue
        elif words[:2] == [".endl", "tt"]:
            break
        elif words[:1] == [".include"]:
            path = kit.parent / words[1].strip('"')
            if path.parent.name == "continuous":
                lines.append(f'.include "{path}"')
            elif path == kit.parent / "corners" / "tt.spice":
                for corner_line in path.read_text().splitlines():
                    corner_words = corner_line.split()
                    name = corner_words[1].strip('"') if corner_words[:1] == [".include"] else ""
                    if Path(name).name.startswith("sky130_fd_pr__special_"):
                        lines.append(f'.include "{(path.parent / name).resolve()}"')
                        special += 1
        else:
            lines.append(line)
    assert inside and special, f"{kit} has no tt section with special FET models"
    path = folder / "hand.lib"
    path.write_text(".lib tt\n" + "\n".join(lines) + "\n.endl tt\n")
    return path


def ramp(slew_ns):
    return slew_ns * 1e-9 / 0.6


# ngspice takes its thread count from num_threads and keeps a second busy
# thread when only OMP_NUM_THREADS is set, so the deck sets both
def deck_text(body, library):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert NETLIST.exists(), f"{NETLIST} is missing"
    return ("* hand check deck\n"
            f'.lib "{library}" tt\n'
            f'.include "{NETLIST}"\n'
            ".option scale=1e-6\n"
            ".temp 25\n"
            f"vpwr vpwr 0 {VDD}\n"
            "vgnd vgnd 0 0\n"
            f"{body}\n"
            f"x1 clk d rb vgnd vgnd vpwr vpwr q {CELL}\n"
            f"cq q 0 {LOAD}\n"
            ".control\nset num_threads=1\n.endc\n"
            ".end\n")


def environment():
    return dict(os.environ, OMP_NUM_THREADS="1")


class Session:
    """One ngspice in pipe mode serving many transients of one deck."""

    def __init__(self, folder, body, library=None):
        self.folder = folder
        deck = folder / "hand.sp"
        deck.write_text(deck_text(body, library or hand_models(folder)))
        self.process = subprocess.Popen(
            ["ngspice", "-p", str(deck)], cwd=folder, stdin=subprocess.PIPE,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, env=environment())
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


def band(written):
    return max(2e-12, 0.02 * abs(written))


def agrees(measured, written):
    return abs(measured - written) <= band(written)


# delay from the named edge, None where Q does not switch
def switch_delay(session, params, stop, edge, length, rising):
    time, waves = session.run(params, stop, ["v(q)"])
    q = waves["v(q)"]
    start = edge - length / 2
    before = np.interp(start, time, q)
    assert (before < 0.1 * VDD) if rising else (before > 0.9 * VDD), f"Q is at {before:.3f} V before the edge"
    middle = crossing(time, q, VDD / 2, rising, start)
    if middle is None:
        return None
    ended = q[-1] > 0.9 * VDD if rising else q[-1] < 0.1 * VDD
    return middle - edge if ended else None


# delay where Q falls through 50% after the clock edge, and whether Q then
# stays within 10% of ground
def hold_outcome(session, params, stop, edge, length):
    time, waves = session.run(params, stop, ["v(q)"])
    q = waves["v(q)"]
    start = edge - length / 2
    assert np.interp(start, time, q) > 0.9 * VDD, "Q is not high before the clock edge"
    middle = crossing(time, q, VDD / 2, False, start)
    if middle is None:
        return None, False
    arrived = crossing(time, q, 0.1 * VDD, False, middle)
    if arrived is None:
        return middle - edge, False
    return middle - edge, bool(q[time >= arrived].max() <= 0.1 * VDD)


# growth limit over the undisturbed delay
def limit(session, delay, safe, bracket, steps=9):
    undisturbed = delay(safe)
    assert undisturbed is not None, f"the undisturbed run at {safe} does not switch"

    def judge(value):
        found = delay(value)
        return found is not None and found <= 1.10 * undisturbed

    return search(session, bracket, judge, steps)


# dfrtp_1's setup limit: a clock pulse loads the old value, then D moves ts
# before the clock edge at 7 ns, searched from the bracket
def setup_limit(folder, rising, rc, rd, bracket, edge=7e-9, safe=2e-9):
    old, new = (0, VDD) if rising else (VDD, 0)
    body = "\n".join([
        f".param tc={edge} rc={rc} ts={safe} rd={rd}",
        f"vrb rb 0 {pwl([(0, 0), ('0.5n', 0), ('0.55n', VDD)])}",
        f"vd d 0 PWL(0 {old} {{tc-ts-rd/2}} {old} {{tc-ts+rd/2}} {new})",
        f"vclk clk 0 PWL(0 0 1.5n 0 1.55n {VDD} 2.5n {VDD} 2.55n 0 {{tc-rc/2}} 0 {{tc+rc/2}} {VDD})",
    ])
    session = Session(folder, body)

    def delay(ts):
        return switch_delay(session, {"tc": edge, "rc": rc, "ts": ts, "rd": rd}, edge + 2e-9, edge, rc, rising)

    try:
        return limit(session, delay, safe, bracket)
    finally:
        session.close()


# ngspice -b prints each .meas result as "name = value", with from= and to= for
# an integral. A failed measure prints an error instead, and an integral whose
# window misses the transient prints 0 with from= nan, so the window is checked too.
def measure(folder, body, stop, measures):
    lines = [body, f".tran {STEP:.3g} {stop:.6g}"]
    lines += [f".meas tran {name} {expression}" for name, expression in measures.items()]
    deck = folder / "batch.sp"
    deck.write_text(deck_text("\n".join(lines), hand_models(folder)))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                            env=environment(), timeout=600)
    output = result.stdout + result.stderr
    assert result.returncode == 0, f"ngspice -b {deck} ended with {result.returncode}:\n{output[-2000:]}"

    values = {}
    for name in measures:
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)(.*)$", output, re.MULTILINE | re.IGNORECASE)
        assert len(found) == 1, f"ngspice gave {len(found)} results for {name}:\n{output[-2000:]}"
        value, rest = found[0]
        window = re.findall(r"(?:from|to)=\s*(\S+)", rest)
        try:
            values[name] = float(value)
            assert all(np.isfinite(float(edge)) for edge in window), f"{name} has the window {rest.strip()}"
        except ValueError:
            raise AssertionError(f"{name} = {value}{rest} is not a number") from None
    return values


# a hand deck of other cells: the hand models, the netlists, 25 C and the
# body, run in batch; the log must show the analysis at 25 C, and every
# named measure must print exactly one number
def cell_measures(folder, name, netlists, body, measures):
    return corner_measures(folder, name, netlists, body, measures, 25)[0]


T0 = 298.15
ZERO_CELSIUS = 273.15
GATE_STEP = 0.01
LINEAR_DRAIN = 0.05
LAW_NAMES = ("ln_k0", "km", "vt0", "alpha_t", "alpha")


# A device sweep holds one block per temperature under a "v-sweep" header,
# 181 rows at 50 mV and then 181 at full drain. Voltages and currents are
# read as magnitudes so that a p-channel sweep reads like an n-channel one.
def device_sweep(path, widths, vdd=VDD):
    assert path.exists(), f"{path} is missing"
    count = int(round(vdd / GATE_STEP)) + 1
    columns = 3 + len(widths)
    blocks = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "v-sweep":
            blocks.append([])
            continue
        assert blocks, f"{path}:{number}: a row comes before the first v-sweep header"
        assert len(words) == columns, f"{path}:{number}: {len(words)} columns, not {columns}"
        try:
            blocks[-1].append([float(word) for word in words])
        except ValueError:
            raise AssertionError(f"{path}:{number}: '{line.strip()}' is not a row of numbers") from None
    assert blocks, f"{path} has no v-sweep block"

    gates = np.arange(count) * GATE_STEP
    currents = {}
    for block in blocks:
        table = np.asarray(block).reshape(-1, columns)
        assert table.shape[0] == 2 * count, f"{path}: a block has {table.shape[0]} rows, not {2 * count}"
        temperature = table[0, 2]
        assert np.all(table[:, 2] == temperature), f"{path}: a block runs at more than one temperature"
        temperature = int(round(temperature))
        assert temperature not in currents, f"{path}: {temperature} C comes twice"
        curves = {}
        for drain, rows, level in (("low", table[:count], LINEAR_DRAIN), ("high", table[count:], vdd)):
            assert np.allclose(np.abs(rows[:, 0]), gates, rtol=0, atol=1e-9), \
                f"{path}: gates off the grid at {temperature} C"
            assert np.allclose(np.abs(rows[:, 1]), level, rtol=0, atol=1e-9), \
                f"{path}: drain is not {level} V at {temperature} C"
            curves[drain] = np.abs(rows[:, 3:])
        currents[temperature] = curves
    return gates, currents


# linear extrapolation of the 50 mV curve at its greatest central-difference
# transconductance, less half the drain voltage
def threshold_estimate(gates, currents, drain=LINEAR_DRAIN):
    slopes = (currents[2:] - currents[:-2]) / (gates[2:] - gates[:-2])
    best = int(np.argmax(slopes))
    assert slopes[best] > 0, "the low-drain curve has no rising transconductance"
    return gates[best + 1] - currents[best + 1] / slopes[best] - drain / 2


def law_parameters(vector):
    ln_k0, km, vt0, alpha_t, alpha = vector
    return {"k0": float(np.exp(ln_k0)), "km": km, "vt0": vt0, "alpha_t": alpha_t, "alpha": alpha}


def device_law(parameters, vgs, kelvin):
    overdrive = vgs - parameters["vt0"] - parameters["alpha_t"] * (kelvin - T0)
    assert np.all(overdrive > 0), "the law has no overdrive"
    return parameters["k0"] * (kelvin / T0) ** parameters["km"] * overdrive ** parameters["alpha"]


# temperature derivative of the law without K0
def law_ki(parameters, vgs, kelvin):
    km, alpha, alpha_t = parameters["km"], parameters["alpha"], parameters["alpha_t"]
    overdrive = vgs - parameters["vt0"] - alpha_t * (kelvin - T0)
    mobility = (kelvin / T0) ** km
    return km / kelvin * mobility * overdrive ** alpha - alpha * alpha_t * mobility * overdrive ** (alpha - 1)


def log_residuals(vector, vgs, kelvin, current):
    ln_k0, km, vt0, alpha_t, alpha = vector
    overdrive = vgs - vt0 - alpha_t * (kelvin - T0)
    if np.any(overdrive <= 0):
        return None, None
    log_ratio = np.log(kelvin / T0)
    log_overdrive = np.log(overdrive)
    residuals = np.log(current) - (ln_k0 + km * log_ratio + alpha * log_overdrive)
    jacobian = np.column_stack([np.ones_like(vgs), log_ratio, -alpha / overdrive,
                                -alpha * (kelvin - T0) / overdrive, log_overdrive])
    return residuals, jacobian


# Least squares of ln I by Levenberg-Marquardt. The start takes V_T0 and
# alpha_T from a line through the threshold estimates and the other three
# from a linear fit of ln I.
def fit_device_law(vgs, kelvin, current, estimates, iterations=200):
    estimate_kelvin = np.array(sorted(estimates))
    alpha_t, vt0 = np.polyfit(estimate_kelvin - T0, [estimates[k] for k in estimate_kelvin], 1)
    overdrive = vgs - vt0 - alpha_t * (kelvin - T0)
    assert np.all(overdrive > 0), "the starting threshold line leaves a point without overdrive"
    design = np.column_stack([np.ones_like(vgs), np.log(kelvin / T0), np.log(overdrive)])
    (ln_k0, km, alpha), *_ = np.linalg.lstsq(design, np.log(current), rcond=None)
    vector = np.array([ln_k0, km, vt0, alpha_t, alpha])

    residuals, jacobian = log_residuals(vector, vgs, kelvin, current)
    total = residuals @ residuals
    damping = 1e-3
    for _ in range(iterations):
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ residuals
        while damping < 1e12:
            step = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), gradient)
            trial_residuals, trial_jacobian = log_residuals(vector + step, vgs, kelvin, current)
            if trial_residuals is not None and trial_residuals @ trial_residuals <= total:
                break
            damping *= 10
        else:
            # no step lowers the sum any more
            break
        vector = vector + step
        residuals, jacobian = trial_residuals, trial_jacobian
        drop = total - residuals @ residuals
        total = residuals @ residuals
        damping = max(damping / 10, 1e-15)
        if drop <= 1e-15 * total and np.all(np.abs(step) <= 1e-12 * np.maximum(np.abs(vector), 1e-6)):
            break
    else:
        raise AssertionError(f"the fit did not settle in {iterations} iterations")

    variance = total / (len(vgs) - len(vector))
    covariance = variance * np.linalg.inv(jacobian.T @ jacobian)
    errors = dict(zip(LAW_NAMES, np.sqrt(np.diag(covariance))))
    parameters = law_parameters(vector)
    errors["k0"] = parameters["k0"] * errors["ln_k0"]
    return parameters, errors, covariance


# largest error by size, the first of equals, with its gate
def worst_error(gates, errors):
    errors = np.asarray(errors)
    assert errors.size, "no error to judge"
    worst = int(np.argmax(np.abs(errors)))
    return gates[worst], errors[worst]


# every analysis temperature in an ngspice log, each of which must be celsius
def logged_temperatures(output, celsius):
    found = re.findall(r"^Doing analysis at TEMP = (\S+)", output, re.MULTILINE)
    assert found, "the log has no analysis temperature"
    try:
        temperatures = [float(value) for value in found]
    except ValueError:
        raise AssertionError(f"the log has the garbled temperatures {found}") from None
    assert all(value == float(celsius) for value in temperatures), \
        f"the log shows {temperatures}, not {celsius} C"
    return temperatures


# a hand deck at a stated temperature, run in batch like cell_measures; the
# deck text and the log come back too, so that a caller can show where the
# temperature was set and where ngspice applied it
def corner_measures(folder, name, netlists, body, measures, celsius):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    netlists = [netlists] if isinstance(netlists, Path) else list(netlists)
    for netlist in netlists:
        assert netlist.exists(), f"{netlist} is missing"
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([
        f"* hand check deck {name} at {celsius:g} C",
        f'.lib "{hand_models(folder)}" tt',
        *[f'.include "{netlist}"' for netlist in netlists],
        f".temp {celsius:g}",
        f"vpwr vpwr 0 {VDD}",
        "vgnd vgnd 0 0",
        body,
        *[f".meas tran {key} {expression}" for key, expression in measures.items()],
        ".control\nset num_threads=1\n.endc",
        ".end",
    ]) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                            env=environment(), timeout=600)
    output = result.stdout + result.stderr
    assert result.returncode == 0, f"ngspice -b {deck} ended with {result.returncode}:\n{output[-2000:]}"
    logged_temperatures(output, celsius)

    values = {}
    for key in measures:
        found = re.findall(rf"^\s*{key}\s*=\s*(\S+)", output, re.MULTILINE)
        assert len(found) == 1, f"ngspice gave {len(found)} results for {key}:\n{output[-2000:]}"
        try:
            values[key] = float(found[0])
        except ValueError:
            raise AssertionError(f"{key} = {found[0]} is not a number") from None
    return values, deck.read_text(), output
