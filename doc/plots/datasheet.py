"""Datasheet plots from the files a sign-off run leaves in its bench folders.

python3 doc/plots/datasheet.py SPEC_FOLDER OUT_FOLDER
SPEC_FOLDER holds BENCH/CORNER/ run folders (build/signoff/mus2sdm/spec).
"""

import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
from measure.gain_curve import GainCurve  # noqa: E402
from measure.bitstream import MeasurementError, read_table  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
SIZE = (5.0, 3.2)
DPI = 110


class PlotError(Exception):
    pass


def run_file(spec, bench, corner, name):
    path = os.path.join(spec, bench, corner, name)
    if not os.path.isfile(path):
        raise PlotError(f"no file {path}")
    return path


def read_csv(path):
    with open(path) as handle:
        rows = [row for row in csv.reader(line for line in handle if not line.startswith("#"))]
    header, body = rows[0], rows[1:]
    if not body:
        raise PlotError(f"{path} holds no rows")
    return {name: np.array([float(row[index]) for row in body]) for index, name in enumerate(header)}


def read_wrdata(path):
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    header = lines[0]
    data = np.array([[float(field) for field in line] for line in lines[1:]])
    return {name: data[:, index] for index, name in enumerate(header)}


def save(figure, out, name):
    figure.tight_layout()
    path = os.path.join(out, name)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def spectrum(spec, out):
    table = read_csv(run_file(spec, "model", "tt", "spectrum_peak.csv"))
    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogx(table["frequency_hz"][1:], table["dbfs"][1:], linewidth=0.6)
    axes.axvline(500, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlim(10, 128e3)
    axes.set_ylim(-160, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("level (dBFS)")
    axes.set_title("Output spectrum at the peak SNDR, model, tt", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    save(figure, out, "spectrum_peak.png")


def sndr_sweep(spec, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        table = read_csv(run_file(spec, "model", corner, "sndr_sweep.csv"))
        axes.plot(table["amplitude_dbfs"], table["sndr_db"], marker="o", markersize=3, label=corner)
    axes.axhline(78, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("input amplitude (dBFS)")
    axes.set_ylabel("SNDR in 500 Hz (dB)")
    axes.set_title("SNDR against input amplitude, model", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    save(figure, out, "sndr_sweep.png")


def settling(spec, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        table = read_wrdata(run_file(spec, "integ1_settle", corner, "integ1_settle.txt"))
        time, v1, en1 = table["time"], table["d"], table["v(en1)"]
        half = 0.5 * en1.max()
        rises = np.nonzero((en1[:-1] < half) & (en1[1:] >= half))[0]
        # the up step of the twelfth cycle, x = +FS with y = -1, from v1 near zero
        start = time[rises[np.argmin(np.abs(time[rises] - 46.9e-6))]]
        window = (time >= start - 0.2e-6) & (time <= start + 1.8e-6)
        axes.plot(1e6 * (time[window] - start), v1[window], label=corner, linewidth=0.9)
    axes.set_xlabel("time from bias switch-on (us)")
    axes.set_ylabel("V1P - V1N (V)")
    axes.set_title("First integrator, full-scale step, extracted", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    save(figure, out, "integ1_settling.png")


def loop_gain(spec, out):
    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.4), sharex=True)
    for corner in CORNERS:
        table = read_wrdata(run_file(spec, "ota1_ac", corner, "ota1_loop.txt"))
        gain_axes.semilogx(table["frequency"], table["tdb"], label=corner, linewidth=0.9)
        phase_axes.semilogx(table["frequency"], table["tph"], label=corner, linewidth=0.9)
    gain_axes.axhline(0, color="grey", linewidth=0.6)
    gain_axes.set_ylabel("loop gain (dB)")
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    gain_axes.set_title("OTA1 loop gain in its integrator, extracted", fontsize=9)
    for axes in (gain_axes, phase_axes):
        axes.grid(True, which="both", linewidth=0.3)
    gain_axes.legend(fontsize=8)
    save(figure, out, "ota1_loop.png")


def gain_swing(spec, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        table = read_table(run_file(spec, "ota1_ac", corner, "ota1_gain.txt"), ["v-sweep", "vod", "vin"])
        curve = GainCurve(table["vod"], table["vin"])
        axes.plot(curve.swing, curve.gain_db, label=corner, linewidth=0.9)
    axes.axhline(60, color="grey", linestyle="--", linewidth=0.8)
    for swing in (-0.36, 0.36):
        axes.axvline(swing, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlim(-0.7, 0.7)
    axes.set_ylim(20, 90)
    axes.set_xlabel("output swing from VCM, one side (V)")
    axes.set_ylabel("open-loop gain (dB)")
    axes.set_title("OTA1 gain against output swing, extracted", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    save(figure, out, "ota1_gain_swing.png")


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    spec, out = argv
    os.makedirs(out, exist_ok=True)
    try:
        for plot in (spectrum, sndr_sweep, settling, loop_gain, gain_swing):
            plot(spec, out)
    except (PlotError, MeasurementError, OSError, KeyError, IndexError, ValueError) as error:
        print(f"datasheet plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
