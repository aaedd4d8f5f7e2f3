#!/usr/bin/env python3
"""Operating point of every OTA in its phase networks, the bias cell's cascode level shift, and each loop's beta
times GBW."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from loop_speed import CASES, loop_speeds  # noqa: E402
from model.coefficients import read_table  # noqa: E402
from networks import array_ports, checked_op  # noqa: E402
from spicerun import ROOT, BenchError, environment, main_guard, settle, values  # noqa: E402

# DEVICES BY THEIR NETS
# Each device is found in the netlist under test by drain, gate and source, so the names that a drawn cell's
# extraction gives its devices do not matter. A device split into several instances sums their currents.
OTA_DEVICES = {
    "mt": ("tailc", "vbp", "vdd"),
    "mtc": ("tail", "vbpc", "tailc"),
    "m1": ("foldn", "inp", "tail"),
    "m2": ("foldp", "inn", "tail"),
    "msna": ("foldn", "vbn", "vss"),
    "msnb": ("foldn", "cmfb", "vss"),
    "mspa": ("foldp", "vbn", "vss"),
    "mspb": ("foldp", "cmfb", "vss"),
    "mcn": ("outn", "vbnc", "foldn"),
    "mcp": ("outp", "vbnc", "foldp"),
    "mpn": ("srcn", "vbp", "vdd"),
    "mpp": ("srcp", "vbp", "vdd"),
    "mqn": ("outn", "vbpc", "srcn"),
    "mqp": ("outp", "vbpc", "srcp"),
}
PAIR = ("m1", "m2")
SINKS = ("msna", "msnb", "mspa", "mspb")
SHIFT_DEVICE = ("vbn", "vbnc", "nref")     # the bias reference's cascode, the level shift's only DC path
BIAS_CASE = (1, 2)


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subckt_fets(text, cell):
    """(instance, drain, gate, source, model) of every MOSFET in .subckt cell, with the port names as nets."""
    body, inside, found = [], False, 0
    for line in joined_lines(text):
        words = line.split(";")[0].split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            inside, found = True, found + 1
        elif head == ".ends" and inside:
            inside = False
        elif inside and head.startswith("x"):
            model = next((word.lower() for word in words if word.lower().startswith("sky130_fd_pr__") and "fet" in word.lower()), None)
            if model is not None:
                if len(words) < 6:
                    raise BenchError(f"{cell}: device line '{line.strip()}' has fewer than four nets")
                body.append((head, *(word.lower() for word in words[1:4]), model))
    if found != 1:
        raise BenchError(f"expected one .subckt {cell} in the netlist under test, found {found}")
    return body


def match_devices(fets, wanted, cell):
    """The instances of each wanted device, {label: [(instance, model), ...]}, each found by its nets."""
    matched = {}
    for label, nets in wanted.items():
        hits = [(fet[0], fet[4]) for fet in fets if fet[1:4] == nets]
        if not hits:
            raise BenchError(f"{cell}: no MOSFET with drain, gate and source on {', '.join(nets)} (device {label})")
        matched[label] = hits
    return matched


def probe(path, instance, model, quantity):
    return f"@m.{path}.{instance}.m{model}[{quantity}]"


def device_lines(prefix, path, matched):
    """Control lines printing each device's drain current (uA), gm/Id (1/V) and Vds - Vdsat (mV)."""
    lines = []
    for label, hits in matched.items():
        current = " + ".join(f"abs({probe(path, instance, model, 'id')})" for instance, model in hits)
        instance, model = hits[0]
        lines += [f"let {prefix}_{label}_id_ua = ({current}) * 1e6",
                  f"let {prefix}_{label}_margin_mv = (abs({probe(path, instance, model, 'vds')}) - abs({probe(path, instance, model, 'vdsat')})) * 1e3",
                  f"print {prefix}_{label}_id_ua {prefix}_{label}_margin_mv"]
        if label in PAIR:
            lines += [f"let {prefix}_{label}_gm_id = {probe(path, instance, model, 'gm')} / abs({probe(path, instance, model, 'id')})",
                      f"print {prefix}_{label}_gm_id"]
    return lines


