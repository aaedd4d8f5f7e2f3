"""Wiring capacitance of the extracted array on each integrator's summing nodes and outputs."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "cells"))
from ladder import HALVES, cap_nets, output_nets, sum_net  # noqa: E402
from networks import ARRAY, joined_lines  # noqa: E402
from spicerun import BenchError  # noqa: E402


def array_body(text):
    """The lines of the warlet_caps subcircuit, continuation lines joined."""
    body, inside = [], False
    for line in joined_lines(text):
        words = line.lower().split()
        if words[:2] == [".subckt", ARRAY]:
            if inside or body:
                raise BenchError(f"more than one .subckt {ARRAY}")
            inside = True
        elif inside and words[:1] == [".ends"]:
            inside = False
        if inside:
            body.append(line)
    if not body or inside:
        raise BenchError(f"no complete .subckt {ARRAY} in the netlist")
    return body


def wiring(body):
    """(net, net, farads) of every plain capacitor in the array; the MIM units are subcircuit instances."""
    found = []
    for line in body[1:]:
        words = line.split()
        if not words or words[0][0].lower() != "c":
            continue
        if len(words) < 4:
            raise BenchError(f"unreadable capacitor line: {line}")
        try:
            value = float(words[3].lower().replace("f", "e-15") if words[3].lower().endswith("f") else words[3])
        except ValueError:
            raise BenchError(f"unreadable capacitor value: {line}") from None
        found.append((words[1].lower(), words[2].lower(), value))
    return found


def core_map(branches):
    """Array port -> the core net that its plate is wired to."""
    nets = {}
    for branch in branches:
        for half in HALVES:
            top, bottom = cap_nets(branch, half)
            nets[f"{branch.name}_{half}_t"] = top
            nets[f"{branch.name}_{half}_b"] = bottom
    return nets


def loads(text, branches):
    """Wiring capacitance on each integrator's summing nodes and outputs, in farads, keyed (k, 'sum' or 'out', half).

    A capacitor between two plates of the same core net is no load of it, and one between a summing node and
    its own output adds to the integrating capacitor, so it is left out of both. None where the array carries
    no wiring capacitors, as the schematic array does not."""
    capacitors = wiring(array_body(text))
    if not capacitors:
        return None
    nets = core_map(branches)
    result = {}
    for k in sorted({branch.integrator for branch in branches}):
        for index, half in enumerate(HALVES):
            summing, output = sum_net(k, half), output_nets(k)[index]
            for role, net in (("sum", summing), ("out", output)):
                total = 0.0
                for first, second, value in capacitors:
                    ends = {nets.get(first, first), nets.get(second, second)}
                    if net in ends and len(ends) == 2 and ends != {summing, output}:
                        total += value
                result[(k, role, half)] = total
    return result
