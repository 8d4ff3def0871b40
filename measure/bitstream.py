"""Bitstream figures from a transient of the modulator."""

import numpy as np

SETTLING_CYCLES = 16
AVERAGED_CYCLES = 256

# Y changes just after CLK rises, half a period from where it is sampled
STABLE_WINDOW = 250e-9


class MeasurementError(Exception):
    pass


def read_table(path, columns):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise MeasurementError(f"{path} holds no data")

    header = [name.lower() for name in lines[0]]
    missing = [name for name in columns if name.lower() not in header]
    if missing:
        raise MeasurementError(f"{path} has no column {', '.join(missing)}")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasurementError(f"{path} line {number}: {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasurementError(f"{path} line {number}: {error}") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    # ngspice repeats a time point at some breakpoints, so equal times are allowed
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasurementError(f"{path}: the first column decreases")
    return {name: data[:, header.index(name.lower())] for name in columns}


def crossings(time, signal, level, edge):
    """Times where signal crosses level, rising or falling, by linear interpolation."""
    above = signal > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def logic_levels(values, vdd):
    """+1 for a high level and -1 for a low one; a level between 20% and 80% of vdd is an error."""
    values = np.asarray(values, dtype=float)
    undecided = (values > 0.2 * vdd) & (values < 0.8 * vdd)
    if np.any(undecided):
        first = int(np.nonzero(undecided)[0][0])
        raise MeasurementError(f"bit {first} is at {values[first]:.3f} V, neither high nor low")
    return np.where(values >= 0.8 * vdd, 1.0, -1.0)


def triangle_weights(count):
    k = np.arange(count)
    return np.minimum(k + 1, count - k).astype(float)


def triangular_mean(bits):
    weights = triangle_weights(len(bits))
    return float(np.dot(weights, bits) / weights.sum())


def clocked_bits(time, clock, output, vdd, window=STABLE_WINDOW):
    """Output sampled at every falling clock edge, as +/-1. The output must not
    cross half supply within window of a sampling edge."""
    edges = crossings(time, clock, vdd / 2, "fall")
    changes = np.sort(np.concatenate([crossings(time, output, vdd / 2, "rise"),
                                      crossings(time, output, vdd / 2, "fall")]))
    if len(changes) and len(edges):
        nearest = np.searchsorted(changes, edges)
        for cycle, edge in enumerate(edges):
            for index in (nearest[cycle] - 1, nearest[cycle]):
                if 0 <= index < len(changes) and abs(changes[index] - edge) < window:
                    raise MeasurementError(f"the output changes {1e9 * (changes[index] - edge):+.1f} ns "
                                           f"from the sampling edge of cycle {cycle + 1}")
    return logic_levels(np.interp(edges, time, output), vdd)


def dc_mean(time, clock, output, vdd, settling=SETTLING_CYCLES, count=AVERAGED_CYCLES):
    """Triangular mean of the bits of cycles settling+1 to settling+count."""
    bits = clocked_bits(time, clock, output, vdd)
    if len(bits) < settling + count:
        raise MeasurementError(f"{len(bits)} falling clock edges, {settling + count} needed")
    return triangular_mean(bits[settling:settling + count])
