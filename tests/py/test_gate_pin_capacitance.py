import pytest

from handsim import REPO, VDD, cell_measures, pin_group, pwl, ramp, sample_library, text

CELL = "sky130_fd_sc_hd__nand2_1"
NETLIST = REPO / "netlists" / f"{CELL}.spice"


def gate_cell(library):
    for cell in library.get_groups("cell"):
        if text(cell.args[0]) == CELL:
            return cell
    raise AssertionError(f"the sample library has no cell {CELL}")


# charge drawn by A over each 0.1 ns ramp, B held at the given level, Y open
def a_capacitance(folder, b_level):
    rise, fall, r = 1e-9, 4e-9, ramp(0.1)
    body = "\n".join([
        f"vb b 0 {VDD * b_level}",
        f"va a 0 {pwl([(0, 0), (rise - r / 2, 0), (rise + r / 2, VDD), (fall - r / 2, VDD), (fall + r / 2, 0)])}",
        f"x1 a b vgnd vgnd vpwr vpwr y {CELL}",
        ".tran 5p 5n",
    ])
    charges = cell_measures(folder, f"nand2_b{b_level}", NETLIST, body, {
        "rise_charge": f"integ i(va) from={rise - r / 2:.6g} to={rise + r / 2:.6g}",
        "fall_charge": f"integ i(va) from={fall - r / 2:.6g} to={fall + r / 2:.6g}",
    })
    return {edge: abs(charges[f"{edge}_charge"]) / VDD * 1e12 for edge in ("rise", "fall")}


def test_nand2_a_capacitance_with_b_high(tmp_path):
    pin = pin_group(gate_cell(sample_library()), "A")
    written = {edge: float(text(pin[f"{edge}_capacitance"])) for edge in ("rise", "fall")}
    sensitized = a_capacitance(tmp_path, 1)
    blocked = a_capacitance(tmp_path, 0)
    for edge in ("rise", "fall"):
        assert sensitized[edge] == pytest.approx(written[edge], rel=0.05), (edge, sensitized, written)
        # B low cuts off the series device, and the written value must not be that one
        assert blocked[edge] != pytest.approx(written[edge], rel=0.05), (edge, blocked, written)
