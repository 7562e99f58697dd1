import numpy as np

from handsim import VDD, Session, constraint, crossing, pwl, ramp, sample_library


# Design review, second review, case 1: at the written hold and pulse-width
# limits the clock-to-Q delay stays within 1.10 times the undisturbed one.

def clock_to_q(session, params, stop, clock_edge, rising):
    time, waves = session.run(params, stop, ["v(q)"])
    q = waves["v(q)"]
    middle = crossing(time, q, VDD / 2, rising, clock_edge - 1e-9)
    assert middle is not None, f"Q does not {'rise' if rising else 'fall'} with {params}"
    assert (q[-1] > 0.9 * VDD) if rising else (q[-1] < 0.1 * VDD), f"Q ends at {q[-1]:.3f} V"
    return middle - clock_edge


def test_hold_limit_keeps_clock_to_q(tmp_path):
    related, constrained, values = constraint(sample_library(), "D", "CLK", "hold_rising", "fall_constraint")
    written = values[0, 0] * 1e-9
    clock_ramp, data_ramp = ramp(related[0]), ramp(constrained[0])

    # Q cleared, D high; D falls th after the clock edge, so 1 is captured
    tc = 4e-9
    body = "\n".join([
        f".param tc={tc} rc={clock_ramp} th=1n rd={data_ramp}",
        f"vrb rb 0 {pwl([(0, 0), ('0.5n', 0), ('0.55n', VDD)])}",
        f"vd d 0 PWL(0 {VDD} {{tc+th-rd/2}} {VDD} {{tc+th+rd/2}} 0)",
        f"vclk clk 0 PWL(0 0 {{tc-rc/2}} 0 {{tc+rc/2}} {VDD})",
    ])
    session = Session(tmp_path, body)
    try:
        common = {"tc": tc, "rc": clock_ramp, "rd": data_ramp}
        undisturbed = clock_to_q(session, dict(common, th=2e-9), tc + 4e-9, tc, True)
        at_limit = clock_to_q(session, dict(common, th=written), tc + 4e-9, tc, True)
    finally:
        session.close()
    assert at_limit <= 1.10 * undisturbed, (written, undisturbed, at_limit)


def test_high_pulse_limit_keeps_clock_to_q(tmp_path):
    library = sample_library()
    index, _, values = constraint(library, "CLK", "CLK", "min_pulse_width", "rise_constraint")
    written = values[0, 0] * 1e-9
    clock_ramp = ramp(index[0])

    # Q cleared, D high; one high pulse of width w between the 50% points
    tc = 4e-9
    body = "\n".join([
        f".param tc={tc} rc={clock_ramp} w=2n",
        f"vrb rb 0 {pwl([(0, 0), ('0.5n', 0), ('0.55n', VDD)])}",
        f"vd d 0 {VDD}",
        f"vclk clk 0 PWL(0 0 {{tc-rc/2}} 0 {{tc+rc/2}} {VDD} {{tc+w-rc/2}} {VDD} {{tc+w+rc/2}} 0)",
    ])
    session = Session(tmp_path, body)
    try:
        common = {"tc": tc, "rc": clock_ramp}
        undisturbed = clock_to_q(session, dict(common, w=2e-9), tc + 4e-9, tc, True)
        at_limit = clock_to_q(session, dict(common, w=written), tc + 4e-9, tc, True)
    finally:
        session.close()
    assert np.isfinite(at_limit)
    assert at_limit <= 1.10 * undisturbed, (written, undisturbed, at_limit)
