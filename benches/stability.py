#!/usr/bin/env python3
"""Differential and common-mode loop gain of every OTA in both of its phase networks, CMFB in place."""

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.coefficients import read_table  # noqa: E402
from networks import OPTIONS, array_ports, checked_op, network, nodesets  # noqa: E402
from spicerun import ROOT, BenchError, environment, main_guard, preamble, run, settle  # noqa: E402


class BrokenLoop(Exception):
    pass


def crossover(frequency, gain):
    """Unity-gain frequency and phase margin of a loop gain T (negative feedback: T real and positive at DC).

    A loop that cannot regulate (no gain, positive feedback at DC, or no crossover in the sweep) raises
    BrokenLoop, which the bench prints as a zero margin."""
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] <= 1:
        raise BrokenLoop(f"loop gain {magnitude[0]:.3g} at {frequency[0]:.3g} Hz is below 1")
    if abs(phase[0]) > 45:
        raise BrokenLoop(f"loop gain at {frequency[0]:.3g} Hz has phase {phase[0]:.0f} deg, so the loop is not negative feedback")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise BrokenLoop("loop gain never falls below 1 in the sweep")
    i = below[0]
    fraction = math.log(magnitude[i - 1]) / (math.log(magnitude[i - 1]) - math.log(magnitude[i]))
    unity = math.exp(math.log(frequency[i - 1]) + fraction * (math.log(frequency[i]) - math.log(frequency[i - 1])))
    margin = 180 + phase[i - 1] + fraction * (phase[i] - phase[i - 1])
    return unity, margin


def middlebrook(by_voltage, by_current):
    """Loop gain from a series-voltage and a shunt-current injection at one point, exact for any impedance ratio."""
    return (by_voltage * by_current - 1) / (by_voltage + by_current + 2)


def read_loops(path, count):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 3 * count or not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name}: expected {3 * count} finite columns")
    return data[:, 0], [data[:, 3 * n + 1] + 1j * data[:, 3 * n + 2] for n in range(count)]


def loop_deck(branches, header, netlist, k, phase, settled, ports):
    """One phase network with its operating point and the four AC sweeps of Middlebrook's method."""
    x = f"xloop{k}{phase}"
    lines = [preamble(f"* OTA {k} in phase {phase}", header, netlist, parents=False), OPTIONS,
             f".subckt loop{k}{phase} anchor", network(branches, k, phase, settled, ports), f".ends loop{k}{phase}",
             f"{x} 0 loop{k}{phase}", nodesets(x, settled)]
    control = [".control", "op", f"let outcm = (v({x}.outp)+v({x}.outn))/2", "print outcm"]
    sources = {("dm", "v"): ("vinject_p", "vinject_n"), ("dm", "i"): ("iinject_p", "iinject_n"),
               ("cm", "v"): ("vinject_cm",), ("cm", "i"): ("iinject_cm",)}
    expressions = {("dm", "v"): f"-(v({x}.sum_p)-v({x}.sum_n))/(v({x}.gate_p)-v({x}.gate_n))",
                   ("dm", "i"): f"(1 - (i(v.{x}.vinject_p)-i(v.{x}.vinject_n))/2)/((i(v.{x}.vinject_p)-i(v.{x}.vinject_n))/2)",
                   ("cm", "v"): f"-v({x}.cmfb)/v({x}.cmfb_gate)",
                   ("cm", "i"): f"(1 - i(v.{x}.vinject_cm))/i(v.{x}.vinject_cm)"}

    # Four sweeps: voltage then current injection, differential then common mode.
    for run_key in sources:
        for key, names in sources.items():
            for name in names:
                control.append(f"alter @{name[0]}.{x}.{name}[acmag] = {1 if key == run_key else 0}")
        control += ["ac dec 40 100 3g", f"let loop = {expressions[run_key]}",
                    f"wrdata loop{k}{phase}_{run_key[0]}_{run_key[1]}.dat loop"]
    control.append(".endc")
    text = "\n".join(lines + control)
    return text.replace("{dm_p}", "1").replace("{dm_n}", "1 180").replace("{cm}", "0")


def main():
    header, netlist, folder = environment()
    branches = read_table(ROOT / "model/branches.csv")
    ports = array_ports(netlist)
    settled = settle(folder, header, netlist)

    # PHASE NETWORKS, ONE DECK EACH
    # Solved together, the six operating points fail to converge at ff_cold, although each converges alone.
    cases = [(k, phase) for k in (1, 2, 3) for phase in (1, 2)]
    loops = {"dm": [], "cm": []}
    for k, phase in cases:
        name = f"loop{k}{phase}"
        log = run(folder, name, loop_deck(branches, header, netlist, k, phase, settled[(k, phase)], ports))
        checked_op(log, name, k, phase, settled[(k, phase)])
        for mode in ("dm", "cm"):
            frequency, (by_voltage,) = read_loops(folder / f"{name}_{mode}_v.dat", 1)
            _, (by_current,) = read_loops(folder / f"{name}_{mode}_i.dat", 1)
            loops[mode].append(middlebrook(by_voltage, by_current))

    # MARGINS, THE WORSE PHASE OF EACH
    worst = {}
    for (k, phase), dm_gain, cm_gain in zip(cases, loops["dm"], loops["cm"]):
        for mode, gain in (("dm", dm_gain), ("cm", cm_gain)):
            try:
                unity, margin = crossover(frequency, gain)
            except BrokenLoop as error:
                # A loop that cannot regulate has no margin, so it is printed as zero and fails its row.
                print(f"note: OTA {k}, phase {phase}, {mode} loop: {error}; margin printed as 0", file=sys.stderr)
                unity, margin = 0.0, 0.0
            print(f"{mode}_ugf_ota{k}_ph{phase}_mhz = {unity / 1e6:.4g}")
            print(f"{mode}_pm_ota{k}_ph{phase}_deg = {margin:.4g}")
            print(f"{mode}_dc_gain_ota{k}_ph{phase}_db = {20 * math.log10(abs(gain[0])):.4g}")
            worst[(mode, k)] = min(margin, worst.get((mode, k), math.inf))
    for k in (1, 2, 3):
        print(f"pm_ota{k}_deg = {worst[('dm', k)]:.4g}")
        print(f"pm_cm_ota{k}_deg = {worst[('cm', k)]:.4g}")
    return 0


if __name__ == "__main__":
    main_guard(main)
