#!/usr/bin/env python3
"""In-band output noise estimate: each OTA's .noise in its phase networks, carried to the output sample through the
charge equations, plus the kT/C of every switched branch."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.coefficients import (FS, charge_response, held_charge_response, hold_units, integrating_units,  # noqa: E402
                                noise_transfers, read_table)
from networks import OPTIONS, array_ports, checked_op, network, nodesets  # noqa: E402
from spicerun import ROOT, BenchError, environment, main_guard, preamble, run, settle  # noqa: E402

BOLTZMANN = 1.380649e-23
UNIT_F = 2e-15 * 5.15 * 5.15          # 5 x 5 um MIM unit at its typical density and edge growth
BAND_HZ = (1.0, 400e3)
UPPER_BAND_HZ = (20e3, 400e3)         # printed for information
POINTS_PER_DECADE = 100
SWEEP = "dec 50 1 2g"
EVENTS = {"direct": 2, "delayed": 2}  # samplings a period that leave kT/C on the summing node for good
RATIO_HZ = (10.0, 10e3)               # where the hold gain is read off the phase 1 spectra
RATIO_SPREAD = 0.01


# BAND AND SPECTRA

def band_grid(low=BAND_HZ[0], high=BAND_HZ[1]):
    return np.geomspace(low, high, int(round(POINTS_PER_DECADE * math.log10(high / low))) + 1)


def band_power(density, grid, low, high):
    inside = (grid >= low * (1 - 1e-9)) & (grid <= high * (1 + 1e-9))
    if np.count_nonzero(inside) < 2:
        raise BenchError(f"no band grid from {low:g} to {high:g} Hz")
    return float(np.trapezoid(density[inside], grid[inside]))


def read_spectrum(path):
    """Frequency and noise density (V^2/Hz) from a wrdata file of a noise sweep."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{Path(path).name}: no noise spectrum ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != 2 or not np.all(np.isfinite(data)) or np.any(data[:, 1] < 0):
        raise BenchError(f"{Path(path).name}: no valid noise spectrum")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise BenchError(f"{Path(path).name}: frequencies are not rising")
    return frequency, data[:, 1] ** 2


