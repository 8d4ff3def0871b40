"""Block simulations for the model at one corner, and the parameters they give."""

import math
import os
import re
import resource
import subprocess

from measure import gain_curve
from measure.bitstream import MeasurementError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

BOLTZMANN = 1.380649e-23
CLOCK_HZ = 256e3
OSR = 256
REFERENCE = 0.9
BAND_HZ = (4.0, 500.0)

DECKS = {
    "mim_unit": "model/decks/mim_unit.sp",
    "ota1_loop": "model/decks/ota1_loop.sp",
    "ota2_loop": "model/decks/ota2_loop.sp",
    "integ1_steps": "model/decks/integ1_steps.sp",
    "integ2_settle": "benches/integ2_settle.sp",
    "integ1_steps_chop": "model/decks/integ1_steps_chop.sp",
    "integ1_offsets": "model/decks/integ1_offsets.sp",
    "integ1_offsets_cal": "model/decks/integ1_offsets_cal.sp",
    "integ1_chopped_offset": "model/decks/integ1_chopped_offset.sp",
    "comparator_offset": "model/decks/comparator_offset.sp",
    "top_match": "model/decks/top_match.sp",
    "top_match_chop": "model/decks/top_match_chop.sp",
}

# the decks that give the first integrator's offsets: a bench runs one with
# CHOP low, one with CHOP high, or one of each
CHOP_LOW_RUNS = ["integ1_offsets", "integ1_offsets_cal"]
CHOP_HIGH_RUNS = ["integ1_chopped_offset"]

OFFSET_FIGURES = ["ota1_offset_mv", "ota2_offset_mv", "integ2_c_step", "integ2_b_step"]

FIGURES = {
    "mim_unit": ["unit_ff"],
    "ota1_loop": ["gain_db", "noise_1f_uv", "noise_thermal_uv", "ugf_mhz", "input_ff"],
    "ota2_loop": ["gain_db", "noise_1f_uv", "noise_thermal_uv", "ugf_mhz", "input_ff"],
    "integ1_steps": ["step_up_error_pct", "step_down_error_pct"],
    "integ1_steps_chop": ["step_error_chop_pct", "chopped_leak"],
    "integ2_settle": ["c_step", "b_step"],
    "integ1_offsets": OFFSET_FIGURES + ["raw_offset_mv", "dac_step_ratio"],
    "integ1_offsets_cal": OFFSET_FIGURES + ["raw_offset_mv", "dac_step_ratio", "cal_input_mv"],
    "integ1_chopped_offset": OFFSET_FIGURES + ["chopped_offset_mv", "dac_step_chopped", "chopped_leak"],
    "comparator_offset": ["offset_mv"],
    "top_match": ["match_samples"],
    "top_match_chop": ["match_samples"],
}

# gain against output swing, from each op-amp bench's unity-feedback sweep
GAIN_CURVES = {
    "ota1_loop": ("ota1_gain.txt", ["vod:vin"]),
    "ota2_loop": ("ota2_gain.txt", ["vod1:vin1", "vod2:vin2"]),
}

FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")
FAILURE = re.compile(r"error|timestep too small|simulation interrupted|aborted|no such vector"
                     r"|singular matrix|doAnalyses", re.IGNORECASE)
SPICE_INCLUDE = re.compile(r"^\.include\s+\$ROOT/spice/(\w+)\.spice\s*$", re.IGNORECASE)
BENCH_INCLUDE = re.compile(r"^\.include\s+\$ROOT/((?:benches|model/decks)/\S+\.(?:spice|ctl))\s*$",
                           re.IGNORECASE)


class SimulationError(Exception):
    pass


class Corner:
    """What signoff gives a command bench: header, cells and run folder."""

    def __init__(self, environment=os.environ):
        try:
            self.header = environment["SIGNOFF_HEADER"]
            self.netlist = environment["SIGNOFF_NETLIST"]
            self.folder = environment["SIGNOFF_DIR"]
            self.name = environment["SIGNOFF_CORNER"]
            self.temperature = float(environment["SIGNOFF_TEMP"])
        except (KeyError, ValueError) as error:
            raise SimulationError(f"signoff environment incomplete: {error}") from error
        for path in (self.header, self.netlist):
            if not os.path.isfile(path):
                raise SimulationError(f"no file {path}")
        os.makedirs(self.folder, exist_ok=True)

    def header_at(self, temperature):
        """A copy of the corner's header at another temperature."""
        with open(self.header) as handle:
            lines = handle.read().splitlines()
        changed = [f".temp {temperature:g}" if line.lower().startswith(".temp") else line
                   for line in lines]
        if changed == lines and temperature != self.temperature:
            raise SimulationError(f"{self.header} sets no .temp")
        path = os.path.join(self.folder, f"header_{temperature:g}C.spice")
        with open(path, "w") as handle:
            handle.write("\n".join(changed) + "\n")
        return path


