#!/usr/bin/env python3
"""Ratio of every branch of warlet_caps to its own integrating capacitor, from AC charge on the array alone."""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.coefficients import read_table  # noqa: E402
from spicerun import ROOT, BenchError, environment, main_guard, preamble, run  # noqa: E402

HALVES = ("p", "n")
FREQUENCY = 100e3
BROKEN_PCT = 100.0          # printed for a branch that draws no charge
CHARGE = re.compile(r"^\s*q_(\w+?)__(\w+?)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)


def terminals(branches):
    return [f"{branch.name}_{half}" for branch in branches for half in HALVES]


def deck(branches, header, netlist):
    """Every top held at AC ground through its own ammeter; each bottom driven alone with 1 V in turn."""
    names = terminals(branches)
    ports = " ".join(f"{name}_t {name}_b" for name in names)
    lines = [preamble("* capacitor array ratios", header, netlist, parents=False).rstrip(), ".options num_threads=1",
             f"xdut {ports} vss warlet_caps", "vvss vss 0 0"]
    for name in names:
        lines += [f"vtop_{name} {name}_t 0 0", f"vbottom_{name} {name}_b 0 0 ac 0"]
    lines += [".control"]
    for drive in names:
        lines += [f"alter @vbottom_{drive}[acmag] = 1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
        for top in names:
            lines.append(f"let q_{drive}__{top} = imag(i(vtop_{top}))/(2*pi*{FREQUENCY:g})")
        lines += [f"print {' '.join(f'q_{drive}__{top}' for top in names)}", f"alter @vbottom_{drive}[acmag] = 0", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def charges(log, names):
    """Capacitance from each driven bottom to each top, in farads; every pair must be printed exactly once."""
    found = {}
    for drive, top, value in CHARGE.findall(log):
        if (drive, top) in found:
            raise BenchError(f"charge from {drive} to {top} printed twice")
        found[(drive, top)] = float(value)
    missing = [(drive, top) for drive in names for top in names if (drive, top) not in found]
    if missing:
        raise BenchError(f"{len(missing)} charges missing, the first from {missing[0][0]} to {missing[0][1]}")
    return found


def differential(capacitance, drive, top):
    """Charge into the two tops of branch 'top' for a differential volt on the bottoms of branch 'drive'."""
    return (capacitance[(f"{drive}_p", f"{top}_p")] + capacitance[(f"{drive}_n", f"{top}_n")]
            - capacitance[(f"{drive}_n", f"{top}_p")] - capacitance[(f"{drive}_p", f"{top}_n")]) / 2


def ratio_errors(branches, capacitance):
    """Relative error of each branch's differential capacitance over its integrating capacitor's, against the unit ratio."""
    integrating = {branch.integrator: branch for branch in branches if branch.kind == "integrating"}
    errors = {}
    for branch in branches:
        if branch.kind == "integrating":
            continue
        reference = integrating[branch.integrator]
        own = differential(capacitance, branch.name, branch.name)
        base = differential(capacitance, reference.name, reference.name)
        if own <= 0 or base <= 0:
            errors[branch.name] = BROKEN_PCT / 100
            continue
        errors[branch.name] = (own / base) / (branch.value / reference.value) - 1
    return errors


def half_errors(branches, capacitance):
    """The same for each half on its own, which a common-mode step on the bottoms would see."""
    integrating = {branch.integrator: branch for branch in branches if branch.kind == "integrating"}
    errors = {}
    for branch in branches:
        if branch.kind == "integrating":
            continue
        reference = integrating[branch.integrator]
        for half in HALVES:
            own = capacitance[(f"{branch.name}_{half}",) * 2]
            base = capacitance[(f"{reference.name}_{half}",) * 2]
            errors[f"{branch.name}_{half}"] = (own / base) / (branch.value / reference.value) - 1 if own > 0 and base > 0 else BROKEN_PCT / 100
    return errors


def stray(branches, capacitance):
    """Largest sum of differential couplings from other branches into one branch, over its integrating capacitor."""
    integrating = {branch.integrator: branch for branch in branches if branch.kind == "integrating"}
    worst = 0.0
    for branch in branches:
        reference = integrating[branch.integrator].name
        total = sum(abs(differential(capacitance, other.name, branch.name)) for other in branches if other is not branch)
        worst = max(worst, total / differential(capacitance, reference, reference))
    return worst


def main():
    header, netlist, folder = environment()
    branches = read_table(ROOT / "model/branches.csv")
    names = terminals(branches)
    capacitance = charges(run(folder, "ratio", deck(branches, header, netlist)), names)
    errors = ratio_errors(branches, capacitance)
    for name, error in errors.items():
        print(f"ratio_{name}_pct = {error * 100:.6g}")
    for branch in branches:
        print(f"c_{branch.name}_pf = {differential(capacitance, branch.name, branch.name) * 1e12:.5f}")
    print(f"ratio_half_max_pct = {max(abs(error) for error in half_errors(branches, capacitance).values()) * 100:.6g}")
    print(f"stray_max_pct = {stray(branches, capacitance) * 100:.6g}")
    worst = BROKEN_PCT
    if all(math.isfinite(error) for error in errors.values()):
        worst = min(max(abs(error) for error in errors.values()) * 100, BROKEN_PCT)
    print(f"ratio_error_max_pct = {worst:.6g}")
    return 0


if __name__ == "__main__":
    main_guard(main)
