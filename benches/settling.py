#!/usr/bin/env python3
"""Residual at 54 ns of a full-scale step of every OTA in its phase networks, and of the ADC kick on OTA 3."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.coefficients import read_table  # noqa: E402
from array_loads import loads  # noqa: E402
from loop_speed import loop_speeds  # noqa: E402
from networks import CM_LIMIT_V, HALVES, OPTIONS, array_ports, direct_op, network, nodesets  # noqa: E402
from spicerun import ROOT, BenchError, environment, main_guard, preamble, run, settle  # noqa: E402

SWING_V = 0.35            # per side
START_NS = 10.0
READ_NS = 54.0
END_NS = 400.0
TAIL_NS = 300.0
PULSE_NS = 1.0
UNIT_UM = 5              # side of a MIM unit
CASES = [(1, 2), (2, 2), (3, 2), (3, 1)]


def integrating_units(branches, k):
    for branch in branches:
        if branch.kind == "integrating" and branch.integrator == k:
            return branch.value
    raise BenchError(f"no integrating capacitor for OTA {k} in the branch table")


def step_sources(branches, k):
    """Charge pulses at the summing nodes, opposite on the two sides."""
    # A step of the whole swing in one dump is more than a passband signal moves an integrator in one period.
    # The charge is written with the kit's MIM parameters, so the step stays at the full swing at every cap corner.
    side = f"({UNIT_UM}+sw_cap_mim_dw*1e6)"
    amps = f"{SWING_V}*{integrating_units(branches, k):g}*sw_cap_mim_ca*{side}*{side}/{PULSE_NS}e-9"
    edge = 0.1
    timing = f"{START_NS}n {edge}n {edge}n {PULSE_NS - edge}n 1"
    return [f"istep_p 0 sum_p pulse(0 {{{amps}}} {timing})",
            f"istep_n 0 sum_n pulse(0 {{-{amps}}} {timing})"]


def adc_kick(body):
    """Put the ADC capacitors of the hold network on their own take and reset switches."""
    for half in HALVES:
        fixed = f"xs_adc_{half} out{half} adc_{half} on 0 vdd 0 warlet_tg"
        if body.count(fixed) != 1:
            raise BenchError(f"the hold network of OTA 3 has no ADC switch '{fixed}'")
        body = body.replace(fixed, f"xs_adc_{half} out{half} adc_{half} take take_b vdd 0 warlet_tg\n"
                                   f"xreset_adc_{half} adc_{half} vcm reset reset_b vdd 0 warlet_tg")
    # Reset opens 1 ns before the take switch closes, so the two never conduct together.
    release, edge = START_NS - 1.0, 0.2
    return body + "\n".join([
        "* ADC TAKE AND RESET",
        f"vtake take 0 pulse(0 {{vdd}} {START_NS}n {edge}n {edge}n 1u 2u)",
        f"vtake_b take_b 0 pulse({{vdd}} 0 {START_NS}n {edge}n {edge}n 1u 2u)",
        f"vreset reset 0 pulse({{vdd}} 0 {release}n {edge}n {edge}n 1u 2u)",
        f"vreset_b reset_b 0 pulse(0 {{vdd}} {release}n {edge}n {edge}n 1u 2u)"]) + "\n"


def held(settled):
    """Settled values moved so that the tied operating point holds the output at the full swing."""
    moved = dict(settled)
    moved["out_p"] = settled["out_p"] + SWING_V
    moved["out_n"] = settled["out_n"] - SWING_V
    return moved


def crossing(time, signal, level, direction):
    past = np.nonzero((signal - level) * direction >= 0)[0]
    if past.size == 0 or past[0] == 0:
        raise BenchError(f"the output never crosses {level:.4f} V after the step")
    i = past[0]
    fraction = (level - signal[i - 1]) / (signal[i] - signal[i - 1])
    return time[i - 1] + fraction * (time[i] - time[i - 1])


def main():
    header, netlist, folder = environment()
    branches = read_table(ROOT / "model/branches.csv")
    ports = array_ports(netlist)
    settled = settle(folder, header, netlist)

    # PHASE NETWORKS, ONE DECK EACH
    # Solved together, the operating points fail to converge at ff_cold, although each converges alone.
    stop = START_NS + END_NS
    columns = []
    for k, phase in CASES:
        name = f"step{k}{phase}"
        x = f"x{name}"
        start = settled[(k, phase)] if phase == 2 else held(settled[(k, phase)])
        body = network(branches, k, phase, start, ports)
        body = body + "\n".join(step_sources(branches, k)) + "\n" if phase == 2 else adc_kick(body)
        lines = [preamble(f"* OTA {k}, step in phase {phase}", header, netlist, parents=False), OPTIONS,
                 ".options num_threads=1",
                 f".subckt {name} anchor", body, f".ends {name}", f"{x} 0 {name}", nodesets(x, start),
                 ".control", f"tran 0.05n {stop}n 0 0.1n",
                 f"let dm = v({x}.outp)-v({x}.outn)", f"let cm = (v({x}.outp)+v({x}.outn))/2",
                 f"wrdata {name}.dat dm cm", ".endc"]
        text = "\n".join(lines).replace("{dm_p}", "0").replace("{dm_n}", "0").replace("{cm}", "0")
        log = run(folder, name, text)
        direct_op(log, name)
        data = np.loadtxt(folder / f"{name}.dat")
        if data.ndim != 2 or data.shape[1] != 4 or not np.all(np.isfinite(data)):
            raise BenchError(f"{name}.dat: expected 4 finite columns")
        if data[-1, 0] * 1e9 < stop - 0.01:
            raise BenchError(f"{name}.dat ends at {data[-1, 0] * 1e9:.1f} ns, before {stop:.0f} ns")
        columns.append(data)

    # RESIDUALS
    worst = {}
    for (k, phase), data in zip(CASES, columns):
        time, dm, cm = data[:, 0] * 1e9, data[:, 1], data[:, 3]
        before, after, tail, end = np.interp([START_NS - 1.0, START_NS + READ_NS, START_NS + TAIL_NS, stop], time, dm)
        moved = cm[0] - settled[(k, phase)]["outcm"]
        if abs(moved) > CM_LIMIT_V:
            raise BenchError(f"OTA {k}, phase {phase}: operating-point output CM is {moved * 1e3:.1f} mV from the settled transient")
        if phase == 2:
            step = end - before
        else:
            # The kick leaves the held value in place, so the residual is taken against the held output.
            step = end
            kicked = dm[time >= START_NS]
            print(f"kick_ota{k}_ph{phase}_mv = {np.max(np.abs(kicked - end)) * 1e3:.4g}")
        if not 0.5 * 2 * SWING_V < abs(step) < 1.5 * 2 * SWING_V:
            raise BenchError(f"OTA {k}, phase {phase}: step of {step * 1e3:.0f} mV, not the {2 * SWING_V * 1e3:.0f} mV intended")
        residual = abs(after - end) / abs(step) * 100
        print(f"step_ota{k}_ph{phase}_mv = {step * 1e3:.4g}")
        print(f"residual_ota{k}_ph{phase}_pct = {residual:.4g}")
        print(f"tail_ota{k}_ph{phase}_pct = {abs(end - tail) / abs(step) * 100:.3g}")
        if phase == 2:
            window = time >= START_NS
            rise = [crossing(time[window], dm[window], before + fraction * step, np.sign(step)) for fraction in (0.1, 0.9)]
            print(f"rise_10_90_ota{k}_ph{phase}_ns = {rise[1] - rise[0]:.4g}")
        worst[k] = max(residual, worst.get(k, 0.0))
    for k in sorted(worst):
        print(f"settle_ota{k}_pct = {worst[k]:.4g}")

    # LOOP SPEED BESIDE THE RESIDUALS
    speeds, _ = loop_speeds(folder, header, netlist, branches, ports, settled)
    for (k, phase), speed in sorted(speeds.items()):
        print(f"beta_gbw_ota{k}_ph{phase}_mhz = {speed * 1e-6:.4g}")

    # EXTRACTED LOADS
    wires = loads(netlist.read_text(), branches)
    if wires is None:
        print("note: the array in this netlist carries no wiring capacitance, so no extracted loads are printed", file=sys.stderr)
    else:
        for k in sorted(worst):
            for role in ("sum", "out"):
                print(f"wire_{role}_ota{k}_ff = {max(wires[(k, role, half)] for half in HALVES) * 1e15:.4g}")
    return 0


if __name__ == "__main__":
    main_guard(main)
