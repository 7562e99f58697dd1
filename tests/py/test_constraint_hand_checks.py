import pytest

from handsim import VDD, Session, agrees, band, constraint, limit, pwl, ramp, sample_library, setup_limit, switch_delay

EDGE = 7e-9
SAFE = 2e-9
HALF = 50e-12
RELEASE = f"vrb rb 0 {pwl([(0, 0), ('0.5n', 0), ('0.55n', VDD)])}"


def first_entry(pin, related, timing_type, table):
    index_1, _, values = constraint(sample_library(), pin, related, timing_type, table)
    return values.flat[0] * 1e-9, index_1[0]


def report(name, measured, written):
    print(f"{name}: measured {measured * 1e9:.4f} ns, written {written * 1e9:.4f} ns")


def test_agreement_band():
    for written in (0.3e-9, -0.3e-9, 0.05e-9):
        width = band(written)
        for sign in (1, -1):
            assert agrees(written + sign * 0.99 * width, written)
            assert not agrees(written + sign * 1.01 * width, written)

    # written above and below the measurement, 2% and 2 ps floor
    assert agrees(0.1590e-9, 0.1620e-9) and not agrees(0.1590e-9, 0.1625e-9)
    assert agrees(0.3004e-9, 0.2950e-9) and not agrees(0.3004e-9, 0.2940e-9)
    assert agrees(0.0770e-9, 0.0789e-9) and not agrees(0.0770e-9, 0.0791e-9)
    assert agrees(0.0770e-9, 0.0751e-9) and not agrees(0.0770e-9, 0.0749e-9)


def test_band_rejects_double_and_swapped_entries():
    setup_rise, _ = first_entry("D", "CLK", "setup_rising", "rise_constraint")
    setup_fall, _ = first_entry("D", "CLK", "setup_rising", "fall_constraint")
    high, _ = first_entry("CLK", "CLK", "min_pulse_width", "rise_constraint")
    low, _ = first_entry("CLK", "CLK", "min_pulse_width", "fall_constraint")
    recovery, _ = first_entry("RESET_B", "CLK", "recovery_rising", "rise_constraint")
    reset, _ = first_entry("RESET_B", "RESET_B", "min_pulse_width", "fall_constraint")

    for written in (setup_rise, setup_fall, high, low, recovery, reset):
        assert not agrees(2 * written, written) and not agrees(written / 2, written)
    for one, other in ((setup_rise, setup_fall), (high, low)):
        assert not agrees(one, other) and not agrees(other, one)


@pytest.mark.parametrize("table, rising", [("rise_constraint", True), ("fall_constraint", False)])
def test_setup_entry(tmp_path, table, rising):
    related, constrained, values = constraint(sample_library(), "D", "CLK", "setup_rising", table)
    written = values[0, 0] * 1e-9
    found = setup_limit(tmp_path, rising, ramp(related[0]), ramp(constrained[0]), (written + HALF, written - HALF))
    report(f"setup {table}", found, written)
    assert agrees(found, written), (found, written)


def test_recovery_entry(tmp_path):
    related, constrained, values = constraint(sample_library(), "RESET_B", "CLK", "recovery_rising",
                                              "rise_constraint")
    written = values[0, 0] * 1e-9
    rc, rr = ramp(related[0]), ramp(constrained[0])

    # D high, RESET_B released tv before the clock edge
    body = "\n".join([
        f".param tc={EDGE} rc={rc} tv={SAFE} rr={rr}",
        f"vrb rb 0 PWL(0 0 {{tc-tv-rr/2}} 0 {{tc-tv+rr/2}} {VDD})",
        f"vd d 0 {VDD}",
        f"vclk clk 0 PWL(0 0 {{tc-rc/2}} 0 {{tc+rc/2}} {VDD})",
    ])
    session = Session(tmp_path, body)

    def delay(tv):
        return switch_delay(session, {"tc": EDGE, "rc": rc, "tv": tv, "rr": rr}, EDGE + 2e-9, EDGE, rc, True)

    try:
        found = limit(session, delay, SAFE, (written + HALF, written - HALF))
    finally:
        session.close()
    report("recovery", found, written)
    assert found < 0
    assert agrees(found, written), (found, written)


