"""SNDR in the 500 Hz band of a coherent sine, from the model's bitstream."""

import argparse
import math
import re
import sys
from dataclasses import dataclass

import numpy as np

from measure.bitstream import MeasurementError

BAND_HZ = 500.0
MIN_SAMPLES = 65536

# Hann spreads DC over bins 0 and 1, and we skip two more
DC_BINS = 4

# a coherent tone fills its own bin and one either side under Hann; two more are margin
SIGNAL_SIDE_BINS = 3

COHERENCE_TOLERANCE_BINS = 1e-6

# exact zeros in the spectrum file are written at this level, to keep it plottable
SPECTRUM_FLOOR_DBFS = -300.0

HEADER = re.compile(r"#\s*(\w+)\s*=\s*(\S.*?)\s*")


@dataclass
class Record:
    samples: np.ndarray
    fs_hz: float
    signal_hz: float
    amplitude_dbfs: float


def read_log(path, required):
    """Headers (`# name = value`) and the other lines, with their line numbers, of a bench's text file."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error

    headers = {}
    body = []
    for number, line in enumerate(lines, start=1):
        if not line.startswith("#"):
            body.append((number, line))
            continue
        match = HEADER.fullmatch(line)
        if not match:
            raise MeasurementError(f"{path} line {number}: {line!r} is not a header '# name = value'")
        name, value = match.groups()
        if name in headers:
            raise MeasurementError(f"{path} line {number}: header {name} is given twice")
        headers[name] = value

    missing = [name for name in required if name not in headers]
    if missing:
        raise MeasurementError(f"{path} has no header {', '.join(missing)}")
    return headers, body


def header_number(headers, name, path):
    try:
        value = float(headers[name])
    except ValueError as error:
        raise MeasurementError(f"{path}: header {name} = {headers[name]!r} is not a number") from error
    if not math.isfinite(value):
        raise MeasurementError(f"{path}: header {name} = {headers[name]} is not finite")
    return value


def read_bitstream(path):
    """The bench's bitstream file as a record of +/-1 samples (1 in the file is +1)."""
    headers, body = read_log(path, ["fs_hz", "signal_hz", "amplitude_dbfs"])
    fs_hz, signal_hz, amplitude_dbfs = (header_number(headers, name, path)
                                        for name in ("fs_hz", "signal_hz", "amplitude_dbfs"))

    bits = []
    for number, line in body:
        text = line.strip()
        if text not in ("0", "1"):
            raise MeasurementError(f"{path} line {number}: {line!r} is not a sample 0 or 1")
        bits.append(text == "1")
    if len(bits) < MIN_SAMPLES:
        raise MeasurementError(f"{path} holds {len(bits)} samples, {MIN_SAMPLES} needed")

    signal_bin(fs_hz, signal_hz, len(bits))
    samples = np.where(np.array(bits), 1.0, -1.0)
    return Record(samples, fs_hz, signal_hz, amplitude_dbfs)


def band_top_bin(fs_hz, count):
    if not fs_hz > 2 * BAND_HZ:
        raise MeasurementError(f"fs_hz = {fs_hz:g} is not above twice the {BAND_HZ:g} Hz band")
    # the small offset keeps a band edge that falls exactly on a bin inside the band
    return math.floor(BAND_HZ * count / fs_hz + 1e-9)


def signal_bin(fs_hz, signal_hz, count):
    """The bin of a coherent tone, which must lie with its neighbours between the DC bins and the band edge."""
    top = band_top_bin(fs_hz, count)
    position = signal_hz * count / fs_hz
    index = round(position)
    if abs(position - index) > COHERENCE_TOLERANCE_BINS:
        raise MeasurementError(f"signal_hz = {signal_hz:g} is not coherent: it falls at bin {position:.6f} "
                               f"of {count} samples at {fs_hz:g} Hz")
    if index - SIGNAL_SIDE_BINS < DC_BINS or index + SIGNAL_SIDE_BINS > top:
        raise MeasurementError(f"signal bin {index} and its {SIGNAL_SIDE_BINS} neighbours each side "
                               f"are not inside bins {DC_BINS} to {top}")
    return index


def hann(count):
    # periodic Hann, so that a coherent tone leaks into its two neighbours alone
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)


def check_samples(samples):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) == 0:
        raise MeasurementError("the record must be a non-empty list of samples")
    if not np.all(np.isfinite(samples)):
        raise MeasurementError("the record holds a sample that is not finite")
    return samples


