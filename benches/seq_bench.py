#!/usr/bin/env python3
"""Logic checks of the wake-up sequencer."""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spicerun import BenchError, environment, main_guard, run, values  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl/warlet_seq.sv"
GATES = ROOT / "build/seq/warlet_seq.v"
TESTBENCH = ROOT / "tests/rtl/tb_warlet_seq.sv"
RESET_TEST = ROOT / "tests/rtl/tb_warlet_seq_reset.sv"
KIT_VERILOG = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
GATE_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]

OUTPUTS = ("bias_en", "int_clr", "ready")
RESET_LEVELS = {"bias_en": 0, "int_clr": 1, "ready": 0}
VALID_FRACTION = 0.1  # a valid low is below 10 % of vdd, a valid high above 90 %

# Rising clock edges at 1.2 us + k * 125 ns, and rst_n is released at 2 us. Each sample is taken 30 ns ahead of
# an edge and named after the edges since the release.
CLOCK_START_NS = 1200
SAMPLES_NS = {"supply_up": 1100, "in_reset": 1920, "released_4": 2420, "released_7": 2795, "released_15": 3795}


def icarus(folder, name, sources, figure, defines=()):
    """Compile and run one Icarus testbench and return the figure it prints."""
    image = folder / f"{name}.vvp"
    log_path = folder / f"{name}.log"
    compile_run = subprocess.run(["iverilog", "-g2012", *defines, "-o", str(image), *map(str, sources)],
                                 capture_output=True, text=True, timeout=300)
    if compile_run.returncode != 0:
        log_path.write_text(compile_run.stdout + compile_run.stderr)
        raise BenchError(f"{name}: iverilog failed; see {log_path.name}")
    simulation = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600, cwd=folder)
    log = simulation.stdout + simulation.stderr
    log_path.write_text(log)
    found = re.findall(rf"^{figure} = (\d+)$", log, re.M)
    if simulation.returncode != 0 or len(found) != 1:
        raise BenchError(f"{name}: no single '{figure} = N' line (exit {simulation.returncode}); see {log_path.name}")
    return int(found[0])


def reset_deck(header, netlist):
    lines = ["* warlet_seq transistor-level reset", f'.include "{header}"', f'.include "{netlist}"',
             "vsupply vdd 0 pwl(0 0 1u {vdd})",
             "vreset rst_n_source 0 pwl(0 0 2u 0 2.002u {vdd})",
             "rreset rst_n_source rst_n 50",
             f"vclock clock_source 0 pulse(0 {{vdd}} {CLOCK_START_NS}n 1n 1n 61.5n 125n)",
             "rclock clock_source clk 50",
             "ven en 0 0",
             "vclear clear 0 0",
             "xdut vdd 0 clk rst_n en clear bias_en int_clr ready warlet_seq"]
    lines += [f"c{name} {name} 0 10f" for name in OUTPUTS]
    lines += [".options num_threads=1", ".tran 5n 3.8u"]
    for sample, instant in SAMPLES_NS.items():
        lines += [f".meas tran {name}_{sample} find v({name}) at={instant}n" for name in OUTPUTS]
        lines.append(f".meas tran vdd_{sample} find v(vdd) at={instant}n")
    return "\n".join(lines) + "\n"


def level_errors(found):
    """Outputs of the transistor run that are not at a valid level, or not at their reset level."""
    errors = []
    for sample in SAMPLES_NS:
        supply = found[f"vdd_{sample}"]
        for name in OUTPUTS:
            voltage = found[f"{name}_{sample}"]
            if voltage < VALID_FRACTION * supply:
                level = 0
            elif voltage > (1 - VALID_FRACTION) * supply:
                level = 1
            else:
                level = None
            if level != RESET_LEVELS[name]:
                errors.append(f"{name} = {voltage:.3f} V at {sample} ({SAMPLES_NS[sample]} ns)")
    return errors


def main():
    header, netlist, folder = environment()
    if "warlet_seq" not in netlist.read_text():
        raise BenchError(f"{netlist} holds no warlet_seq")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_VERILOG
    if not GATES.exists():
        raise BenchError(f"{GATES.relative_to(ROOT)} is missing; run make build")
    gate_models = [kit / "primitives.v", kit / "sky130_fd_sc_hd.v", GATES]

    # ICARUS
    rtl_failures = icarus(folder, "rtl_bench", [RTL, TESTBENCH], "failures")
    rtl_unknown = icarus(folder, "rtl_reset", [RTL, RESET_TEST], "unknown_outputs")
    gate_failures = icarus(folder, "gate_bench", [*gate_models, TESTBENCH], "failures", GATE_DEFINES)
    gate_unknown = icarus(folder, "gate_reset", [*gate_models, RESET_TEST], "unknown_outputs", GATE_DEFINES)
    print(f"rtl_failures = {rtl_failures}")
    print(f"rtl_unknown_outputs = {rtl_unknown}")
    print(f"gate_failures = {gate_failures}")
    print(f"gate_unknown_outputs = {gate_unknown}")

    # TRANSISTOR-LEVEL RESET
    found = values(run(folder, "transistor_reset", reset_deck(header, netlist), minutes=5))
    try:
        errors = level_errors(found)
    except KeyError as missing:
        raise BenchError(f"transistor_reset: no value for {missing}; see transistor_reset.log") from None
    for error in errors:
        print(f"note: transistor reset: {error}", file=sys.stderr)
    print(f"transistor_unknown_outputs = {len(errors)}")

    print(f"failures = {rtl_failures + gate_failures}")
    print(f"unknown_outputs = {rtl_unknown + gate_unknown + len(errors)}")
    return 0


if __name__ == "__main__":
    main_guard(main)