def test_clock_high_pulse_entry(tmp_path):
    written, slew = first_entry("CLK", "CLK", "min_pulse_width", "rise_constraint")
    rc = ramp(slew)

    # Q cleared and D raised, then a high pulse of width w
    body = "\n".join([
        f".param tc={EDGE} rc={rc} w={SAFE}",
        RELEASE,
        f"vd d 0 {pwl([(0, 0), ('3.5n', 0), ('3.55n', VDD)])}",
        f"vclk clk 0 PWL(0 0 1.5n 0 1.55n {VDD} 2.5n {VDD} 2.55n 0 "
        f"{{tc-rc/2}} 0 {{tc+rc/2}} {VDD} {{tc+w-rc/2}} {VDD} {{tc+w+rc/2}} 0)",
    ])
    session = Session(tmp_path, body)

    def delay(w):
        return switch_delay(session, {"tc": EDGE, "rc": rc, "w": w}, EDGE + w + 2e-9, EDGE, rc, True)

    try:
        found = limit(session, delay, SAFE, (written + HALF, written - HALF))
    finally:
        session.close()
    report("CLK high pulse", found, written)
    assert agrees(found, written), (found, written)


def clock_low_pulse_limit(folder, loads_one, rc, bracket):
    # Q takes the other value at a clock pulse, D moves with CLK high, then a
    # low pulse of width w loads D
    before, after = (0, VDD) if loads_one else (VDD, 0)
    body = "\n".join([
        f".param tc={EDGE} rc={rc} w={SAFE}",
        RELEASE,
        f"vd d 0 {pwl([(0, before), ('2.5n', before), ('2.55n', after)])}",
        f"vclk clk 0 PWL(0 0 1.5n 0 1.55n {VDD} {{tc-w-rc/2}} {VDD} {{tc-w+rc/2}} 0 "
        f"{{tc-rc/2}} 0 {{tc+rc/2}} {VDD})",
    ])
    folder.mkdir()
    session = Session(folder, body)

    def delay(w):
        return switch_delay(session, {"tc": EDGE, "rc": rc, "w": w}, EDGE + 2e-9, EDGE, rc, loads_one)

    try:
        return limit(session, delay, SAFE, bracket, 10)
    finally:
        session.close()


def test_clock_low_pulse_entry(tmp_path):
    written, slew = first_entry("CLK", "CLK", "min_pulse_width", "fall_constraint")
    rc = ramp(slew)
    bracket = (written + HALF, 0.05e-9)
    one = clock_low_pulse_limit(tmp_path / "one", True, rc, bracket)
    zero = clock_low_pulse_limit(tmp_path / "zero", False, rc, bracket)
    report("CLK low pulse loading 1", one, written)
    report("CLK low pulse loading 0", zero, written)
    # the table holds the longer of the two, and the two differ by more than the band
    assert agrees(max(one, zero), written), (one, zero, written)
    assert not agrees(min(one, zero), written), (one, zero, written)


def reset_pulse_limit(folder, clock_high, rr, bracket, steps):
    # Q loaded with 1, D back to 0, CLK left high or low, then a low pulse on RESET_B
    clock = [(0, 0), ("1.5n", 0), ("1.55n", VDD)] + ([] if clock_high else [("2.5n", VDD), ("2.55n", 0)])
    body = "\n".join([
        f".param tp={EDGE} rr={rr} w={SAFE}",
        f"vrb rb 0 PWL(0 0 0.5n 0 0.55n {VDD} {{tp-rr/2}} {VDD} {{tp+rr/2}} 0 "
        f"{{tp+w-rr/2}} 0 {{tp+w+rr/2}} {VDD})",
        f"vd d 0 {pwl([(0, VDD), ('3.5n', VDD), ('3.55n', 0)])}",
        f"vclk clk 0 {pwl(clock)}",
    ])
    session = Session(folder, body)

    def delay(w):
        return switch_delay(session, {"tp": EDGE, "rr": rr, "w": w}, EDGE + w + 2e-9, EDGE, rr, False)

    try:
        return limit(session, delay, SAFE, bracket, steps)
    finally:
        session.close()


def test_reset_low_pulse_entry(tmp_path):
    written, slew = first_entry("RESET_B", "RESET_B", "min_pulse_width", "fall_constraint")
    rr = ramp(slew)

    (tmp_path / "high").mkdir()
    (tmp_path / "low").mkdir()
    high = reset_pulse_limit(tmp_path / "high", True, rr, (written + HALF, written - HALF), 9)
    low = reset_pulse_limit(tmp_path / "low", False, rr, (written, 0.05e-9), 10)
    report("RESET_B low pulse, CLK high", high, written)
    print(f"RESET_B low pulse, CLK low: measured {low * 1e9:.4f} ns")

    assert agrees(high, written), (high, written)
    assert high - low > band(written), (high, low)
