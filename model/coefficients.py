"""Coefficients of the exact bilinear SC ladder, rounded to whole MIM units, and its branch table."""

import argparse
import csv
import dataclasses
import itertools
import math
import sys
from pathlib import Path

import numpy as np
from scipy import optimize, signal

FS = 8e6
T = 1 / FS
PASSBAND_HZ = 400e3
STOPBAND_HZ = 1.4e6
RIPPLE_DB = 0.1
STOPBAND_DB = 42.0
UNITS_PER_C = 20            # C = T/R in 5 x 5 um units
MIDDLE_LEVEL = 3.0          # integrator 2 at three times the capacitance, for its kT/C
MIN_UNITS = 4

# ACCEPTANCE OF A ROUNDED SET
GAIN_TOLERANCE_DB = 0.1
RIPPLE_LIMIT_DB = 0.13
ATTEN_LIMIT_DB = 41.0
PEAK_LIMIT_DB = 0.0

KINDS = ("integrating", "unswitched", "floating", "direct", "delayed")
SOURCES = ("in", "v1", "v2", "v3")


@dataclasses.dataclass
class Branch:
    name: str
    integrator: int
    source: str
    kind: str
    sign: int
    value: float            # in units of C = T/R before rounding, in MIM units after

    def __post_init__(self):
        if self.kind not in KINDS or self.source not in SOURCES or self.sign not in (-1, 1) or self.integrator not in (1, 2, 3):
            raise ValueError(f"branch {self.name}: bad field")


def prewarp(frequency):
    return FS / math.pi * math.tan(math.pi * frequency / FS)


def prototype(ripple_db=RIPPLE_DB, stopband_db=STOPBAND_DB):
    """C1, C2, L2, C3 of the doubly terminated ladder (Rs = RL = 1, passband edge 1 rad/s)."""
    zeros, poles, gain = signal.ellip(3, ripple_db, stopband_db, 1.0, analog=True, output="zpk")
    zero = abs(zeros[0])
    omega = np.concatenate([np.linspace(0.01, 1, 200), np.linspace(1.01, 8, 300)])
    target = np.abs(signal.freqs_zpk(zeros, poles, gain, omega)[1])

    def ladder(x, w):
        c1, l2, c3 = x
        s = 1j * w
        y2 = s / (zero**2 * l2) + 1 / (s * l2)
        a, d = 1 + s * c1 + y2, y2 + s * c3 + 1
        return y2 / (a * d - y2 * y2)

    def error(x):
        return 20 * np.log10(2 * np.abs(ladder(x, omega)) + 1e-15) - 20 * np.log10(target + 1e-15)

    fit = min((optimize.least_squares(error, guess, bounds=(1e-3, 10)) for guess in [(1, 1, 1), (1.2, 1.1, 1.2), (0.8, 1.3, 0.8)]),
              key=lambda result: result.cost)
    if fit.cost > 1e-12:
        raise RuntimeError(f"ladder fit did not converge (cost {fit.cost:.3g})")
    c1, l2, c3 = fit.x
    return {"C1": c1, "C2": 1 / (zero**2 * l2), "L2": l2, "C3": c3}


def ideal_branches(element):
    """The bilinear ladder in units of C = T/R, before swing and impedance scaling."""
    omega_t = 2 * math.pi * prewarp(PASSBAND_HZ) * T          # element values per unit of T/R
    c1, c2, c3 = (element[key] / omega_t for key in ("C1", "C2", "C3"))
    l2 = element["L2"] / omega_t
    c_l2 = 1 / (4 * l2)                                       # T^2/4L2 in units of T/R
    c2_prime = c2 + c_l2
    source, load = 1.0, 1.0                                   # Cs = T/Rs, CL = T/RL
    return [
        # integrator 1 (V1)
        Branch("ci1", 1, "v1", "integrating", 1, c1 + c2_prime + source / 2),
        Branch("cin_direct", 1, "in", "direct", 1, 2 * source),
        Branch("cin_float", 1, "in", "floating", -1, source),
        Branch("cterm1", 1, "v1", "delayed", -1, source),
        Branch("c2p_31", 1, "v3", "unswitched", 1, c2_prime),
        Branch("ci2_1", 1, "v2", "direct", -1, 1.0),
        # integrator 2 (V2, the scaled inductor current)
        Branch("ci2", 2, "v2", "integrating", 1, 1.0),
        Branch("cl2_1", 2, "v1", "delayed", 1, 4 * c_l2),
        Branch("cl2_3", 2, "v3", "delayed", -1, 4 * c_l2),
        # integrator 3 (V3, the output)
        Branch("ci3", 3, "v3", "integrating", 1, c2_prime + c3 + load / 2),
        Branch("c2p_13", 3, "v1", "unswitched", 1, c2_prime),
        Branch("ci2_3", 3, "v2", "direct", 1, 1.0),
        Branch("cterm3", 3, "v3", "delayed", -1, load),
    ]


