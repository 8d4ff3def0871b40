"""Model against transistors: integration ends, Y per integration, and the error."""

import numpy as np
import pytest

from measure import match
from measure.bitstream import MeasurementError

PERIOD = 3.90625e-6
VDD = 1.8


def run_table(cycles, steps):
    """P2E low for the last 50 ns of each P2, V1 stepping by steps[k] in integration k."""
    time = np.arange(0, (cycles + 0.5) * PERIOD, 10e-9)
    phase = np.mod(time, PERIOD)
    p2e = np.where((phase > 0.45 * PERIOD) & (phase < 0.5 * PERIOD), 0.0, VDD)
    y = np.where(np.floor(time / PERIOD).astype(int) % 3 == 0, VDD, 0.0)
    ends = np.floor((time + 0.5 * PERIOD) / PERIOD)
    v1 = np.array([sum(steps[:int(n)]) for n in ends])
    return {"time": time, "v(y)": y, "v(x1.p2e)": p2e,
            "v(x1.v1p)": 0.9 + v1 / 2, "v(x1.v1n)": 0.9 - v1 / 2}


def test_ends_and_selects_follow_the_run():
    cycles = match.SETTLING_CYCLES + match.COMPARED_CYCLES + 3
    steps = [0.001 * (k + 1) for k in range(cycles + 1)]
    v1, y = match.integrations(run_table(cycles, steps), VDD)
    assert len(v1) >= match.SETTLING_CYCLES + match.COMPARED_CYCLES + 1
    assert np.allclose(np.diff(v1)[:10], steps[1:11], atol=1e-12)
    assert set(y) == {True, False}


def test_a_short_run_fails():
    with pytest.raises(MeasurementError):
        match.integrations(run_table(20, [0.001] * 30), VDD)


def test_error_is_the_largest_distance_in_either_order():
    transistor = np.zeros(match.COMPARED_CYCLES)
    model = np.zeros(match.COMPARED_CYCLES)
    model[5] = 0.003
    model[40] = -0.0042
    assert match.error_mv(model, transistor) == pytest.approx(4.2)
    assert match.error_mv(model[::-1], transistor) == pytest.approx(4.2)
    assert match.error_mv(transistor, model) == pytest.approx(4.2)


def test_wrong_length_or_not_finite_fails():
    with pytest.raises(MeasurementError):
        match.error_mv(np.zeros(63), np.zeros(63))
    values = np.zeros(match.COMPARED_CYCLES)
    values[3] = np.nan
    with pytest.raises(MeasurementError):
        match.error_mv(values, np.zeros(match.COMPARED_CYCLES))


def chopped_table(cycles, first_crossed):
    table = run_table(cycles, [0.001] * (cycles + 1))
    phase_count = np.floor((table["time"] + 0.5 * PERIOD) / PERIOD).astype(int)
    crossed = (phase_count % 2 == 1) != first_crossed
    table["v(x1.chi)"] = np.where(crossed, VDD, 0.0)
    return table


def test_chop_state_alternates_and_gives_the_first_compared():
    cycles = match.SETTLING_CYCLES + match.COMPARED_CYCLES + 3
    straight_first = match.chop_states(chopped_table(cycles, False), VDD)
    crossed_first = match.chop_states(chopped_table(cycles, True), VDD)
    assert np.all(straight_first[1:] != straight_first[:-1])
    assert np.all(crossed_first == ~straight_first)
    assert match.first_compared(crossed_first) != match.first_compared(straight_first)


def test_a_chopper_that_holds_its_state_fails():
    cycles = match.SETTLING_CYCLES + match.COMPARED_CYCLES + 3
    table = chopped_table(cycles, False)
    table["v(x1.chi)"] = np.full_like(table["time"], VDD)
    with pytest.raises(MeasurementError):
        match.chop_states(table, VDD)


def test_a_chopped_run_without_its_chop_column_fails(tmp_path):
    cycles = match.SETTLING_CYCLES + match.COMPARED_CYCLES + 3
    table = run_table(cycles, [0.001] * (cycles + 1))
    path = tmp_path / "top_match_chop.txt"
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    np.savetxt(path, rows, header=" ".join(names), comments="")
    assert match.read_run(str(path), VDD).crossed is None
    with pytest.raises(MeasurementError):
        match.read_run(str(path), VDD, chopped=True)