def read_sources(path):
    """Frequency, total density and each device's density (V^2/Hz) from a noise sweep written with its names."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{Path(path).name}: no noise contributions ({error})") from None
    if len(names) != data.shape[1] or "onoise_spectrum" not in names or data.shape[0] < 2:
        raise BenchError(f"{Path(path).name}: the header does not match the columns")
    if not np.all(np.isfinite(data)) or np.any(data < 0):
        raise BenchError(f"{Path(path).name}: non-finite or negative noise")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise BenchError(f"{Path(path).name}: frequencies are not rising")
    devices = {name: data[:, i] ** 2 for i, name in enumerate(names)
               if name.startswith("onoise") and name != "onoise_spectrum"}
    return frequency, data[:, names.index("onoise_spectrum")] ** 2, devices


def split_sources(total, devices, instance):
    """Density from the amplifier side of a phase network, and from the branch switches (xs_*), whose sampled
    noise the kT/C terms carry. Each device's parts (.id, .1overf, _thermal and so on) are left out where its
    own sum is there, and the devices must add up to the total."""
    names = set(devices)
    whole = [name for name in names
             if not any(name[:i] in names for i in range(len(name)) if name[i] in "._")]
    counted, switches = np.zeros_like(total), np.zeros_like(total)
    for name in whole:
        path = name.split(".")
        block = path[path.index(instance) + 1] if instance in path[:-1] else ""
        if block.startswith("xs_"):
            switches += devices[name]
        else:
            counted += devices[name]
    if not np.allclose(counted + switches, total, rtol=1e-3, atol=0):
        raise BenchError(f"{instance}: the device noise contributions do not add up to the total")
    return counted, switches


def folded(frequency, density, band):
    """A spectrum sampled at fs, at each band frequency: its own density there and the sum of its aliases at
    m.fs - f and m.fs + f, up to the top of the sweep."""
    if frequency[0] > band[0] * (1 + 1e-9) or frequency[-1] < FS:
        raise BenchError(f"the noise sweep ({frequency[0]:g} to {frequency[-1]:g} Hz) does not cover the band and fs")
    floor = 1e-60
    log_f, log_s = np.log(frequency), np.log(np.maximum(density, floor))

    def at(points):
        inside = (points >= frequency[0]) & (points <= frequency[-1])
        values = np.exp(np.interp(np.log(np.clip(points, frequency[0], frequency[-1])), log_f, log_s))
        return np.where(inside, values, 0.0)

    orders = np.arange(1, int(frequency[-1] // FS) + 2) * FS
    images = np.concatenate([orders[None, :] - band[:, None], orders[None, :] + band[:, None]], axis=1)
    return at(band), at(images).sum(axis=1)


def hold_ratio(frequency, summing, output):
    """Output over summing-node noise of an OTA in its hold network, where the node floats: the ratio is its hold
    capacitance over its integrating capacitance, the same for every noise source off the node."""
    window = (frequency >= RATIO_HZ[0]) & (frequency <= RATIO_HZ[1])
    if np.count_nonzero(window) < 3 or np.any(summing[window] <= 0):
        raise BenchError("no summing-node noise to read the hold gain from")
    ratio = np.sqrt(output[window] / summing[window])
    middle = float(np.median(ratio))
    if not middle > 0 or np.max(np.abs(ratio / middle - 1)) > RATIO_SPREAD:
        raise BenchError(f"the hold gain varies from {ratio.min():.4g} to {ratio.max():.4g} below {RATIO_HZ[1]:g} Hz, "
                         "so something other than the OTA drives the floating summing node")
    return middle


# OTA TERMS

def ota_density(branches, integrator, spectra, parasitic, band):
    """Output noise density of one OTA over the band, from its summing-node spectra in phase 1 and phase 2.

    In band both phases see the same amplifier noise (the node follows its input-referred noise in either
    network), so the smaller of the two densities goes through the sum of both transfers and only the rest of
    each, with its aliases, is taken as independent from sample to sample."""
    at_phi2, at_phi1 = noise_transfers(branches, band, integrator, parasitic)
    (base1, alias1), (base2, alias2) = (folded(*spectra[phase], band) for phase in (1, 2))
    common = np.minimum(base1, base2)
    parts = {"common": np.abs(at_phi2 + at_phi1) ** 2 * common,
             "phase1": np.abs(at_phi1) ** 2 * (base1 - common + alias1),
             "phase2": np.abs(at_phi2) ** 2 * (base2 - common + alias2)}
    return parts


def ota_decks(branches, folder, header, netlist, settled, ports):
    """Summing-node noise of every OTA in each phase network (all of it, and the part not from branch switches),
    and its output noise in the hold network."""
    # One deck a network, because the six operating points solved together fail to converge at ff_cold.
    spectra, totals, outputs = {}, {}, {}
    for k in (1, 2, 3):
        for phase in (1, 2):
            name, x = f"net{k}{phase}", f"xnet{k}{phase}"
            body = network(branches, k, phase, settled[(k, phase)], ports)
            body = body.replace("{dm_p}", "1").replace("{dm_n}", "0").replace("{cm}", "0")
            # One summary a point gives every device's share, so each source can be counted once.
            control = [".control", "op", f"let outcm = (v({x}.outp)+v({x}.outn))/2", "print outcm",
                       f"noise v({x}.sum_p,{x}.sum_n) v.{x}.vinject_p {SWEEP} 1", "setplot noise1",
                       "set wr_vecnames", "set wr_singlescale", f"wrdata {name}_sum.dat all",
                       "unset wr_vecnames", "unset wr_singlescale"]
            if phase == 1:
                control += [f"noise v({x}.outp,{x}.outn) v.{x}.vinject_p {SWEEP}", "setplot noise3",
                            f"wrdata {name}_out.dat onoise_spectrum"]
            lines = [preamble(f"* OTA {k} noise in phase {phase}", header, netlist, parents=False), OPTIONS,
                     f".subckt {name} anchor", body, f".ends {name}", f"{x} 0 {name}",
                     nodesets(x, settled[(k, phase)])] + control + [".endc"]
            log = run(folder, name, "\n".join(lines))
            checked_op(log, name, k, phase, settled[(k, phase)])
            frequency, total, devices = read_sources(folder / f"{name}_sum.dat")
            counted, switches = split_sources(total, devices, x)
            spectra[(k, phase)] = (frequency, counted)
            totals[(k, phase)] = (frequency, total)
            share = np.trapezoid(switches, frequency) / np.trapezoid(total, frequency)
            print(f"ota{k}_ph{phase}_switch_share_pct = {100 * share:.3g}")
            if phase == 1:
                outputs[k] = read_spectrum(folder / f"{name}_out.dat")
    return spectra, totals, outputs


def ota_terms(branches, spectra, totals, outputs, band):
    terms = {}
    for k in (1, 2, 3):
        frequency, summing = totals[(k, 1)]
        out_frequency, output = outputs[k]
        if not np.array_equal(frequency, out_frequency):
            raise BenchError(f"OTA {k}: the summing-node and output sweeps differ")
        try:
            ratio = hold_ratio(frequency, summing, output)
        except BenchError as error:
            raise BenchError(f"OTA {k}: {error}") from None
        parasitic = ratio * integrating_units(branches, k) - hold_units(branches, k)
        print(f"ota{k}_hold_gain = {ratio:.4g}")
        print(f"ota{k}_node_parasitic_ff = {parasitic * UNIT_F * 1e15:.4g}")
        if parasitic < -0.5:
            raise BenchError(f"OTA {k}: a hold gain of {ratio:.4g} leaves the summing node less than its own capacitors")
        parts = ota_density(branches, k, {phase: spectra[(k, phase)] for phase in (1, 2)}, parasitic, band)
        for name, density in parts.items():
            print(f"ota{k}_{name}_uvrms = {math.sqrt(band_power(density, band, *BAND_HZ)) * 1e6:.4g}")
        terms[f"ota{k}"] = sum(parts.values())

        # Branch-switch noise at the node, which the kT/C terms already carry: printed, not added.
        whole = ota_density(branches, k, {phase: totals[(k, phase)] for phase in (1, 2)}, parasitic, band)
        overlap = band_power(sum(whole.values()) - terms[f"ota{k}"], band, *BAND_HZ)
        print(f"ota{k}_switch_overlap_uvrms = {math.sqrt(max(overlap, 0.0)) * 1e6:.4g}")
    return terms


# KT/C TERMS

def ktc_terms(branches, temperature, band):
    """Output noise density from each switched branch, both halves, sampled white over 0 to fs/2.

    A direct or delayed branch leaves its sampled charge on the summing node twice a period. A floating branch
    samples once, at the end of phi2, and its top plate takes the charge back on the next phi2, so the node holds
    it through phi1 only."""
    kelvin = temperature + 273.15
    terms = {}
    for branch in branches:
        if branch.kind == "floating":
            events, gain = 1, np.abs(held_charge_response(branches, band, branch.integrator) / UNIT_F) ** 2
        elif branch.kind in EVENTS:
            events, gain = EVENTS[branch.kind], np.abs(charge_response(branches, band, branch.integrator)[:, 2] / UNIT_F) ** 2
        else:
            continue
        charge_power = 2 * events * BOLTZMANN * kelvin * branch.value * UNIT_F
        terms[branch.name] = charge_power / (FS / 2) * gain
    return terms


def main():
    header, netlist, folder = environment()
    temperature = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not math.isfinite(temperature):
        raise BenchError("SIGNOFF_TEMP is not set")
    branches = read_table(ROOT / "model/branches.csv")
    ports = array_ports(netlist)
    settled = settle(folder, header, netlist)
    band = band_grid()
    spectra, totals, outputs = ota_decks(branches, folder, header, netlist, settled, ports)
    terms = ktc_terms(branches, temperature, band) | ota_terms(branches, spectra, totals, outputs, band)

    # TOTALS
    groups = {"ktc": [n for n in terms if not n.startswith("ota")], "ota": [n for n in terms if n.startswith("ota")]}
    for low, high, suffix in (BAND_HZ + ("",), UPPER_BAND_HZ + ("_20k",)):
        powers = {name: band_power(density, band, low, high) for name, density in terms.items()}
        for name, power in powers.items():
            print(f"{name}{suffix}_uvrms = {math.sqrt(power) * 1e6:.4g}")
        for group, names in groups.items():
            print(f"{group}{suffix}_uvrms = {math.sqrt(sum(powers[n] for n in names)) * 1e6:.4g}")
        print(f"total{suffix}_uvrms = {math.sqrt(sum(powers.values())) * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    main_guard(main)
