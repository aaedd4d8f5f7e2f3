#!/usr/bin/env python3
"""In-band output noise estimate: each OTA's .noise in its phase networks, held one included, plus the kT/C of every switched branch."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.coefficients import FS, charge_response, read_table, system  # noqa: E402
from networks import OPTIONS, checked_op, network, nodesets  # noqa: E402
from spicerun import ROOT, BenchError, environment, main_guard, preamble, run, settle  # noqa: E402

BOLTZMANN = 1.380649e-23
UNIT_F = 2e-15 * 5.15 * 5.15          # 5 x 5 um MIM unit at its typical density and edge growth
BAND_HZ = (0.0, 400e3)
EVENTS = {"direct": 2, "delayed": 2, "floating": 1}   # samplings a period that leave kT/C behind


def band_grid(points=400):
    return np.linspace(BAND_HZ[0] + 1.0, BAND_HZ[1], points)


def sampled_transfer(branches, integrator, frequencies, phase):
    """Output V3 for a unit noise sample on V_k in one phase, as the branches it drives (and the ADC) take it.

    Direct branches carry V_k at the end of phi2 and unswitched ones its change from one period to the next.
    Delayed branches and the ADC take it at the end of phi1, when the held output still carries the sample that
    phi2 froze onto the integrating capacitor and adds the hold network's own noise."""
    matrix, _ = system(branches, frequencies)
    z_inv = np.exp(-2j * math.pi * frequencies / FS)
    factors = {"delayed": z_inv}
    if phase == 2:
        factors |= {"direct": np.ones_like(z_inv), "unswitched": 1 - z_inv}
    drive = np.zeros(matrix.shape[:2], complex)
    for branch in branches:
        if branch.source == f"v{integrator}" and branch.kind in factors:
            drive[:, branch.integrator - 1] += branch.sign * branch.value * factors[branch.kind]
    result = np.linalg.solve(matrix, drive[..., None])[..., 0][:, 2]
    return result + (1.0 if integrator == 3 else 0.0)


def ota_terms(branches, folder, header, netlist, settled, temperature):
    """In-band output noise power of each OTA, from its network in each phase."""
    # One deck a network, because the six operating points solved together fail to converge at ff_cold.
    cases = [(k, phase) for k in (1, 2, 3) for phase in (1, 2)]
    for k, phase in cases:
        x = f"xnet{k}{phase}"
        body = network(branches, k, phase, settled[(k, phase)]).replace("{dm_p}", "1").replace("{dm_n}", "0").replace("{cm}", "0")
        lines = [preamble(f"* OTA {k} noise in phase {phase}", header, netlist, parents=False), OPTIONS,
                 f".subckt net{k}{phase} anchor", body, f".ends net{k}{phase}", f"{x} 0 net{k}{phase}",
                 nodesets(x, settled[(k, phase)]),
                 ".control", "op", f"let outcm = (v({x}.outp)+v({x}.outn))/2", "print outcm",
                 f"noise v({x}.outp,{x}.outn) v.{x}.vinject_p dec 40 1 2g", "setplot noise1",
                 f"wrdata net{k}{phase}.dat onoise_spectrum", ".endc"]
        log = run(folder, f"net{k}{phase}", "\n".join(lines))
        checked_op(log, f"net{k}{phase}", k, phase, settled[(k, phase)])
    terms = {}
    band = band_grid()
    nyquist = FS / 2
    for k, phase in cases:
        data = np.loadtxt(folder / f"net{k}{phase}.dat")
        if data.ndim != 2 or data.shape[1] != 2 or not np.all(np.isfinite(data)) or np.any(data[:, 1] < 0):
            raise BenchError(f"net{k}{phase}.dat: no valid noise spectrum")
        frequency, density = data[:, 0], data[:, 1] ** 2
        low = frequency <= nyquist
        aliased = np.trapezoid(density[~low], frequency[~low])
        in_band_density = np.interp(band, frequency, density)
        gain = np.abs(sampled_transfer(branches, k, band, phase)) ** 2
        direct = np.trapezoid(in_band_density * gain, band)
        folded = aliased / nyquist * np.trapezoid(gain, band)
        print(f"ota{k}_ph{phase}_uvrms = {math.sqrt(direct + folded) * 1e6:.4g}")
        terms[f"ota{k}"] = terms.get(f"ota{k}", 0.0) + direct + folded
    return terms


def ktc_terms(branches, temperature):
    """In-band output noise power from each switched branch, both halves, sampled white over 0 to fs/2."""
    kelvin = temperature + 273.15
    band = band_grid()
    terms = {}
    for branch in branches:
        if branch.kind not in EVENTS:
            continue
        capacitance = branch.value * UNIT_F
        charge_power = 2 * EVENTS[branch.kind] * BOLTZMANN * kelvin * capacitance
        gain = np.abs(charge_response(branches, band, branch.integrator)[:, 2] / UNIT_F) ** 2
        terms[branch.name] = charge_power / (FS / 2) * np.trapezoid(gain, band)
    return terms


def main():
    header, netlist, folder = environment()
    temperature = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not math.isfinite(temperature):
        raise BenchError("SIGNOFF_TEMP is not set")
    branches = read_table(ROOT / "model/branches.csv")
    settled = settle(folder, header, netlist)
    terms = ktc_terms(branches, temperature) | ota_terms(branches, folder, header, netlist, settled, temperature)
    for name, power in terms.items():
        print(f"{name}_uvrms = {math.sqrt(power) * 1e6:.4g}")
    print(f"ktc_uvrms = {math.sqrt(sum(p for n, p in terms.items() if not n.startswith('ota'))) * 1e6:.4g}")
    print(f"ota_uvrms = {math.sqrt(sum(p for n, p in terms.items() if n.startswith('ota'))) * 1e6:.4g}")
    print(f"total_uvrms = {math.sqrt(sum(terms.values())) * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    main_guard(main)