def system(branches, frequencies):
    """The charge equations of the three integrators at each frequency: matrix @ [V1, V2, V3] = drive * vin."""
    frequencies = np.atleast_1d(np.asarray(frequencies, float))
    z_inv = np.exp(-2j * math.pi * frequencies * T)
    matrix = np.zeros((len(frequencies), 3, 3), complex)
    drive = np.zeros((len(frequencies), 3), complex)
    for branch in branches:
        k = branch.integrator - 1
        if branch.kind == "integrating":
            matrix[:, k, k] += branch.value * (1 - z_inv)
            continue
        if branch.source == "in" and branch.kind == "delayed":
            raise ValueError(f"branch {branch.name}: a delayed branch would sample the continuous-time input half a period early")
        factor = {"unswitched": 1 - z_inv, "floating": 1 - z_inv, "direct": np.ones_like(z_inv), "delayed": z_inv}[branch.kind]
        term = branch.sign * branch.value * factor
        if branch.source == "in":
            drive[:, k] += term
        else:
            matrix[:, k, int(branch.source[1]) - 1] -= term
    return matrix, drive


def response(branches, frequencies):
    """V1, V2, V3 over vin at the end of phi2, for a continuous-time input.

    Integrator outputs are held through phi1, so a delayed branch from one of them carries z^-1. Input branches
    take vin at the end of phi2 only: the direct one carries 2Cs.vin(n), the floating one, never reset and open
    through phi1, carries Cs.(vin(n) - vin(n-1)) with the opposite sign, which makes Cs.(vin(n) + vin(n-1)).
    A delayed branch from vin would sample half a period early and lose the bilinear zero at fs/2."""
    matrix, drive = system(branches, frequencies)
    return np.linalg.solve(matrix, drive[..., None])[..., 0]


def charge_response(branches, frequencies, integrator):
    """V1, V2, V3 for a unit charge added once a period at the summing node of one integrator."""
    matrix, _ = system(branches, frequencies)
    drive = np.zeros(matrix.shape[:2], complex)
    drive[:, integrator - 1] = 1.0
    return np.linalg.solve(matrix, drive[..., None])[..., 0]


def offset_gains(branches):
    """DC gain from each OTA's input offset to V3.

    An offset e at a summing node adds C.e to the charge of every direct and delayed branch there each period,
    and the output carries e itself, which the DC solution of the charge equations already holds."""
    matrix, _ = system(branches, [0.0])
    gains = []
    for k in (1, 2, 3):
        drive = np.zeros(3)
        drive[k - 1] = sum(branch.value for branch in branches if branch.integrator == k and branch.kind in ("direct", "delayed"))
        gains.append(float(np.linalg.solve(matrix[0].real, drive)[2]))
    return gains


def integrating_units(branches, integrator):
    found = [branch.value for branch in branches if branch.kind == "integrating" and branch.integrator == integrator]
    if len(found) != 1:
        raise ValueError(f"integrator {integrator} needs exactly one integrating capacitor, not {len(found)}")
    return found[0]


def hold_units(branches, integrator, parasitic=0.0):
    """Capacitance left on a summing node through phi1: integrating, unswitched and the node's own parasitic."""
    return parasitic + sum(branch.value for branch in branches
                           if branch.integrator == integrator and branch.kind in ("integrating", "unswitched"))


def hold_matrix(branches):
    """Charge equations of the held outputs through phi1: matrix @ [dV1, dV2, dV3] = charge taken off each node."""
    matrix = np.zeros((3, 3))
    for branch in branches:
        k = branch.integrator - 1
        if branch.kind == "integrating":
            matrix[k, k] += branch.value
        elif branch.kind == "unswitched":
            matrix[k, int(branch.source[1]) - 1] -= branch.sign * branch.value
    return matrix


