"""Command benches of the model: block simulations at the corner, the model in
Icarus, and the measurements.
python3 -m model.bench sndr|offset|drift|drift_default|match|match_chop"""

import os
import subprocess
import sys

from measure import match as match_measure
from measure import offset as offset_measure
from measure import sndr as sndr_measure
from measure.bitstream import MeasurementError
from model import blocks
from model.blocks import ROOT, SimulationError

# amplitude sweep of a coherent sine at bin 25 of 65,536 (97.66 Hz)
AMPLITUDES_DBFS = [-40, -20, -10, -6, -5, -4, -3.5, -3, -2.5, -2, -1.5]
RECORD = 65536
WARMUP = 4096
SIGNAL_BIN = 25

# with CHOP high, the sweep's points from two below its peak to one above
CHOP_POINTS_BELOW = 2
CHOP_POINTS_ABOVE = 1

# Each bench runs the block decks that its model parameters need, and no
# more: the CAL-high run (integ1_offsets_cal) only where the model
# calibrates, and the CHOP-high decks only where the model chops. The
# CHOP-high runs have decks of their own, so that the default mode's benches
# do not depend on the chopper.
SNDR_DECKS = ["mim_unit", "ota1_loop", "ota2_loop", "integ1_steps", "integ1_steps_chop", "integ2_settle",
              "integ1_offsets", "integ1_chopped_offset", "comparator_offset"]
OFFSET_DECKS = ["mim_unit", "ota1_loop", "ota2_loop", "integ1_offsets_cal", "integ1_chopped_offset",
                "comparator_offset"]
MATCH_DECKS = ["mim_unit", "ota1_loop", "integ1_steps", "integ1_offsets", "top_match"]
MATCH_CHOP_DECKS = ["mim_unit", "ota1_loop", "integ1_steps_chop", "integ1_chopped_offset", "top_match_chop"]

# The calibration runs at 27 C, so the CAL-high run is made there alone; cold
# and hot, every other block deck runs again.
DRIFT_TEMPERATURES = [27, -20, 85]
DRIFT_REFERENCE_DECKS = {
    True: OFFSET_DECKS,
    False: ["mim_unit", "ota1_loop", "ota2_loop", "integ1_offsets_cal", "comparator_offset"],
}
DRIFT_DECKS = {
    True: ["mim_unit", "ota1_loop", "ota2_loop", "integ1_chopped_offset", "comparator_offset"],
    False: ["mim_unit", "ota1_loop", "ota2_loop", "integ1_offsets", "comparator_offset"],
}

# the DC input of top_match, +0.4 FS
MATCH_INPUT_V = 0.36


class BenchError(Exception):
    pass


