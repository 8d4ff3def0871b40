"""Block simulations for the model at one corner, and the parameters they give."""

import math
import os
import re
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
    "integ1_offsets": "model/decks/integ1_offsets.sp",
    "integ1_offsets_cal": "model/decks/integ1_offsets_cal.sp",
    "comparator_offset": "model/decks/comparator_offset.sp",
    "integ1_settled_offset": "model/decks/integ1_settled_offset.sp",
    "top_match": "model/decks/top_match.sp",
}

FIGURES = {
    "mim_unit": ["unit_ff"],
    "ota1_loop": ["gain_db", "noise_1f_uv", "noise_thermal_uv", "ugf_mhz"],
    "ota2_loop": ["gain_db", "noise_1f_uv", "noise_thermal_uv", "ugf_mhz"],
    "integ1_steps": ["step_up_error_pct", "step_down_error_pct"],
    "integ2_settle": ["c_step", "b_step"],
    "integ1_offsets": ["raw_offset_mv", "dac_step_ratio", "ota1_offset_mv", "ota2_offset_mv"],
    "integ1_offsets_cal": ["raw_offset_mv", "dac_step_ratio", "ota1_offset_mv", "ota2_offset_mv",
                           "cal_input_mv"],
    "comparator_offset": ["offset_mv"],
    "integ1_settled_offset": ["settled_offset_mv", "ota1_offset_mv"],
    "top_match": ["match_samples"],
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
            with open(log, "w") as output:
                result = subprocess.run(["ngspice", "-b", deck], cwd=corner.folder, stdout=output,
                                        stderr=subprocess.STDOUT)
            if result.returncode != 0:
                raise SimulationError(f"ngspice exited with {result.returncode}, see {log}")
            with open(log) as handle:
                figures[name] = read_figures(handle.read().splitlines(), log)
            if name in GAIN_CURVES:
                figures[name]["gain_table"] = gain_table(corner.folder, *GAIN_CURVES[name])
        results[temperature] = check_figures(figures, names, suffix)
    return results[None] if temperatures is None else results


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


def summing_node_parasitic(netlist):
    """Extracted capacitance on integ1's summing node and Cs1 top plate, per side."""
    totals = {"sump": 0.0, "sumn": 0.0, "topp": 0.0, "topn": 0.0}
    capacitors = [fields for fields in subcircuit(netlist, "integ1")
                  if fields[0][0] in "Cc" and len(fields) >= 4]
    if not capacitors:
        raise SimulationError(f"{netlist} holds no extracted capacitance for integ1")
    for fields in capacitors:
        for node in fields[1:3]:
            if node.lower() in totals:
                totals[node.lower()] += float(fields[3])
    return 0.5 * sum(totals.values())


def flicker_coefficient(noise_1f_uv, noise_thermal_uv, ugf_mhz):
    """Kf of Kf/f from the noise integrated over the 1/f band, less its white part."""
    white_density_squared = (noise_thermal_uv * 1e-6) ** 2 * OSR / (math.pi / 2 * ugf_mhz * 1e6)
    flicker_power = (noise_1f_uv * 1e-6) ** 2 - white_density_squared * (BAND_HZ[1] - BAND_HZ[0])
    if flicker_power <= 0:
        raise SimulationError("the 1/f band holds less noise than its white part")
    return flicker_power / math.log(BAND_HZ[1] / BAND_HZ[0])


def parameters(figures, corner, temperature=None, step="settle"):
    """Model parameters from the block figures, in volts and farads."""
    temperature = corner.temperature if temperature is None else temperature
    unit = figures["mim_unit"]["unit_ff"] * 1e-15
    ota1 = figures["ota1_loop"]

    # capacitors of one side
    cs1 = unit * capacitor_units(corner.netlist, "integ1", [("topp", "botp"), ("topn", "botn")])
    ci1 = unit * capacitor_units(corner.netlist, "integ1", [("sump", "V1P"), ("sumn", "V1N")])
    c_parasitic = summing_node_parasitic(corner.netlist)

    # settled step of the first integrator against what ratio and gain predict
    dc_gain1 = 10 ** (ota1["gain_db"] / 20)
    feedback1 = ci1 / (ci1 + cs1 + c_parasitic)
    predicted = (cs1 / ci1) / 0.25 / (1.0 + 1.0 / (dc_gain1 * feedback1))
    if step == "settle":
        settle = figures["integ1_steps"]
        measured = 1.0 + 0.005 * (settle["step_up_error_pct"] + settle["step_down_error_pct"])
    else:
        measured = offsets_run(figures)["dac_step_ratio"]

    # the raw offset and OTA1's part of it, from the run after the common-mode
    # loops have settled where a bench makes it (model_match), else from
    # integrations 3 to 7
    offsets = figures.get("integ1_settled_offset")
    if offsets:
        raw_offset_mv = offsets["settled_offset_mv"]
    else:
        offsets = offsets_run(figures)
        raw_offset_mv = offsets["raw_offset_mv"]
    ota1_offset = offsets["ota1_offset_mv"] * 1e-3

    params = {
        "clock_hz": CLOCK_HZ,
        "reference": REFERENCE,
        "temperature": temperature,
        "integ1_switch_offset": raw_offset_mv * 1e-3 - ota1_offset,
        "integ1_c_sample": cs1,
        "integ1_c_dac": cs1,
        "integ1_c_top": cs1,
        "integ1_c_integrate": ci1,
        "integ1_c_parasitic": c_parasitic,
        "integ1_dc_gain": dc_gain1,
        "integ1_settled_step": measured / predicted,
        "integ1_offset": ota1_offset,
        "integ1_white_sigma": ota1["noise_thermal_uv"] * 1e-6 * math.sqrt(OSR),
        "integ1_flicker_kf": flicker_coefficient(ota1["noise_1f_uv"], ota1["noise_thermal_uv"],
                                                 ota1["ugf_mhz"]),
    }
    # the input with CAL high, for a bench that calibrates
    if "integ1_offsets_cal" in figures:
        params["cal_input"] = (offsets_run(figures)["raw_offset_mv"] + cal_input_mv(figures)) * 1e-3 \
            - ota1_offset
    params.update(table_parameters("integ1", ota1["gain_table"]))
    if "ota2_loop" in figures:
        ota2 = figures["ota2_loop"]
        cs2 = unit * capacitor_units(corner.netlist, "integ2", [("TOP2P", "BOT2P"), ("TOP2N", "BOT2N")])
        cs3 = unit * capacitor_units(corner.netlist, "integ2", [("TOP3P", "BOT3P"), ("TOP3N", "BOT3N")])
        ci2 = unit * capacitor_units(corner.netlist, "integ2", [("SUMP", "V2P"), ("SUMN", "V2N")])
        c_parasitic2 = 20e-15
        dc_gain2 = 10 ** (ota2["gain_db"] / 20)

        # settled steps against c and b over what ratio and gain predict; the
        # offset benches run no integ2_settle, and take the prediction itself
        settled2 = 1.0
        if "integ2_settle" in figures:
            feedback2 = ci2 / (ci2 + cs2 + cs3 + c_parasitic2)
            gain_error = 1.0 + 1.0 / (dc_gain2 * feedback2)
            steps = figures["integ2_settle"]
            settled2 = 0.5 * (steps["c_step"] / (cs2 / ci2) + steps["b_step"] / (cs3 / ci2)) * gain_error
        params.update({
            "comparator_offset": figures["comparator_offset"]["offset_mv"] * 1e-3,
            "integ2_c_sample": cs2,
            "integ2_c_dac": cs3,
            "integ2_c_top": cs2 + cs3,
            "integ2_c_integrate": ci2,
            # an estimate; integ2's extracted summing-node capacitance is not read yet
            "integ2_c_parasitic": c_parasitic2,
            "integ2_dc_gain": dc_gain2,
            "integ2_settled_step": settled2,
            "integ2_offset": offsets_run(figures)["ota2_offset_mv"] * 1e-3,
            "integ2_white_sigma": ota2["noise_thermal_uv"] * 1e-6 * math.sqrt(OSR),
            "integ2_flicker_kf": flicker_coefficient(ota2["noise_1f_uv"], ota2["noise_thermal_uv"],
                                                     ota2["ugf_mhz"]),
        })
        params.update(table_parameters("integ2", ota2["gain_table"]))
    return params


def offsets_run(figures):
    """The run over integrations 3 to 7: with the CAL-high run where a bench
    calibrates, or alone."""
    return figures["integ1_offsets_cal"] if "integ1_offsets_cal" in figures else figures["integ1_offsets"]


def cal_input_mv(figures):
    """The input the first integrator sees with CAL high, less its raw offset."""
    return figures["integ1_offsets_cal"]["cal_input_mv"]


def write_parameters(params, path, corner, note):
    with open(path, "w") as handle:
        handle.write(f"# model parameters at {corner.name}, {note}; written by model.blocks\n")
        for name, value in params.items():
            handle.write(f"{name} {value:.9g}\n")
    return path