def hold_response(branches, integrator, parasitic=0.0):
    """Change of the held V1, V2, V3 through phi1 for a unit change of one summing node's voltage in that phase.

    The summing node floats through phi1, so its charge stays and the output moves by the node's change times its
    hold capacitance over its integrating capacitance. Unswitched branches pass the move on to the integrators
    they feed."""
    drive = np.zeros(3)
    drive[integrator - 1] = hold_units(branches, integrator, parasitic)
    return np.linalg.solve(hold_matrix(branches), drive)


def hold_path(branches, frequencies, held):
    """Output sample (end of phi1) for held outputs that move by `held` through phi1 of every period.

    The output sample takes the move at once; the delayed branches sample it and carry it into the next phi2."""
    matrix, _ = system(branches, frequencies)
    z_inv = np.exp(-2j * math.pi * np.atleast_1d(np.asarray(frequencies, float)) * T)
    taken = np.zeros(3)
    for branch in branches:
        if branch.kind == "delayed" and branch.source != "in":
            taken[branch.integrator - 1] += branch.sign * branch.value * held[int(branch.source[1]) - 1]
    through = np.linalg.solve(matrix, np.broadcast_to(taken, matrix.shape[:2])[..., None])[..., 0][:, 2]
    return z_inv * through + held[2]


def held_charge_response(branches, frequencies, integrator):
    """Output sample for a unit charge that sits on one summing node through phi1 only, as a floating branch's
    sampled noise does: its top plate rejoins the node on phi2 and takes the charge back."""
    drive = np.zeros(3)
    drive[integrator - 1] = -1.0
    return hold_path(branches, frequencies, np.linalg.solve(hold_matrix(branches), drive))


def noise_transfers(branches, frequencies, integrator, parasitic=0.0):
    """Output sample per unit error at one summing node, taken at the end of phi2 (e2) and of phi1 (e1).

    The output is sampled at the end of phi1 like the ADC's. Through phi2, charge conservation at the node adds
    e2 times its direct and delayed capacitance, and the change of e2 times every capacitance it keeps across the
    period. Through phi1 the held outputs move by (e1 - e2 of the period before) times hold_response, which the
    delayed branches and the output sample take. At DC e1 equals e2, the hold term cancels and the sum of both
    transfers is the offset gain."""
    frequencies = np.atleast_1d(np.asarray(frequencies, float))
    matrix, _ = system(branches, frequencies)
    z_inv = np.exp(-2j * math.pi * frequencies * T)
    mine = [branch for branch in branches if branch.integrator == integrator]
    dumped = sum(branch.value for branch in mine if branch.kind in ("direct", "delayed"))
    kept = hold_units(branches, integrator, parasitic) + sum(branch.value for branch in mine if branch.kind == "floating")
    drive = np.zeros(matrix.shape[:2], complex)
    drive[:, integrator - 1] = dumped + kept * (1 - z_inv)
    through_phi2 = np.linalg.solve(matrix, drive[..., None])[..., 0][:, 2]
    at_phi1 = hold_path(branches, frequencies, hold_response(branches, integrator, parasitic))
    return z_inv * (through_phi2 - at_phi1), at_phi1


def scaled(branches, swing, level):
    """Scale V1 and V2 by swing[k] and every capacitor of integrator k by level[k]."""
    factor = {"in": 1.0, "v1": swing[0], "v2": swing[1], "v3": 1.0}
    out = []
    for branch in branches:
        value = branch.value * level[branch.integrator - 1]
        if branch.kind != "integrating" and branch.source != f"v{branch.integrator}":
            value *= factor[f"v{branch.integrator}"] / factor[branch.source]
        out.append(dataclasses.replace(branch, value=value))
    return out


def figures(branches):
    """Gain at 100 kHz, ripple 20 to 400 kHz, least attenuation from 1.4 MHz to fs/2, and the peak gain."""
    passband = np.arange(20e3, 400e3 + 1, 5e3)
    stopband = np.linspace(STOPBAND_HZ, FS / 2 * 0.999, 400)
    everything = np.linspace(1e3, FS / 2 * 0.999, 1600)
    gain100 = 20 * math.log10(abs(response(branches, [100e3])[0, 2]))
    inband = 20 * np.log10(np.abs(response(branches, passband)[:, 2]))
    stop = 20 * np.log10(np.abs(response(branches, stopband)[:, 2]))
    peak = 20 * np.log10(np.abs(response(branches, everything)[:, 2])).max()
    return {"gain100_db": gain100, "ripple_db": float(inband.max() - inband.min()),
            "atten_db": float(gain100 - stop.max()), "peak_db": float(peak)}


