import pytest

from handsim import (VDD, Session, constraint, hold_outcome, measure, models, pin_group, pwl, ramp,
                     sample_cell, sample_library, search, text)


def test_hand_models_match_the_kit(tmp_path):
    # Q loaded with 1, then with 0
    clock = [(0, 0), ("1.5n", 0), ("1.55n", VDD), ("3.5n", VDD), ("3.55n", 0), ("4.5n", 0), ("4.55n", VDD)]
    body = "\n".join([
        f"vrb rb 0 {pwl([(0, 0), ('0.5n', 0), ('0.55n', VDD)])}",
        f"vd d 0 {pwl([(0, VDD), ('2.5n', VDD), ('2.55n', 0)])}",
        f"vclk clk 0 {pwl(clock)}",
    ])
    written = []
    for name, library in (("kit", models()), ("hand", None)):
        folder = tmp_path / name
        folder.mkdir()
        session = Session(folder, body, library)
        try:
            _, waves = session.run({}, 6e-9, ["v(q)", "i(vclk)", "i(vd)"])
        finally:
            session.close()
        q = waves["v(q)"]
        assert q.max() > 0.9 * VDD and q[-1] < 0.1 * VDD, f"Q does not rise and fall with the {name} models"
        written.append((folder / "run1.txt").read_bytes())
    assert written[0] == written[1], "the hand models give another waveform than the kit's section"


def test_clk_pin_capacitance_by_charge(tmp_path):
    clk = pin_group(sample_cell(sample_library()), "CLK")
    written = {edge: float(text(clk[f"{edge}_capacitance"])) for edge in ("rise", "fall")}

    # D low, RESET_B released, then one clock pulse
    rise, fall, r = 3e-9, 6e-9, ramp(0.1)
    body = "\n".join([
        f"vrb rb 0 {pwl([(0, 0), ('0.5n', 0), ('0.55n', VDD)])}",
        "vd d 0 0",
        f"vclk clk 0 {pwl([(0, 0), (rise - r / 2, 0), (rise + r / 2, VDD), (fall - r / 2, VDD), (fall + r / 2, 0)])}",
    ])
    charges = measure(tmp_path, body, 7e-9, {
        "rise_charge": f"integ i(vclk) from={rise - r / 2:.6g} to={rise + r / 2:.6g}",
        "fall_charge": f"integ i(vclk) from={fall - r / 2:.6g} to={fall + r / 2:.6g}",
    })

    measured = {edge: abs(charges[f"{edge}_charge"]) / VDD * 1e12 for edge in ("rise", "fall")}
    for edge, other in (("rise", "fall"), ("fall", "rise")):
        assert measured[edge] == pytest.approx(written[edge], rel=0.05), (edge, measured, written)
        assert measured[edge] != pytest.approx(written[other], rel=0.05), (edge, measured, written)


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
        return hold_outcome(session, {"th": hold, "tc": tc, "rc": clock_ramp, "rd": data_ramp},
                            stop, tc, clock_ramp)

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
