import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.bitstream import (MeasurementError, clocked_bits, crossings, dc_mean, read_table,
                               triangle_weights, triangular_mean)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 1 / 256e3
VDD = 1.8


def waveform(bits, inverted_near_rise=False, points=40):
    """CLK and Y as the deck writes them: Y moves 20 ns after CLK rises and is
    sampled at CLK's falling edge. With inverted_near_rise, Y holds the wrong
    bit around every rising edge, so a measurement on the wrong edge reads the sign reversed."""
    time = np.arange(len(bits) * points) * PERIOD / points + 1e-9
    phase = (time % PERIOD) / PERIOD
    cycle = (time // PERIOD).astype(int)
    clock = np.where(phase < 0.5, VDD, 0.0)
    level = np.where(np.asarray(bits)[cycle] > 0, VDD, 0.0)
    if inverted_near_rise:
        near_rise = (phase < 0.25) | (phase > 0.75)
        level = np.where(near_rise, VDD - level, level)
    return time, clock, level


def quarter_stream():
    """16 settling bits of -1, then a period-8 pattern of mean +0.25, then 8 spare -1 bits."""
    pattern = [1, 1, 1, -1, 1, 1, -1, -1]
    return [-1] * 16 + pattern * 32 + [-1] * 8


def write_table(path, time, clock, level):
    with open(path, "w") as handle:
        handle.write(" time v(clk) v(y)\n")
        for row in zip(time, clock, level):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_triangle_weights_match_definition():
    weights = triangle_weights(256)
    assert weights[0] == 1 and weights[127] == 128 and weights[128] == 128 and weights[255] == 1
    assert weights.sum() == 128 * 129


def test_quarter_pattern_reads_a_quarter():
    time, clock, level = waveform(quarter_stream())
    assert dc_mean(time, clock, level, VDD) == pytest.approx(0.25, abs=2e-3)


def test_zero_one_coding_is_mapped_to_plus_minus_one():
    # all low in the window must read -1, not 0
    time, clock, level = waveform([1] * 16 + [-1] * 260)
    assert dc_mean(time, clock, level, VDD) == -1.0


def test_rising_edge_would_reverse_the_sign():
    time, clock, level = waveform(quarter_stream(), inverted_near_rise=True)
    assert dc_mean(time, clock, level, VDD) == pytest.approx(0.25, abs=2e-3)
    rises = crossings(time, clock, VDD / 2, "rise")
    wrong = np.where(np.interp(rises, time, level) > VDD / 2, 1.0, -1.0)
    assert triangular_mean(wrong[16:272]) < 0


def test_settling_cycles_are_left_out():
    # the first 16 bits are +1; counting them would move the mean above 0
    time, clock, level = waveform([1] * 16 + [1, -1] * 128 + [1] * 4)
    assert dc_mean(time, clock, level, VDD) == pytest.approx(0.0, abs=1e-12)


def test_weights_favour_the_middle():
    early = [-1] * 16 + [1] * 32 + [-1] * 228
    middle = [-1] * 16 + [-1] * 112 + [1] * 32 + [-1] * 116
    assert triangular_mean(np.array(early[16:272], float)) < triangular_mean(np.array(middle[16:272], float))


def test_output_moving_at_the_sampling_edge_fails():
    time, clock, level = waveform(quarter_stream())
    late = (time > 30.5 * PERIOD - 5e-9) & (time < 31 * PERIOD)
    level[late] = VDD - level[late]
    with pytest.raises(MeasurementError, match="sampling edge of cycle 31"):
        clocked_bits(time, clock, level, VDD)


def test_output_moving_after_the_rising_edge_is_accepted():
    # the normal case: Y moves 20 ns after CLK rises, far from the falling edge
    time, clock, level = waveform([1, -1] * 140)
    assert len(clocked_bits(time, clock, level, VDD)) == 280


def test_short_run_fails():
    time, clock, level = waveform([1] * 200)
    with pytest.raises(MeasurementError, match="falling clock edges"):
        dc_mean(time, clock, level, VDD)


def test_undecided_level_fails():
    time, clock, level = waveform(quarter_stream())
    level[(time > 20.4 * PERIOD) & (time < 20.6 * PERIOD)] = 0.9
    with pytest.raises(MeasurementError, match="neither high nor low"):
        clocked_bits(time, clock, level, VDD)


def test_table_round_trip(tmp_path):
    time, clock, level = waveform(quarter_stream())
    write_table(tmp_path / "top_dc.txt", time, clock, level)
    table = read_table(tmp_path / "top_dc.txt", ["time", "v(clk)", "v(y)"])
    assert dc_mean(table["time"], table["v(clk)"], table["v(y)"], VDD) == pytest.approx(0.25, abs=2e-3)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_table(tmp_path / "absent.txt", ["time"])


def test_garbled_file_fails():
    with pytest.raises(MeasurementError, match="line 4"):
        read_table(CASES / "garbled_table.txt", ["time", "v(clk)", "v(y)"])


def test_missing_column_fails():
    with pytest.raises(MeasurementError, match="no column v\\(y\\)"):
        read_table(CASES / "no_output_column.txt", ["time", "v(clk)", "v(y)"])


def run_post(folder, arguments=()):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, "-m", "measure.top_dc", *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def test_post_script_prints_figures(tmp_path):
    time, clock, level = waveform(quarter_stream())
    write_table(tmp_path / "top_dc.txt", time, clock, level)
    result = run_post(tmp_path)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["mean"]) == pytest.approx(0.25, abs=2e-3)
    assert float(figures["mean_error"]) < 2e-3


def test_post_script_fails_without_its_file(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "mean_error" not in result.stdout


def test_short_run_reads_its_own_table_and_window(tmp_path):
    # 16 settling bits of +1, then 64 bits of mean +0.25: a post that kept the
    # default window or table would fail or read the settling bits
    pattern = [1, 1, 1, -1, 1, 1, -1, -1]
    time, clock, level = waveform([1] * 16 + pattern * 8 + [-1] * 8)
    write_table(tmp_path / "top_chop.txt", time, clock, level)
    result = run_post(tmp_path, ["top_chop.txt", "16", "64"])
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["mean_error"]) < 2e-3
    shifted = run_post(tmp_path, ["top_chop.txt", "8", "64"])
    figures = dict(line.split(" = ") for line in shifted.stdout.splitlines())
    assert float(figures["mean_error"]) > 0.02


def test_short_run_with_a_partial_window_argument_fails(tmp_path):
    result = run_post(tmp_path, ["top_chop.txt", "16"])
    assert result.returncode != 0
    assert "mean_error" not in result.stdout
