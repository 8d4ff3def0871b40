import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.bitstream import MeasurementError
from measure.sndr import peak_index, peak_sndr, read_bitstream, sndr_db, spectrum_dbfs

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
FS = 256e3
COUNT = 65536
SIGNAL_BIN = 29
SIGNAL_HZ = SIGNAL_BIN * FS / COUNT
AMPLITUDE = 0.5

NOISE_PHASE_SEED = 20231
WHITE_NOISE_SEED = 4177


def tone(bin_number, amplitude, phase=0.0, count=COUNT):
    return amplitude * np.cos(2 * np.pi * bin_number * np.arange(count) / count + phase)


def ideal_bitstream(amplitude_dbfs):
    """0/1 bits of an ideal loop with the modulator's coefficients, driven by the coherent test sine."""
    x = 10 ** (amplitude_dbfs / 20) * np.sin(2 * np.pi * SIGNAL_BIN * np.arange(COUNT) / COUNT)
    v1 = v2 = 0.0
    y = 1.0
    bits = []
    for sample in x:
        bits.append(1 if y > 0 else 0)
        v1, v2 = v1 + 0.25 * (sample - y), v2 + 0.5 * v1 - 0.25 * y
        y = 1.0 if v2 >= 0 else -1.0
    return bits


def write_bitstream(path, bits, amplitude_dbfs, signal_hz=SIGNAL_HZ):
    with open(path, "w") as handle:
        handle.write(f"# fs_hz = {FS:.1f}\n# signal_hz = {signal_hz!r}\n# amplitude_dbfs = {amplitude_dbfs}\n")
        handle.write("\n".join(str(bit) for bit in bits) + "\n")


def run_sndr(*arguments):
    return subprocess.run([sys.executable, "-m", "measure.sndr", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True)


def figures(stdout):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in stdout.splitlines() if " = " in line)}


# Known answers

# Under a periodic Hann window a coherent tone puts 2/3 of its power in its own bin and 1/6 in
# each neighbour, so a lone interfering tone is counted as the part of those three bins in band.
@pytest.mark.parametrize("bin_number, counted", [
    (5, 1.0),        # bins 4 to 6, all in band
    (127, 1.0),      # bins 126 to 128, and 128 is 500 Hz itself
    (3, 1 / 6),      # only bin 4 counts, bins 2 and 3 are DC
    (129, 1 / 6),    # only bin 128 counts
    (24, 1.0),       # bins 23 to 25, just below the signal bins 26 to 32
    (25, 5 / 6),     # bin 26 is a signal bin
    (33, 5 / 6),     # bin 32 is a signal bin
])
def test_single_interferer_is_counted_by_its_bins(bin_number, counted):
    interferer = 5e-5
    record = tone(SIGNAL_BIN, AMPLITUDE) + tone(bin_number, interferer, 0.7)
    expected = 10 * math.log10(AMPLITUDE ** 2 / (counted * interferer ** 2))
    assert sndr_db(record, FS, SIGNAL_HZ) == pytest.approx(expected, abs=0.01)


def test_multitone_noise_of_known_power():
    # tones three bins apart never share a bin under Hann, so their powers add exactly
    phases = np.random.default_rng(NOISE_PHASE_SEED)
    in_band = list(range(5, 24, 3)) + list(range(35, 126, 3))
    noise_amplitude = 1e-4
    record = tone(SIGNAL_BIN, AMPLITUDE)
    for bin_number in in_band:
        record = record + tone(bin_number, noise_amplitude, phases.uniform(0, 2 * np.pi))
    for bin_number in (1, 2, 135, 1000, 20000):
        record = record + tone(bin_number, 100 * noise_amplitude, phases.uniform(0, 2 * np.pi))
    expected = 10 * math.log10(AMPLITUDE ** 2 / (len(in_band) * noise_amplitude ** 2))
    assert len(in_band) == 38
    assert sndr_db(record, FS, SIGNAL_HZ) == pytest.approx(expected, abs=0.01)


def test_white_noise_of_known_power():
    # at 4 kHz the band holds 8182 counted bins, so the estimate scatters by about 0.07 dB
    fs = 4000.0
    signal_hz = 2001 * fs / COUNT
    sigma = 1e-3
    noise = np.random.default_rng(WHITE_NOISE_SEED).normal(0.0, sigma, COUNT)
    counted = (8192 - 4 + 1) - 7
    in_band_noise = sigma ** 2 * 2 * counted / COUNT
    expected = 10 * math.log10(AMPLITUDE ** 2 / 2 / in_band_noise)
    assert sndr_db(tone(2001, AMPLITUDE) + noise, fs, signal_hz) == pytest.approx(expected, abs=0.2)


def test_ideal_loop_at_minus_four_dbfs():
    bits = np.array(ideal_bitstream(-4.0), dtype=float)
    assert 95 < sndr_db(2 * bits - 1, FS, SIGNAL_HZ) < 102


