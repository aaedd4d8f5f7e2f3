"""ngspice runs of the command benches, in the run folder that signoff gives."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PARENTS = ["cells/warlet_core.spice", "cells/warlet_int1.spice", "cells/warlet_int2.spice", "cells/warlet_int3.spice"]
ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|"
                    r"no such command|Unable to open|could not find a valid modelname", re.M)
VALUE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)", re.M)


class BenchError(Exception):
    pass


def environment():
    try:
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; run this bench through signoff") from None


def preamble(title, header, netlist, parents=True):
    lines = [title, f'.include "{header}"', f'.include "{netlist}"']
    if parents:
        lines += [f'.include "{ROOT / name}"' for name in PARENTS]
    return "\n".join(lines) + "\n"


def run(folder, name, text, minutes=20):
    """Run one deck; return its log. Any ngspice error, a failed measure or a time-out raises."""
    deck = folder / f"{name}.sp"
    deck.write_text(text if text.rstrip().endswith(".end") else text + "\n.end\n")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past {minutes} minutes") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    found = ERRORS.search(log)
    if done.returncode != 0 or found:
        raise BenchError(f"{name}: ngspice failed ({found.group(0).strip() if found else f'exit {done.returncode}'}); see {name}.log")
    failed = re.findall(r"(?im)^\s*(\w+)\s*=\s*failed", log) + re.findall(r"(?i)measure\s+(\w+)\s+failed", log)
    if failed:
        raise BenchError(f"{name}: measure {', '.join(failed)} failed; see {name}.log")
    return log


def values(log):
    return {name.lower(): float(number) for name, number in VALUE.findall(log)}


def settle(folder, header, netlist, microseconds=4):
    """A clocked transient of the whole filter with its input at vcm; the summing, CMFB and output nodes of every
    integrator at the end of each phase."""
    outputs = {1: ("xdut.v1p", "xdut.v1n"), 2: ("xdut.v2p", "xdut.v2n"), 3: ("outp", "outn")}
    probes = []
    for k, (plus, minus) in outputs.items():
        probes += [(f"sum_p_{k}", f"v(xdut.s{k}p)"), (f"sum_n_{k}", f"v(xdut.s{k}n)"),
                   (f"cmfb_{k}", f"v(xdut.xint{k}.cmfb)"), (f"out_p_{k}", f"v({plus})"), (f"out_n_{k}", f"v({minus})")]
    lines = [preamble("* settling run", header, netlist), f'.include "{ROOT / "benches/harness.inc"}"',
             "vinputp inp_source 0 {vdd/2}", "vinputn inn_source 0 {vdd/2}",
             # KLU solves the whole filter faster. Only the probed nodes are kept: with every node kept, the
             # measures below took as long as the transient itself at ff_cold.
             ".options klu",
             ".save v(xdut.phi1) v(xdut.phi2) " + " ".join(expression for _, expression in probes),
             f".tran 2.5n {microseconds}u"]
    for phase in (1, 2):
        for name, expression in probes:
            lines.append(f".meas tran {name}_ph{phase} find {expression} when v(xdut.phi{phase})='vdd/2' fall=last")
    found = values(run(folder, "settle", "\n".join(lines)))
    result = {}
    for phase in (1, 2):
        for k in (1, 2, 3):
            try:
                result[(k, phase)] = {key: found[f"{key}_{k}_ph{phase}"] for key in ("sum_p", "sum_n", "cmfb", "out_p", "out_n")}
            except KeyError as missing:
                raise BenchError(f"settle: no value for {missing}; see settle.log") from None
            result[(k, phase)]["outcm"] = (result[(k, phase)]["out_p"] + result[(k, phase)]["out_n"]) / 2
    return result


def main_guard(main):
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
