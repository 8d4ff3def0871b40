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
                      "gain_table": GAIN_TABLE},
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


def test_settled_run_gives_both_offsets_where_a_bench_makes_it():
    settled = {"settled_offset_mv": 0.27, "ota1_offset_mv": 0.25}
    found = figures(integ1_settled_offset=settled)
    del found["integ1_offsets"]
    params = blocks.parameters(found, FixedCorner())
    assert params["integ1_offset"] == pytest.approx(0.25e-3)
    assert params["integ1_switch_offset"] + params["integ1_offset"] == pytest.approx(0.27e-3)


def test_no_calibration_input_without_the_cal_high_run():
    assert "cal_input" not in blocks.parameters(figures(), FixedCorner())


def test_calibration_input_from_the_run_with_cal_high():
    found = figures()
    found["integ1_offsets_cal"] = dict(found.pop("integ1_offsets"), cal_input_mv=-0.02)
    params = blocks.parameters(found, FixedCorner())
    assert params["cal_input"] == pytest.approx(0.78e-3 - 0.3e-3)
    assert params["integ1_switch_offset"] == pytest.approx(0.5e-3)
    assert blocks.cal_input_mv(found) == pytest.approx(-0.02)


def test_capacitors_and_summing_node_from_the_cells_file():
    params = blocks.parameters(figures(), FixedCorner())
    assert params["integ1_c_sample"] == pytest.approx(2 * 250e-15)
    assert params["integ1_c_integrate"] == pytest.approx(4 * 250e-15)
    assert params["integ1_c_parasitic"] == pytest.approx(110e-15)
    assert math.isfinite(params["integ1_flicker_kf"])


def test_dac_step_needs_the_offsets_run():
    found = figures()
    del found["integ1_offsets"]
    found["integ1_settled_offset"] = {"settled_offset_mv": 0.27, "ota1_offset_mv": 0.25}
    with pytest.raises(KeyError):
        blocks.parameters(found, FixedCorner(), step="dac")


def test_missing_unit_count_refused():
    class NoIntegrator(FixedCorner):
        netlist = str(CASES / "model_params_typical.txt")
    with pytest.raises(SimulationError):
        blocks.parameters(figures(), NoIntegrator())