def test_spectrum_reads_the_input_amplitude(tmp_path):
    # the file's 0/1 must become +/-1, or the tone would read 6 dB low
    write_bitstream(tmp_path / "minus4.txt", ideal_bitstream(-4.0), -4.0)
    record = read_bitstream(tmp_path / "minus4.txt")
    assert set(np.unique(record.samples)) == {-1.0, 1.0}
    frequency, level = spectrum_dbfs(record.samples, record.fs_hz)
    assert frequency[SIGNAL_BIN] == pytest.approx(SIGNAL_HZ)
    assert level[SIGNAL_BIN] == pytest.approx(-4.0, abs=0.05)
    assert len(frequency) == COUNT // 2 + 1


# Peak

@pytest.mark.parametrize("pairs, expected", [
    ([(-20.0, 81.5), (-6.0, 92.0), (-4.0, 93.5), (-2.0, 88.0)], (-4.0, 93.5)),
    ([(-2.0, 88.0), (-4.0, 93.5), (-6.0, 92.0), (-20.0, 81.5)], (-4.0, 93.5)),
    ([(-3.0, 70.0), (-9.0, 69.9)], (-3.0, 70.0)),
    ([(-9.0, 69.9), (-3.0, 70.0)], (-3.0, 70.0)),
])
def test_peak_is_the_highest_sndr_in_either_order(pairs, expected):
    assert peak_sndr(pairs) == expected


def test_equal_peaks_give_the_first():
    assert peak_index([(-6.0, 90.0), (-4.0, 90.0)]) == 0


def test_empty_sweep_fails():
    with pytest.raises(MeasurementError, match="no SNDR"):
        peak_sndr([])


def test_undefined_sndr_fails():
    with pytest.raises(MeasurementError, match="not finite"):
        peak_sndr([(-4.0, float("nan")), (-6.0, 80.0)])


# Refused inputs

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_bitstream(tmp_path / "absent.txt")


def test_missing_header_fails():
    with pytest.raises(MeasurementError, match="no header signal_hz"):
        read_bitstream(CASES / "bitstream_no_signal_hz.txt")


def test_garbled_line_fails():
    with pytest.raises(MeasurementError, match="line 7:"):
        read_bitstream(CASES / "bitstream_garbled.txt")


def test_sample_other_than_zero_or_one_fails(tmp_path):
    bits = [1, 0] * (COUNT // 2)
    bits[1000] = -1
    write_bitstream(tmp_path / "minus_one.txt", bits, -4.0)
    with pytest.raises(MeasurementError, match="line 1004:"):
        read_bitstream(tmp_path / "minus_one.txt")


def test_header_without_value_fails(tmp_path):
    write_bitstream(tmp_path / "bad_header.txt", [1, 0] * (COUNT // 2), -4.0)
    text = (tmp_path / "bad_header.txt").read_text()
    (tmp_path / "bad_header.txt").write_text("# seed\n" + text)
    with pytest.raises(MeasurementError, match="line 1:"):
        read_bitstream(tmp_path / "bad_header.txt")


def test_short_record_fails(tmp_path):
    write_bitstream(tmp_path / "short.txt", [1, 0] * (COUNT // 2 - 1) + [1], -4.0)
    with pytest.raises(MeasurementError, match="65535 samples"):
        read_bitstream(tmp_path / "short.txt")


def test_noncoherent_frequency_fails(tmp_path):
    write_bitstream(tmp_path / "hundred.txt", [1, 0] * (COUNT // 2), -4.0, signal_hz=100.0)
    with pytest.raises(MeasurementError, match="not coherent"):
        read_bitstream(tmp_path / "hundred.txt")


def test_signal_too_close_to_dc_fails():
    with pytest.raises(MeasurementError, match="not inside bins"):
        sndr_db(tone(6, AMPLITUDE), FS, 6 * FS / COUNT)


# Command line

@pytest.fixture(scope="module")
def sweep(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sweep")
    paths = {}
    for amplitude in (-20.0, -4.0):
        paths[amplitude] = folder / f"sweep_{-amplitude:.0f}.txt"
        write_bitstream(paths[amplitude], ideal_bitstream(amplitude), amplitude)
    return paths


@pytest.mark.parametrize("order", [(-20.0, -4.0), (-4.0, -20.0)])
def test_command_prints_the_peak(sweep, order, tmp_path):
    result = run_sndr(*(sweep[amplitude] for amplitude in order), "--spectrum", tmp_path / "spectrum.csv")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert set(values) == {"sndr_peak_db", "peak_amplitude_dbfs"}
    assert values["peak_amplitude_dbfs"] == -4.0
    assert 95 < values["sndr_peak_db"] < 102
    assert "SNDR" in result.stdout.splitlines()[0]

    table = np.loadtxt(tmp_path / "spectrum.csv", delimiter=",", comments="#", skiprows=2)
    assert table[SIGNAL_BIN, 0] == pytest.approx(SIGNAL_HZ, abs=1e-6)
    assert table[SIGNAL_BIN, 1] == pytest.approx(-4.0, abs=0.05)


def test_command_fails_on_one_bad_file(sweep):
    result = run_sndr(sweep[-4.0], CASES / "bitstream_garbled.txt")
    assert result.returncode != 0
    assert "sndr_peak_db" not in result.stdout
    assert "line 7" in result.stderr


def test_command_fails_without_files():
    result = run_sndr()
    assert result.returncode != 0
    assert "sndr_peak_db" not in result.stdout