def cells_in(netlist):
    with open(netlist) as handle:
        return {line.split()[1] for line in handle if line.lower().startswith(".subckt ")}


def keep(line, cells):
    """False for an include of a block that the cells file already holds."""
    included = SPICE_INCLUDE.match(line)
    return not (included and included.group(1) in cells)


def prepare(source, folder, header, netlist, suffix):
    """A bench deck made runnable on its own: the corner's header and cells
    included, $ROOT filled in, and the schematic includes of listed blocks
    dropped, because the cells file holds them (extracted where drawn)."""
    cells = cells_in(netlist)
    with open(os.path.join(ROOT, source)) as handle:
        lines = handle.read().splitlines()
    body = []
    for line in lines[1:]:
        if not keep(line, cells):
            continue
        included = BENCH_INCLUDE.match(line)
        if included:
            line = ".include " + prepare_include(included.group(1), folder, cells)
        body.append(line.replace("$ROOT", ROOT))
    name = os.path.splitext(os.path.basename(source))[0]
    path = os.path.join(folder, f"{name}_{suffix}.sp")
    with open(path, "w") as handle:
        handle.write("\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n")
    return path


def prepare_include(source, folder, cells):
    with open(os.path.join(ROOT, source)) as handle:
        lines = [line.replace("$ROOT", ROOT) for line in handle.read().splitlines()
                 if keep(line, cells)]
    path = os.path.join(folder, os.path.basename(source))
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def simulate(corner, names, tag, temperatures=None):
    """Every deck at each temperature, one ngspice start a deck. Returns
    {deck: {figure: value}}, or {temperature: {deck: ...}} for a list.

    One start for all decks would save little: options that a deck sets
    (KLU, trtol) stay set for the decks sourced after it, and a .noise after
    KLU stalled in gmin stepping."""
    runs = [(None, corner.header)] if temperatures is None else \
        [(temperature, corner.header_at(temperature)) for temperature in temperatures]
    results = {}
    for temperature, header in runs:
        suffix = tag if temperature is None else f"{tag}_{temperature:g}C"
        figures = {}
        for name in names:
            deck = prepare(DECKS[name], corner.folder, header, corner.netlist, suffix)
            log = os.path.splitext(deck)[0] + ".log"
            before = children_cpu()
            with open(log, "w") as output:
                result = subprocess.run(["ngspice", "-b", deck], cwd=corner.folder, stdout=output,
                                        stderr=subprocess.STDOUT)
            with open(os.path.join(corner.folder, "deck_cpu.csv"), "a") as handle:
                handle.write(f"{name},{suffix},{children_cpu() - before:.1f}\n")
            if result.returncode != 0:
                raise SimulationError(f"ngspice exited with {result.returncode}, see {log}")
            with open(log) as handle:
                figures[name] = read_figures(handle.read().splitlines(), log)
            if name in GAIN_CURVES:
                figures[name]["gain_table"] = gain_table(corner.folder, *GAIN_CURVES[name])
        results[temperature] = check_figures(figures, names, suffix)
    return results[None] if temperatures is None else results


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def read_figures(lines, log):
    """{figure: value} from a deck's output; any ngspice error fails the run."""
    figures = {}
    for line in lines:
        match = FIGURE_LINE.match(line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError as error:
                raise SimulationError(f"{log}: {line.strip()}") from error
            if not math.isfinite(value):
                raise SimulationError(f"{log}: {line.strip()}")
            figures[match.group(1)] = value
        elif FAILURE.search(line):
            raise SimulationError(f"{log}: {line.strip()}")
    return figures


def gain_table(folder, file, pairs):
    """Worst gain against swing a side, read as soon as the deck has run,
    because the next temperature's run writes the same file."""
    try:
        return gain_curve.table(gain_curve.curves(os.path.join(folder, file), pairs))
    except MeasurementError as error:
        raise SimulationError(str(error)) from error


def table_parameters(name, rows):
    """The gain table as model parameters: swing a side in volts and gain in dB."""
    params = {f"{name}_gain_points": len(rows)}
    for index, (swing, gain_db) in enumerate(rows):
        params[f"{name}_gain_swing_{index}"] = swing
        params[f"{name}_gain_db_{index}"] = gain_db
    return params


def check_figures(figures, names, where):
    for name in names:
        missing = [figure for figure in FIGURES[name] if figure not in figures.get(name, {})]
        if missing:
            raise SimulationError(f"{where}: {name} printed no {', '.join(missing)}")
    return figures


def subcircuit(netlist, cell):
    """Lines of one subcircuit of the cells file, continuation lines joined."""
    lines = []
    inside = False
    with open(netlist) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if fields[0].lower() == ".subckt":
                inside = fields[1] == cell
                continue
            if inside and fields[0].lower() == ".ends":
                return lines
            if inside:
                if fields[0] == "+" and lines:
                    lines[-1] = lines[-1] + fields[1:]
                else:
                    lines.append(fields)
    raise SimulationError(f"{netlist} has no subcircuit {cell}")


def capacitor_units(netlist, cell, plates):
    """MIM units of cell between each pair of nets, averaged over the two sides."""
    counts = []
    for pair in plates:
        wanted = {net.lower() for net in pair}
        counts.append(sum(1 for fields in subcircuit(netlist, cell)
                          if fields[0][0] in "Xx" and "cap_mim_m3_1" in " ".join(fields)
                          and {net.lower() for net in fields[1:3]} == wanted))
    if 0 in counts:
        raise SimulationError(f"{cell} has no MIM unit between {plates[counts.index(0)]}")
    # the model is differential, so two sides that differ give their mean
    return sum(counts) / len(counts)


class Side:
    """Nets of one side of an integrator: the summing node, the output, and
    the top and bottom plates of each sampling capacitor."""

    def __init__(self, summing, output, plates):
        self.summing = summing.lower()
        self.output = output.lower()
        self.plates = [(top.lower(), bottom.lower()) for top, bottom in plates]


def extracted_capacitors(netlist, cell):
    return [(fields[1].lower(), fields[2].lower(), float(fields[3]))
            for fields in subcircuit(netlist, cell) if fields[0][0] in "Cc" and len(fields) >= 4]


def summing_node(netlist, cell, sides, phases):
    """Extracted capacitance at an integrator's summing node, per side:
    (parasitic, fringe of the integrating capacitor, [fringe of each
    sampling capacitor]).

    sides holds the P and N Side; phases lists, for each integrating phase,
    the nets joined to the P and to the N summing node. A capacitor between
    the two plates of one capacitor is part of it. One to the other side's far
    plate takes as much from that capacitor and, like one to the other
    summing node, counts twice at the node, because the far end moves
    opposite. One within the joined nets is not seen, and every other one is
    parasitic. A schematic holds none."""
    capacitors = extracted_capacitors(netlist, cell)

    def between(first, second):
        return sum(value for a, b, value in capacitors if {a, b} == {first, second})

    integrating = []
    sampling = []
    for side, other in (sides, sides[::-1]):
        integrating.append(between(side.summing, side.output) - between(side.summing, other.output))
        sampling.append([between(top, bottom) - between(top, far_bottom)
                         for (top, bottom), (_, far_bottom) in zip(side.plates, other.plates)])

    parasitic = []
    for joined in phases:
        for (side, other), own, opposite in (((sides[0], sides[1]), joined[0], joined[1]),
                                             ((sides[1], sides[0]), joined[1], joined[0])):
            own = {net.lower() for net in own}
            opposite = {net.lower() for net in opposite}
            plates = {(side.summing, side.output)} | set(side.plates)
            crossing = {(side.summing, other.output)} | \
                {(top, far_bottom) for (top, _), (_, far_bottom) in zip(side.plates, other.plates)}
            total = 0.0
            for a, b, value in capacitors:
                if (a in own) == (b in own):
                    continue
                near, far = (a, b) if a in own else (b, a)
                if (near, far) in plates:
                    continue
                total += 2 * value if far in opposite or (near, far) in crossing else value
            parasitic.append(total)
    return (sum(parasitic) / len(parasitic), sum(integrating) / 2,
            [sum(values) / 2 for values in zip(*sampling)])


def flicker_coefficient(noise_1f_uv, noise_thermal_uv, ugf_mhz):
    """Kf of Kf/f from the noise integrated over the 1/f band, less its white part."""
    white_density_squared = (noise_thermal_uv * 1e-6) ** 2 * OSR / (math.pi / 2 * ugf_mhz * 1e6)
    flicker_power = (noise_1f_uv * 1e-6) ** 2 - white_density_squared * (BAND_HZ[1] - BAND_HZ[0])
    if flicker_power <= 0:
        raise SimulationError("the 1/f band holds less noise than its white part")
    return flicker_power / math.log(BAND_HZ[1] / BAND_HZ[0])


# each side of the integrators, and the nets joined to each summing node while
# it integrates: integ1's chopper joins the op-amp's inputs to one side or the
# other, and integ2 integrates through Cs2 in P1 and through Cs3 in P2
INTEG1_SIDES = (Side("sump", "V1P", [("topp", "botp")]), Side("sumn", "V1N", [("topn", "botn")]))
INTEG1_PHASES = [(["sump", "topp", "otainn"], ["sumn", "topn", "otainp"]),
                 (["sump", "topp", "otainp"], ["sumn", "topn", "otainn"])]
INTEG2_SIDES = (Side("sump", "V2P", [("top2p", "bot2p"), ("top3p", "bot3p")]),
                Side("sumn", "V2N", [("top2n", "bot2n"), ("top3n", "bot3n")]))
INTEG2_PHASES = [(["sump", "top2p"], ["sumn", "top2n"]), (["sump", "top3p"], ["sumn", "top3n"])]


def parameters(figures, corner, temperature=None, step="settle"):
    """Model parameters from the block figures, in volts and farads. The
    first integrator's offsets and steps are given for each mode whose runs
    the bench made: CHOP low (settled step, switch offset, calibration input)
    and CHOP high (settled step, the share of v1 lost each cycle, the offset
    left by chopping, and its calibration input)."""
    temperature = corner.temperature if temperature is None else temperature
    unit = figures["mim_unit"]["unit_ff"] * 1e-15
    ota1 = figures["ota1_loop"]
    offsets = offsets_run(figures)

    # capacitors of one side, with the fringe between their plates
    c_parasitic, integrating_fringe, (sampling_fringe,) = summing_node(
        corner.netlist, "integ1", INTEG1_SIDES, INTEG1_PHASES)
    cs1 = unit * capacitor_units(corner.netlist, "integ1", [("topp", "botp"), ("topn", "botn")]) \
        + sampling_fringe
    ci1 = unit * capacitor_units(corner.netlist, "integ1", [("sump", "V1P"), ("sumn", "V1N")]) \
        + integrating_fringe
    c_input = ota1["input_ff"] * 1e-15

    # steps of the first integrator against what ratio and gain predict
    dc_gain1 = 10 ** (ota1["gain_db"] / 20)
    feedback1 = ci1 / (ci1 + cs1 + c_parasitic + c_input)
    predicted = (cs1 / ci1) / 0.25 / (1.0 + 1.0 / (dc_gain1 * feedback1))
    ota1_offset = offsets["ota1_offset_mv"] * 1e-3

    params = {
        "clock_hz": CLOCK_HZ,
        "reference": REFERENCE,
        "temperature": temperature,
        "integ1_c_sample": cs1,
        "integ1_c_dac": cs1,
        "integ1_c_top": cs1,
        "integ1_c_integrate": ci1,
        "integ1_c_parasitic": c_parasitic,
        "integ1_c_input": c_input,
        "integ1_dc_gain": dc_gain1,
        "integ1_offset": ota1_offset,
        "integ1_white_sigma": ota1["noise_thermal_uv"] * 1e-6 * math.sqrt(OSR),
        "integ1_flicker_kf": flicker_coefficient(ota1["noise_1f_uv"], ota1["noise_thermal_uv"],
                                                 ota1["ugf_mhz"]),
    }

    # CHOP low: Cs1 both samples and takes OTA1's offset, so the input
    # switches' offset is the raw offset less OTA1's
    if "raw_offset_mv" in offsets:
        if step == "settle":
            steps = figures["integ1_steps"]
            measured = 1.0 + 0.005 * (steps["step_up_error_pct"] + steps["step_down_error_pct"])
        else:
            measured = offsets["dac_step_ratio"]
        params["integ1_settled_step"] = measured / predicted
        params["integ1_switch_offset"] = offsets["raw_offset_mv"] * 1e-3 - ota1_offset
        if "cal_input_mv" in offsets:
            params["cal_input"] = (offsets["raw_offset_mv"] + offsets["cal_input_mv"]) * 1e-3 - ota1_offset

    # CHOP high: OTA1's offset cancels over the two chop states, and what is
    # left is the input's; the CAL-high input moves it as with CHOP low
    if "chopped_offset_mv" in offsets:
        if step == "settle":
            steps = figures["integ1_steps_chop"]
            measured = 1.0 + 0.01 * steps["step_error_chop_pct"]
            leak = steps["chopped_leak"]
        else:
            measured = offsets["dac_step_chopped"]
            leak = offsets["chopped_leak"]
        params["integ1_settled_step_chopped"] = measured / predicted
        params["integ1_chopped_leak"] = leak
        params["integ1_chopped_offset"] = offsets["chopped_offset_mv"] * 1e-3
        if "cal_input_mv" in offsets:
            params["cal_input_chopped"] = (offsets["chopped_offset_mv"] + offsets["cal_input_mv"]) * 1e-3

    params.update(table_parameters("integ1", ota1["gain_table"]))
    if "ota2_loop" in figures:
        params.update(integ2_parameters(figures, corner, unit, offsets))
    return params


def integ2_parameters(figures, corner, unit, offsets):
    ota2 = figures["ota2_loop"]
    c_parasitic2, integrating_fringe, (c_fringe, b_fringe) = summing_node(
        corner.netlist, "integ2", INTEG2_SIDES, INTEG2_PHASES)
    cs2 = unit * capacitor_units(corner.netlist, "integ2", [("TOP2P", "BOT2P"), ("TOP2N", "BOT2N")]) + c_fringe
    cs3 = unit * capacitor_units(corner.netlist, "integ2", [("TOP3P", "BOT3P"), ("TOP3N", "BOT3N")]) + b_fringe
    ci2 = unit * capacitor_units(corner.netlist, "integ2", [("SUMP", "V2P"), ("SUMN", "V2N")]) \
        + integrating_fringe
    c_input2 = ota2["input_ff"] * 1e-15
    dc_gain2 = 10 ** (ota2["gain_db"] / 20)

    # settled steps against c and b over what ratio and gain predict, from
    # integ2_settle where the bench runs it, else from the offset deck's
    # CHOP-high run
    steps = figures.get("integ2_settle")
    c_step, b_step = (steps["c_step"], steps["b_step"]) if steps else \
        (offsets["integ2_c_step"], offsets["integ2_b_step"])
    feedback2 = ci2 / (ci2 + cs2 + cs3 + c_parasitic2 + c_input2)
    gain_error = 1.0 + 1.0 / (dc_gain2 * feedback2)
    params = {
        "comparator_offset": figures["comparator_offset"]["offset_mv"] * 1e-3,
        "integ2_c_sample": cs2,
        "integ2_c_dac": cs3,
        "integ2_c_top": cs2 + cs3,
        "integ2_c_integrate": ci2,
        "integ2_c_parasitic": c_parasitic2,
        "integ2_c_input": c_input2,
        "integ2_dc_gain": dc_gain2,
        "integ2_settled_step": 0.5 * (c_step / (cs2 / ci2) + b_step / (cs3 / ci2)) * gain_error,
        "integ2_offset": offsets["ota2_offset_mv"] * 1e-3,
        "integ2_white_sigma": ota2["noise_thermal_uv"] * 1e-6 * math.sqrt(OSR),
        "integ2_flicker_kf": flicker_coefficient(ota2["noise_1f_uv"], ota2["noise_thermal_uv"],
                                                 ota2["ugf_mhz"]),
    }
    params.update(table_parameters("integ2", ota2["gain_table"]))
    return params


def offsets_run(figures):
    """The figures of the offset decks the bench ran, at most one a mode; the
    op-amps' offsets and integ2's steps from the CHOP-low run where there is
    one."""
    low = [name for name in CHOP_LOW_RUNS if name in figures]
    high = [name for name in CHOP_HIGH_RUNS if name in figures]
    if len(low) > 1 or len(high) > 1 or not low + high:
        raise SimulationError(f"expected one offset deck a mode among the block runs, found {low + high or 'none'}")
    merged = {}
    for name in high + low:
        merged.update(figures[name])
    return merged


def write_parameters(params, path, corner, note):
    with open(path, "w") as handle:
        handle.write(f"# model parameters at {corner.name}, {note}; written by model.blocks\n")
        for name, value in params.items():
            handle.write(f"{name} {value:.9g}\n")
    return path
