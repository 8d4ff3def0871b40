"""Input-referred offset of the decimator's words before and after its calibration cycle."""

import argparse
import re
import sys
from dataclasses import dataclass

import numpy as np

from measure.bitstream import MeasurementError
from measure.sndr import header_number, read_log

AVERAGED_WORDS = 16
WORD_LIMIT = 2 ** 24

INTEGER = re.compile(r"-?\d+")


@dataclass
class Words:
    lsb_uv: float
    index: np.ndarray
    data: np.ndarray
    cal_busy: np.ndarray
    cal_error: np.ndarray


@dataclass
class Offsets:
    raw_signed_uv: float
    cal_signed_uv: float
    cal_error: int


def read_words(path):
    """The bench's words log: one line `index data cal_busy cal_error` a word, data signed 25-bit."""
    headers, body = read_log(path, ["lsb_uv"])
    lsb_uv = header_number(headers, "lsb_uv", path)
    if not lsb_uv > 0:
        raise MeasurementError(f"{path}: lsb_uv = {lsb_uv:g} is not positive")

    rows = []
    for number, line in body:
        fields = line.split()
        if len(fields) != 4 or not all(INTEGER.fullmatch(field) for field in fields):
            raise MeasurementError(f"{path} line {number}: {line!r} is not four integers "
                                   f"(index data cal_busy cal_error)")
        index, data, busy, error = (int(field) for field in fields)
        if busy not in (0, 1) or error not in (0, 1):
            raise MeasurementError(f"{path} line {number}: cal_busy and cal_error must be 0 or 1")
        if not -WORD_LIMIT <= data < WORD_LIMIT:
            raise MeasurementError(f"{path} line {number}: data {data} is outside a signed 25-bit word")
        # a dropped or repeated line would shift the averaging windows unnoticed
        if rows and index != rows[-1][0] + 1:
            raise MeasurementError(f"{path} line {number}: index {index} follows {rows[-1][0]}")
        rows.append((index, data, busy, error))
    if not rows:
        raise MeasurementError(f"{path} holds no words")

    table = np.array(rows, dtype=np.int64)
    return Words(lsb_uv, table[:, 0], table[:, 1], table[:, 2], table[:, 3])


def offsets(words, count=AVERAGED_WORDS):
    """Mean of the count words just before the first cal_busy word and of the count words just after the last."""
    busy = np.nonzero(words.cal_busy)[0]
    if len(busy) == 0:
        raise MeasurementError("no word has cal_busy = 1, so there is no calibration cycle")
    first, last = int(busy[0]), int(busy[-1])
    if last - first + 1 != len(busy):
        raise MeasurementError(f"cal_busy falls and rises again between index {words.index[first]} "
                               f"and {words.index[last]}")
    if first < count:
        raise MeasurementError(f"{first} words before the calibration, {count} needed")
    after = len(words.data) - last - 1
    if after < count:
        raise MeasurementError(f"{after} words after the calibration, {count} needed")

    raw = words.data[first - count:first].mean() * words.lsb_uv
    calibrated = words.data[last + 1:last + 1 + count].mean() * words.lsb_uv
    return Offsets(float(raw), float(calibrated), int(words.cal_error[-1]))


def calibrated_mean_uv(words, count=AVERAGED_WORDS):
    """Mean of the first count words of a log taken after the calibration."""
    if np.any(words.cal_busy):
        raise MeasurementError("a word after the calibration has cal_busy = 1")
    if len(words.data) < count:
        raise MeasurementError(f"{len(words.data)} words, {count} needed")
    return float(words.data[:count].mean() * words.lsb_uv)


def drift_uv_per_c(reference_temperature, reference_uv, later):
    """Largest change of the calibrated offset per degree, over (temperature, offset_uv) pairs."""
    if not later:
        raise MeasurementError("no temperature to compare with the calibration's")
    slopes = []
    for temperature, offset_uv in later:
        if temperature == reference_temperature:
            raise MeasurementError(f"{temperature} C is the calibration's own temperature")
        slopes.append(abs(offset_uv - reference_uv) / abs(temperature - reference_temperature))
    return max(slopes)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.offset",
                                     description="Offset before and after the calibration cycle in a words log.")
    parser.add_argument("log", metavar="LOG")
    arguments = parser.parse_args(argv)

    try:
        result = offsets(read_words(arguments.log))
    except MeasurementError as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1

    print(f"offset_raw_uv = {abs(result.raw_signed_uv):.4f}")
    print(f"offset_raw_signed_uv = {result.raw_signed_uv:.4f}")
    print(f"offset_cal_uv = {abs(result.cal_signed_uv):.4f}")
    print(f"offset_cal_signed_uv = {result.cal_signed_uv:.4f}")
    print(f"cal_error = {result.cal_error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
