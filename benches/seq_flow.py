#!/usr/bin/env python3
"""The wake-up sequencer through the PDK's stock OpenROAD flow."""

import collections
import json
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spicerun import BenchError, environment, main_guard  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build/seq/warlet_seq.v"
CONFIG = ROOT / "flow/config.mk"
TIMING_SCRIPT = ROOT / "flow/timing.tcl"
SDC = ROOT / "flow/warlet_seq.sdc"
LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
SLOW_LIB = "sky130_fd_sc_hd__ss_100C_1v60.lib"
FAST_LIB = "sky130_fd_sc_hd__ff_n40C_1v95.lib"
FLOW_CORES = 2
FLOW_MINUTES = 15
CORNERS = ("slow", "fast")


def spice_cells(text, top="warlet_seq"):
    """Instance count of every cell type in the top subcircuit of a SPICE netlist."""
    match = re.search(rf"^\.subckt\s+{top}\b.*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise BenchError(f"no subcircuit {top} in the SPICE netlist")
    return collections.Counter(line.split()[-1] for line in match.group(0).splitlines() if line[:1] in "xX")


def verilog_cells(text):
    """Instance count of every standard cell type in a gate-level Verilog netlist."""
    return collections.Counter(re.findall(r"^\s*(sky130_fd_sc_hd__\w+)\s+\S+\s*\(", text, re.M))


def read_timing(text):
    """Worst setup and hold slack over the corners, derated and plain, from the report of flow/timing.tcl."""
    found = {}
    for label, corner, check, value in re.findall(r"^(derated|plain) (\w+) (max|min) (\S+)$", text, re.M):
        try:
            found[(label, corner, check)] = float(value)
        except ValueError:
            raise BenchError(f"timing report: '{value}' is not a slack") from None
    missing = [key for key in ((label, corner, check) for label in ("derated", "plain") for corner in CORNERS
                               for check in ("max", "min")) if key not in found]
    if missing:
        raise BenchError(f"timing report lacks {', '.join(' '.join(key) for key in missing)}")
    return {(label, check): min(found[(label, corner, check)] for corner in CORNERS)
            for label in ("derated", "plain") for check in ("max", "min")}


def read_route_violations(metrics_text, report_text):
    """Violations left after detailed routing: the flow's metric, checked against its DRC report."""
    metrics = json.loads(metrics_text)
    if "detailedroute__route__drc_errors" not in metrics:
        raise BenchError("route metrics lack detailedroute__route__drc_errors")
    listed = len(re.findall(r"^\s*violation type", report_text, re.M | re.I))
    return max(int(metrics["detailedroute__route__drc_errors"]), listed)


def run_logged(command, folder, log_name, minutes, **options):
    log = folder / log_name
    with log.open("w") as stream:
        try:
            done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, timeout=minutes * 60, **options)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{log_name}: ran past {minutes} minutes") from None
    if done.returncode != 0:
        raise BenchError(f"{command[0]} exited with {done.returncode}; see {log_name}")


def main():
    _, netlist, folder = environment()
    flow_home = Path(os.environ.get("FLOW_HOME", ""))
    if not (flow_home / "Makefile").exists() or not (flow_home / "platforms/sky130hd").is_dir():
        raise BenchError("FLOW_HOME does not hold the OpenROAD flow with platform sky130hd")
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LIBRARY
    if not NETLIST.exists():
        raise BenchError(f"{NETLIST.relative_to(ROOT)} is missing; run make build")

    # SAME NETLIST AS THE SPICE CELL
    gates = verilog_cells(NETLIST.read_text())
    cells = spice_cells(netlist.read_text())
    if not gates or gates != cells:
        raise BenchError("the flow's netlist and the SPICE cell warlet_seq differ; run make build")
    print(f"synthesized_cells = {sum(gates.values())}")

    # FLOW
    work = folder / "orfs"
    work.mkdir(exist_ok=True)
    run_logged(["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
                f"WARLET_SEQ_NETLIST={NETLIST}", f"NUM_CORES={FLOW_CORES}"], folder, "flow.log", FLOW_MINUTES)
    results = work / "results/sky130hd/warlet_seq/base"
    logs = work / "logs/sky130hd/warlet_seq/base"
    reports = work / "reports/sky130hd/warlet_seq/base"

    # TIMING
    environment_sta = dict(os.environ, SLOW_LIB_FILES=str(library / SLOW_LIB), FAST_LIB_FILES=str(library / FAST_LIB),
                           WARLET_SEQ_SDC=str(SDC), WARLET_SEQ_TIMING=str(folder / "timing.txt"))
    run_logged(["openroad", "-no_init", "-exit", str(TIMING_SCRIPT)], folder, "timing.log", 5,
               cwd=results, env=environment_sta)
    slacks = read_timing((folder / "timing.txt").read_text())
    derate_effect = slacks[("plain", "max")] - slacks[("derated", "max")]
    if derate_effect <= 0:
        raise BenchError(f"the derate moved the setup slack by {derate_effect:.4g} ns; it is not applied")

    # ROUTING
    try:
        violations = read_route_violations((logs / "5_2_route.json").read_text(),
                                           (reports / "5_route_drc.rpt").read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"route report: {error}") from None

    print(f"derate_effect_ns = {derate_effect:.4g}")
    print(f"setup_slack_ns = {slacks[('derated', 'max')]:.4g}")
    print(f"hold_slack_ns = {slacks[('derated', 'min')]:.4g}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    main_guard(main)