def compile_model(folder, name, sources):
    """Icarus build with the testbench name as the one top level."""
    executable = os.path.join(folder, name)
    command = ["iverilog", "-g2012", "-s", name, "-o", executable] + \
        [os.path.join(ROOT, source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not os.path.isfile(executable):
        raise BenchError(f"iverilog failed: {result.stderr.strip()}")
    return executable


def run_model(executable, plusargs, folder):
    command = ["vvp", "-n", executable] + [f"+{argument}" for argument in plusargs]
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    text = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in text.upper() or "ERROR" in text.upper():
        raise BenchError(f"vvp {os.path.basename(executable)} failed: {text.strip()[-400:]}")
    return text.splitlines()


def mode_plusargs(chopped):
    return ["chop"] if chopped else []


def sweep(corner, executable, path, amplitudes, chopped):
    """SNDR and integrator peaks at each amplitude; the peak's record."""
    suffix = "_chop" if chopped else ""
    pairs = []
    records = []
    peaks = []
    for amplitude in amplitudes:
        bits = os.path.join(corner.folder, f"bits{suffix}_{amplitude:+.1f}dBFS.txt")
        lines = run_model(executable, [f"params={path}", f"amplitude_dbfs={amplitude}",
                                       f"record={RECORD}", f"warmup={WARMUP}",
                                       f"signal_bin={SIGNAL_BIN}", f"out={bits}"] + mode_plusargs(chopped),
                          corner.folder)
        peaks.append(integrator_peaks(lines))
        record = sndr_measure.read_bitstream(bits)
        records.append(record)
        pairs.append((amplitude, sndr_measure.sndr_db(record.samples, record.fs_hz, record.signal_hz)))

    index = sndr_measure.peak_index(pairs)
    sndr_measure.write_spectrum(os.path.join(corner.folder, f"spectrum_peak{suffix}.csv"), records[index])
    with open(os.path.join(corner.folder, f"sndr_sweep{suffix}.csv"), "w") as handle:
        handle.write(f"# SNDR against input amplitude, model{', CHOP high' if chopped else ''}, "
                     f"written by model.bench\n")
        handle.write("amplitude_dbfs,sndr_db,v1_peak_v,v2_peak_v\n")
        for (amplitude, sndr), (v1, v2) in zip(pairs, peaks):
            handle.write(f"{amplitude:g},{sndr:.3f},{v1:.5f},{v2:.5f}\n")
    for (amplitude, sndr), (v1, v2) in zip(pairs, peaks):
        print(f"{'CHOP high, ' if chopped else ''}amplitude {amplitude:+.1f} dBFS: "
              f"SNDR {sndr:.2f} dB, v1 {v1:.3f} V, v2 {v2:.3f} V")
    return pairs, peaks, index


def sndr_bench(corner):
    figures = blocks.simulate(corner, SNDR_DECKS, corner.name)
    params = blocks.parameters(figures, corner)
    path = blocks.write_parameters(params, os.path.join(corner.folder, "model_params.txt"), corner,
                                   "from the block runs of this folder")
    executable = compile_model(corner.folder, "sndr_tb", ["model/sdm_model.sv", "model/sndr_tb.sv"])

    pairs, peaks, index = sweep(corner, executable, path, AMPLITUDES_DBFS, chopped=False)
    around = AMPLITUDES_DBFS[max(0, index - CHOP_POINTS_BELOW):index + CHOP_POINTS_ABOVE + 1]
    chop_pairs, _, chop_index = sweep(corner, executable, path, around, chopped=True)

    # per side about VCM, against each op-amp's output range
    amplitude, sndr = pairs[index]
    v1, v2 = peaks[index]
    print(f"sndr_peak_db = {sndr:.2f}")
    print(f"peak_amplitude_dbfs = {amplitude:.1f}")
    print(f"v1_peak_v = {v1 / 2:.4f}")
    print(f"v1_range_v = {params['integ1_gain_swing_' + str(params['integ1_gain_points'] - 1)]:.4f}")
    print(f"v2_peak_v = {v2 / 2:.4f}")
    print(f"v2_range_v = {params['integ2_gain_swing_' + str(params['integ2_gain_points'] - 1)]:.4f}")
    print(f"ota1_noise_1f_uv = {figures['ota1_loop']['noise_1f_uv']:.3f}")
    print(f"ota1_noise_thermal_uv = {figures['ota1_loop']['noise_thermal_uv']:.3f}")
    amplitude, sndr = chop_pairs[chop_index]
    print(f"sndr_peak_chop_db = {sndr:.2f}")
    print(f"peak_amplitude_chop_dbfs = {amplitude:.1f}")


def calibrate(corner, params_path, words_file, chopped):
    """The calibration cycle on the model, then the offsets before and after."""
    executable = compile_model(corner.folder, "offset_tb",
                               ["model/sdm_model.sv", "rtl/decim.sv", "model/offset_tb.sv"])
    words = os.path.join(corner.folder, words_file)
    run_model(executable, [f"params={params_path}", f"words={words}"] + mode_plusargs(chopped), corner.folder)
    return offset_measure.offsets(offset_measure.read_words(words))


def offset_bench(corner):
    figures = blocks.simulate(corner, OFFSET_DECKS, corner.name)
    params = blocks.parameters(figures, corner, step="dac")
    path = blocks.write_parameters(params, os.path.join(corner.folder, "model_params.txt"), corner,
                                   "from the block runs of this folder")
    deck = blocks.offsets_run(figures)
    for chopped, suffix in ((False, ""), (True, "_chop")):
        result = calibrate(corner, path, f"words{suffix}.txt", chopped)
        print(f"offset_raw{suffix}_uv = {abs(result.raw_signed_uv):.3f}")
        print(f"offset_raw{suffix}_signed_uv = {result.raw_signed_uv:.3f}")
        print(f"offset_cal{suffix}_uv = {abs(result.cal_signed_uv):.3f}")
        print(f"offset_cal{suffix}_signed_uv = {result.cal_signed_uv:.3f}")
        print(f"cal_error{suffix} = {result.cal_error}")
        raw_offset_mv = deck["chopped_offset_mv" if chopped else "raw_offset_mv"]
        print(f"integ1_raw_offset{suffix}_mv = {abs(raw_offset_mv):.4f}")
        print(f"integ1_raw_offset{suffix}_signed_mv = {raw_offset_mv:.4f}")
    print(f"cal_input_uv = {1e3 * deck['cal_input_mv']:.3f}")


def drift(corner, chopped):
    """Calibrated at the reference temperature, then run cold and hot with
    the stored offset, every block deck at its own temperature."""
    reference, *others = DRIFT_TEMPERATURES
    runs = blocks.simulate(corner, DRIFT_REFERENCE_DECKS[chopped], corner.name, [reference])
    runs.update(blocks.simulate(corner, DRIFT_DECKS[chopped], corner.name, others))
    paths = {}
    for temperature, figures in runs.items():
        params = blocks.parameters(figures, corner, temperature=temperature, step="dac")
        paths[temperature] = blocks.write_parameters(
            params, os.path.join(corner.folder, f"model_params_{temperature:g}C.txt"), corner,
            f"at {temperature:g} C, from the block runs of this folder")
    executable = compile_model(corner.folder, "offset_tb",
                               ["model/sdm_model.sv", "rtl/decim.sv", "model/offset_tb.sv"])

    names = {others[0]: "cold", others[1]: "hot"}
    logs = {temperature: os.path.join(corner.folder, f"words_{temperature:g}C.txt")
            for temperature in DRIFT_TEMPERATURES}
    plusargs = [f"params={paths[reference]}", f"words={logs[reference]}"] + mode_plusargs(chopped)
    for temperature, name in names.items():
        plusargs += [f"params_{name}={paths[temperature]}", f"words_{name}={logs[temperature]}"]
    run_model(executable, plusargs, corner.folder)

    calibrated = offset_measure.offsets(offset_measure.read_words(logs[reference]))
    later = [(temperature, offset_measure.calibrated_mean_uv(offset_measure.read_words(logs[temperature])))
             for temperature in names]
    print(f"CHOP {'high' if chopped else 'low'}")
    for temperature, offset_uv in [(reference, calibrated.cal_signed_uv)] + later:
        print(f"calibrated offset at {temperature:g} C: {offset_uv:.3f} uV")
    print(f"drift_uv_per_c = "
          f"{offset_measure.drift_uv_per_c(reference, calibrated.cal_signed_uv, later):.4f}")
    print(f"cal_error = {calibrated.cal_error}")


def drift_bench(corner):
    drift(corner, chopped=True)


def drift_default_bench(corner):
    drift(corner, chopped=False)


def match(corner, chopped):
    decks = MATCH_CHOP_DECKS if chopped else MATCH_DECKS
    run_file = "top_match_chop.txt" if chopped else "top_match.txt"
    figures = blocks.simulate(corner, decks, corner.name)
    params = blocks.parameters(figures, corner)
    path = blocks.write_parameters(params, os.path.join(corner.folder, "model_params.txt"), corner,
                                   "from the block runs of this folder")
    vdd = float(os.environ["SIGNOFF_VDD"])
    run = match_measure.read_run(os.path.join(corner.folder, run_file), vdd, chopped)
    start, selects, transistor = match_measure.compared(run.v1, run.y)

    stream = os.path.join(corner.folder, "match_stream.txt")
    with open(stream, "w") as handle:
        handle.write("".join(f"{int(select)}\n" for select in selects))
    executable = compile_model(corner.folder, "match_tb", ["model/sdm_model.sv", "model/match_tb.sv"])
    modelled = os.path.join(corner.folder, "match_model.txt")
    plusargs = [f"params={path}", f"stream={stream}", f"out={modelled}", f"vin={MATCH_INPUT_V}",
                f"start={start}", "noiseless"]
    if chopped:
        plusargs += ["chop", f"crossed_first={int(match_measure.first_compared(run.crossed))}"]
    run_model(executable, plusargs, corner.folder)
    with open(modelled) as handle:
        model_v1 = [float(line) for line in handle]

    with open(os.path.join(corner.folder, "match.csv"), "w") as handle:
        handle.write(f"# V1 at the end of each integration{', CHOP high' if chopped else ''}, "
                     f"written by model.bench\n")
        handle.write("integration,y,transistor_v,model_v\n")
        for number, (select, measured, modelled_v1) in enumerate(zip(selects, transistor, model_v1)):
            handle.write(f"{number + 1},{int(select)},{measured:.7f},{modelled_v1:.7f}\n")
    print(f"error_mv = {match_measure.error_mv(model_v1, transistor):.4f}")
    print(f"final_error_mv = {1e3 * abs(model_v1[-1] - transistor[-1]):.4f}")


def match_bench(corner):
    match(corner, chopped=False)


def match_chop_bench(corner):
    match(corner, chopped=True)


def integrator_peaks(lines):
    peaks = {}
    for line in lines:
        fields = line.split()
        if len(fields) == 4 and fields[0] in ("v1_peak", "v2_peak") and fields[2] == "of":
            peaks[fields[0]] = float(fields[1])
    if set(peaks) != {"v1_peak", "v2_peak"}:
        raise BenchError("the model printed no integrator peaks")
    return peaks["v1_peak"], peaks["v2_peak"]


BENCHES = {
    "sndr": sndr_bench,
    "offset": offset_bench,
    "drift": drift_bench,
    "drift_default": drift_default_bench,
    "match": match_bench,
    "match_chop": match_chop_bench,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m model.bench {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]](blocks.Corner())
    except (SimulationError, BenchError, MeasurementError, OSError) as error:
        print(f"model.bench {argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
