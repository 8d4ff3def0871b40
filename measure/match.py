"""The model's first integrator against the transistors' V1, integration by integration."""

from dataclasses import dataclass

import numpy as np

from measure.bitstream import MeasurementError, crossings, read_table

SETTLING_CYCLES = 16
COMPARED_CYCLES = 64

# V1 is read just before the top plates open, Y well inside P2
END_LEAD = 2e-9
Y_LEAD = 1e-6

COLUMNS = ["time", "v(y)", "v(x1.p2e)", "v(x1.v1p)", "v(x1.v1n)"]
CHOP_COLUMN = "v(x1.chi)"


@dataclass
class Run:
    v1: np.ndarray
    y: np.ndarray
    crossed: np.ndarray = None


def integration_ends(table, vdd):
    time = table["time"]
    ends = crossings(time, table["v(x1.p2e)"], vdd / 2, "fall")
    # the first P2E fall ends the half period before the comparator's first decision
    ends = ends[1:]
    if len(ends) < SETTLING_CYCLES + COMPARED_CYCLES + 1:
        raise MeasurementError(f"{len(ends)} integrations in the run, "
                               f"{SETTLING_CYCLES + COMPARED_CYCLES + 1} needed")
    return ends


def levels(table, column, ends, vdd):
    """A logic signal in the middle of each integration, high or low."""
    values = np.interp(ends - Y_LEAD, table["time"], table[column])
    if np.any(np.abs(values - vdd / 2) < 0.4 * vdd):
        raise MeasurementError(f"{column} is between levels inside an integration")
    return values > vdd / 2


def integrations(table, vdd):
    """V1 (differential) at the end of each integration and the Y that drove its DAC."""
    ends = integration_ends(table, vdd)
    v1 = np.interp(ends - END_LEAD, table["time"], table["v(x1.v1p)"] - table["v(x1.v1n)"])
    return v1, levels(table, "v(y)", ends, vdd)


def chop_states(table, vdd):
    """Whether the input chopper is crossed (CHI high) in each integration;
    with CHOP high it must change every integration."""
    crossed = levels(table, CHOP_COLUMN, integration_ends(table, vdd), vdd)
    if np.any(crossed[1:] == crossed[:-1]):
        first = int(np.nonzero(crossed[1:] == crossed[:-1])[0][0]) + 1
        raise MeasurementError(f"the chopper holds its state from integration {first} to {first + 1}")
    return crossed


def read_run(path, vdd, chopped=False):
    table = read_table(path, COLUMNS + ([CHOP_COLUMN] if chopped else []))
    v1, y = integrations(table, vdd)
    return Run(v1, y, chop_states(table, vdd) if chopped else None)


def first_compared(crossed):
    """The chop state of the first compared integration."""
    return bool(crossed[SETTLING_CYCLES + 1])


def compared(v1, y):
    """Start value, DAC selects and transistor V1 of the compared integrations."""
    start = SETTLING_CYCLES
    stop = start + COMPARED_CYCLES
    return v1[start], y[start + 1:stop + 1], v1[start + 1:stop + 1]


def error_mv(model_v1, transistor_v1):
    model_v1 = np.asarray(model_v1, dtype=float)
    transistor_v1 = np.asarray(transistor_v1, dtype=float)
    if model_v1.shape != transistor_v1.shape or len(model_v1) != COMPARED_CYCLES:
        raise MeasurementError(f"{len(model_v1)} model values against {len(transistor_v1)} "
                               f"transistor values, {COMPARED_CYCLES} each needed")
    if not (np.all(np.isfinite(model_v1)) and np.all(np.isfinite(transistor_v1))):
        raise MeasurementError("a compared value is not finite")
    return float(1e3 * np.max(np.abs(model_v1 - transistor_v1)))