def bin_power(samples):
    """One-sided power of each bin, scaled so that a sine of amplitude A sums to A^2/2 over its bins."""
    window = hann(len(samples))
    spectrum = np.fft.rfft(samples * window)
    return 2 * np.abs(spectrum) ** 2 / (len(samples) * np.sum(window ** 2))


def tone_and_noise(samples, fs_hz, signal_hz):
    """Signal power and in-band noise plus distortion power, both as mean squares in full-scale units."""
    samples = check_samples(samples)
    index = signal_bin(fs_hz, signal_hz, len(samples))
    power = bin_power(samples)

    bins = np.arange(len(power))
    signal = np.abs(bins - index) <= SIGNAL_SIDE_BINS
    band = (bins >= DC_BINS) & (bins <= band_top_bin(fs_hz, len(samples)))
    signal_power = float(power[signal].sum())
    noise_power = float(power[band & ~signal].sum())
    if not signal_power > 0:
        raise MeasurementError("the record holds no signal power")
    if not noise_power > 0:
        raise MeasurementError("the record holds no noise power in band")
    return signal_power, noise_power


def sndr_db(samples, fs_hz, signal_hz):
    signal_power, noise_power = tone_and_noise(samples, fs_hz, signal_hz)
    return 10 * math.log10(signal_power / noise_power)


def spectrum_dbfs(samples, fs_hz):
    """Frequency and level of each bin, with the peak bin of a full-scale coherent sine at 0 dBFS."""
    samples = check_samples(samples)
    window = hann(len(samples))
    magnitude = np.abs(np.fft.rfft(samples * window)) / (np.sum(window) / 2)
    with np.errstate(divide="ignore"):
        level = np.maximum(20 * np.log10(magnitude), SPECTRUM_FLOOR_DBFS)
    frequency = np.arange(len(magnitude)) * fs_hz / len(samples)
    return frequency, level


def peak_index(pairs):
    """Position of the highest SNDR in a list of (amplitude_dbfs, sndr_db) pairs; the first of equals."""
    if not pairs:
        raise MeasurementError("no SNDR to pick a peak from")
    values = []
    for amplitude, sndr in pairs:
        if not (math.isfinite(amplitude) and math.isfinite(sndr)):
            raise MeasurementError(f"the pair ({amplitude}, {sndr}) is not finite")
        values.append(sndr)
    return int(np.argmax(values))


def peak_sndr(pairs):
    """The (amplitude_dbfs, sndr_db) pair of highest SNDR."""
    return tuple(pairs[peak_index(pairs)])


def write_spectrum(path, record):
    frequency, level = spectrum_dbfs(record.samples, record.fs_hz)
    try:
        with open(path, "w") as handle:
            handle.write(f"# written by measure.sndr: Hann window, {len(record.samples)} samples at "
                         f"{record.fs_hz:g} Hz, {record.amplitude_dbfs:g} dBFS input at {record.signal_hz:.5f} Hz\n")
            handle.write("frequency_hz,dbfs\n")
            for hertz, dbfs in zip(frequency, level):
                handle.write(f"{hertz:.6f},{dbfs:.3f}\n")
    except OSError as error:
        raise MeasurementError(f"cannot write {path}: {error}") from error


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.sndr",
                                     description="Peak SNDR over bitstream files of an amplitude sweep.")
    parser.add_argument("files", nargs="+", metavar="FILE")
    parser.add_argument("--spectrum", metavar="OUT.csv", help="spectrum of the peak file, frequency and dBFS")
    arguments = parser.parse_args(argv)

    # print nothing until every file has been measured, so a bad input leaves no figure behind
    try:
        records = []
        pairs = []
        lines = []
        for path in arguments.files:
            record = read_bitstream(path)
            signal_power, noise_power = tone_and_noise(record.samples, record.fs_hz, record.signal_hz)
            sndr = 10 * math.log10(signal_power / noise_power)
            records.append(record)
            pairs.append((record.amplitude_dbfs, sndr))
            lines.append(f"{path}: input {record.amplitude_dbfs:.2f} dBFS, "
                         f"signal {10 * math.log10(2 * signal_power):.2f} dBFS, SNDR {sndr:.2f} dB")

        index = peak_index(pairs)
        if arguments.spectrum:
            write_spectrum(arguments.spectrum, records[index])
    except MeasurementError as error:
        print(f"sndr: {error}", file=sys.stderr)
        return 1

    for line in lines:
        print(line)
    amplitude, sndr = pairs[index]
    print(f"sndr_peak_db = {sndr:.2f}")
    print(f"peak_amplitude_dbfs = {amplitude:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
