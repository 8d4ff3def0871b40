import subprocess
import sys
from pathlib import Path

import pytest

from measure.bitstream import MeasurementError
from measure import offset
from measure.offset import offsets, read_words

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
LSB_UV = 0.9e6 / 2 ** 23

# words next to each window are far from it, so a window shifted by one word moves its mean
SETTLING_WORD = 5000
BUSY_WORD = 2 ** 20
LATE_WORD = -7000


def window(mean, count=16):
    """count words alternating about mean, so that no single word equals it."""
    return [mean + (3 if index % 2 else -3) for index in range(count)]


def words_log(path, raw, calibrated, settling=30, before=16, busy=22, after=16, late=10,
              lsb_uv=LSB_UV, cal_error=0):
    rows = [(SETTLING_WORD, 0)] * settling + [(word, 0) for word in window(raw, before)]
    rows += [(BUSY_WORD, 1)] * busy
    rows += [(word, 0) for word in window(calibrated, after)] + [(LATE_WORD, 0)] * late
    ended = settling + before + busy
    with open(path, "w") as handle:
        handle.write(f"# lsb_uv = {lsb_uv!r}\n# decimation = 256\n")
        for index, (data, cal_busy) in enumerate(rows):
            handle.write(f"{index} {data} {cal_busy} {cal_error if index >= ended else 0}\n")
    return path


def replace_line(path, number, text):
    lines = path.read_text().splitlines(keepends=True)
    lines[number - 1] = text + "\n"
    path.write_text("".join(lines))


def run_offset(path):
    return subprocess.run([sys.executable, "-m", "measure.offset", str(path)], cwd=ROOT,
                          capture_output=True, text=True)


# Known answers

def test_known_means_before_and_after(tmp_path):
    result = offsets(read_words(words_log(tmp_path / "words.txt", 400, -3)))
    assert result.raw_signed_uv == pytest.approx(400 * LSB_UV, rel=1e-9)
    assert result.cal_signed_uv == pytest.approx(-3 * LSB_UV, rel=1e-9)
    assert result.cal_error == 0


@pytest.mark.parametrize("raw, calibrated", [(40, -300), (-300, 40)])
def test_windows_follow_their_side_in_either_order(tmp_path, raw, calibrated):
    result = offsets(read_words(words_log(tmp_path / "words.txt", raw, calibrated)))
    assert result.raw_signed_uv == pytest.approx(raw * LSB_UV, rel=1e-9)
    assert result.cal_signed_uv == pytest.approx(calibrated * LSB_UV, rel=1e-9)


def test_lsb_scales_the_offset(tmp_path):
    result = offsets(read_words(words_log(tmp_path / "words.txt", 400, -3, lsb_uv=2 * LSB_UV)))
    assert result.cal_signed_uv == pytest.approx(-6 * LSB_UV, rel=1e-9)


@pytest.mark.parametrize("cal_error", [0, 1])
def test_cal_error_is_the_last_words(tmp_path, cal_error):
    assert offsets(read_words(words_log(tmp_path / "words.txt", 10, 1, cal_error=cal_error))).cal_error == cal_error


def test_earlier_cal_error_is_not_reported(tmp_path):
    # an error left by an earlier calibration clears at the next one
    path = words_log(tmp_path / "words.txt", 10, 1)
    replace_line(path, 3, f"0 {SETTLING_WORD} 0 1")
    assert offsets(read_words(path)).cal_error == 0


def test_command_prints_figures(tmp_path):
    result = run_offset(words_log(tmp_path / "words.txt", 400, -300, cal_error=1))
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    assert figures["offset_raw_uv"] == pytest.approx(400 * LSB_UV, abs=1e-4)
    assert figures["offset_raw_signed_uv"] == pytest.approx(400 * LSB_UV, abs=1e-4)
    assert figures["offset_cal_uv"] == pytest.approx(300 * LSB_UV, abs=1e-4)
    assert figures["offset_cal_signed_uv"] == pytest.approx(-300 * LSB_UV, abs=1e-4)
    assert figures["cal_error"] == 1


# Refused logs

@pytest.mark.parametrize("before, after, busy, message", [
    (15, 16, 22, "15 words before"),
    (16, 15, 22, "15 words after"),
    (16, 16, 0, "no calibration cycle"),
])
def test_short_or_uncalibrated_log_fails(tmp_path, before, after, busy, message):
    path = words_log(tmp_path / "words.txt", 10, 1, settling=0, before=before, busy=busy, after=after, late=0)
    with pytest.raises(MeasurementError, match=message):
        offsets(read_words(path))


def test_exact_windows_are_enough(tmp_path):
    result = offsets(read_words(words_log(tmp_path / "words.txt", 10, 1, settling=0, late=0)))
    assert result.raw_signed_uv == pytest.approx(10 * LSB_UV, rel=1e-9)
    assert result.cal_signed_uv == pytest.approx(1 * LSB_UV, rel=1e-9)


def test_calibration_in_two_pieces_fails(tmp_path):
    # two header lines, 46 words before the calibration, then a gap in cal_busy at its 11th word
    path = words_log(tmp_path / "words.txt", 10, 1)
    replace_line(path, 2 + 46 + 11, f"56 {BUSY_WORD} 0 0")
    with pytest.raises(MeasurementError, match="falls and rises again"):
        offsets(read_words(path))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_words(tmp_path / "absent.txt")


def test_missing_header_fails():
    with pytest.raises(MeasurementError, match="no header lsb_uv"):
        read_words(CASES / "words_no_lsb.txt")


def test_garbled_line_fails():
    with pytest.raises(MeasurementError, match="line 4:"):
        read_words(CASES / "words_garbled.txt")


@pytest.mark.parametrize("line, message", [
    ("30 12 2 0", "must be 0 or 1"),
    ("30 16777216 0 0", "outside a signed 25-bit word"),
    ("31 12 0 0", "index 31 follows 29"),
    ("30 12 0", "not four integers"),
    ("30 1_2 0 0", "not four integers"),
])
def test_bad_word_fails(tmp_path, line, message):
    path = words_log(tmp_path / "words.txt", 10, 1)
    replace_line(path, 2 + 31, line)
    with pytest.raises(MeasurementError, match=message):
        read_words(path)


def test_negative_lsb_fails(tmp_path):
    with pytest.raises(MeasurementError, match="not positive"):
        read_words(words_log(tmp_path / "words.txt", 10, 1, lsb_uv=-LSB_UV))


def test_command_fails_on_a_garbled_log():
    result = run_offset(CASES / "words_garbled.txt")
    assert result.returncode != 0
    assert "offset_cal_uv" not in result.stdout
    assert "line 4:" in result.stderr


def test_drift_is_the_largest_slope_in_either_order():
    later = [(-20, 47.0), (85, -11.0)]
    # 47 uV over 47 C against 11 uV over 58 C
    assert offset.drift_uv_per_c(27, 0.0, later) == pytest.approx(1.0)
    assert offset.drift_uv_per_c(27, 0.0, later[::-1]) == pytest.approx(1.0)


def test_drift_without_other_temperatures_fails():
    with pytest.raises(MeasurementError):
        offset.drift_uv_per_c(27, 0.0, [])
    with pytest.raises(MeasurementError):
        offset.drift_uv_per_c(27, 0.0, [(27, 3.0)])
