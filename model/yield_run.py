import argparse
import copy
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import charge, parameters  # noqa: E402
from model.coefficients import read_table  # noqa: E402

SAMPLES = 2000
PASSBAND_HZ = np.arange(20e3, 400e3 + 1, 5e3)
REFERENCE_HZ = 100e3
SIGMA_HZ = 300e3
STOPBAND_HZ = (1.4e6, 2.5e6)
RIPPLE_MAX_DB = 0.3
ATTEN_MIN_DB = 32.0
GAIN_MAX_DB = 0.5
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


# KIT MISMATCH MODEL

def cap_corner(corner):
    return "high" if corner.startswith("ss") else "low" if corner.startswith("ff") else "nom"


def kit_figures(pdk_root, corner):
    """sw_mm_cmim from models_global.spice and the edge growth sw_cap_mim_dw (m) of the cap corner file, with
    corner_factor as sky130.lib.spice sets it. The Monte Carlo terms are left out."""
    folder = Path(pdk_root) / "sky130A/libs.tech/combined/continuous"
    try:
        text_global = (folder / "models_global.spice").read_text()
        text_corner = (folder / f"parameters_cap_{corner}.spice").read_text()
        text_lib = (folder / "sky130.lib.spice").read_text()
    except OSError as error:
        raise SystemExit(f"yield_run: cannot read the kit's capacitor model ({error})") from None
    match = re.search(r"sw_mm_cmim\s*=\s*" + NUMBER, text_global)
    growth = re.search(r"sw_cap_mim_dw\s*=\s*\{\s*" + NUMBER + r"\s*\+\s*corner_factor\s*\*\s*" + NUMBER + r"\s*\}", text_corner)
    factors = set(re.findall(r"\.param\s+corner_factor\s*=\s*" + NUMBER, text_lib))
    if not match or not growth or len(factors) != 1:
        raise SystemExit("yield_run: sw_mm_cmim, sw_cap_mim_dw or a single corner_factor not found in the kit")
    factor = float(factors.pop())
    return float(match.group(1)), float(growth.group(1)) + factor * float(growth.group(2))


def unit_size_um():
    """Drawn width and length of the array's unit, from the array netlist."""
    sizes = set(re.findall(r"cap_mim_m3_1\s+w=" + NUMBER + r"\s+l=" + NUMBER, (ROOT / "cells/warlet_caps.spice").read_text()))
    if len(sizes) != 1:
        raise SystemExit(f"yield_run: the array has {len(sizes)} unit sizes, not one")
    width, length = sizes.pop()
    return float(width), float(length)


def mismatched(nominal, branches, sigma, generator):
    """A copy of the parameters with every half of every branch scaled by the mean deviation of its own units."""
    sample = copy.deepcopy(nominal)
    for branch in branches:
        units = int(branch.value)
        for half in ("p", "n"):
            sample["branches"][branch.name][half] *= 1.0 + sigma * generator.standard_normal(units).mean()
    return sample


# FIGURES

def figures(frequencies, gains_db):
    """Gain at 100 and 300 kHz, ripple over the passband grid and the smaller attenuation of the two stopband
    tones against 100 kHz, from gains at the frequencies of `frequencies`."""
    gain = dict(zip((float(f) for f in frequencies), (float(g) for g in gains_db)))
    passband = [gain[float(f)] for f in PASSBAND_HZ]
    reference = gain[REFERENCE_HZ]
    attenuation = [reference - gain[f] for f in STOPBAND_HZ]
    return {"gain100_db": reference, "gain300_db": gain[SIGMA_HZ], "ripple_db": max(passband) - min(passband),
            "atten_db": min(attenuation)}


def meets(found):
    return {"ripple": found["ripple_db"] <= RIPPLE_MAX_DB, "atten": found["atten_db"] >= ATTEN_MIN_DB,
            "gain": abs(found["gain100_db"]) <= GAIN_MAX_DB}


def frequency_grid():
    return np.unique(np.concatenate([PASSBAND_HZ, [REFERENCE_HZ, SIGMA_HZ], STOPBAND_HZ]))


def sample_figures(sample, branches, grid):
    return figures(grid, 20 * np.log10(np.abs(charge.linear_response(sample, branches, grid))))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Capacitor-mismatch yield of the linearised charge model.")
    parser.add_argument("parameters", nargs="?", help="parameter file (JSON)")
    parser.add_argument("--ideal", action="store_true", help="ideal parameters instead of a file")
    parser.add_argument("--table", default=str(ROOT / "model/branches.csv"))
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", ""))
    parser.add_argument("--cap-corner", choices=("nom", "high", "low"), help="default: from the parameters' corner")
    args = parser.parse_args(argv)
    if bool(args.parameters) == args.ideal:
        parser.error("give a parameter file or --ideal")
    if not args.pdk_root:
        parser.error("PDK_ROOT is not set")

    branches = read_table(args.table)
    nominal = parameters.ideal(branches) if args.ideal else parameters.load(args.parameters, branches)
    corner = args.cap_corner or cap_corner(nominal["corner"])
    spread, growth = kit_figures(args.pdk_root, corner)
    width, length = unit_size_um()
    sigma = spread / math.sqrt((width + growth * 1e6) * (length + growth * 1e6))

    started = time.process_time()
    grid = frequency_grid()
    base = sample_figures(nominal, branches, grid)
    generator = np.random.default_rng(args.seed)
    found = [sample_figures(mismatched(nominal, branches, sigma, generator), branches, grid) for _ in range(args.samples)]
    seconds = time.process_time() - started

    name = "ideal" if args.ideal else Path(args.parameters).name
    print(f"parameters = {name} (corner {nominal['corner']}), cap corner file parameters_cap_{corner}.spice")
    print(f"unit = {width:g} x {length:g} um, sw_mm_cmim = {spread:g}, sw_cap_mim_dw = {growth * 1e6:g} um, "
          f"sigma = {100 * sigma:.4f} % a unit")
    print(f"samples = {args.samples}, seed {args.seed}, {seconds:.1f} s")
    print(" ".join(f"nominal_{key} = {value:.4f}" for key, value in base.items()))
    passed = [meets(each) for each in found]
    for key in ("ripple", "atten", "gain"):
        print(f"yield_{key} = {np.mean([each[key] for each in passed]):.4f}")
    print(f"yield_all = {np.mean([all(each.values()) for each in passed]):.4f}")
    gain300 = np.array([each["gain300_db"] for each in found])
    print(f"gain300_mean_db = {gain300.mean():.5f}")
    print(f"gain300_sigma_db = {gain300.std(ddof=1):.5f}")
    for key in ("ripple_db", "atten_db", "gain100_db"):
        values = np.array([each[key] for each in found])
        print(f"{key}_range = {values.min():.4f} to {values.max():.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
