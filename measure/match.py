"""The model's first integrator against the transistors' V1, integration by integration."""

import numpy as np

from measure.bitstream import MeasurementError, crossings, read_table

SETTLING_CYCLES = 16
COMPARED_CYCLES = 64

# V1 is read just before the top plates open, Y well inside P2
END_LEAD = 2e-9
Y_LEAD = 1e-6

COLUMNS = ["time", "v(y)", "v(x1.p2e)", "v(x1.v1p)", "v(x1.v1n)"]


def integrations(table, vdd):
    """V1 (differential) at the end of each integration and the Y that drove its DAC."""
    time = table["time"]
    ends = crossings(time, table["v(x1.p2e)"], vdd / 2, "fall")
    # the first P2E fall ends the half period before the comparator's first decision
    ends = ends[1:]
    if len(ends) < SETTLING_CYCLES + COMPARED_CYCLES + 1:
        raise MeasurementError(f"{len(ends)} integrations in the run, "
                               f"{SETTLING_CYCLES + COMPARED_CYCLES + 1} needed")
    v1 = np.interp(ends - END_LEAD, time, table["v(x1.v1p)"] - table["v(x1.v1n)"])
    y = np.interp(ends - Y_LEAD, time, table["v(y)"])
    if np.any(np.abs(y - vdd / 2) < 0.4 * vdd):
        raise MeasurementError("Y is between levels inside an integration")
    return v1, y > vdd / 2


def read_run(path, vdd):
    return integrations(read_table(path, COLUMNS), vdd)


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
