"""Model parameters from block figures: which run each offset comes from."""

import math
from pathlib import Path

import pytest

from model import blocks
from model.blocks import SimulationError

CASES = Path(__file__).resolve().parent / "cases"

# the gain table's end, in volts a side, and its gain
GAIN_TABLE = [(0.0, 80.0), (0.5, 60.0)]


class FixedCorner:
    netlist = str(CASES / "cells_integrators.spice")
    temperature = 27.0


def figures(**decks):
    found = {
        "mim_unit": {"unit_ff": 250.0},
        "ota1_loop": {"gain_db": 80.0, "noise_1f_uv": 7.0, "noise_thermal_uv": 6.0, "ugf_mhz": 14.0,
                      "input_ff": 360.0, "gain_table": GAIN_TABLE},
        "integ1_steps": {"step_up_error_pct": 0.06, "step_down_error_pct": 0.05},
        "integ1_offsets": {"raw_offset_mv": 0.8, "dac_step_ratio": 0.9986, "ota1_offset_mv": 0.3,
                           "ota2_offset_mv": -0.2},
    }
    found.update(decks)
    return found


def test_offsets_from_integrations_3_to_7():
    params = blocks.parameters(figures(), FixedCorner())
    assert params["integ1_offset"] == pytest.approx(0.3e-3)
    assert params["integ1_switch_offset"] == pytest.approx(0.5e-3)


def test_no_calibration_input_without_the_cal_high_run():
    assert "cal_input" not in blocks.parameters(figures(), FixedCorner())


def test_calibration_input_from_the_run_with_cal_high():
    found = figures()
    found["integ1_offsets_cal"] = dict(found.pop("integ1_offsets"), cal_input_mv=-0.02)
    found["integ1_chopped_offset"] = {"chopped_offset_mv": 0.01, "dac_step_chopped": 1.0, "chopped_leak": 0.0,
                                      "ota1_offset_mv": 0.29, "ota2_offset_mv": -0.2}
    params = blocks.parameters(found, FixedCorner(), step="dac")
    assert params["integ1_offset"] == pytest.approx(0.3e-3)
    assert params["cal_input"] == pytest.approx(0.78e-3 - 0.3e-3)
    assert params["integ1_switch_offset"] == pytest.approx(0.5e-3)
    assert params["cal_input_chopped"] == pytest.approx(-0.01e-3)


def test_capacitors_and_summing_node_from_the_cells_file():
    params = blocks.parameters(figures(), FixedCorner())
    assert params["integ1_c_sample"] == pytest.approx(2 * 250e-15)
    assert params["integ1_c_integrate"] == pytest.approx(4 * 250e-15)
    assert params["integ1_c_parasitic"] == pytest.approx(110e-15)
    assert math.isfinite(params["integ1_flicker_kf"])


def test_no_offset_deck_refused():
    found = figures()
    del found["integ1_offsets"]
    with pytest.raises(SimulationError):
        blocks.parameters(found, FixedCorner())


def test_missing_unit_count_refused():
    class NoIntegrator(FixedCorner):
        netlist = str(CASES / "model_params_typical.txt")
    with pytest.raises(SimulationError):
        blocks.parameters(figures(), NoIntegrator())


def test_summing_node_sorts_capacitors_by_their_far_end():
    netlist = str(CASES / "cells_fringe.spice")
    parasitic, integrating, (sampling,) = blocks.summing_node(netlist, "integ1", blocks.INTEG1_SIDES,
                                                              blocks.INTEG1_PHASES)
    # 30 to ground, 8 on the op-amp's side, twice 2 to the far plate, twice 1
    # to the other summing node and twice 1 across the op-amp's inputs
    assert parasitic == pytest.approx(46e-15)
    assert integrating == pytest.approx(18e-15)
    assert sampling == pytest.approx(5e-15)


def test_fringe_goes_into_the_capacitors():
    class Fringed(FixedCorner):
        netlist = str(CASES / "cells_fringe.spice")
    params = blocks.parameters(figures(), Fringed())
    assert params["integ1_c_sample"] == pytest.approx(250e-15 + 5e-15)
    assert params["integ1_c_integrate"] == pytest.approx(250e-15 + 18e-15)
    assert params["integ1_c_input"] == pytest.approx(360e-15)


def test_a_capacitor_to_the_far_plate_is_not_taken_as_fringe(tmp_path):
    netlist = tmp_path / "swapped.spice"
    text = (CASES / "cells_fringe.spice").read_text()
    netlist.write_text(text.replace("C1 sump V1P 20e-15", "C1 sump V1N 20e-15")
                       .replace("C2 sumn V1N 20e-15", "C2 sumn V1P 20e-15"))
    _, integrating, _ = blocks.summing_node(str(netlist), "integ1", blocks.INTEG1_SIDES, blocks.INTEG1_PHASES)
    assert integrating == pytest.approx(-22e-15)


def test_schematic_holds_no_wiring():
    netlist = str(CASES / "cells_integrators.spice")
    parasitic, integrating, (sampling,) = blocks.summing_node(netlist, "integ1", blocks.INTEG1_SIDES,
                                                              blocks.INTEG1_PHASES)
    assert (integrating, sampling) == (0.0, 0.0)
    assert parasitic == pytest.approx(110e-15)


def test_chopped_parameters_from_the_chop_high_run():
    chopped = {"chopped_offset_mv": 0.05, "dac_step_chopped": 1.0002, "chopped_leak": 0.0016,
               "integ2_c_step": 0.5, "integ2_b_step": 0.25, "ota1_offset_mv": 0.3, "ota2_offset_mv": -0.2}
    found = figures(integ1_chopped_offset=chopped)
    del found["integ1_offsets"]
    params = blocks.parameters(found, FixedCorner(), step="dac")
    assert params["integ1_chopped_offset"] == pytest.approx(0.05e-3)
    assert params["integ1_chopped_leak"] == pytest.approx(0.0016)
    # Cs1 2 units and Ci1 4 predict a step twice a's, 1/(A beta) short
    assert params["integ1_settled_step_chopped"] == pytest.approx(1.0002 / 2 * (1 + 1.97e-12 / 1e-12 / 1e4))
    assert "integ1_switch_offset" not in params and "integ1_settled_step" not in params


def test_two_offset_decks_refused():
    found = figures(integ1_offsets_cal=dict(figures()["integ1_offsets"], cal_input_mv=-0.02))
    with pytest.raises(SimulationError):
        blocks.parameters(found, FixedCorner())
