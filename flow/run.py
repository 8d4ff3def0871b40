#!/usr/bin/env python3
"""Decimator through the stock OpenROAD flow on sky130hd, then its violations, slack and derate."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path.cwd()
FLOW = ROOT / "flow"
RTL = ROOT / "rtl" / "decim.sv"
TOOLS = ["make", "yosys", "openroad", "sta", "klayout"]


class FlowError(Exception):
    pass


def make_command(run_dir, *targets):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    return ["make", "-f", str(Path(flow_home) / "Makefile"),
            f"DESIGN_CONFIG={FLOW / 'config.mk'}",
            f"WORK_HOME={run_dir}",
            f"DECIM_ROOT={ROOT}",
            *targets]


def flow_variables(run_dir, names):
    result = subprocess.run(make_command(run_dir, *(f"print-{name}" for name in names)),
                            cwd=run_dir, capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"make could not print {' '.join(names)}:\n{result.stderr}")
    values = {}
    for line in result.stdout.splitlines():
        name, colon, value = line.partition(":")
        if colon and name in names:
            values[name] = value.split()
    for name in names:
        if not values.get(name):
            raise FlowError(f"the flow's {name} is empty")
    return values


def route_violations(logs, reports):
    route_log = (logs / "5_2_route.log").read_text()
    drc_report = (reports / "5_route_drc.rpt").read_text()

    counts = re.findall(r"Number of violations = (\d+)", route_log)
    if not counts:
        raise FlowError("no violation count in 5_2_route.log")
    markers = len(re.findall(r"^violation type:", drc_report, re.MULTILINE))

    # The last antenna check in the log is the one after the flow's repair.
    nets = re.findall(r"ANT-0002\] Found (\d+) net violations", route_log)
    pins = re.findall(r"ANT-0001\] Found (\d+) pin violations", route_log)
    if not nets or not pins:
        raise FlowError("no antenna check in 5_2_route.log")
    return max(int(counts[-1]), markers), int(nets[-1]), int(pins[-1])


def derate_readback(path):
    """Least early and late derate on cell and on net delays, in percent, from an SDC that OpenSTA wrote."""
    cases = [(kind, side, path_type, edge) for kind in ["cell", "net"] for side in ["early", "late"]
             for path_type in ["clock", "data"] for edge in ["rise", "fall"]]
    factors = {case: [] for case in cases}
    covered = set()
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate" or "-cell_check" in words:
            continue
        values = [float(word) for word in words[1:] if re.fullmatch(r"[0-9]+(\.[0-9]*)?", word)]
        if len(values) != 1 or ("-early" in words) == ("-late" in words):
            raise FlowError(f"unparsed derate in {path.name}: {line}")

        # A derate without a delay type, path type or edge covers all of them.
        side = "early" if "-early" in words else "late"
        kinds = [kind for kind in ["cell", "net"] if f"-{kind}_delay" in words] or ["cell", "net"]
        path_types = [name for name in ["clock", "data"] if f"-{name}" in words] or ["clock", "data"]
        edges = [edge for edge in ["rise", "fall"] if f"-{edge}" in words] or ["rise", "fall"]
        on_objects = any(word.startswith("[") for word in words)
        for case in cases:
            if case[0] in kinds and case[1] == side and case[2] in path_types and case[3] in edges:
                factors[case].append(values[0])
                if not on_objects:
                    covered.add(case)

    # Whatever no design-wide derate covers is timed at a factor of 1.
    def least(kind):
        margins = []
        for case in cases:
            if case[0] != kind:
                continue
            values = factors[case] + ([] if case in covered else [1.0])
            margins += [1 - value if case[1] == "early" else value - 1 for value in values]
        return round(100 * min(margins), 4)
    return least("cell"), least("net")


def corner_timing(run_dir, results, corner, libraries):
    readback = run_dir / f"timing_{corner}.sdc"
    log = run_dir / f"timing_{corner}.log"
    readback.unlink(missing_ok=True)
    environment = dict(os.environ,
                       TIMING_LIBERTY=" ".join(libraries),
                       TIMING_NETLIST=str(results / "6_final.v"),
                       TIMING_SPEF=str(results / "6_final.spef"),
                       TIMING_SDC=str(FLOW / "decim.sdc"),
                       TIMING_READBACK=str(readback))
    with open(log, "w") as output:
        status = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(FLOW / "timing.tcl")],
                                cwd=run_dir, env=environment, stdout=output, stderr=subprocess.STDOUT)
    if status.returncode != 0:
        raise FlowError(f"OpenSTA failed at the {corner} corner, see {log}")

    found = dict(re.findall(r"^timing (\w+) (\S+)$", log.read_text(), re.MULTILINE))
    figures = {}
    for name in ["unannotated_loaded", "setup_warnings", "setup_slack", "hold_slack"]:
        try:
            figures[name] = float(found[name])
        except (KeyError, ValueError):
            raise FlowError(f"no {name} in {log.name}") from None
        if not math.isfinite(figures[name]) or abs(figures[name]) > 1e6:
            raise FlowError(f"{name} at the {corner} corner is {found[name]}, so no path was timed")
    if figures["unannotated_loaded"] > 0:
        raise FlowError(f"loaded nets without parasitics at the {corner} corner, see {log}")
    if figures["setup_warnings"] > 0:
        raise FlowError(f"check_setup warns at the {corner} corner, see {log}")
    figures["derate_pct"], figures["net_derate_pct"] = derate_readback(readback)
    return figures


def main():
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise FlowError(f"missing tool: {tool}")
    if not RTL.is_file():
        raise FlowError(f"missing {RTL}")

    run_dir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    run_dir.mkdir(parents=True, exist_ok=True)

    # The flow's make rules go by file dates, so a run starts empty.
    for folder in ["logs", "objects", "reports", "results"]:
        shutil.rmtree(run_dir / folder, ignore_errors=True)
    folders = flow_variables(run_dir, ["LOG_DIR", "REPORTS_DIR", "RESULTS_DIR", "CORNERS"])
    logs, reports, results = (Path(folders[name][0]) for name in ["LOG_DIR", "REPORTS_DIR", "RESULTS_DIR"])

    # Flow
    started = time.monotonic()
    flow_log = run_dir / "flow.log"
    with open(flow_log, "w") as output:
        status = subprocess.run(make_command(run_dir, "finish"), cwd=run_dir,
                                stdout=output, stderr=subprocess.STDOUT)
    if status.returncode != 0:
        tail = "".join(flow_log.read_text().splitlines(True)[-20:])
        raise FlowError(f"the flow failed, see {flow_log}:\n{tail}")
    for name in ["6_final.gds", "6_final.v", "6_final.spef"]:
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {name}")
    print(f"flow finished in {time.monotonic() - started:.0f} s")

    # Routing and antennas
    drc, antenna_nets, antenna_pins = route_violations(logs, reports)

    # Timing, one corner loaded at a time
    corners = folders["CORNERS"]
    library_names = [f"{corner.upper()}_LIB_FILES" for corner in corners]
    libraries = flow_variables(run_dir, library_names)
    timing = {corner: corner_timing(run_dir, results, corner, libraries[name])
              for corner, name in zip(corners, library_names)}

    metrics = json.loads((logs / "6_report.json").read_text())
    try:
        cells = metrics["finish__design__instance__count__stdcell"]
        cell_area = metrics["finish__design__instance__area__stdcell"]
        die_area = metrics["finish__design__die__area"]
    except KeyError as missing:
        raise FlowError(f"6_report.json has no {missing}") from None

    figures = {
        "violations": drc + antenna_nets,
        "drc_violations": drc,
        "antenna_nets": antenna_nets,
        "antenna_pins": antenna_pins,
        "setup_slack_ns": min(corner["setup_slack"] for corner in timing.values()),
        "hold_slack_ns": min(corner["hold_slack"] for corner in timing.values()),
        "derate_pct": min(corner["derate_pct"] for corner in timing.values()),
        "net_derate_pct": min(corner["net_derate_pct"] for corner in timing.values()),
    }
    for name, corner in timing.items():
        figures[f"setup_slack_{name}_ns"] = corner["setup_slack"]
        figures[f"hold_slack_{name}_ns"] = corner["hold_slack"]
    figures.update(cell_count=cells, cell_area_um2=cell_area, die_area_um2=die_area)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"decim_flow: {error}", file=sys.stderr)
        sys.exit(1)