def accepted(found):
    return (abs(found["gain100_db"]) <= GAIN_TOLERANCE_DB and found["ripple_db"] <= RIPPLE_LIMIT_DB
            and found["atten_db"] >= ATTEN_LIMIT_DB and found["peak_db"] <= PEAK_LIMIT_DB)


def peaks(branches):
    everything = np.linspace(1e3, FS / 2 * 0.999, 1600)
    return np.abs(response(branches, everything)).max(axis=0)


def equal_swing(branches):
    """Swing factors that give V1 and V2 the same peak gain as the output V3."""
    top = peaks(branches)
    return (top[2] / top[0], top[2] / top[1])


def rounded(branches):
    return [dataclasses.replace(branch, value=float(max(1, round(branch.value)))) for branch in branches]


def search(ideal, tries=4000, seed=1):
    """Round to whole units over seeded draws of swing and impedance factors; keep the accepted set of least error.

    Integrator 1 is drawn at up to 1.4 times the base level so that its small coupling capacitor keeps
    at least MIN_UNITS units."""
    swing = equal_swing(ideal)
    draw = np.random.default_rng(seed)
    best = None
    for _ in range(tries):
        s1, s2 = draw.uniform(0.93, 1.07, 2)
        l1, l2, l3 = draw.uniform(1.0, 1.4), draw.uniform(0.9, 1.1), draw.uniform(0.9, 1.2)
        level = (UNITS_PER_C * l1, UNITS_PER_C * MIDDLE_LEVEL * l2, UNITS_PER_C * l3)
        candidate = rounded(scaled(ideal, (swing[0] * s1, swing[1] * s2), level))
        if min(branch.value for branch in candidate) < MIN_UNITS:
            continue
        found = figures(candidate)
        if not accepted(found):
            continue
        units = sum(branch.value for branch in candidate)
        cost = abs(found["gain100_db"]) + found["ripple_db"] + 0.3 * abs(s1 - 1) + 0.3 * abs(s2 - 1) + units / 20000
        if best is None or cost < best[0]:
            best = (cost, candidate, found)
    if best is None:
        raise RuntimeError("no rounded coefficient set passes the acceptance")
    return best[1], best[2]


TABLE_FIELDS = ("name", "integrator", "source", "kind", "sign", "units")


def write_table(branches, path):
    with open(path, "w", newline="") as handle:
        handle.write("# Generated by model/coefficients.py; do not edit.\n")
        writer = csv.writer(handle)
        writer.writerow(TABLE_FIELDS)
        for branch in branches:
            writer.writerow([branch.name, branch.integrator, branch.source, branch.kind, branch.sign, int(branch.value)])


def read_table(path):
    rows = [line for line in Path(path).read_text().splitlines() if line and not line.startswith("#")]
    reader = csv.DictReader(rows)
    if tuple(reader.fieldnames or ()) != TABLE_FIELDS:
        raise ValueError(f"{path}: header is not {','.join(TABLE_FIELDS)}")
    branches = []
    for row in reader:
        try:
            branches.append(Branch(row["name"], int(row["integrator"]), row["source"], row["kind"], int(row["sign"]), float(int(row["units"]))))
        except (TypeError, ValueError) as error:
            raise ValueError(f"{path}: bad row {row}: {error}") from None
    if not branches:
        raise ValueError(f"{path}: no branches")
    return branches


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", default="model/branches.csv")
    args = parser.parse_args(argv)
    element = prototype()
    ideal = ideal_branches(element)
    chosen, found = search(ideal)
    write_table(chosen, args.table)
    print(" ".join(f"{key}={value:.4f}" for key, value in element.items()))
    print(" ".join(f"{key}={value:.4f}" for key, value in figures(scaled(ideal, equal_swing(ideal), (1, 1, 1))).items()), "(ideal)")
    print(" ".join(f"{key}={value:.4f}" for key, value in found.items()), "(rounded)")
    for branch in chosen:
        print(f"{branch.name:12s} int{branch.integrator} {branch.source:3s} {branch.kind:12s} {branch.sign:+d} {int(branch.value):4d}")
    print(f"units = {int(sum(branch.value for branch in chosen)) * 2}")


if __name__ == "__main__":
    sys.exit(main())