def bias_lines(path, matched):
    (instance, model), = matched["shift"]
    return [f"let bias_shift_mv = (v({path}.vbnc) - v({path}.vbn)) * 1e3",
            f"let bias_shift_ua = abs({probe(path + '.xbias', instance, model, 'id')}) * 1e6",
            "print bias_shift_mv bias_shift_ua"]


def collect(found, k, phase):
    """Device figures of one case from its log, {label: {"id_ua", "margin_mv"[, "gm_id"]}}."""
    prefix = f"ota{k}_ph{phase}"
    result = {}
    for label in OTA_DEVICES:
        keys = ("id_ua", "margin_mv", "gm_id") if label in PAIR else ("id_ua", "margin_mv")
        try:
            result[label] = {key: found[f"{prefix}_{label}_{key}"] for key in keys}
        except KeyError as missing:
            raise BenchError(f"loop{k}{phase}: no value for {missing}; see loop{k}{phase}.log") from None
        if not all(math.isfinite(value) for value in result[label].values()):
            raise BenchError(f"loop{k}{phase}: {label} has a value that is not finite")
    return result


def main():
    header, netlist, folder = environment()
    branches = read_table(ROOT / "model/branches.csv")
    ports = array_ports(netlist)
    text = Path(netlist).read_text()
    devices = {k: match_devices(subckt_fets(text, f"warlet_ota{k}"), OTA_DEVICES, f"warlet_ota{k}") for k in (1, 2, 3)}
    shift = match_devices(subckt_fets(text, "warlet_bias"), {"shift": SHIFT_DEVICE}, "warlet_bias")
    if len(shift["shift"]) != 1:
        raise BenchError("warlet_bias: the level shift's cascode is split over several instances")
    settled = settle(folder, header, netlist)

    # PHASE NETWORKS
    def op_lines(k, phase):
        lines = device_lines(f"ota{k}_ph{phase}", f"xloop{k}{phase}.xota", devices[k])
        return lines + bias_lines(f"xloop{k}{phase}", shift) if (k, phase) == BIAS_CASE else lines

    speeds, logs = loop_speeds(folder, header, netlist, branches, ports, settled, op_lines=op_lines)

    # FIGURES
    thinnest = math.inf
    for k, phase in CASES:
        name = f"loop{k}{phase}"
        checked_op(logs[(k, phase)], name, k, phase, settled[(k, phase)])
        figures = collect(values(logs[(k, phase)]), k, phase)
        prefix = f"ota{k}_ph{phase}"
        for label, figure in figures.items():
            print(f"{prefix}_{label}_id_ua = {figure['id_ua']:.4g}")
            print(f"{prefix}_{label}_margin_mv = {figure['margin_mv']:.4g}")
            if label in PAIR:
                print(f"{prefix}_{label}_gm_id = {figure['gm_id']:.4g}")
            thinnest = min(thinnest, figure["margin_mv"])
        print(f"{prefix}_sink_margin_mv = {min(figures[label]['margin_mv'] for label in SINKS):.4g}")
        print(f"{prefix}_beta_gbw_mhz = {speeds[(k, phase)] / 1e6:.4g}")
    found = values(logs[BIAS_CASE])
    try:
        shift_mv, shift_ua = found["bias_shift_mv"], found["bias_shift_ua"]
    except KeyError as missing:
        raise BenchError(f"no value for {missing}; see loop{BIAS_CASE[0]}{BIAS_CASE[1]}.log") from None
    if shift_ua <= 0:
        raise BenchError(f"the level shift carries {shift_ua:g} uA")
    print(f"bias_shift_mv = {shift_mv:.4g}")
    print(f"bias_shift_ua = {shift_ua:.4g}")
    print(f"bias_shift_kohm = {shift_mv / shift_ua:.4g}")
    print(f"sat_margin_min_mv = {thinnest:.4g}")
    return 0


if __name__ == "__main__":
    main_guard(main)
